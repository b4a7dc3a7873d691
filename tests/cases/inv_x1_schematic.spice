* INV_X1 at the widths of specs/inv_x1.yaml
.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1 m=1
XMP0 Y A VDD VDD sg13_hv_pmos w=1.97u l=0.5u ng=1 m=1
.ends INV_X1
