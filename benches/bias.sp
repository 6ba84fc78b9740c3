* bias.sp : unit currents set by rd_bias under the gate loads of the chain
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
.include $ROOT/spice/rd_cmfb.spice
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies and the 5 uA reference
*------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
IREF   vdd    ibias  5u
RREF   vdd    ibias  10meg
CREF   vdd    ibias  1p

*------------------------------------------------------------------------------
* thermopile, 2 x 10 kohm at 0.3 V
*------------------------------------------------------------------------------
VCM    cm     0      0.3
RSP    cm     inp    10k
RSN    cm     inn    10k

*------------------------------------------------------------------------------
* signal chain, switches held with REF0 high, SEL and SWAP low
*------------------------------------------------------------------------------
RREF0  vdd    ref0   1k
RREF45 0      ref45  1k
RSEL   0      sel    1k
RSWAP  0      swap   1k
XBIAS  vdd    0  ibias  vbp  vbpc  vbn  vbnc                         rd_bias
XGM    vdd    0  inp  inn  vbp  vbpc  vbn  vbnc  vctl  outp  outn    rd_gm
XDEMOD vdd    0  ref0  ref45  sel  swap  outp  outn  ia  ib          rd_demod
XCCO   vdd    0  ia  ib  osca0 osca1 osca2 oscb0 oscb1 oscb2          rd_cco_pair
XCMFB  vdd    0  ia  ib  vbp  vbpc  vbn  vctl                            rd_cmfb
XLA0   osca0  0  0  vdd  vdd  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vdd  vdd  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vdd  vdd  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vdd  vdd  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vdd  vdd  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vdd  vdd  oscb2n  sky130_fd_sc_hd__inv_1

* rd_cmfb's loop nodes near their working point, as in centre.sp
.nodeset v(xcmfb.int)=1.0 v(vctl)={0.72-0.2*(vdd-1.8)}
.option itl1=500 itl6=500

*------------------------------------------------------------------------------
* one sink unit and one tail unit of rd_gm
*------------------------------------------------------------------------------
* Each copy's drain is held by a VCVS at the voltage of the rd_gm node it
* stands for (OUTP above the sinks, TAIL below the tail), and its current is
* read through a 0 V source. TAIL is an inner node of rd_gm, so the deck
* needs rd_gm's schematic.
XSC    sinkd  vbnc   sinkm  0    sky130_fd_pr__nfet_01v8      w=7.15  l=1    ad=2.0735 as=2.0735 pd=14.88  ps=14.88
XSU    sinkm  vbn    0      0    sky130_fd_pr__nfet_01v8      w=4     l=9    ad=1.16   as=1.16   pd=8.58   ps=8.58
XTU    tailm  vbp    vdd    vdd  sky130_fd_pr__pfet_01v8      w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58
XTC    taild  vbpc   tailm  vdd  sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  ad=2.9    as=2.9    pd=20.58  ps=20.58

VSINK  vdd    sinks  0
ESINK  sinks  sinkd  vdd  outp      1
VTAIL  tails  0      0
ETAIL  taild  tails  xgm.tail  0    1

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
op
let sink_unit_ua = i(vsink) * 1e6
let tail_unit_ua = i(vtail) * 1e6
print sink_unit_ua tail_unit_ua
.endc
.end
