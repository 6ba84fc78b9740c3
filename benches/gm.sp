* gm.sp : transconductance of rd_gm at 80 kHz into the switches and rings
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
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
VIN    inps   cm     dc 0  ac 1
RSP    inps   inp    10k
RSN    cm     inn    10k

*------------------------------------------------------------------------------
* transconductor
*------------------------------------------------------------------------------
XBIAS  vdd    0  ibias  vbp  vbpc  vbn  vbnc                    rd_bias
* rd_cmfb is left out, so VCTL is tied to VBN and the trim units sink as the
* bias units do.
XDUT   vdd    0  inp  inn  vbp  vbpc  vbn  vbnc  vbn  outp  outn     rd_gm

*------------------------------------------------------------------------------
* next stage, switches held with REF0 high, SEL and SWAP low
*------------------------------------------------------------------------------
* The sense sources sit ahead of the switches, so OUTP reaches ring A's input
* and OUTN ring B's.
VSP    outp   loadp  0
VSN    outn   loadn  0
RREF0  vdd    ref0   1k
RREF45 0      ref45  1k
RSEL   0      sel    1k
RSWAP  0      swap   1k
XDEMOD vdd    0  ref0  ref45  sel  swap  loadp  loadn  ia  ib        rd_demod
XCCO   vdd    0  ia  ib  osca0 osca1 osca2 oscb0 oscb1 oscb2       rd_cco_pair
XLA0   osca0  0  0  vdd  vdd  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vdd  vdd  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vdd  vdd  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vdd  vdd  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vdd  vdd  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vdd  vdd  oscb2n  sky130_fd_sc_hd__inv_1

* differential output current, 1 V per uA
HP     idp    0      VSP  1meg
HN     idiff  idp    VSN  -1meg

.control
set num_threads=1
op
let iout_ua = i(vsp) * 1e6
print iout_ua

ac lin 1 80k 80k
let gm_us = mag(v(idiff)) / mag(v(inp) - v(inn))
print gm_us
.endc
.end
