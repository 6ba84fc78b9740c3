* model_ring.sp : frequency points, input pole and current noise of rd_cco_pair
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VLOAD  vload  0  {vdd}

*------------------------------------------------------------------------------
* input currents, I0 at the operating point
*------------------------------------------------------------------------------
* The model's commands write ring_levels.spice into their run folder. It
* holds IINA and IINB, each a PWL through the levels in turn, and the stop
* time ring_stop after the last level.
.include ring_levels.spice
RSA    ia  0  10meg  noisy=0
CSA    ia  0  50f
RSB    ib  0  10meg  noisy=0
CSB    ib  0  50f

*------------------------------------------------------------------------------
* oscillators, the logic's input inverters and routing
*------------------------------------------------------------------------------
XDUT   vdd 0 ia ib osca0 osca1 osca2 oscb0 oscb1 oscb2 rd_cco_pair
XLA0  osca0  0  0  vload  vload  loada0  sky130_fd_sc_hd__inv_1
CRA0  osca0  0  40f
XLA1  osca1  0  0  vload  vload  loada1  sky130_fd_sc_hd__inv_1
CRA1  osca1  0  40f
XLA2  osca2  0  0  vload  vload  loada2  sky130_fd_sc_hd__inv_1
CRA2  osca2  0  40f
XLB0  oscb0  0  0  vload  vload  loadb0  sky130_fd_sc_hd__inv_1
CRB0  oscb0  0  40f
XLB1  oscb1  0  0  vload  vload  loadb1  sky130_fd_sc_hd__inv_1
CRB1  oscb1  0  40f
XLB2  oscb2  0  0  vload  vload  loadb2  sky130_fd_sc_hd__inv_1
CRB2  oscb2  0  40f

* ring start, one stage of each ring held low for the operating point
.ic v(xdut.n0a)=0 v(xdut.n0b)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
ac dec 40 1e5 1e10
let za = mag(v(ia))
let zb = mag(v(ib))
wrdata ring_ac.dat za zb

* Each ring's input current noise, referred through its own input node. It
* holds the input mirror and diode, not the switching stages' own noise.
noise v(ia) IINA lin 1 40k 40k 1
setplot noise1
let ring_noise_a = inoise_spectrum
echo "ring_noise_a = $&ring_noise_a"
noise v(ib) IINB lin 1 40k 40k 1
setplot noise2
let ring_noise_b = inoise_spectrum
echo "ring_noise_b = $&ring_noise_b"

save osca0 osca1 osca2 oscb0 oscb1 oscb2
tran 1n $&ring_stop 0 1n
let suma = v(osca0) + v(osca1) + v(osca2)
let sumb = v(oscb0) + v(oscb1) + v(oscb2)
wrdata ring.dat suma sumb
.endc
.end
