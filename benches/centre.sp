* centre.sp : rings' centre current held by rd_cmfb in the signal chain
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
.include $ROOT/spice/rd_cmfb.spice
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies and the 5 uA reference
*------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VSC    vdd    vddf   0
IREF   vdd    ibias  5u
RREF   vdd    ibias  10meg
CREF   vdd    ibias  1p

*------------------------------------------------------------------------------
* thermopile, 2 x 10 kohm at 0.3 V
*------------------------------------------------------------------------------
VCM    cm     0      0.3
RSP    cm     inp    10k
RSN    cm     inn    10k

*------------------------------------------------------------------------------
* signal chain, switches held with REF0 high, SEL and SWAP low
*------------------------------------------------------------------------------
RREF0  vdd    ref0   1k
RREF45 0      ref45  1k
RSEL   0      sel    1k
RSWAP  0      swap   1k
XBIAS  vdd    0  ibias  vbp  vbpc  vbn  vbnc                         rd_bias
XGM    vdd    0  inp  inn  vbp  vbpc  vbn  vbnc  vctl  outp  outn    rd_gm
XDEMOD vdd    0  ref0  ref45  sel  swap  outp  outn  iad  ibd        rd_demod
VSENSA iad    ia     0
VSENSB ibd    ib     0
XCCO   vdd    0  ia  ib  osca0 osca1 osca2 oscb0 oscb1 oscb2          rd_cco_pair
XCMFB  vddf   0  ia  ib  vbp  vbpc  vbn  vctl                            rd_cmfb
XLA0   osca0  0  0  vdd  vdd  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vdd  vdd  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vdd  vdd  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vdd  vdd  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vdd  vdd  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vdd  vdd  oscb2n  sky130_fd_sc_hd__inv_1

* loop nodes near their working point, and more Newton steps
* Without them the operating point can fail at the slow corner, and ngspice
* then falls back to a pseudo-transient that ends away from balance. VCTL
* follows VBN, which falls by about 0.2 V a volt of supply over the corners.
.nodeset v(xcmfb.int)=1.0 v(vctl)={0.72-0.2*(vdd-1.8)}
.option itl1=500 itl6=500

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
* The figures are read at the operating point, where the rings sit at their
* metastable point. No stage current of a ring returns to its input node, so
* the input currents are those that the transconductor and the trim sinks
* leave, as they are on average while the rings oscillate.
*
* The operating point is taken as the start of a short transient. When Newton
* fails, ngspice falls back to a pseudo-transient whose end state can leave
* the integrator unbalanced, and INT then drifts. INT integrates 0.125 uA on
* 3.2 pF, so the 0.02 mV allowed in 200 ns is 0.3 nA, 0.3 % of it; a
* balanced INT moves by under 0.01 mV. A refused operating point is tried
* again with another gmin and reltol, which change Newton's path and not the
* answer, and no figure is printed when all eight are refused.
*
* The pseudo-transient runs 100 us in place of ngspice's 10 us, because the
* centre loop needs tens of microseconds to settle from where Newton left it.
* With 10 us, one mismatch sample of the extracted chain at the slow corner
* was refused eight times.
.control
set num_threads=1
optran 1 1 1 100n 100u 0
save v(xcmfb.int) i(vsensa) i(vsensb) i(vsc) v(vctl) v(xcmfb.sns)
set balanced = 0
foreach tolerance 1e-3 1e-4
  foreach conductance 1e-12 1e-13 1e-14 1e-11
    if $balanced = 0
      option gmin=$conductance reltol=$tolerance
      tran 2n 200n
      meas tran ia find i(vsensa) at=0
      meas tran ib find i(vsensb) at=0
      meas tran isupply find i(vsc) at=0
      meas tran vctl_v find v(vctl) at=0
      meas tran sense_vds_v find v(xcmfb.sns) at=0
      meas tran int_start find v(xcmfb.int) at=0
      meas tran int_end find v(xcmfb.int) at=200n
      let int_drift_mv = 1e3 * abs(int_end - int_start)
      if int_drift_mv < 0.02
        set balanced = 1
        let ring_a_ua = ia * 1e6
        let ring_b_ua = ib * 1e6
        let centre_ua = 0.5 * (ring_a_ua + ring_b_ua)
        let centre_dev_pct = 100 * (centre_ua - 2) / 2
        let cmfb_supply_ua = isupply * 1e6
        echo "int_drift_mv = $&int_drift_mv"
        echo "centre_ua = $&centre_ua"
        echo "centre_dev_pct = $&centre_dev_pct"
        echo "ring_a_ua = $&ring_a_ua"
        echo "ring_b_ua = $&ring_b_ua"
        echo "cmfb_supply_ua = $&cmfb_supply_ua"
        echo "vctl_v = $&vctl_v"
        echo "sense_vds_v = $&sense_vds_v"
      else
        echo "operating point refused at gmin $conductance and reltol $tolerance: INT drifts $&int_drift_mv mV"
      end
    end
  end
end
.endc
.end
