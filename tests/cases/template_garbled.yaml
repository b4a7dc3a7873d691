site:
  name: guvora_site
  width: [0.48
rows: {np_gap: 0.8
