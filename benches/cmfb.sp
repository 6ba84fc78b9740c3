* cmfb.sp : loop gain of the centre-current loop, broken at VCTL, across its capture range
.include $ROOT/spice/rd_bias.spice
.include $ROOT/spice/rd_gm.spice
.include $ROOT/spice/rd_cmfb.spice
.include $ROOT/spice/rd_demod.spice
.include $ROOT/spice/rd_cco_pair.spice

*------------------------------------------------------------------------------
* supplies and the 5 uA reference
*------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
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
* Set in the control section: none at the working point, then 2.5 uA taken
* and 2.5 uA given. The 100 Mohm across each source passes 6 nA.
ITA    ia     0      dc 0
ITB    ib     0      dc 0
RTA    ia     0      100meg
RTB    ib     0      100meg

*------------------------------------------------------------------------------
* signal chain, switches held with REF0 high, SEL and SWAP low
*------------------------------------------------------------------------------
RREF0  vdd    ref0   1k
RREF45 0      ref45  1k
RSEL   0      sel    1k
RSWAP  0      swap   1k
XBIAS  vdd    0  ibias  vbp  vbpc  vbn  vbnc                          rd_bias
XGM    vdd    0  inp  inn  vbp  vbpc  vbn  vbnc  vctlg  outp  outn    rd_gm
XDEMOD vdd    0  ref0  ref45  sel  swap  outp  outn  ia  ib           rd_demod
XCCO   vdd    0  ia  ib  osca0 osca1 osca2 oscb0 oscb1 oscb2           rd_cco_pair
XCMFB  vdd    0  ia  ib  vbp  vbpc  vbn  vctl                             rd_cmfb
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
* loop break at VCTL, voltage and current injection
*------------------------------------------------------------------------------
* Both sources are zero at DC, so the operating point is the closed loop's.
* The rings sit at their metastable point there. The loop senses their input
* currents, which no stage current returns to, so the input diodes are
* linearised at the mean current they carry while oscillating.
VINJ   vctlj  vctl   dc 0  ac 0
IINJ   0      vctlj  dc 0  ac 0
VLOAD  vctlj  vctlg  0

* integrator probe, zero at DC
IPROBE 0      xcmfb.int  dc 0  ac 0

*------------------------------------------------------------------------------
* analysis
*------------------------------------------------------------------------------
* Middlebrook's double injection: Tv from the voltage run, Ti from the
* current run, and T = (Tv Ti - 1) / (Tv + Ti + 2) for the one loop. VINJ's
* current runs from the load side into rd_cmfb's output, so the current
* returned by rd_cmfb is -i(vinj). The working point prints under cmfb_, and
* the two ends of the capture range under cmfb_taken_ and cmfb_given_.
.control
set num_threads=1
save v(xcmfb.int) v(vctl) v(vctlj) i(vinj) i(vload)

* the working point, then 2.5 uA taken from each output and given to it
set prefixes = ( cmfb cmfb_taken cmfb_given )
set currents = ( 0 2.5e-6 -2.5e-6 )
foreach point 1 2 3
  set prefix = $prefixes[$point]
  alter ita dc = $currents[$point]
  alter itb dc = $currents[$point]

  * balance check
  * When Newton fails, ngspice falls back to a pseudo-transient whose end
  * state can leave the integrator unbalanced. A balanced INT stays put in a
  * short transient from the same operating point. The check allows 0.3 nA
  * into INT, 0.25 % of the 0.125 uA that it integrates, and turns it into a
  * drift in 200 ns with the capacitance measured at INT, 0.019 mV on
  * 3.2 pF. A capacitance taken as given would refuse every Newton point of
  * a smaller integrator. A refused operating point is tried again with
  * another gmin and reltol, which the .ac runs then keep.
  alter vinj acmag = 0
  alter iinj acmag = 0
  alter iprobe acmag = 1
  ac lin 1 10meg 10meg
  let int_pf = 1e12 / (2 * pi * 10e6 * mag(v(xcmfb.int)))
  let drift_limit_mv = 1e3 * 0.3e-9 * 200e-9 / (int_pf * 1e-12)
  set int_pf = "$&int_pf"
  set drift_limit_mv = "$&drift_limit_mv"
  alter iprobe acmag = 0
  set balanced = 0
  foreach tolerance 1e-3 1e-4
    foreach conductance 1e-12 1e-13 1e-14 1e-11
      if $balanced = 0
        option gmin=$conductance reltol=$tolerance
        tran 2n 200n
        meas tran int_start find v(xcmfb.int) at=2n
        meas tran int_end find v(xcmfb.int) at=200n
        let int_drift_mv = 1e3 * abs(int_end - int_start)
        if int_drift_mv < $drift_limit_mv
          set balanced = 1
          echo "{$prefix}_int_drift_mv = $&int_drift_mv"
          echo "{$prefix}_int_pf = $int_pf"
        else
          echo "operating point refused at gmin $conductance and reltol $tolerance: INT drifts $&int_drift_mv mV"
        end
      end
    end
  end

  alter vinj acmag = 1
  ac dec 40 10 1g
  let tv = -v(vctl) / v(vctlj)
  set voltage_run = $curplot

  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 10 1g
  let ti = i(vinj) / i(vload)

  let loop = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let frequency = real(frequency)
  settype decibel loop_db

  * unity gain and phase margin
  let npoints = length(loop_db)
  let found = 0
  let k = 1
  while k < npoints
    if found = 0
      if loop_db[k - 1] > 0
        if loop_db[k] <= 0
          let fraction = loop_db[k - 1] / (loop_db[k - 1] - loop_db[k])
          let ugf_khz = 1e-3 * exp(ln(frequency[k - 1]) + fraction * (ln(frequency[k]) - ln(frequency[k - 1])))
          let pm_deg = 180 + loop_deg[k - 1] + fraction * (loop_deg[k] - loop_deg[k - 1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if $balanced = 1
    if found = 1
      echo "{$prefix}_ugf_khz = $&ugf_khz"
      echo "{$prefix}_pm_deg = $&pm_deg"
    else
      echo "no unity-gain crossing between 10 Hz and 1 GHz"
    end
  end

  * gain margin at the first -180 degree crossing of the phase
  let found = 0
  let k = 1
  while k < npoints
    if found = 0
      if loop_deg[k - 1] > -180
        if loop_deg[k] <= -180
          let fraction = (loop_deg[k - 1] + 180) / (loop_deg[k - 1] - loop_deg[k])
          let gm_db = -(loop_db[k - 1] + fraction * (loop_db[k] - loop_db[k - 1]))
          let f180_mhz = 1e-6 * exp(ln(frequency[k - 1]) + fraction * (ln(frequency[k]) - ln(frequency[k - 1])))
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if $balanced = 1
    if found = 1
      echo "{$prefix}_gm_db = $&gm_db"
      echo "{$prefix}_f180_mhz = $&f180_mhz"
    else
      let phase_min_deg = vecmin(loop_deg)
      echo "the phase stays above -180 degrees up to 1 GHz, lowest $&phase_min_deg degrees"
    end
  end
  let dc_db = loop_db[0]
  if $balanced = 1
    echo "{$prefix}_dc_db = $&dc_db"
  end
end
.endc
.end
