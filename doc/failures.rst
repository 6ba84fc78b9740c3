.. ---------------------------------------------------------------------------
.. failures.rst : design failures, causes and fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure met while designing is kept here with its cause and fix. A
figure names the run that gave it.

1. Estimator
------------

1.1 HOLD words unwrapped in a fixed window
   A HOLD word spans more than 64 values over phase and mismatch: about -13
   counts at 5 deg with 16 counts of mismatch and 61 counts at 40 deg with
   4 sigma mismatch and a gain of 40. Unwrapped into -4 to 59, such words
   gave a negative count scale or a refused record in records made by
   tests/loopsim.py. Each HOLD word is now unwrapped about the record's own
   REF0 gain of the same SWAP sign, and window 1, which always runs on REF0
   with SWAP 0, gives that centre for SWAP 0.

1.2 Quantisation at a whole-number advance (listed miss)
   With exactly 300 counts a window, every capture leaves the same fraction
   and swapping doubles it every pair. At 5 deg over 16 periods the estimate
   reads 1.7 deg low (tests/test_estimator.py,
   test_whole_count_advance_at_5_degrees). The estimator cannot see the
   fractions, so the case stays a listed miss. Finer capture of the ring
   phase would reduce it.

2. Control logic
----------------

2.1 Strobes withheld after release
   The plan withheld STROBE for the first swap pair after HOLD is released,
   while the state restarts from zero at the first window. The record then
   starts from an unknown state, and the residue equation of the estimator
   no longer holds. STROBE is now given for every window, in HOLD too, and
   a record starts at the first window after release, which always runs on
   REF0 from S = 0 with SWAP at 0.

2.2 A lost STROBE edge in d_cosim
   With ten output bits, ngspice 45's d_cosim dropped the STROBE rise after
   the second falling edge of the heater clock, although Verilator alone and
   Icarus gave the right sequence. Bringing the falling-edge strobe flop out
   as an eleventh, unbridged output bit cured it. The cause was not found,
   and tests/test_control_cosim.py would catch a return of the fault.

3. Oscillators
--------------

3.1 Loop deck far over its CPU budget
   With rings at 12 MHz counting both edges of one tap, the loop deck did not
   finish within its 45 minutes (signoff sim loop --corner typical
   --at etf_phase=40). A 20 us cut of the same deck took 467 s, and with the
   logic removed 10 us still took 117 s, while with the rings replaced by two
   diodes 10 us took 0.7 s. The rings alone set the cost: each stage had three
   sharply switching nodes, so about 1300 time points were accepted for each
   microsecond. The rings now run at 4 MHz and the logic counts both edges of
   all three taps of each ring, so the count rate (24 M counts/s at 2 uA) and
   the count gain are unchanged. Each stage has one slow ramp and two
   switching nodes, and the pair costs 0.45 s of CPU for each microsecond
   with a 2 ns maximum step.

3.2 Loop deck still over the plan's 8 minutes (DR12)
   With the 4 MHz rings the loop deck took 35.9 minutes of CPU at the typical
   corner (signoff sim loop --corner typical --at etf_phase=40, one thread).
   The openloop deck took 33.3 minutes. A 10 us cut showed 9.3 s of CPU for
   each microsecond, with about 1700 time points a microsecond and 0.8 ms a
   Newton iteration for about 215 MOSFETs. The adc bridges on the six taps
   added about twelve time points a tap edge while a clock-tree capacitor
   loaded the crossing inverters, and the nine hd inverters that loaded the
   outputs in the bench were evaluated at every iteration. The tree
   capacitors were taken off the tap nets and the output loads became 5 fF
   capacitors. In the whole run of the configuration afterwards (one thread a
   deck, eight decks at once on eight cores) the loop deck took 30 to 31
   minutes at typical, 21 at slow and 35 to 37 at fast, and the openloop deck
   20 to 31 minutes. The loop stays over 8 minutes, within its 45-minute
   limit, and the configuration doubles every time-out for the fast corner's
   sake.

3.3 Oscillator mismatch five times the budget (open)
   Eight mismatch seeds of the first ring design at the typical corner (plain
   ngspice with the tt_mm library, not through signoff) gave an A to B
   frequency difference of 8.0 % rms, about 72 counts a period at 3 sigma
   against the 16 counts that the state range of -55 to +58 allows. The NMOS
   input mirror dominates, because its devices are small to keep the input
   time constant below 10 ns (DR7). Four times the mirror area halved the
   spread but raised the input time constant to 9.5 ns through the PMOS
   mirror. The present rings use 2/1 um mirror units and have not been run
   with mismatch. A larger center current, a wider state range or degenerated
   mirrors must be weighed before the offset row is built.

4. Demodulator
--------------

4.1 Switches that did not conduct at the slow corner
   At the slow corner (ss, 1.62 V, -40 C) the openloop bench read 0 counts a
   period and the loop record held no REF45 window (signoff sim openloop
   --corner slow). The standard nfet switches had their sources at the
   oscillator input, 0.66 V, and with the body effect a 1.62 V gate left
   them barely on. The transconductor's outputs rose to 1.47 V, the pair and
   tail lost their headroom, and no signal reached the rings, which ran in
   step. The switches are now nfet_01v8_lvt of the same size. A 14 us cut of
   the slow loop deck then showed OUTP at 0.717 V against 0.681 V at IA.

4.2 Ring start in the readout decks
   The slow corner's 0 counts were first taken for rings that had not
   started after the 2 us supply ramp of the readout decks. A 5 us cut showed
   the rings running at 2.2 MHz, and the cause was 4.1. The readout decks now
   start from the operating point with one stage of each ring held low by
   .ic, so that the start does not hang on numerical noise. The start-up row
   keeps its 10 us supply ramp, where both rings started at every corner.

5. Loop gain
------------

5.1 Open-loop gain short at the slow corner (open, first attempt)
   The openloop bench read 15.81 counts a period at the slow corner against
   the specification's 16, with 26.4 at typical and 29.8 at fast (signoff run
   of the whole configuration in a clean clone). The bench ETF scales its EMF with heater
   power, and at 1.62 V with the high poly corner the heater gives about
   0.70 of the typical 3.03 mW (estimated from the supply and the kit's
   55.6 against 48.2 ohm/sq), so the thermopile gives about 1.4 mV. Gm at
   -40 C (266 uS in the noise bench) and Kcco at the slow corner
   (1.56 MHz/uA against 1.96 in the cco bench) left the rest. The plan's count-gain budget (DR11) did not include the
   heater supply. The fix to try is about 25 % more count gain at every
   corner, from smaller ring capacitors or more pair current, while the fast
   corner stays within the 40 counts that the state range allows.
