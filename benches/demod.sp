* demod.sp : make-before-break overlap and injected charge of rd_demod
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
.include $ROOT/spice/rd_cmfb.spice
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD     vdd    0  {vdd}
VLOGIC  vlogic 0  {vdd}

*------------------------------------------------------------------------------
* references, 80 kHz, heater edges at 5, 17.5 and 30 us
*------------------------------------------------------------------------------
VREF0   ref0s  0  pulse(0 {vdd} 8.125u 1n 1n 6.249u 12.5u)
RREF0   ref0s  ref0  100
VREF45  ref45s 0  pulse(0 {vdd} 9.6875u 1n 1n 6.249u 12.5u)
RREF45  ref45s ref45 100

*------------------------------------------------------------------------------
* select and swap from kit buffers
*------------------------------------------------------------------------------
* SEL takes 1 at the heater edge of 17.5 us. SWAP toggles as REF45's fall
* ends, about 1 ns after its midpoint, as the logic does in the loop.
VSEL    sels   0  pwl(0 0 17.5u 0 17.501u {vdd})
VSWAP   swaps  0  pwl(0 0 15.9385u 0 15.9395u {vdd} 28.4385u {vdd} 28.4395u 0)
RSEL    sels   seli  100
RSWAP   swaps  swapi 100
XBSEL   seli  0 0 vlogic vlogic sel  sky130_fd_sc_hd__buf_2
XBSWAP  swapi 0 0 vlogic vlogic swap sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* transconductor and bias, inputs at the thermopile common mode
*------------------------------------------------------------------------------
IREF    vdd    ibias  5u
RREF    vdd    ibias  10meg
CREF    vdd    ibias  1p
VCM     cm     0      0.3
RSP     cm     inp    10k
RSN     cm     inn    10k
XBIAS   vdd 0 ibias vbp vbpc vbn vbnc rd_bias
XGM     vdd 0 inp inn vbp vbpc vbn vbnc vctl outp outn rd_gm

*------------------------------------------------------------------------------
* demodulator, oscillators and counter buffers
*------------------------------------------------------------------------------
XDUT    vdd 0 ref0 ref45 sel swap outp outn iad ibd rd_demod
VSENSA  iad  ia  0
VSENSB  ibd  ib  0
XCCO    vdd 0 ia ib osca0 osca1 osca2 oscb0 oscb1 oscb2 rd_cco_pair
XCMFB   vdd 0 ia ib vbp vbpc vbn vctl rd_cmfb
XLA0    osca0 0 0 vlogic vlogic osca0n sky130_fd_sc_hd__inv_1
XLA1    osca1 0 0 vlogic vlogic osca1n sky130_fd_sc_hd__inv_1
XLA2    osca2 0 0 vlogic vlogic osca2n sky130_fd_sc_hd__inv_1
XLB0    oscb0 0 0 vlogic vlogic oscb0n sky130_fd_sc_hd__inv_1
XLB1    oscb1 0 0 vlogic vlogic oscb1n sky130_fd_sc_hd__inv_1
XLB2    oscb2 0 0 vlogic vlogic oscb2n sky130_fd_sc_hd__inv_1

* centre-current loop near its working point, and more Newton steps
.nodeset v(xcmfb.int)=1.0 v(vctl)=0.72
.option itl1=500 itl6=500

* The rings would otherwise start from their symmetric operating point.
.ic v(xcco.n0a)=0 v(xcco.n0b)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(osca0) v(xdut.ga) v(xdut.gb) i(vsensa) i(vsensb)
tran 1n 31.5u 0 2n

* window, four ring periods
* Whole ring periods cancel the kicks that each ring edge puts on its input.
let half = 0.5*v(vdd)[0]
let per4 = -1
meas tran per4 trig v(osca0) val=$&half rise=1 td=6u targ v(osca0) val=$&half rise=5 td=6u
let tw = per4
if tw < 0.4e-6
  let tw = 1
end

* edges: REF0 rise and fall and SWAP with SEL at 0, REF45 rise with SEL at 1,
* and REF45 fall followed by SWAP with SEL at 1
* The rings see the same injection by symmetry, so without mismatch the
* charge into ring A carries the figure and A less B stays near zero. Each
* edge's charge is taken against the settled current of the next window,
* because a commutation also swaps which output feeds each ring.
let thr = 0.75*v(vdd)[0]
let ia = i(vsensa)
let dq = i(vsensa) - i(vsensb)
let edge = vector(5)
let edge[0] = 8.125e-6
let edge[1] = 14.375e-6
let edge[2] = 15.9385e-6
let edge[3] = 22.1875e-6
let edge[4] = 28.4375e-6
let charge = vector(5)
let charge_diff = vector(5)
let overlap = vector(4)
let k = 0
while k < 5
  let ta = edge[k] - 20e-9
  let tb = ta + tw
  let tc = tb + tw
  let tlate = ta + 40e-9
  meas tran qe integ ia from=$&ta to=$&tb
  meas tran qs integ ia from=$&tb to=$&tc
  meas tran de integ dq from=$&ta to=$&tb
  meas tran ds integ dq from=$&tb to=$&tc
  let charge[k] = (qe - qs)*1e15
  let charge_diff[k] = (de - ds)*1e15

  * overlap, from the rising gate's crossing to the other gate's fall
  if k < 4
    let ov = -1
    meas tran gabefore find v(xdut.ga) at=$&ta
    if gabefore < half
      meas tran tr when v(xdut.ga)=$&thr rise=1 td=$&ta
      meas tran tf when v(xdut.gb)=$&thr fall=1 td=$&ta
    else
      meas tran tr when v(xdut.gb)=$&thr rise=1 td=$&ta
      meas tran tf when v(xdut.ga)=$&thr fall=1 td=$&ta
    end
    * A failed measure keeps the time of an earlier edge, so both crossings
    * must also lie after this one.
    if tr > ta & tf > ta & tr < tlate & tf < tlate
      let ov = (tf - tr)*1e9
    end
    let overlap[k] = ov
  end
  let k = k + 1
end

* figures
* A gate that did not switch within 20 ns of the edge leaves its overlap at -1 ns.
let demod_overlap_ref_rise_ns  = overlap[0]
let demod_overlap_ref_fall_ns  = overlap[1]
let demod_overlap_swap_ns      = overlap[2]
let demod_overlap_ref45_ns     = overlap[3]
let demod_overlap_ns           = vecmin(overlap)
let demod_charge_ref_rise_fc   = charge[0]
let demod_charge_ref_fall_fc   = charge[1]
let demod_charge_swap_fc       = charge[2]
let demod_charge_ref45_fc      = charge[3]
let demod_charge_edge_fc       = vecmax(abs(charge[0,3]))
let demod_charge_double_fc     = charge[4]
let demod_charge_diff_fc       = vecmax(abs(charge_diff))
let demod_window_ns            = tw*1e9
echo "demod_overlap_ref_rise_ns = $&demod_overlap_ref_rise_ns"
echo "demod_overlap_ref_fall_ns = $&demod_overlap_ref_fall_ns"
echo "demod_overlap_swap_ns = $&demod_overlap_swap_ns"
echo "demod_overlap_ref45_ns = $&demod_overlap_ref45_ns"
echo "demod_overlap_ns = $&demod_overlap_ns"
echo "demod_charge_ref_rise_fc = $&demod_charge_ref_rise_fc"
echo "demod_charge_ref_fall_fc = $&demod_charge_ref_fall_fc"
echo "demod_charge_swap_fc = $&demod_charge_swap_fc"
echo "demod_charge_ref45_fc = $&demod_charge_ref45_fc"
echo "demod_charge_edge_fc = $&demod_charge_edge_fc"
echo "demod_charge_double_fc = $&demod_charge_double_fc"
echo "demod_charge_diff_fc = $&demod_charge_diff_fc"
echo "demod_window_ns = $&demod_window_ns"
.endc
.end
