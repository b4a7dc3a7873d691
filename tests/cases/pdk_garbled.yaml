devices:
  sg13_hv_nmos: {kind: mos, polarity: n
map:
  MN33: sg13_hv_nmos
