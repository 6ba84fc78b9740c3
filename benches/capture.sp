* capture.sp : centre current held by rd_cmfb with 2.5 uA taken from and given to the rings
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
* current taken from each demodulator output
*------------------------------------------------------------------------------
* Set in the control section, +2.5 uA taken and then -2.5 uA, which is given.
* The 100 Mohm across each source passes 6 nA at the ring inputs' 0.6 V.
ITA    iad    0      dc 0
ITB    ibd    0      dc 0
RTA    iad    0      100meg
RTB    ibd    0      100meg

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
XCMFB  vddf   0  ia  ib  vbp  vbpc  vbn  vctl                         rd_cmfb
XLA0   osca0  0  0  vdd  vdd  osca0n  sky130_fd_sc_hd__inv_1
XLA1   osca1  0  0  vdd  vdd  osca1n  sky130_fd_sc_hd__inv_1
XLA2   osca2  0  0  vdd  vdd  osca2n  sky130_fd_sc_hd__inv_1
XLB0   oscb0  0  0  vdd  vdd  oscb0n  sky130_fd_sc_hd__inv_1
XLB1   oscb1  0  0  vdd  vdd  oscb1n  sky130_fd_sc_hd__inv_1
XLB2   oscb2  0  0  vdd  vdd  oscb2n  sky130_fd_sc_hd__inv_1

* start-up path, read from a bench copy
* The eight start-up devices can't be probed by name in an extracted
* netlist, so a copy of them with its gate and drain held by buffers at DET
* and INT carries the same current without loading either node.
EDET   detc   0  xcmfb.det  0  1
EINT   intc   0  xcmfb.int  0  1
VREP   vdd    reps   0
XMREP  intc   detc   reps   vdd  sky130_fd_pr__pfet_01v8  w=20  l=1  m=8  ad=5.8  as=5.8  pd=40.58  ps=40.58

* loop nodes near their working point, and more Newton steps
* VCTL follows VBN, which falls by about 0.2 V a volt of supply over the
* corners.
.nodeset v(xcmfb.int)=1.0 v(vctl)={0.72-0.2*(vdd-1.8)}
.option itl1=500 itl6=500

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
* Each extreme is an operating point taken as the start of a short
* transient, refused as in the centre bench when INT drifts by 0.02 mV or
* more and tried again with another gmin and reltol. No figure of a side is
* printed when all eight of its tries are refused.
.control
set num_threads=1
save v(xcmfb.int) i(vsensa) i(vsensb) v(vctl) i(vrep)

* 2.5 uA taken from each output, then given to it
set sides = ( taken given )
set currents = ( 2.5e-6 -2.5e-6 )
foreach point 1 2
  set side = $sides[$point]
  alter ita dc = $currents[$point]
  alter itb dc = $currents[$point]
  set balanced = 0
  foreach tolerance 1e-3 1e-4
    foreach conductance 1e-12 1e-13 1e-14 1e-11
      if $balanced = 0
        option gmin=$conductance reltol=$tolerance
        tran 2n 200n
        meas tran ia find i(vsensa) at=0
        meas tran ib find i(vsensb) at=0
        meas tran startup find i(vrep) at=0
        meas tran vctl_v find v(vctl) at=0
        meas tran int_start find v(xcmfb.int) at=0
        meas tran int_end find v(xcmfb.int) at=200n
        let drift_mv = 1e3 * abs(int_end - int_start)
        if drift_mv < 0.02
          set balanced = 1
          let dev_pct = 100 * (0.5e6 * (ia + ib) - 2) / 2
          let startup_na = abs(startup) * 1e9
          echo "capture_{$side}_drift_mv = $&drift_mv"
          echo "capture_{$side}_dev_pct = $&dev_pct"
          echo "capture_startup_{$side}_na = $&startup_na"
          echo "capture_{$side}_vctl_v = $&vctl_v"
        else
          echo "$side: operating point refused at gmin $conductance and reltol $tolerance, INT drifts $&drift_mv mV"
        end
      end
    end
  end
end
.endc
.end
