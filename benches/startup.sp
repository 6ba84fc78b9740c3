* startup : bias, transconductor, oscillators and centre-current loop from a 10 us supply ramp
*------------------------------------------------------------------------------
* startup.sp : start-up from a supply ramp
*------------------------------------------------------------------------------

* supplies, 0 to vdd in 10 us
VDD    vdd    0      pwl(0 0  10u {vdd})
VSB    vdd    vddb   0
VSG    vdd    vddg   0
VSC    vdd    vddc   0
VSF    vdd    vddf   0

* 5 uA reference
* Ramps with the supply, as a reference on the same rail would, to keep its
* node within the rails while the supply is low.
IREF   vddb   ibias  pwl(0 0  10u 5u)
RREF   vddb   ibias  10meg
CREF   vddb   ibias  1p

* thermopile at 0.3 V, 2 x 10 kohm
VCM    cm     0      pwl(0 0  10u 0.3)
RSP    cm     inp    10k
RSN    cm     inn    10k

* references, select and swap held low
RREF0  0      ref0   100
RREF45 0      ref45  100
RSEL   0      sel    1k
RSWAP  0      swap   1k

* circuit
XBIAS  vddb   0  ibias  vbp  vbpc  vbn  vbnc                          rd_bias
XGM    vddg   0  inp  inn  vbp  vbpc  vbn  vbnc  vctl  outp  outn     rd_gm
XDEMOD vddc   0  ref0  ref45  sel  swap  outp  outn  iad  ibd         rd_demod
VSENSA iad    ia     0
VSENSB ibd    ib     0
XCCO   vddc   0  ia  ib  osca0 osca1 osca2 oscb0 oscb1 oscb2          rd_cco_pair
XCMFB  vddf   0  ia  ib  vbp  vbpc  vbn  vctl                         rd_cmfb

* oscillator loads, the crossing inverters of the logic
XLA0   osca0  0  0  vddc  vddc  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vddc  vddc  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vddc  vddc  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vddc  vddc  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vddc  vddc  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vddc  vddc  oscb2n  sky130_fd_sc_hd__inv_1

* start-up device, read from a bench copy
* XMS can't be probed by name in an extracted netlist, so a copy with its
* gate and source held by buffers at IBIAS and VBNC carries its current.
EIBIAS ibiasc 0  ibias  0  1
EVBNC  vbncc  0  vbnc   0  1
VREP   vdd    repd   0
XMREP  repd   ibiasc  vbncc  0  sky130_fd_pr__nfet_01v8  w=0.42  l=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsg) i(vsensa) i(vsensb) v(vctl) v(osca0) v(oscb0) v(vdd) i(vrep)
tran 10n 40u 0 1n

* start-up device after start
let istart = i(vrep)
meas tran startup_peak max istart
meas tran startup_leak avg istart from=30u to=40u
let startup_leak_na = startup_leak * 1e9
let startup_peak_ua = startup_peak * 1e6
print startup_leak_na startup_peak_ua

let tail = i(vsg)
let centre = 0.5 * (i(vsensa) + i(vsensb))
wrdata startup.dat tail centre v(vctl) v(osca0) v(oscb0) v(vdd)
.endc
.end
