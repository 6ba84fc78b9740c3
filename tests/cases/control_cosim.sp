rd_control through d_cosim: hold words, swap and integrator at the pins
*------------------------------------------------------------------------------
* control_cosim.sp : rd_control_io at the typical corner
*------------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rd_control_io.spice

.param vdd = 1.8
.temp 27
.option seed=1

*------------------------------------------------------------------------------
* sources
*------------------------------------------------------------------------------
* REF45 falls 1.5625 us before each CLK_HEAT rise (45 degrees of 12.5 us)
VDD   vdd  0  {vdd}
VCLK  clk_src    0  PULSE(0 {vdd} 1.862u 1n 1n 6.249u 12.5u)
VREF  ref45_src  0  PULSE({vdd} 0 0.2995u 1n 1n 6.249u 12.5u)
VRST  rst_src    0  PWL(0 0 100n 0 101n {vdd})
VHLD  hold_src   0  PWL(0 {vdd} 32u {vdd} 32.001u 0)

* three-stage rings, tap k lagging tap 0 by 2k/3 of a cycle, six edges a cycle
* evenly spaced and at least 11 ns away from every REF45 fall
* Ring B gives 275.5 counts a window against ring A's 300, so the raw
* difference alternates between 25 and 24 and the state keeps a residue.
VOSA0  osca0_src  0  PULSE(0 {vdd} 28n      1n 1n 124n      250n)
VOSA1  osca1_src  0  PULSE(0 {vdd} 194.667n 1n 1n 124n      250n)
VOSA2  osca2_src  0  PULSE(0 {vdd} 111.333n 1n 1n 124n      250n)
VOSB0  oscb0_src  0  PULSE(0 {vdd} 83.98n   1n 1n 135.116n  272.232n)
VOSB1  oscb1_src  0  PULSE(0 {vdd} 265.47n  1n 1n 135.116n  272.232n)
VOSB2  oscb2_src  0  PULSE(0 {vdd} 174.73n  1n 1n 135.116n  272.232n)

RCLK   clk_src    clk_heat  1k
RREF   ref45_src  ref45     1k
RRST   rst_src    rst_n     1k
RHLD   hold_src   hold      1k
ROSA0  osca0_src  osca0     1k
ROSA1  osca1_src  osca1     1k
ROSA2  osca2_src  osca2     1k
ROSB0  oscb0_src  oscb0     1k
ROSB1  oscb1_src  oscb1     1k
ROSB2  oscb2_src  oscb2     1k

*------------------------------------------------------------------------------
* logic under test
*------------------------------------------------------------------------------
XCTL vdd 0 clk_heat ref45 osca0 osca1 osca2 oscb0 oscb1 oscb2 rst_n hold
+    sel swap bit word0 word1 word2 word3 word4 word5 strobe  rd_control_io

* estimated gate loads of the next stage
CL0  sel     0  5f
CL1  swap    0  5f
CL2  bit     0  5f
CL3  word0   0  5f
CL4  word1   0  5f
CL5  word2   0  5f
CL6  word3   0  5f
CL7  word4   0  5f
CL8  word5   0  5f
CL9  strobe  0  5f

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_heat ref45 hold sel swap bit word0 word1 word2 word3 word4 word5 strobe
tran 5n 90.5u 0 20n
wrdata control_cosim.txt clk_heat ref45 hold sel swap bit word0 word1 word2 word3 word4 word5 strobe
rusage totalcputime
.endc
.end
