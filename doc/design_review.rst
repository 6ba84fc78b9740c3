.. ---------------------------------------------------------------------------
.. design_review.rst : review findings and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

1. Findings of the plan's review
--------------------------------

The plan was reviewed before design work by reviewers who had no part in it.
The table below keeps each finding with its failing case, its severity, the fix
taken and the test or run that covers it. Where a cover waits for a part that
is not built yet, the row says so, and the part is listed in signoff/pending.
The rows, benches, faults and tests named as covers ran in the whole .ci/run
of a clean clone of commit 76e465f, on every block but rd_heater extracted,
and a cover that names another run gives it in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - BIT and WORD of one strobe came from different periods, so an isolated
       zero at 40 deg unwrapped to -42 instead of +22 and the residue was off
       by about 73 counts (7.5 deg).
     - high
     - WORD is the state S and BIT the decision taken from it, both registered
       at the same heater clock edge. The swap sign of a window is the one in
       force during it.
     - tests/test_estimator.py (shifted record, BIT of another period, both
       refused); the loop bench refuses a record whose window gains do not
       fit their references. The logic bench's case bits_alternate
       (22.5 deg, benches/logic/rd_control_tb.sv) checks BIT, WORD and the
       swap sign of every strobe against its reference model.
   * - DR2
     - A sinusoidal ETF was assumed. With square heating the REF0 gain at
       40 deg is 0.936 of the fundamental's and a sinusoidal inverse reads
       42.0 deg.
     - high
     - D0(p) and D45(p) with odd harmonics to the 15th (ring_diffuse/etf.py),
       used by the estimator and the test records.
     - tests/test_estimator.py at 5 and 40 deg on records of the harmonic ETF;
       row model_agreement (the model's open-loop gain, built on the same
       harmonics, against the transistors' at every corner).
   * - DR3
     - Standard pfet_01v8 leaves the cascoded tail 0.2 V at 1.62 V, and lvt
       with its well on its sources leaves the pair 30 mV.
     - high
     - pfet_01v8_lvt pair with its well on VDD.
     - noise bench prints pair_vsd_v, tail_vsd_v and sink_vsd_v. Its row
       runs at the slow corner, 125 C, alone; signoff sim runs at typical and
       fast, 125 C, gave 0.25 and 0.23 V of pair VSD. The crossing runs of
       doc/crossings.rst gave 0.191 V at ff, 1.62 V and 125 C, where no row
       is missed.
   * - DR4
     - The noise bench would have measured the thermopile's 2 x 10 kohm.
     - medium-high
     - Noiseless source resistance, output current read through sense
       sources, the source's share printed apart.
     - noise bench (input_nv_rthz and source_nv_rthz).
   * - DR5
     - Binary counters captured across clock domains read 0x1F for a step
       from 0x0F to 0x10.
     - high
     - Gray counters on both edges of every ring tap, captured on REF45's
       falling edge and used 1.56 us later.
     - The logic bench's case mid_transition places 24 ring edges within
       3 ps of a REF45 fall and mixes old and new bus bits in the capture,
       and the planted fault binary_count_bus (binary buses) is caught by it.
       The flow's rows time each Gray bus to one tap period at 6.93 MHz.
   * - DR6
     - A per-period word was unwrapped in a window too narrow for G = 47 with
       3 sigma mismatch, costing 3.15 deg.
     - high
     - WORD carries S modulo 64, unwrapped by the sign that BIT gives.
     - tests/test_estimator.py at 41 deg and at 4 sigma mismatch with a gain
       of 40 counts.
   * - DR7
     - Swapping steps the oscillator inputs by twice the chopped offset, and
       a 46 ns input time constant turns that into 1.3 deg.
     - high
     - Oscillator input time constant of 10 ns or less.
     - rows oscillator_input_tau_a and oscillator_input_tau_b (10 ns at
       every corner). A loop run at typical with side A's ten sink units
       4 % wider (0.8 uA of offset, schematic transconductor, drawn rings)
       read +0.11 deg at 5 deg and +0.71 deg at 40 deg against +0.83 and
       +0.44 deg without it (signoff sim loop in patched copies). The shifts
       of -0.72 and +0.27 deg exceed the plan's 0.2 deg, but a single
       16-period record also carries the capture quantisation of DR17, so
       they bound the offset term rather than measure it. The model takes X,
       each ring's input time constant and the swap delay from its block
       runs (tests/test_model.py checks the swap-edge term 2 X tau Kcco),
       and row phase_offset holds the result over 30 mismatch samples.
   * - DR8
     - HOLD left the decision running, so words were unwrapped in the wrong
       window and the loop gave ones for 260 periods after release.
     - high
     - HOLD keeps SEL and BIT at 0 and clears S after each strobe. The first
       window after release starts from S = 0 with SWAP at 0.
     - openloop bench; the loop bench runs four HOLD windows before every
       record. The logic bench's case hold_entry_exit checks HOLD entry and
       release through the synchroniser, and reset_mid_window the restart.
   * - DR9
     - A record truncated by an even number of periods passed.
     - medium
     - A record declares its period count and starts at release. Another
       count, an odd count or a first SWAP of 1 is refused.
     - tests/test_estimator.py (truncated by one and by two periods, odd
       count).
   * - DR10
     - The budget had no flicker term. Small sinks alone gave 40 nV/rtHz.
     - high
     - Sinks of 360 um2 each and a pair of 600 um2 with L = 2 um.
     - noise bench at the slow corner, 125 C.
   * - DR11
     - Harmonics, Gm at 125 C and Kcco at the fast corner left the count gain
       near the 16-count limit.
     - high
     - Gm of 316 uS at typical from 22 uA a side, I0 of 2 uA (doc/failures.rst,
       5.1).
     - openloop bench at every corner. The first cut read 15.8 counts at
       slow, where the heater's power falls to about 0.70 of typical; the
       present one reads 21.7 at slow, 34.5 at typical and 38.9 at fast
       (signoff sim openloop, drawn rings, schematic transconductor).
   * - DR12
     - A loop run with 32 MHz rings took about 16 minutes.
     - high
     - Rings at 4 MHz with both edges of all three taps counted, which keeps
       the count rate of 12 MHz rings with two edges at a third of the ring
       edges to simulate. The loop deck's CPU time is measured.
     - doc/failures.rst (3.1, 3.2 and 3.4) gives the measured CPU times,
       still over the budget.
   * - DR13
     - Swapping breaks the first-order shaping of count quantisation, and
       with bits that follow SWAP a fit of scale and mismatch from the record
       alone fails.
     - high
     - The count scale is fitted over every window with the HOLD words that
       precede the record, so it stays defined when bits follow SWAP. Each
       oscillator's edges are counted in the test records.
     - tests/test_estimator.py at 22.5 deg with 16 counts of mismatch and at
       a whole-number advance. At 5 deg with exactly 300 counts a window the
       estimate reads 1.7 deg low, which stays a listed miss. Rows
       resolution and density_monotonic run the model, which counts each
       ring's edges, over 5 to 40 deg with eight ring-frequency shifts of
       1/16 count a window.

2. Second review
----------------

A second reading of the plan against the specification gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Disposition
     - Covered by
   * - 1
     - The offset row's model has no input for switch charge injection or for
       the pair and sink offset X, so 2 deg of demodulator offset at 3 sigma
       would pass with every row green.
     - Fixed. The offset command measures X and the net charge injected
       into each ring at each kind of commutation for every mismatch sample,
       on rd_gm and rd_demod loaded by rd_cco_pair, and runs the model with
       them. The injected charges read about +-0.9 fC, at the chain deck's
       own floor.
     - row phase_offset (30 fixed seeds); tests/test_model.py (charge lands
       in its own window and ring).
   * - 2
     - At 40 deg with 0.5 deg of lag, a 16-period record can hold no REF0
       window after the first, so every observed gain is scale x D45(p) and
       the scale is undefined.
     - Fixed. Every record is preceded by an even number of HOLD words (REF0
       gains of both SWAP signs), and the estimator fits the scale over them
       and the record together.
     - tests/test_estimator.py (all-ones record at 40.5 deg).

3. Review of the updated plan
-----------------------------

After the first transistor cut the plan was updated with its measured figures
and reviewed again by a reviewer who had no part in it. The table below keeps
the six findings with the fix taken and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - HOLD words span -14 to +64 over 5 to 40 deg, G of 20 to 45 and 17
       counts of mismatch, so no fixed 64-value window holds them.
     - high
     - HOLD words are unwrapped about the record's own REF0 gain of the same
       SWAP sign, and rd_control removes the measured ring mismatch, so the
       words stay near G D0(p).
     - tests/test_estimator.py (a negative HOLD word at 5 deg and a word of
       63 at 40 deg with a gain of 45, both without the removal; words within
       0 to 8 at 5 deg with it).
   * - DR15
     - Ring mismatch of 10.6 % rms (96 counts a window at 3 sigma) cannot be
       sized away while the input time constant stays at 10 ns.
     - high
     - rd_control takes the mismatch from the raw count differences of each
       HOLD swap pair at full width and subtracts it, with the swap sign, from
       every later window. Over an even record the subtractions sum to zero.
     - row oscillator_mismatch (30 fixed seeds); tests/test_control_cosim.py
       with 25 and 70 counts of mismatch; the logic bench's case
       mismatch_70 with the faster ring at 6.93 MHz; a loop run at typical with ring
       A's three ramp capacitors 5 % larger (schematic rings, signoff sim
       loop in a patched copy) read +0.67 deg at 5 deg and +0.49 deg at
       40 deg, inside the 2 deg row.
   * - DR16
     - The nine long decks do not fit the two-core CI budget.
     - high
     - Quiet devices bypassed in the loop and openloop decks after a
       comparison against a tight run of the same cut; every long deck's CPU
       time recorded.
     - doc/failures.rst 3.4 and the README's run table. The whole .ci/run
       took 86 minutes on eight cores and 429 CPU minutes, still over the
       budget and listed in signoff/pending (loop_cpu_time).
   * - DR17
     - Coherent capture quantisation at a whole-number advance, and a slow
       corner G near 20, let the model miss the transistors' gain by more
       than 5 % for no fault of either.
     - high
     - About 35 % more transconductance from pair current (22 uA a side);
       the openloop bench reads the gain from the rings' interpolated tap
       edges as a fractional count difference and checks the words against
       it.
     - openloop bench at every corner (ring_diffuse/counts.py,
       tests/test_counts.py); tests/test_estimator.py sweeps the window
       count's fraction at G = 16 and 33; row model_agreement at every
       corner, both gains read as fractional counts.
   * - DR18
     - Signal and chopped ETF DC alone take 29 to 34 % of the rings' input
       range.
     - medium
     - Rows on each ring's linearity over 55 to 145 % of I0, and the cco
       bench prints the frequency at 145 % of I0 for the logic's clock
       constraint.
     - rows oscillator_range_a and oscillator_range_b at every corner.
   * - DR19
     - Ring edges kick their input nodes and interleaved rings couple, so a
       small differential input could be held in a lock range.
     - medium-high
     - The rings are interleaved with grounded tap columns and metal shields
       at every boundary between A and B (layout/rd_cco_pair.py).
     - row oscillator_deadzone on the drawn core at typical. It is missed,
       225.5 % at best against 20 % after three attempts. With only the
       transconductor drawn it reads 1.8 %, and with only the ring pair
       drawn 220.7 %, so the extracted coupling of 0.05 to 0.18 fF between
       one ring's taps and the other's input pulls the rings while they run
       at one frequency (doc/failures.rst, 7.3). The ring pair was redrawn
       with the rings apart (DR20), and the row then read 2.68 % in the
       whole .ci/run of commit af63486.

4. Review of the centre-current loop and ring isolation
-------------------------------------------------------

The plan's centre-current loop, the redrawn ring pair and the CI budget were
reviewed before design work by a reviewer who had no part in them. The table
below keeps the five findings with the fix taken and the run that covers
each. Every row named there was met in the whole .ci/run of commit af63486,
and the README gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - A coupling limit set per net pair would pass while the dead-zone row
       fails. Each of IA, IB, PBA and PBB saw about 0.2 fF from the other
       ring's full-swing nets, spread over pairs of 0.05 to 0.1 fF, and that
       sum gave 0.6 counts a window.
     - high
     - The limit is the sum from the other ring's full-swing nets into each
       of the four nets, below 0.01 fF. The rings are drawn in two halves,
       each with its own tracks between grounded shields and grounded walls
       at the centre (doc/failures.rst, 6.5).
     - ring_diffuse/coupling.py on the extracted ring pair reads 0 fF into
       each of the four nets. Row oscillator_deadzone on the drawn core
       with rd_cmfb in the chain.
   * - DR21
     - rd_cmfb is a path between the rings that extraction cannot see. Each
       edge of ring A kicks IA through its own starving devices, and a loop
       with 0.5 MHz unity gain passes about 6 % of it to ring B through
       VCTL.
     - high
     - Unity-gain frequency at 100 kHz or below, with its 3.2 pF integrator
       on an internal node behind a 4 to 1 fold; rd_cmfb in the dead-zone
       deck and every chain deck.
     - rows cmfb_unity_gain, cmfb_phase_margin and cmfb_gain_margin at every
       corner; row oscillator_deadzone with rd_cmfb in the chain; row
       startup. rd_cmfb is now drawn and extracted in every chain deck,
       where IA and IB couple by 0.46 fF inside it (doc/failures.rst, 6.7).
   * - DR22
     - A centre-current tolerance of 25 % at 3 sigma does not fit the
       signal's absolute current, which takes 0.58 to 0.68 uA of a ring
       whatever I0 is, and a ring at 2.5 uA peaks past the 6.93 MHz the
       logic was timed for.
     - high
     - 15 % at 3 sigma and at every corner. The cco bench repeats its range
       sweep about a centre current 15 % low and 15 % high, and the tap
       clocks are constrained at the highest frequency a ring reaches there
       at ff, 1.62 V and 125 C (7.93 MHz, doc/crossings.rst).
     - rows centre_current, centre_current_mismatch (30 fixed seeds),
       centre_current_spread_running, oscillator_range_low_a/b and
       oscillator_range_high_a/b; the flow bench's slack rows at 125 ns.
   * - DR23
     - An lvt PMOS amplifier sensing the ring inputs has no headroom at
       1.62 V. With its gates at 0.62 to 0.68 V its tail is left 0.17 to
       0.34 V, and starved it would leave VCTL at 0 and I0 near 6 uA.
     - high
     - Current sensing: NMOS units with their gates on IA and IB copy the
       rings' currents, a PMOS mirror folds their sum four to one against a
       reference of sink units on VBN, and the difference integrates.
     - cmfb, centre and startup benches at the three corners and at ss,
       1.62 V, -40 C (doc/crossings.rst).
   * - DR24
     - The CI budget was set per deck alone, while the whole run shares
       eight cores and slows each deck by about 1.5.
     - high
     - The budget is the whole .ci/run's wall time on eight cores and the
       long decks' CPU time as a ratio on one machine. KLU in the openloop
       and dead-zone decks, the openloop deck counting from the first window
       after reset, the dead-zone deck's Newton tolerance, and the readout's
       configuration started first with the drawn cells beside it
       (doc/failures.rst, 3.5).
     - the README's time table and signoff/pending (loop_cpu_time).

5. Review of the capture range, trim and temperature plan
---------------------------------------------------------

The centre-current loop's capture range was measured with a DC current taken
from and given to both demodulator outputs in the centre bench's chain, and
that finding (DR25) and the trim and temperature plan were then read by one
reviewer who had no part in them. The table below keeps the six findings
with the fix taken and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - The centre loop reached too little on the starved side. I0 stayed
       within 15 % of 2 uA only up to 1.0 uA taken a side at typical, less
       at slow, and 1.0 uA at fast, and two of the 30 seeds of the centre
       bench at slow read -35.2 and -17.3 %. The fixed 0.6 uA into the VCTL
       diode kept VCTL from falling far enough.
     - high
     - The fixed current is gone. A pair on one sink unit compares the
       integrator with VBN, and its integrator side feeds the VCTL diode
       through a PMOS mirror, so the four trim units take 0 to 16 uA
       (doc/failures.rst, 9.5).
     - rows capture_taken and capture_given at every corner;
       centre_current_mismatch at every corner; the planted fault
       cmfb_half_tail (the drive's tail at half width), caught by
       capture_given.
   * - DR26
     - Stability was shown only at the working point, while the loop's gain
       follows the drive's current (47 kHz with 1.0 uA taken to 119 kHz
       with 2.5 uA given at typical).
     - high
     - The pair's gain is highest at its balance and falls towards both
       ends, and the error current into the integrator is cut to
       0.125 uA, so the unity gain runs from 37.1 to 62.3 kHz over the
       range at the three corners and reaches 78.1 kHz at ss, 1.62 V,
       -40 C with low passives.
     - the cmfb bench's figures at 2.5 uA taken and given, held by rows of
       their own at every corner.
   * - DR27
     - The start-up detector was a second floor on the starved side: it
       released only while the drive passed more than its reference
       current, so with 1.5 uA taken at typical INT was held at 0.61 V.
     - high
     - The start-up path compares a copy of the drive's current with 0.07
       to 0.1 uA and mirrors the deficit into the integrator. The drive
       passes at least 0.25 uA at either end of the range, so the path is
       off there.
     - the capture bench prints the start-up path's current at both
       extremes, held by rows of their own at every corner; row startup.
   * - DR28
     - The temperature rows assumed one slope and an averaging that does
       not happen: eight conversions that share one ring frequency share
       their capture bias (0.18 deg rms at G = 21, 1.6 K after trim).
     - high
     - Each phase error is turned into kelvin with the law's slope at its
       own temperature, and each temperature's eight conversions run over
       the resolution command's eight ring-frequency shifts.
     - the temperature command at every corner (rows temperature_error and
       temperature_resolution); tests/test_temperature.py.
   * - DR29
     - A transient is noiseless, so each 48-period record of the
       temperature loop carries one fixed capture error of 0.14 to 0.17 deg
       rms, three times the lag drift that the run is meant to find.
     - medium-high
     - make temperature-loop reads the final state from the rings'
       interpolated tap edges and gives it to the estimator in place of the
       words' integer state.
     - make temperature-loop (section 7 of the datasheet);
       tests/test_temperature_loop.py and tests/test_estimator.py.
   * - DR30
     - A trim file that named only the corner, temperature and error would
       pass a trim from one mismatch sample to another of the same corner
       and leave about 1.2 K.
     - medium
     - Records and trim files name the corner, the netlist (model,
       schematic or extracted) and the mismatch seed, and the estimator
       refuses a trim of another part.
     - tests/test_trim.py (trims of another corner, seed and netlist).
