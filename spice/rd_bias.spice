*------------------------------------------------------------------------------
* rd_bias.spice : cascode mirror bias with start-up
*------------------------------------------------------------------------------
.subckt rd_bias VDD VSS IBIAS VBP VBPC VBN VBNC

* input, 5 uA
XMN0C  IBIAS  VBNC  N0     VSS  sky130_fd_pr__nfet_01v8      w=7.14  l=1    ad=2.071 as=2.071 pd=14.86  ps=14.86    $ sink cascode density
XMN0   N0     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=9.5   l=9    ad=2.755 as=2.755 pd=19.58  ps=19.58    $ 2.5 units, trimmed for the bins
XRF    IBIAS  VBN    VSS        sky130_fd_pr__res_high_po_0p35  l=10

* PMOS reference, 4 uA
XMN1C  VBP    VBNC  N1     VSS  sky130_fd_pr__nfet_01v8      w=5.71  l=1    ad=1.656 as=1.656 pd=12     ps=12
XMN1A  N1     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58     $ two sink units
XMN1B  N1     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMP1C  VBP    VBPC  P1     VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9   as=2.9   pd=20.58  ps=20.58
XMP1   P1     VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58    $ tail unit

* NMOS cascode gate, 1.4 uA
XMP2   P2     VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2.5   l=1    ad=0.725 as=0.725 pd=5.58   ps=5.58
XMP2C  VBNC   VBPC  P2     VDD  sky130_fd_pr__pfet_01v8_lvt  w=2.5   l=0.5  ad=0.725 as=0.725 pd=5.58   ps=5.58
XMN2   VBNC   VBNC  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.6   l=8    ad=0.174 as=0.174 pd=1.78   ps=1.78     $ sink VDS near 0.25 V

* PMOS cascode gate, 2 uA
XMN3C  VBPC   VBNC  N3     VSS  sky130_fd_pr__nfet_01v8      w=2.86  l=1    ad=0.829 as=0.829 pd=6.3    ps=6.3
XMN3   N3     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58     $ one sink unit
XMP3   VBPC   VBPC  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58     $ tail VSD near 0.3 V

* start-up
* Conducts only while IBIAS sits a threshold above VBNC, as it does in the
* zero-current state where nothing sinks the reference. Off once VBNC is up.
XMS    VDD    IBIAS VBNC   VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.122 as=0.122 pd=1.42   ps=1.42
.ends
