*------------------------------------------------------------------------------
* rd_cmfb.spice : centre-current loop of the two rings
*------------------------------------------------------------------------------
* The reference is taken from VBN, because the sink units there match the
* bias diode far better than one PMOS unit on VBP matches rd_bias's own PMOS
* diode (2.3 % sigma alone), which kept the 30-seed row out of reach. VBP
* and VBPC stay ports of the chain and are not used inside.
.subckt rd_cmfb VDD VSS IA IB VBP VBPC VBN VCTL

* sense, 0.5 uA a ring at I0
XMSA0  SC     IA    SA1    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58     $ ring input unit, four in series and two in parallel copy a quarter
XMSA1  SC     IA    SA1    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSA2  SA1    IA    SA2    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSA3  SA1    IA    SA2    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSA4  SA2    IA    SA3    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSA5  SA2    IA    SA3    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSA6  SA3    IA    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSA7  SA3    IA    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB0  SC     IB    SB1    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB1  SC     IB    SB1    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB2  SB1    IB    SB2    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB3  SB1    IB    SB2    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB4  SB2    IB    SB3    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB5  SB2    IB    SB3    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB6  SB3    IB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSB7  SB3    IB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
XMSC   SNS    VBN   SC     VSS  sky130_fd_pr__nfet_01v8_lvt  w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58    $ holds the sense drains at 0.2 to 0.3 V over the supply range

* sense fold, 8 to 1
XMPD0  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58     $ long and narrow, in strong inversion, where the series output tracks over corners
XMPD1  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD2  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPD3  SNS    SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58
XMPO0  PO     SNS   VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58     $ two units in series, half of one
XMPO1  INT    SNS   PO     VDD  sky130_fd_pr__pfet_01v8      w=2     l=16    ad=0.58   as=0.58   pd=4.58   ps=4.58

* reference, a sixteenth of a sink unit
XMN0   INT    VBN   N1     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58     $ sixteen sink units in series
XMN1   N1     VBN   N2     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN2   N2     VBN   N3     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN3   N3     VBN   N4     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN4   N4     VBN   N5     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN5   N5     VBN   N6     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN6   N6     VBN   N7     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN7   N7     VBN   N8     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN8   N8     VBN   N9     VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN9   N9     VBN   N10    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN10  N10    VBN   N11    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN11  N11    VBN   N12    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN12  N12    VBN   N13    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN13  N13    VBN   N14    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN14  N14    VBN   N15    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN15  N15    VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58

* integrator
XCI    INT    VSS   sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                      $ 3.2 pF

* trim gate drive
* INT is compared with VBN by a pair on a sink unit. The side on INT feeds the
* VCTL diode through a PMOS mirror, so the diode takes 0 to 2 uA and the four
* trim units 0 to 16 uA. The long device on INT sets the loop gain, and the
* wide one on VBN keeps the tail near 0.25 V.
XMT    TL     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4     l=9     ad=1.16   as=1.16   pd=8.58   ps=8.58     $ sink unit, 2 uA
XMV0   PX     INT   TL     VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=6     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMV1   VDD    VBN   TL     VSS  sky130_fd_pr__nfet_01v8_lvt  w=16    l=2     ad=4.64   as=4.64   pd=32.58  ps=32.58
XMPX   PX     PX    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58     $ low Vt keeps XMV0 saturated at 1.62 V
XMPY   VCTL   PX    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
XMD    VCTL   VCTL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=9     ad=0.58   as=0.58   pd=4.58   ps=4.58     $ half unit, an eighth of the four trim units

* start-up
* XMV0's copy in XMPC is taken from XMNR's 0.07 to 0.1 uA, and the deficit,
* if any, flows in the diode XMSD, which XMST0-7 mirror fortyfold into INT.
* With INT near ground that charges it at 2.6 to 4 uA. XMV0 passes at least
* 0.25 uA at either end of the capture range, so XMPC then pulls DET to VDD
* and XMST0-7 are off.
XMSD   DET    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMST0  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58   $ a fifth of the width ratio at 0.1 uA, so eight for fortyfold
XMST1  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMST2  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMST3  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMST4  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMST5  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMST6  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMST7  INT    DET   VDD    VDD  sky130_fd_pr__pfet_01v8      w=20    l=1     ad=5.8    as=5.8    pd=40.58  ps=40.58
XMPC   DET    PX    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58     $ copy of XMV0's current
XMNR0  DET    VBN   NR     VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=9     ad=0.1218 as=0.1218 pd=1.42   ps=1.42     $ narrow units in series
XMNR1  NR     VBN   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=9     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends
