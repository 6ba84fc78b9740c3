* cco.sp : current-to-frequency line, input pole and supply of rd_cco_pair
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VLOAD  vload  0  {vdd}

*------------------------------------------------------------------------------
* input currents, 1.4 to 2.6 uA in 1.3 us steps
*------------------------------------------------------------------------------
* The operating point uses the dc value (I0) for the input pole.
IINA   0  ia  dc 2u ac 1 pwl(0 1.4u 1.3u 1.4u 1.301u 1.6u 2.6u 1.6u 2.601u 1.8u 3.9u 1.8u 3.901u 2.0u 5.2u 2.0u 5.201u 2.2u 6.5u 2.2u 6.501u 2.4u 7.8u 2.4u 7.801u 2.6u)
RSA    ia  0  10meg
CSA    ia  0  50f
IINB   0  ib  dc 2u ac 1 pwl(0 1.4u 1.3u 1.4u 1.301u 1.6u 2.6u 1.6u 2.601u 1.8u 3.9u 1.8u 3.901u 2.0u 5.2u 2.0u 5.201u 2.2u 6.5u 2.2u 6.501u 2.4u 7.8u 2.4u 7.801u 2.6u)
RSB    ib  0  10meg
CSB    ib  0  50f

*------------------------------------------------------------------------------
* oscillators and their counter buffers
*------------------------------------------------------------------------------
XDUT   vdd 0 ia ib osca oscb rd_cco_pair
XBUFA  osca 0 0 vload vload bufa sky130_fd_sc_hd__buf_2
XBUFB  oscb 0 0 vload vload bufb sky130_fd_sc_hd__buf_2

* Both rings would otherwise start from their symmetric operating point.
.ic v(xdut.n1a)=0 v(xdut.n1b)=0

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

* frequency from six periods in each step
tran 1n 9.1u
let half = v(vdd)[0]/2
let iin = 1.4 + 0.2*vector(7)
let fa = vector(7)
let fb = vector(7)
let k = 0
while k < 7
  let t0 = 1.3e-6*k + 0.2e-6
  meas tran ta1 when v(osca)=$&half rise=1 td=$&t0
  meas tran ta7 when v(osca)=$&half rise=7 td=$&t0
  meas tran tb1 when v(oscb)=$&half rise=1 td=$&t0
  meas tran tb7 when v(oscb)=$&half rise=7 td=$&t0
  let fa[k] = 6e-6/(ta7 - ta1)
  let fb[k] = 6e-6/(tb7 - tb1)
  if k = 3
    meas tran iavg avg i(vdd) from=$&ta1 to=$&ta7
    meas tran via avg v(ia) from=$&ta1 to=$&ta7
  end
  let k = k + 1
end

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
echo "idd_ua = $&idd"
echo "v_ia_v = $&via"
echo "frequencies of A in MHz: $&fa"
echo "frequencies of B in MHz: $&fb"
.endc
.end
