* openloop : count gain per period with HOLD, REF0 against the ETF at 40 deg

.param etf_phase = 40
.include $ROOT/benches/etf.spice
.include $ROOT/spice/rd_control_io.spice
.include $ROOT/spice/ring_diffuse.spice
.include $ROOT/benches/readout.spice

VHOLD  hold_src 0  {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
tran 50n 241u 0 2n
linearize v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
wrdata openloop.dat v(bit) v(swap) v(strobe) v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(phase)
.endc
.end
