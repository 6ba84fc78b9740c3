* The cells of bench loop
* cut down from the netlist that signoff writes into a run folder, with the
* drawn core extracted and a few devices of each cell kept
* rd_gm, extracted by Magic
.subckt rd_gm VDD VSS INP INN VBP VBPC VBN VBNC VCTL OUTP OUTN
X0 db VBN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.36 as=0.72 ps=4.36 w=4 l=9
X2 VSS VCTL db VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.72 ps=4.36 w=4 l=9
Cw79 tail tailm 1.1787e-14
.ends rd_gm

* rd_cco_pair, extracted by Magic
.subckt rd_cco_pair VDD VSS IA IB OSCA0 OSCA1 OSCA2 OSCB0 OSCB1 OSCB2
X0 n0a OSCA2 sp0a VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 VSS n2b m2b VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Cw198 sn1b sp1b 1.813e-17
.ends rd_cco_pair

* rd_bias
.subckt rd_bias VDD VSS IBIAS VBP VBPC VBN VBNC
XMN0C IBIAS VBNC N0 VSS sky130_fd_pr__nfet_01v8 w=7.14 l=1 ad=2.071 as=2.071 pd=14.86 ps=14.86
XMN0 N0 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=9.5 l=9 ad=2.755 as=2.755 pd=19.58 ps=19.58
CW1    N0     VSS    2f
.ends rd_bias
