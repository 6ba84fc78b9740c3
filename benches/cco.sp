* cco.sp : current-to-frequency line, input pole, tap spacing and supply of rd_cco_pair
.include $ROOT/spice/rd_cco_pair.spice

* Linearity is read to 0.1 %, and the default reltol moves single frequencies
* by up to 0.3 %.
.option reltol=1e-4

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VLOAD  vload  0  {vdd}

*------------------------------------------------------------------------------
* input currents, 1.4 to 2.6 uA in 2.5 us steps
*------------------------------------------------------------------------------
* The operating point uses the dc value (I0) for the input pole.
IINA   0  ia  dc 2u ac 1 pwl(0 1.4u 3u 1.4u 3.001u 1.6u 5.5u 1.6u 5.501u 1.8u 8u 1.8u 8.001u 2u 10.5u 2u 10.501u 2.2u 13u 2.2u 13.001u 2.4u 15.5u 2.4u 15.501u 2.6u)
RSA    ia  0  10meg
CSA    ia  0  50f
IINB   0  ib  dc 2u ac 1 pwl(0 1.4u 3u 1.4u 3.001u 1.6u 5.5u 1.6u 5.501u 1.8u 8u 1.8u 8.001u 2u 10.5u 2u 10.501u 2.2u 13u 2.2u 13.001u 2.4u 15.5u 2.4u 15.501u 2.6u)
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

* Ring B starts one stage away from ring A, so their edges do not coincide.
.ic v(xdut.n0a)=0 v(xdut.n1b)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1

* input pole from the input node impedance at I0
* Ring kickback on the input node exceeds a small-step response, so the pole
* is read from the impedance at the operating point instead.
op
ac dec 40 1e5 1e10
let za = mag(v(ia))
let zb = mag(v(ib))
meas ac za0 find za at=1e5
meas ac zb0 find zb at=1e5
let za3 = za0/sqrt(2)
let zb3 = zb0/sqrt(2)
meas ac fa3 when za=$&za3
meas ac fb3 when zb=$&zb3
let tau_a = 1e9/(2*pi*fa3)
let tau_b = 1e9/(2*pi*fb3)
echo "tau_a_ns = $&tau_a"
echo "tau_b_ns = $&tau_b"

* frequency from four periods at the end of each step
save vdd osca0 osca1 osca2 oscb0 oscb1 oscb2 i(vdd) ia
tran 1n 18u 0 1n
let half = v(vdd)[0]/2
let iin = 1.4 + 0.2*vector(7)
let fa = vector(7)
let fb = vector(7)
let k = 0
while k < 7
  let t0 = 2.5e-6*k + 0.8e-6
  meas tran ta1 when v(osca0)=$&half rise=1 td=$&t0
  meas tran ta5 when v(osca0)=$&half rise=5 td=$&t0
  meas tran tb1 when v(oscb0)=$&half rise=1 td=$&t0
  meas tran tb5 when v(oscb0)=$&half rise=5 td=$&t0
  let fa[k] = 4e-6/(ta5 - ta1)
  let fb[k] = 4e-6/(tb5 - tb1)
  if k = 3
    meas tran iavg avg i(vdd) from=$&ta1 to=$&ta5
    meas tran via avg v(ia) from=$&ta1 to=$&ta5
  end
  let k = k + 1
end

* tap spacing over one cycle at I0
* Only one tap of a ring switches at a time, so the sum of its three taps
* crosses 1.5 vdd at each of the six edges in turn.
let suma = v(osca0) + v(osca1) + v(osca2)
let sumb = v(oscb0) + v(oscb1) + v(oscb2)
let third = 3*half
let ea = vector(7)
let eb = vector(7)
let j = 0
while j < 7
  let n = j + 1
  meas tran edge when suma=$&third cross=$&n td=8.5u
  let ea[j] = edge
  meas tran edge when sumb=$&third cross=$&n td=8.5u
  let eb[j] = edge
  let j = j + 1
end
let da = ea[1,6] - ea[0,5]
let db = eb[1,6] - eb[0,5]
let skewa = vecmax(abs(da/(ea[6] - ea[0]) - 1/6))*100
let skewb = vecmax(abs(db/(eb[6] - eb[0]) - 1/6))*100

* least-squares line and deviation from it
let im = mean(iin)
let sa = mean((iin - im)*(fa - mean(fa)))/mean((iin - im)*(iin - im))
let sb = mean((iin - im)*(fb - mean(fb)))/mean((iin - im)*(iin - im))
let fita = mean(fa) + sa*(iin - im)
let fitb = mean(fb) + sb*(iin - im)
let lina = vecmax(abs(fa - fita)/fita)*100
let linb = vecmax(abs(fb - fitb)/fitb)*100
let f0a = fa[3]
let f0b = fb[3]
let fmaxa = fa[6]
let fmaxb = fb[6]
let idd = -iavg*1e6

echo "linearity_a_pct = $&lina"
echo "linearity_b_pct = $&linb"
echo "f0_a_mhz = $&f0a"
echo "f0_b_mhz = $&f0b"
echo "kcco_a_mhz_ua = $&sa"
echo "kcco_b_mhz_ua = $&sb"
echo "fmax_a_mhz = $&fmaxa"
echo "fmax_b_mhz = $&fmaxb"
echo "tap_skew_a_pct = $&skewa"
echo "tap_skew_b_pct = $&skewb"
echo "idd_ua = $&idd"
echo "v_ia_v = $&via"
echo "frequencies of A in MHz: $&fa"
echo "frequencies of B in MHz: $&fb"
echo "edge intervals of A in s: $&da"
echo "edge intervals of B in s: $&db"
.endc
.end
