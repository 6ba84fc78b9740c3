* temperature_loop : whole readout at one die temperature, 48 periods with ring taps

.param etf_phase = 40
.include $ROOT/benches/etf.spice
.include $ROOT/spice/rd_control_io.spice
.include $ROOT/spice/ring_diffuse.spice
.include $ROOT/benches/readout.spice

* Quiet devices are not evaluated again, as in the loop deck.
.option bypass=1

* HOLD over windows 1 to 4, and window 5 converts from 73.44 us, as in the
* loop deck. Windows 5 to 52 make the 48-period record.
VHOLD  hold_src 0  pwl(0 {vdd} 42u {vdd} 42.001u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase) i(vdd)
save v(xdut.osca0) v(xdut.osca1) v(xdut.osca2) v(xdut.oscb0) v(xdut.oscb1) v(xdut.oscb2)
tran 50n 679.5u 0 2n

meas tran idd avg i(vdd) from=73.4375u to=673.4375u
let supply = -idd * 1e6
echo "supply_ua = $&supply"

* ring taps at every time point, for the exact final state
let suma = v(xdut.osca0) + v(xdut.osca1) + v(xdut.osca2)
let sumb = v(xdut.oscb0) + v(xdut.oscb1) + v(xdut.oscb2)
wrdata temperature_loop_taps.dat suma sumb

* digital outputs on a 50 ns grid
linearize v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
wrdata temperature_loop.dat v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)

* CPU time of the run, for the datasheet
rusage
.endc
.end
