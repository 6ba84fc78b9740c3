* The cells of bench loop
* an extraction banner above a cell that the netlist never defines
* rd_gm, extracted by Magic
X0 db VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=9
* rd_bias
.subckt rd_bias VDD VSS IBIAS VBP VBPC VBN VBNC
XMN0 N0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.5 l=9 ad=2.755 as=2.755 pd=19.58 ps=19.58
.ends rd_bias
