* INV_X1 with a device line that ngspice cannot read
.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1 m=1
XMP0 Y A VDD VDD nokit_pmos w=1.97u l=0.5u ng=1 m=1
.ends INV_X1
