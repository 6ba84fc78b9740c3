*------------------------------------------------------------------------------
* rd_gm.spice : PMOS input transconductor with cascoded sinks
*------------------------------------------------------------------------------
.subckt rd_gm VDD VSS INP INN VBP VBPC VBN VBNC OUTP OUTN

* tail, 32 uA
XMT0   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58    $ eight bias units, standard Vt keeps the reference cascode saturated when hot
XMT1   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMT2   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMT3   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMT4   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMT5   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMT6   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMT7   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9   as=2.9   pd=20.58  ps=20.58
XMTC   TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=80    l=0.5  ad=23.2  as=23.2  pd=160.58 ps=160.58

* degeneration
XRA    TAIL   SA     VDD        sky130_fd_pr__res_high_po_2p85  l=0.5  $ about 0.2 kohm, Gm kept near 234 uS
XRB    TAIL   SB     VDD        sky130_fd_pr__res_high_po_2p85  l=0.5

* input pair, well on VDD
XMA    OUTP   INN   SA     VDD  sky130_fd_pr__pfet_01v8_lvt  w=200   l=1.5  ad=58    as=58    pd=400.58 ps=400.58   $ 300 um2 for flicker at 80 kHz
XMB    OUTN   INP   SB     VDD  sky130_fd_pr__pfet_01v8_lvt  w=200   l=1.5  ad=58    as=58    pd=400.58 ps=400.58

* sinks, 14 uA each
XMCA   OUTP   VBNC  DA     VSS  sky130_fd_pr__nfet_01v8      w=20    l=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
XMCB   OUTN   VBNC  DB     VSS  sky130_fd_pr__nfet_01v8      w=20    l=1    ad=5.8   as=5.8   pd=40.58  ps=40.58
XMSA0  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58     $ seven bias units, 252 um2
XMSA1  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSA2  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSA3  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSA4  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSA5  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSA6  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB0  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB1  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB2  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB3  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB4  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB5  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58
XMSB6  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16  as=1.16  pd=8.58   ps=8.58

* estimated wiring, removed once drawn
CW1    TAILM  VSS    5f
CW2    TAIL   VSS    5f
CW3    SA     VSS    3f
CW4    SB     VSS    3f
CW5    DA     VSS    4f
CW6    DB     VSS    4f
.ends
