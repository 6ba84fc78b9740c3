*------------------------------------------------------------------------------
* rd_gm.spice : PMOS input transconductor with cascoded sinks
*------------------------------------------------------------------------------
.subckt rd_gm VDD VSS INP INN VBP VBPC VBN VBNC VCTL OUTP OUTN

* tail, 44 uA
XMT0   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58    $ eleven bias units, standard Vt keeps the reference cascode saturated when hot
XMT1   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT2   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT3   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT4   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT5   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT6   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT7   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT8   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT9   TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMT10  TAILM  VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC0  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58    $ one a unit, as in the reference
XMTC1  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC2  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC3  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC4  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC5  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC6  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC7  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC8  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC9  TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58
XMTC10 TAIL   VBPC  TAILM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58   ps=20.58

* degeneration
XRA    TAIL   SA     VDD        sky130_fd_pr__res_high_po_5p73  l=0.51  $ about 0.1 kohm, kept small for Gm, the shortest body Magic's rules allow
XRB    TAIL   SB     VDD        sky130_fd_pr__res_high_po_5p73  l=0.51

* input pair, well on VDD
XMA    OUTP   INN   SA     VDD  sky130_fd_pr__pfet_01v8_lvt  w=300   l=2    ad=87     as=87     pd=600.58  ps=600.58   $ 600 um2 for flicker, L of 2 for output resistance against the ring input
XMB    OUTN   INP   SB     VDD  sky130_fd_pr__pfet_01v8_lvt  w=300   l=2    ad=87     as=87     pd=600.58  ps=600.58

* sinks, 20 uA each, 4 uA of it trimmed by VCTL
XMCA   OUTP   VBNC  DA     VSS  sky130_fd_pr__nfet_01v8      w=28.6  l=1    ad=8.294  as=8.294  pd=57.78   ps=57.78    $ density of the bias cascode
XMCB   OUTN   VBNC  DB     VSS  sky130_fd_pr__nfet_01v8      w=28.6  l=1    ad=8.294  as=8.294  pd=57.78   ps=57.78
XMSA0  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58     $ eight bias units and two trim units a side, 360 um2
XMSA1  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA2  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA3  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA4  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA5  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA6  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA7  DA     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSA8  DA     VCTL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58     $ trim units, gate from rd_cmfb
XMSA9  DA     VCTL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB0  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB1  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB2  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB3  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB4  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB5  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB6  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB7  DB     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB8  DB     VCTL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMSB9  DB     VCTL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
.ends
