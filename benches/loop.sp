* loop : whole readout converting ETF phase, record for the estimator

.param etf_phase = 40
.include $ROOT/benches/etf.spice
.include $ROOT/spice/rd_control_io.spice
.include $ROOT/spice/ring_diffuse.spice
.include $ROOT/benches/readout.spice

* Quiet devices are not evaluated again. Against the default on a 66 us cut
* at the typical corner, the gain a window moved by at most 0.3 counts, less
* than the default itself lies from a run at reltol=1e-4, and the CPU time
* fell by a third.
.option bypass=1

* HOLD over windows 1 to 4. The logic takes HOLD through two REF45 falling
* flops, so it is released between window 2's start at 35.94 us and window
* 3's at 48.44 us, and window 5 converts from 73.44 us.
VHOLD  hold_src 0  pwl(0 {vdd} 42u {vdd} 42.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase) i(vdd)
tran 50n 279.5u 0 2n

* settled conversion, windows 5 to 20
meas tran idd avg i(vdd) from=73.4375u to=273.4375u
let supply = -idd * 1e6
echo "supply_ua = $&supply"

linearize v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
wrdata loop.dat v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
.endc
.end
