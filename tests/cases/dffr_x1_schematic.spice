* DFFR_X1 at a trial size with the ports and storage nodes of the generator's netlist, input of the sequential characterisation tests
.subckt DFFR_X1 D CLK RESET_B Q VDD VSS
* clock inverter
XMN0 clk_n CLK VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP0 clk_n CLK VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* sm = nand3(D, clk_n, RESET_B)
XMN1 sm clk_n n1a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN2 n1a D n1b VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN3 n1b RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP1 sm clk_n VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP2 sm D VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP3 sm RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* rm = nand2(sm, clk_n)
XMN4 rm sm n2a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN5 n2a clk_n VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP4 rm sm VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP5 rm clk_n VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* master = nand2(sm, master_n)
XMN6 master sm n3a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN7 n3a master_n VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP6 master sm VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP7 master master_n VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* master_n = nand3(master, rm, RESET_B)
XMN8 master_n master n4a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN9 n4a rm n4b VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN10 n4b RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP8 master_n master VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP9 master_n rm VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP10 master_n RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* ss = nand2(master, CLK)
XMN11 ss master n5a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN12 n5a CLK VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP11 ss master VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP12 ss CLK VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* rs = nand2(ss, CLK)
XMN13 rs CLK n6a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN14 n6a ss VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP13 rs CLK VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP14 rs ss VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* slave = nand2(ss, slave_n)
XMN15 slave slave_n n7a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN16 n7a ss VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP15 slave slave_n VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP16 slave ss VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* slave_n = nand3(slave, rs, RESET_B)
XMN17 slave_n slave n8a VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN18 n8a rs n8b VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN19 n8b RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP17 slave_n slave VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP18 slave_n rs VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP19 slave_n RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* output
XMN20 Q slave_n VSS VSS sg13_hv_nmos w=0.9u l=0.6u ng=1 m=1
XMP20 Q slave_n VDD VDD sg13_hv_pmos w=2.0u l=0.5u ng=1 m=1
.ends DFFR_X1
