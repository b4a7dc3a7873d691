# sg13_hv_nmos without a model section for the slow corner
devices:
  sg13_hv_nmos:
    kind: mos
    polarity: n
    tech: nmosHV
    w_um: [0.30, 10]
    l_um: [0.45, 10]
    class_v: 3.3
    max_v: 3.3
    rated_l_um: 0.60
    tox_nm: 7.5
    overlap_ff_um: 0.45
    library: cornerMOShv.lib
    sections: {typ: mos_tt}
map:
  MN33: sg13_hv_nmos
