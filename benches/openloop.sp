* openloop : count gain per period with HOLD, REF0 against the ETF at 40 deg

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

* KLU factors the matrix faster than Sparse. It is set in the transient decks
* and not in the configuration, because .noise fails with it.
.option klu

* HOLD throughout. Windows 1 and 2, which the logic holds after reset, are
* counted as well. Their words carry the rings' whole difference, because
* the mismatch register loads at the end of window 2, and it cancels in
* each swap pair.
VHOLD  hold_src 0  {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
save v(xdut.osca0) v(xdut.osca1) v(xdut.osca2) v(xdut.oscb0) v(xdut.oscb1) v(xdut.oscb2)
tran 50n 228.5u 0 2n

* ring taps at every time point, for counts between edges
let suma = v(xdut.osca0) + v(xdut.osca1) + v(xdut.osca2)
let sumb = v(xdut.oscb0) + v(xdut.oscb1) + v(xdut.oscb2)
wrdata openloop_taps.dat suma sumb

* digital outputs on a 50 ns grid
linearize v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
wrdata openloop.dat v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
.endc
.end
