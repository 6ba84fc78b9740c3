* deadzone.sp : count difference of the rings against a small differential input, down to 0.1 % of I0
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice
.include $ROOT/spice/rd_cmfb.spice

* The smallest level is about 2 nA, a ten-thousandth of the pair current,
* and at reltol=1e-4 the swap-corrected count at that level read 0.04 counts
* (15 %) above a run at 1e-5. It is the time step that needs the tighter
* tolerance, so trtol keeps the step of reltol=1e-5 and Newton stops at 1e-4.
* Over the first level this moved the count by 0.001 and saved an eighth of
* the CPU time.
.option reltol=1e-4 trtol=0.7

* KLU factors the matrix faster than Sparse. It is set in the transient decks
* and not in the configuration, because .noise fails with it.
.option klu

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD    vdd    0      {vdd}

* 5 uA reference with 10 Mohm and 1 pF source impedance
VBREF  bref   0      {vdd}
IBIAS  bref   ibias  5u
RBIAS  ibias  0      10meg
CBIAS  ibias  0      1p

*------------------------------------------------------------------------------
* differential input, 2 x 10 kohm at 0.3 V
*------------------------------------------------------------------------------
* 7.5, 15, 30 and 60 uV, about 0.1, 0.2, 0.4 and 0.9 % of I0 with a Gm
* near 300 uS. Each level holds a window with SWAP 0 and one with SWAP 1,
* and changes 0.25 us after the last of them. The input is chopped with
* REF0, as the ETF's fundamental is in the loop, so the offset of the pair
* and sinks integrates to zero over each window instead of adding to the
* level.
VLEVEL level  0      pwl(0 7.5u  26.75u 7.5u  26.751u 15u  52.75u 15u  52.751u 30u  78.75u 30u  78.751u 60u)
VCM    cm     0      0.3
BIN    inps   cm     v = v(level) * (2 * v(ref0s) / {vdd} - 1)
RSP    inps   inp    10k
RSN    cm     inn    10k

*------------------------------------------------------------------------------
* reference, select and swap
*------------------------------------------------------------------------------
* REF0 is high over the first half of every window and low over the second,
* and SEL low passes OUTP to ring A while REF0 is high and SWAP is 0.
VREF0  ref0s  0      pulse(0 {vdd} 1u 1n 1n 6.249u 13u)
RREF0  ref0s  ref0   100
RREF45 0      ref45  1k
RSEL   0      sel    1k

* windows with SWAP 0 start at 1, 27, 53 and 79 us, with SWAP 1 at 14, 40,
* 66 and 92 us, and last 12.5 us
VSWAP  swaps  0      pwl(0 0  13.75u 0  13.751u {vdd}  26.75u {vdd}  26.751u 0  39.75u 0  39.751u {vdd}  52.75u {vdd}  52.751u 0  65.75u 0  65.751u {vdd}  78.75u {vdd}  78.751u 0  91.75u 0  91.751u {vdd})
RSWAP  swaps  swapi  100
XBSWAP swapi  0  0  vdd  vdd  swap  sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* readout core
*------------------------------------------------------------------------------
XBIAS  vdd    0  ibias  vbp  vbpc  vbn  vbnc                          rd_bias
XGM    vdd    0  inp  inn  vbp  vbpc  vbn  vbnc  vctl  outp  outn     rd_gm
XDEMOD vdd    0  ref0  ref45  sel  swap  outp  outn  iad  ibd         rd_demod
VSENSA iad    ia     0
VSENSB ibd    ib     0
XCCO   vdd    0  ia  ib  osca0 osca1 osca2 oscb0 oscb1 oscb2          rd_cco_pair
XCMFB  vdd    0  ia  ib  vbp  vbpc  vbn  vctl                         rd_cmfb

* oscillator loads, the crossing inverters of the logic and their routing
XLA0   osca0  0  0  vdd  vdd  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vdd  vdd  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vdd  vdd  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vdd  vdd  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vdd  vdd  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vdd  vdd  oscb2n  sky130_fd_sc_hd__inv_1
CRA0   osca0  0  40f
CRA1   osca1  0  40f
CRA2   osca2  0  40f
CRB0   oscb0  0  40f
CRB1   oscb1  0  40f
CRB2   oscb2  0  40f

* ring start, one stage of each ring held low for the operating point
.ic v(xcco.n0a)=0 v(xcco.n1b)=0

* centre-current loop near its working point, and more Newton steps
.nodeset v(xcmfb.int)=1.0 v(vctl)=0.72
.option itl1=500 itl6=500

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
* ring_diffuse.post_deadzone counts the edges of each ring in every window.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save vdd inp inn ref0 swap osca0 osca1 osca2 oscb0 oscb1 oscb2 i(vsensa) i(vsensb)
tran 2n 104.7u 0 2n

let suma = v(osca0) + v(osca1) + v(osca2)
let sumb = v(oscb0) + v(oscb1) + v(oscb2)
* input demodulated by REF0, as the switches demodulate the current
let chop = 2 * v(ref0) / v(vdd) - 1
let vin = (v(inp) - v(inn)) * chop
let idiff = i(vsensa) - i(vsensb)
wrdata deadzone.dat suma sumb v(swap) vin idiff v(vdd)
.endc
.end
