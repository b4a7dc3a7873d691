* DFFR_X1 as a transmission-gate flip-flop, which takes D on the sources of its first pass gate
.subckt DFFR_X1 D CLK RESET_B Q VDD VSS
* clock inverter
XMN0 clk_n CLK VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP0 clk_n CLK VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* master pass gate, open while CLK is low
XMN1 mi clk_n D VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP1 mi CLK D VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* master: m_n = !(mi & RESET_B), fed back through mf while CLK is high
XMN2 m_n mi mx VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN3 mx RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP2 m_n mi VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP3 m_n RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMN4 mf m_n VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP4 mf m_n VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMN5 mi CLK mf VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP5 mi clk_n mf VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* slave pass gate, open while CLK is high
XMN6 si CLK m_n VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP6 si clk_n m_n VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* slave: s_n = !(!si & RESET_B), fed back while CLK is low
XMN7 sx si VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP7 sx si VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMN8 s_n sx sy VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMN9 sy RESET_B VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP8 s_n sx VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMP9 s_n RESET_B VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
XMN10 si clk_n s_n VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP10 si CLK s_n VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
* output inverter
XMN11 Q s_n VSS VSS sg13_hv_nmos w=0.6u l=0.6u ng=1 m=1
XMP11 Q s_n VDD VDD sg13_hv_pmos w=1.0u l=0.5u ng=1 m=1
.ends DFFR_X1
