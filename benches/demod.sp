* demod.sp : make-before-break overlap and injection offset of rd_demod
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD     vdd    0  {vdd}
VLOGIC  vlogic 0  {vdd}

*------------------------------------------------------------------------------
* references, 80 kHz, 90 and 135 degrees behind the heater clock
*------------------------------------------------------------------------------
VREF0   ref0s  0  pulse(0 {vdd} 3.125u 1n 1n 6.249u 12.5u)
RREF0   ref0s  ref0  100
VREF45  ref45s 0  pulse(0 {vdd} 4.6875u 1n 1n 6.249u 12.5u)
RREF45  ref45s ref45 100

*------------------------------------------------------------------------------
* select and swap, changed while both references are low
*------------------------------------------------------------------------------
* cases: SEL 0 SWAP 0, SEL 0 SWAP 1, SEL 1 SWAP 0, SEL 1 SWAP 1
VSEL    sels   0  pwl(0 0 26.3u 0 26.301u {vdd})
VSWAP   swaps  0  pwl(0 0 13.15u 0 13.151u {vdd} 26.3u {vdd} 26.301u 0 39.45u 0 39.451u {vdd})
RSEL    sels   seli  100
RSWAP   swaps  swapi 100
XBSEL   seli  0 0 vlogic vlogic sel  sky130_fd_sc_hd__buf_2
XBSWAP  swapi 0 0 vlogic vlogic swap sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* transconductor outputs, equal 2 uA
*------------------------------------------------------------------------------
IOUTP   0  outp  2u
ROUTP   outp 0   10meg
COUTP   outp 0   30f
IOUTN   0  outn  2u
ROUTN   outn 0   10meg
COUTN   outn 0   30f

*------------------------------------------------------------------------------
* demodulator, oscillators and counter buffers
*------------------------------------------------------------------------------
XDUT    vdd 0 ref0 ref45 sel swap outp outn iad ibd rd_demod
VSENSA  iad  ia  0
VSENSB  ibd  ib  0
XCCO    vdd 0 ia ib osca0 osca1 osca2 oscb0 oscb1 oscb2 rd_cco_pair
XLA0    osca0 0 0 vlogic vlogic osca0n sky130_fd_sc_hd__inv_1
XLA1    osca1 0 0 vlogic vlogic osca1n sky130_fd_sc_hd__inv_1
XLA2    osca2 0 0 vlogic vlogic osca2n sky130_fd_sc_hd__inv_1
XLB0    oscb0 0 0 vlogic vlogic oscb0n sky130_fd_sc_hd__inv_1
XLB1    oscb1 0 0 vlogic vlogic oscb1n sky130_fd_sc_hd__inv_1
XLB2    oscb2 0 0 vlogic vlogic oscb2n sky130_fd_sc_hd__inv_1

* The rings would otherwise start from their symmetric operating point.
.ic v(xcco.n0a)=0 v(xcco.n0b)=0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
tran 1n 52.55u 0 2n

* Each case is integrated over one reference period that starts 0.6 us
* after its SEL or SWAP change, so it holds exactly two commutations.
let thr = 0.75*v(vdd)[0]
let dq = i(vsensa) - i(vsensb)
let start = vector(4)
let start[0] = 0.6e-6
let start[1] = 13.75e-6
let start[2] = 26.9e-6
let start[3] = 40.05e-6
let k = 0
let ovmin = 1
let qworst = 0
while k < 4
  let ta = start[k]
  let tb = start[k] + 12.5e-6
  meas tran q integ dq from=$&ta to=$&tb
  meas tran tra when v(xdut.ga)=$&thr rise=1 td=$&ta
  meas tran tfb when v(xdut.gb)=$&thr fall=1 td=$&ta
  meas tran trb when v(xdut.gb)=$&thr rise=1 td=$&ta
  meas tran tfa when v(xdut.ga)=$&thr fall=1 td=$&ta
  let ov = min(tfb - tra, tfa - trb)*1e9
  let qf = q*1e15
  if k = 0
    echo "demod_overlap_sel0_swap0_ns = $&ov"
    echo "demod_offset_sel0_swap0_fc = $&qf"
  end
  if k = 1
    echo "demod_overlap_sel0_swap1_ns = $&ov"
    echo "demod_offset_sel0_swap1_fc = $&qf"
  end
  if k = 2
    echo "demod_overlap_sel1_swap0_ns = $&ov"
    echo "demod_offset_sel1_swap0_fc = $&qf"
  end
  if k = 3
    echo "demod_overlap_sel1_swap1_ns = $&ov"
    echo "demod_offset_sel1_swap1_fc = $&qf"
  end
  if ov < ovmin*1e9
    let ovmin = ov/1e9
  end
  if abs(qf) > qworst
    let qworst = abs(qf)
  end
  let k = k + 1
end
let ovmin = ovmin*1e9
echo "demod_overlap_ns = $&ovmin"
echo "demod_offset_fc = $&qworst"
.endc
.end
