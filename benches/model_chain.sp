* model_chain.sp : transconductance, offset, edges and noise of the signal path
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice
.include $ROOT/spice/rd_cmfb.spice
.include $ROOT/spice/rd_heater.spice

*------------------------------------------------------------------------------
* supplies
*------------------------------------------------------------------------------
VDD    vdd    0  {vdd}
VDDH   vddh   0  {vheat}

* 5 uA reference with 10 Mohm and 1 pF source impedance
VBREF  bref   0  {vdd}
IBIAS  bref   ibias  5u
RBIAS  ibias  0  10meg
CBIAS  ibias  0  1p

* thermopile, 2 x 10 kohm at 0.3 V, EMF as VIN
VCM    cm     0      0.3
VIN    emf    cm     dc 0  ac 1
RSP    emf    inp    10k
RSN    cm     inn    10k

*------------------------------------------------------------------------------
* references and controls, SEL and REF45 held low
*------------------------------------------------------------------------------
* The model's commands write chain_edges.spice into their run folder. It
* holds VREF0 and VSWAP, PWL sources with 1 ns edges at the four
* commutations (SWAP falls, REF0 rises and falls, SWAP rises) spaced in
* cycles of the slower ring, and the stop time chain_stop. SWAP comes from a
* kit inverter, so VSWAP rises where SWAP falls.
.include chain_edges.spice
RREF0  ref0s  ref0   100
RREF45 0      ref45  100
RSEL   0      sel    1k
RSWAP  swaps  swapn  100
XSWAP  swapn  0  0  vdd  vdd  swap  sky130_fd_sc_hd__inv_1

*------------------------------------------------------------------------------
* signal path, rings loaded by the logic's input inverters
*------------------------------------------------------------------------------
XBIAS  vdd 0 ibias vbp vbpc vbn vbnc rd_bias
XGM    vdd 0 inp inn vbp vbpc vbn vbnc vctl outp outn rd_gm
XDEMOD vdd 0 ref0 ref45 sel swap outp outn iad ibd rd_demod
VSENSA iad    ia     0
VSENSB ibd    ib     0
XCCO   vdd 0 ia ib osca0 osca1 osca2 oscb0 oscb1 oscb2 rd_cco_pair
XCMFB  vdd 0 ia ib vbp vbpc vbn vctl rd_cmfb
XLA0  osca0  0  0  vdd  vdd  loada0  sky130_fd_sc_hd__inv_1
XLA1  osca1  0  0  vdd  vdd  loada1  sky130_fd_sc_hd__inv_1
XLA2  osca2  0  0  vdd  vdd  loada2  sky130_fd_sc_hd__inv_1
XLB0  oscb0  0  0  vdd  vdd  loadb0  sky130_fd_sc_hd__inv_1
XLB1  oscb1  0  0  vdd  vdd  loadb1  sky130_fd_sc_hd__inv_1
XLB2  oscb2  0  0  vdd  vdd  loadb2  sky130_fd_sc_hd__inv_1

* ring start, one stage of each ring held low for the operating point
.ic v(xcco.n0a)=0 v(xcco.n0b)=0

* centre-current loop near its working point, and more Newton steps
.nodeset v(xcmfb.int)=1.0 v(vctl)=0.72
.option itl1=500 itl6=500

* current into ring A less ring B, 1 V per uA
HA     ida    0      VSENSA  1meg
HB     idiff  ida    VSENSB  -1meg

*------------------------------------------------------------------------------
* heater switch on, with the bench heater
*------------------------------------------------------------------------------
VCLKH  clkh   0      {vdd}
RCLKH  clkh   clk    100
VHS    vddh   htop   0
XRH    htop   heat   sky130_fd_pr__res_generic_po  w=2  l=41.5
XHEAT  vddh 0 clk heat rd_heater

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let heater_mw = (v(htop) - v(heat)) * i(vhs) * 1e3
echo "heater_mw = $&heater_mw"

* SWAP is high and REF0 low, so OUTP feeds ring A
ac lin 1 80k 80k
let gm_us = mag(v(idiff))
let gm_lag_deg = -ph(v(idiff)) * 180 / pi
echo "gm_us = $&gm_us"
echo "gm_lag_deg = $&gm_lag_deg"

noise v(idiff) VIN lin 1 80k 80k 1
setplot noise1
let input_nv = inoise_spectrum * 1e9
echo "input_nv = $&input_nv"

save v(osca0) v(osca1) v(osca2) v(oscb0) v(oscb1) v(oscb2) v(xdemod.ga) v(xdemod.gb) i(vsensa) i(vsensb)
tran 0.2n $&chain_stop 0 2n
let suma = v(osca0) + v(osca1) + v(osca2)
let sumb = v(oscb0) + v(oscb1) + v(oscb2)
let ia = i(vsensa)
let ib = i(vsensb)
let ga = v(xdemod.ga)
let gb = v(xdemod.gb)
wrdata chain.dat suma sumb ia ib ga gb
.endc
.end
