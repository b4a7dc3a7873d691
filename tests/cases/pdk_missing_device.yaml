# MN33 names a device that the devices table does not hold
devices:
  sg13_hv_pmos:
    kind: mos
    polarity: p
    tech: pmosHV
    w_um: [0.30, 10]
    l_um: [0.40, 10]
    class_v: 3.3
    max_v: 3.3
    rated_l_um: 0.50
    tox_nm: 7.3
    overlap_ff_um: 0.35
    library: cornerMOShv.lib
    sections: {typ: mos_tt, slow: mos_ss}
map:
  MN33: sg13_hv_nmos
  MP33: sg13_hv_pmos
