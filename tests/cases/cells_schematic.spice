* The cells of bench loop
* cut down from the netlist that signoff writes into a run folder, with every
* cell from its schematic and a few devices of each kept
* rd_bias
.subckt rd_bias VDD VSS IBIAS VBP VBPC VBN VBNC
XMN0C IBIAS VBNC N0 VSS sky130_fd_pr__nfet_01v8 w=7.14 l=1 ad=2.071 as=2.071 pd=14.86 ps=14.86
XMN0 N0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.5 l=9 ad=2.755 as=2.755 pd=19.58 ps=19.58
CW1    N0     VSS    2f
.ends rd_bias

* rd_gm
.subckt rd_gm VDD VSS INP INN VBP VBPC VBN VBNC VCTL OUTP OUTN
XMT  TAIL  VBP   VDD   VDD  sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends rd_gm
