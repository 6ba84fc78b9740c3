*------------------------------------------------------------------------------
* rd_cmfb.spice : centre-current loop of the two rings
*------------------------------------------------------------------------------
* The reference is taken from VBN, because the sink units there match the
* bias diode far better than one PMOS unit on VBP matches rd_bias's own PMOS
* diode (2.3 % sigma alone), which kept the 30-seed row out of reach.
.subckt rd_cmfb VDD VSS IA IB VBP VBPC VBN VCTL

* sense, 1 uA a ring at I0
XMSA0  SNS    IA    SA     VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58     $ ring input unit, two in series and two in parallel for matching
XMSA1  SNS    IA    SA     VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XMSA2  SA     IA    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XMSA3  SA     IA    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XMSB0  SNS    IB    SB     VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XMSB1  SNS    IB    SB     VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XMSB2  SB     IB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58
XMSB3  SB     IB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58   as=0.58   pd=4.58    ps=4.58

* sense fold, 4 to 1
* Scaling the error current down keeps the integrator capacitor small.
XMPD0  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58   ps=16.58    $ 64 um2 a unit, 1.4 % sigma on the fold
XMPD1  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58   ps=16.58
XMPD2  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58   ps=16.58
XMPD3  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58   ps=16.58
XMPO   INT    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=8     l=8    ad=2.32   as=2.32   pd=16.58   ps=16.58

* reference, 0.46 uA
XMN0   INT    VBN   N1     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58     $ four sink units in series, a quarter of one
XMN1   N1     VBN   N2     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMN2   N2     VBN   N3     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58
XMN3   N3     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58    ps=8.58

* integrator
XCI    INT    VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                      $ 3.2 pF, unity gain near 85 kHz

* start-up
* Charges INT from a VBP unit until a copy of the drive pair on INT sinks
* XMPR's current, at 0.70 V on INT at slow, 0.61 V at typical and 0.52 V at
* fast, 0.1 to 0.27 V below the working point. There the drive passes a few
* nA, so a sample whose loop balances lower is held off balance by about 1 %
* at most.
XMSL   PS     VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=4     l=1    ad=1.16   as=1.16   pd=8.58    ps=8.58     $ about 2 uA, INT up within 1.5 us of the bias
XMST   INT    Q     PS     VDD  sky130_fd_pr__pfet_01v8      w=1     l=1    ad=0.29   as=0.29   pd=2.58    ps=2.58
XMPR   DET    VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ 0.06 to 0.11 uA, the detector's whole supply
XMR0   DET    INT   R1     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ copy of XMV0 and XMV1
XMR1   R1     INT   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XMPI   Q      VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ holds XMST off at zero current once DET is low
XMNI   Q      DET   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42    ps=1.42

* trim gate drive
* A fixed 0.6 uA and 0.33 uA from INT feed a half sink unit, which the four
* trim units mirror four times. The long low-Vt pair keeps the gain from INT
* low and its threshold near VBN.
XMV0   PX     INT   VM     VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XMV1   VM     INT   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XMPX   PX     PX    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=4    ad=0.29   as=0.29   pd=2.58    ps=2.58
XMPY   VCTL   PX    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=4    ad=0.29   as=0.29   pd=2.58    ps=2.58
XMF    FM     VBP   VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42    ps=1.42     $ narrow unit, 0.6 uA
XMFC   VCTL   VBPC  FM     VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42    ps=1.42
XMD    VCTL   VCTL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=9    ad=0.58   as=0.58   pd=4.58    ps=4.58

* estimated wiring, removed once drawn
CW1    SNS    VSS   5f
CW2    SA     VSS   1f
CW3    SB     VSS   1f
CW4    N1     VSS   1f
CW5    N2     VSS   1f
CW6    N3     VSS   1f
CW7    VM     VSS   1f
CW8    PX     VSS   2f
CW9    FM     VSS   1f
CW10   VCTL   VSS   10f
CW11   PS     VSS   1f
CW12   Q      VSS   1f
CW13   DET    VSS   1f
CW14   R1     VSS   1f
.ends
