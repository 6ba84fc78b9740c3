*------------------------------------------------------------------------------
* readout.spice : whole readout with ETF model and bench sources
*------------------------------------------------------------------------------
* The deck that includes this file drives node hold_src and sets etf_phase.

* supplies
VDD    vdd    0  {vdd}
VDDH   vddh   0  {vheat}
VSS    vss    0  0

* 5 uA reference with 10 Mohm and 1 pF source impedance
VBREF  bref   0  {vdd}
IBIAS  bref   ibias  5u
RBIAS  ibias  0  10meg
CBIAS  ibias  0  1p

* heater clock at 0 deg, references lag it by 90 and 135 deg, 1 ns edges
VCLK   clk_src  0  pulse(0 {vdd} 0       1n 1n 6.249u 12.5u)
VREF0  ref0_src 0  pulse(0 {vdd} 3.125u  1n 1n 6.249u 12.5u)
VREF45 ref45_src 0 pulse(0 {vdd} 4.6875u 1n 1n 6.249u 12.5u)
RCLK   clk_src   clk_heat  100
RREF0  ref0_src  ref0      100
RREF45 ref45_src ref45     100

* reset released after 3 us
VRST   rst_src  0  pwl(0 0 3u 0 3.001u {vdd})
RRST   rst_src  rst_n  1k
RHOLD  hold_src hold   1k

* ring start
* The operating point of a ring is its metastable point, so one stage of each
* ring is held low for the operating point and released at t = 0. Start-up
* from a supply ramp is the start-up bench's.
.ic v(xdut.xcco.n0a)=0 v(xdut.xcco.n0b)=0

* centre-current loop near its working point, and more Newton steps
.nodeset v(xdut.xcmfb.int)=1.0 v(xdut.vctl)=0.72
.option itl1=500 itl6=500

* ETF phase kept as a node for the record
VPHASE phase  0  {etf_phase}

* ETF with heater
XETF   vddh heat inp inn  etf_bench  lag={etf_phase}

* readout
XDUT   vdd vddh vss ibias inp inn clk_heat heat ref0 ref45 rst_n hold
+      bit swap strobe word0 word1 word2 word3 word4 word5  ring_diffuse

* output loads, an input pin each
CLB   bit    0  5f
CLS   swap   0  5f
CLT   strobe 0  5f
CLW0  word0  0  5f
CLW1  word1  0  5f
CLW2  word2  0  5f
CLW3  word3  0  5f
CLW4  word4  0  5f
CLW5  word5  0  5f
