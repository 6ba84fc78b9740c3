* input-referred noise of rd_gm with rd_bias at 80 kHz
*------------------------------------------------------------------------------
* noise.sp : input-referred noise of the transconductor
*------------------------------------------------------------------------------
.include spice/rd_bias.spice
.include spice/rd_gm.spice
.include spice/rd_cmfb.spice

* supplies
VDD    vdd    0      {vdd}
VSB    vdd    vddb   0
VSG    vdd    vddg   0

* 5 uA reference
* Its own shunt is made noiseless to keep the figure to the IP's own noise.
IREF   vddb   ibias  5u
RREF   vddb   ibias  10meg  noisy=0
CREF   vddb   ibias  1p

* thermopile, 2 x 10 kohm at 0.3 V, noiseless
* The resistors' own share is printed apart as source_nv_rthz.
VCM    cm     0      0.3
VIN    inps   cm     dc 0  ac 1
RSP    inps   inp    10k    noisy=0
RSN    cm     inn    10k    noisy=0

* circuit
XBIAS  vddb   0  ibias  vbp  vbpc  vbn  vbnc                    rd_bias
XGM    vddg   0  inp  inn  vbp  vbpc  vbn  vbnc  vctl  outp  outn     rd_gm

* next stage, switches held with REF0 high, SEL and SWAP low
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
XCMFB  vdd    0  ia  ib  vbp  vbpc  vbn  vctl                       rd_cmfb
XLA0   osca0  0  0  vdd  vdd  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vdd  vdd  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vdd  vdd  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vdd  vdd  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vdd  vdd  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vdd  vdd  oscb2n  sky130_fd_sc_hd__inv_1

* centre-current loop near its working point, and more Newton steps
.nodeset v(xcmfb.int)=1.0 v(vctl)=0.72
.option itl1=500 itl6=500

* differential output current, 1 V per uA
HP     idp    0      VSP  1meg
HN     idiff  idp    VSN  -1meg

* simulation temperature in C
BTEMP  tc     0      v=temper

.control
set num_threads=1
save all

op
let pair_vsd_v = min(v(xgm.sa) - v(outp), v(xgm.sb) - v(outn))
let tail_vsd_v = min(v(vdd) - v(xgm.tailm), v(xgm.tailm) - v(xgm.tail))
let sink_vsd_v = min(min(v(xgm.da), v(xgm.db)), min(v(outp) - v(xgm.da), v(outn) - v(xgm.db)))
let out_v = min(v(outp), v(outn))
let iout_ua = i(vsp) * 1e6
let idd_bias_ua = i(vsb) * 1e6
let idd_gm_ua = i(vsg) * 1e6
let idd_bias_gm_ua = idd_bias_ua + idd_gm_ua
let source_nv_rthz = sqrt(4 * 1.380649e-23 * (v(tc) + 273.15) * 20e3) * 1e9
print pair_vsd_v tail_vsd_v sink_vsd_v out_v iout_ua source_nv_rthz
print idd_bias_ua idd_gm_ua idd_bias_gm_ua

ac lin 1 80k 80k
let gm_us = mag(v(idiff)) / mag(v(inp) - v(inn))
print gm_us

noise v(idiff) VIN lin 1 80k 80k 1
setplot noise1
let input_nv_rthz = inoise_spectrum * 1e9
print input_nv_rthz

* density against frequency for the datasheet
* The sweep leaves its integrated plot current, and its spectrum is the plot
* made just before.
noise v(idiff) VIN dec 10 100 10meg
setplot previous
let density_nv_rthz = inoise_spectrum * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat density_nv_rthz
.endc
.end
