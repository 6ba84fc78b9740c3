* cco_mismatch.sp : A to B centre frequency difference of rd_cco_pair at I0
.include $ROOT/spice/rd_cco_pair.spice

.option reltol=1e-4

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VLOAD  vload  0  {vdd}

*------------------------------------------------------------------------------
* input currents, 2 uA each
*------------------------------------------------------------------------------
IINA   0  ia  2u
RSA    ia  0  10meg
CSA    ia  0  50f
IINB   0  ib  2u
RSB    ib  0  10meg
CSB    ib  0  50f

*------------------------------------------------------------------------------
* oscillators and the logic's input inverters
*------------------------------------------------------------------------------
XDUT   vdd 0 ia ib osca0 osca1 osca2 oscb0 oscb1 oscb2 rd_cco_pair

XLA0   osca0  0  0  vload  vload  loada0  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vload  vload  loada1  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vload  vload  loada2  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vload  vload  loadb0  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vload  vload  loadb1  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vload  vload  loadb2  sky130_fd_sc_hd__inv_1

* routing to the logic
CRA0   osca0  0  40f
CRA1   osca1  0  40f
CRA2   osca2  0  40f
CRB0   oscb0  0  40f
CRB1   oscb1  0  40f
CRB2   oscb2  0  40f

* ring start, one stage of each ring held low for the operating point
.ic v(xdut.n0a)=0 v(xdut.n1b)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
save vdd osca0 oscb0

* Nine rising edges from 1 us fit in the 4.5 us run down to 2.6 MHz, a ring
* a third slow, past 4 sigma.
tran 2n 4.5u 0 2n
let half = v(vdd)[0]/2
meas tran ta1 when v(osca0)=$&half rise=1 td=1u
meas tran ta9 when v(osca0)=$&half rise=9 td=1u
meas tran tb1 when v(oscb0)=$&half rise=1 td=1u
meas tran tb9 when v(oscb0)=$&half rise=9 td=1u
let fa = 8e-6/(ta9 - ta1)
let fb = 8e-6/(tb9 - tb1)
let mismatch = 200*(fa - fb)/(fa + fb)

echo "f0_a_mhz = $&fa"
echo "f0_b_mhz = $&fb"
echo "mismatch_pct = $&mismatch"
.endc
.end
