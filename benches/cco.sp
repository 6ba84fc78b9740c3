* cco.sp : current-to-frequency lines, input pole, tap spacing and supply of rd_cco_pair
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
* input currents, 55 to 145 % of I0 and of its 3 sigma extremes
*------------------------------------------------------------------------------
* The operating point uses the dc value (I0) for the input pole. Each sweep
* lasts 32 us, a first step of 4 us and eight of 3.5 us, because four
* periods and the wait for the first rising edge take up to 3.3 us at
* 0.94 uA at the slow corner and up to 2.6 us at 1.19 uA. The second and
* third sweeps repeat the first about the centre current 15 % low and high,
* the 3 sigma spread that the centre row allows under mismatch.
.param lo = 0.85
.param hi = 1.15

IINA   0  ia  dc 2u ac 1 pwl(0u 1.1u 4u 1.1u 4.001u 1.4u 7.5u 1.4u 7.501u 1.6u 11u 1.6u 11.001u 1.8u
+ 14.5u 1.8u 14.501u 2.0u 18u 2.0u 18.001u 2.2u 21.5u 2.2u 21.501u 2.4u 25u 2.4u 25.001u 2.6u
+ 28.5u 2.6u 28.501u 2.9u 32u 2.9u 32.001u {lo*1.1u} 36u {lo*1.1u} 36.001u {lo*1.4u} 39.5u {lo*1.4u}
+ 39.501u {lo*1.6u} 43u {lo*1.6u} 43.001u {lo*1.8u} 46.5u {lo*1.8u} 46.501u {lo*2.0u} 50u {lo*2.0u}
+ 50.001u {lo*2.2u} 53.5u {lo*2.2u} 53.501u {lo*2.4u} 57u {lo*2.4u} 57.001u {lo*2.6u}
+ 60.5u {lo*2.6u} 60.501u {lo*2.9u} 64u {lo*2.9u} 64.001u {hi*1.1u} 68u {hi*1.1u} 68.001u {hi*1.4u}
+ 71.5u {hi*1.4u} 71.501u {hi*1.6u} 75u {hi*1.6u} 75.001u {hi*1.8u} 78.5u {hi*1.8u}
+ 78.501u {hi*2.0u} 82u {hi*2.0u} 82.001u {hi*2.2u} 85.5u {hi*2.2u} 85.501u {hi*2.4u} 89u {hi*2.4u}
+ 89.001u {hi*2.6u} 92.5u {hi*2.6u} 92.501u {hi*2.9u})
RSA    ia  0  10meg
CSA    ia  0  50f
IINB   0  ib  dc 2u ac 1 pwl(0u 1.1u 4u 1.1u 4.001u 1.4u 7.5u 1.4u 7.501u 1.6u 11u 1.6u 11.001u 1.8u
+ 14.5u 1.8u 14.501u 2.0u 18u 2.0u 18.001u 2.2u 21.5u 2.2u 21.501u 2.4u 25u 2.4u 25.001u 2.6u
+ 28.5u 2.6u 28.501u 2.9u 32u 2.9u 32.001u {lo*1.1u} 36u {lo*1.1u} 36.001u {lo*1.4u} 39.5u {lo*1.4u}
+ 39.501u {lo*1.6u} 43u {lo*1.6u} 43.001u {lo*1.8u} 46.5u {lo*1.8u} 46.501u {lo*2.0u} 50u {lo*2.0u}
+ 50.001u {lo*2.2u} 53.5u {lo*2.2u} 53.501u {lo*2.4u} 57u {lo*2.4u} 57.001u {lo*2.6u}
+ 60.5u {lo*2.6u} 60.501u {lo*2.9u} 64u {lo*2.9u} 64.001u {hi*1.1u} 68u {hi*1.1u} 68.001u {hi*1.4u}
+ 71.5u {hi*1.4u} 71.501u {hi*1.6u} 75u {hi*1.6u} 75.001u {hi*1.8u} 78.5u {hi*1.8u}
+ 78.501u {hi*2.0u} 82u {hi*2.0u} 82.001u {hi*2.2u} 85.5u {hi*2.2u} 85.501u {hi*2.4u} 89u {hi*2.4u}
+ 89.001u {hi*2.6u} 92.5u {hi*2.6u} 92.501u {hi*2.9u})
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

* frequency from four periods at the end of each step of each sweep
save vdd osca0 osca1 osca2 oscb0 oscb1 oscb2 i(vdd) ia
tran 1n 96u 0 1n
let half = v(vdd)[0]/2
let iin = 1.2 + 0.2*vector(9)
let iin[0] = 1.1
let iin[8] = 2.9
let fa = vector(27)
let fb = vector(27)
let k = 0
while k < 27
  let step = k - 9*floor(k/9)
  let base = 32e-6*floor(k/9)
  let t0 = base + 3.5e-6*step + 1e-6
  let tend = base + 3.5e-6*step + 4e-6
  * The rings start from their held stage at 0 and settle within 0.8 us,
  * and each later sweep's step down within 0.5 us.
  if step = 0
    let t0 = base + 0.5e-6
  end
  if k = 0
    let t0 = 0.8e-6
  end
  meas tran ta1 when v(osca0)=$&half rise=1 td=$&t0
  meas tran ta5 when v(osca0)=$&half rise=5 td=$&t0
  meas tran tb1 when v(oscb0)=$&half rise=1 td=$&t0
  meas tran tb5 when v(oscb0)=$&half rise=5 td=$&t0
  let fa[k] = 4e-6/(ta5 - ta1)
  let fb[k] = 4e-6/(tb5 - tb1)

  * A ring too slow to give four periods inside its step would be measured
  * on the next step, so its frequency is voided and the fit fails.
  if ta5 > tend
    let fa[k] = 0
    echo "ring A gave fewer than four periods in step $&k"
  end
  if tb5 > tend
    let fb[k] = 0
    echo "ring B gave fewer than four periods in step $&k"
  end
  if k = 4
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
  meas tran edge when suma=$&third cross=$&n td=15.5u
  let ea[j] = edge
  meas tran edge when sumb=$&third cross=$&n td=15.5u
  let eb[j] = edge
  let j = j + 1
end
let da = ea[1,6] - ea[0,5]
let db = eb[1,6] - eb[0,5]
let skewa = vecmax(abs(da/(ea[6] - ea[0]) - 1/6))*100
let skewb = vecmax(abs(db/(eb[6] - eb[0]) - 1/6))*100

* least-squares lines over 70 to 130 % and 55 to 145 % of I0
let x30 = iin[1,7]
let fa30 = fa[1,7]
let fb30 = fb[1,7]
let m30 = mean(x30)
let sa = mean((x30 - m30)*(fa30 - mean(fa30)))/mean((x30 - m30)*(x30 - m30))
let sb = mean((x30 - m30)*(fb30 - mean(fb30)))/mean((x30 - m30)*(x30 - m30))
let fita = mean(fa30) + sa*(x30 - m30)
let fitb = mean(fb30) + sb*(x30 - m30)
let lina = vecmax(abs(fa30 - fita)/fita)*100
let linb = vecmax(abs(fb30 - fitb)/fitb)*100

* The line is fitted against the nominal step currents, since a sweep's
* scale leaves the deviation from its line unchanged.
let m45 = mean(iin)
let lin45a = vector(3)
let lin45b = vector(3)
let j = 0
while j < 3
  let first = 9*j
  let last = 9*j + 8
  let fsa = fa[$&first,$&last]
  let fsb = fb[$&first,$&last]
  let sa45 = mean((iin - m45)*(fsa - mean(fsa)))/mean((iin - m45)*(iin - m45))
  let sb45 = mean((iin - m45)*(fsb - mean(fsb)))/mean((iin - m45)*(iin - m45))
  let fita45 = mean(fsa) + sa45*(iin - m45)
  let fitb45 = mean(fsb) + sb45*(iin - m45)
  let lin45a[j] = vecmax(abs(fsa - fita45)/fita45)*100
  let lin45b[j] = vecmax(abs(fsb - fitb45)/fitb45)*100
  let j = j + 1
end
let lina45 = lin45a[0]
let linb45 = lin45b[0]
let lina45lo = lin45a[1]
let linb45lo = lin45b[1]
let lina45hi = lin45a[2]
let linb45hi = lin45b[2]

let f0a = fa[4]
let f0b = fb[4]
let fmaxa = fa[8]
let fmaxb = fb[8]
let fmaxhi = (fa[26] + fb[26])/2 + abs(fa[26] - fb[26])/2
let idd = -iavg*1e6

echo "linearity_a_pct = $&lina"
echo "linearity_b_pct = $&linb"
echo "linearity45_a_pct = $&lina45"
echo "linearity45_b_pct = $&linb45"
echo "linearity45_low_a_pct = $&lina45lo"
echo "linearity45_low_b_pct = $&linb45lo"
echo "linearity45_high_a_pct = $&lina45hi"
echo "linearity45_high_b_pct = $&linb45hi"
echo "f0_a_mhz = $&f0a"
echo "f0_b_mhz = $&f0b"
echo "kcco_a_mhz_ua = $&sa"
echo "kcco_b_mhz_ua = $&sb"
echo "fmax_a_mhz = $&fmaxa"
echo "fmax_b_mhz = $&fmaxb"
echo "fmax_high_mhz = $&fmaxhi"
echo "tap_skew_a_pct = $&skewa"
echo "tap_skew_b_pct = $&skewb"
echo "idd_ua = $&idd"
echo "v_ia_v = $&via"
echo "frequencies of A in MHz: $&fa"
echo "frequencies of B in MHz: $&fb"
echo "edge intervals of A in s: $&da"
echo "edge intervals of B in s: $&db"

* current-to-frequency table for the datasheet
set fiplot = $curplot
setplot new
let current_ua = {$fiplot}.iin
let freq_a_mhz = {$fiplot}.fa[0,8]
let freq_b_mhz = {$fiplot}.fb[0,8]
setscale current_ua
set wr_singlescale
set wr_vecnames
wrdata cco_frequency.dat freq_a_mhz freq_b_mhz
.endc
.end
