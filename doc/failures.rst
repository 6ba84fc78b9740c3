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

3.3 Oscillator mismatch five times the budget
   Eight mismatch seeds of the first ring design at the typical corner (plain
   ngspice with the tt_mm library, not through signoff) gave an A to B
   frequency difference of 8.0 % rms, about 72 counts a period at 3 sigma
   against the 16 counts that the state range of -55 to +58 allows. The NMOS
   input mirror dominates, because its devices are small to keep the input
   time constant below 10 ns (DR7). Four times the mirror area halved the
   spread but raised the input time constant to 9.5 ns through the PMOS
   mirror.

   The mismatch is now removed in rd_control instead. Each HOLD swap pair
   gives it as the mean of the raw count differences, in which the signal
   cancels, and it is subtracted with the swap sign from every later window.
   Thirty fixed seeds of the drawn ring pair at the typical corner gave a
   mean of +0.14 % and a sigma of 7.90 %, a 3 sigma band of -23.6 to
   +23.8 % or about 71 counts a window (signoff sim cco_mismatch --corner
   typical --samples 30), which the row oscillator_mismatch holds to 40 %.

3.4 Loop deck cost, three attempts against 15 minutes (open)
   A 12 us cut of the loop deck at the typical corner (plain ngspice on the
   deck that signoff wrote, rusage all) took 58 s of CPU for 9825 accepted
   and 2368 rejected time points, 6.5 Newton iterations a point and 0.56 ms
   an iteration, of which 76 % went to loading devices. The rings set the
   time points: the ring pair alone with its tap inverters gave the same
   640 points a microsecond at 3.9 iterations a point. Replacing the kit
   resistors of the heater, the degeneration and the bias with ideal ones
   changed neither count, so they are not what needs the iterations.

   The first attempt let the time-step control keep its default tolerance
   (ngspice lowers trtol from 7 to 1 when a circuit holds XSPICE devices,
   and set xtrtol=7 restores it). The cut ran 1.6 times faster, but over a
   66 us HOLD cut the swap-signed gain a window fell from 26.3 to 24.6
   counts, against 25.95 from a run at reltol=1e-4, so it was dropped. The
   second attempt bypasses quiet devices (.option bypass=1). The same cut
   ran in 223 s against 342 s, and the gain a window moved by at most
   0.32 counts (26.25 to 26.58 against 25.94 to 26.37 without it), while
   the default tolerance itself lies 0.3 counts above the reltol=1e-4 run.
   The loop and openloop decks keep it. The third attempt changed the
   maximum step on a 24 us cut: 2 ns took 104 s, 4 ns 105 s, 8 ns 124 s and
   none at all gave 21 iterations a point, so 2 ns stays.

   The drawn core then made the decks dearer. A 12 us cut of the loop deck
   with the extracted transconductor and ring pair took 15893 time points,
   3734 of them rejected, against 12193 and 2368 on the schematic, and the
   drawn transconductor has 45 devices against 27. In the whole .ci/run in
   a clean clone, one thread a deck and eight decks at once on eight cores,
   the loop decks took 39 to 40 minutes at slow, 48 to 51 at typical and 55
   at fast, the openloop decks 37 at slow and fast and 44 at typical, and
   the dead-zone deck 25 (wall time of each run folder, with the cores
   shared). The run took 86 minutes of wall time and 429 CPU minutes, so a
   two-core machine would need about 215 minutes. The synchronisers then
   added one window to each readout deck, and the model's commands and the
   logic's flow came in. The whole .ci/run of commit 4fe78f3 took 92 minutes
   of wall time and 467 CPU minutes, of which the loop decks took 33 to 53
   minutes each, the openloop commands 30 to 43, the dead-zone deck 31, the
   30 offset samples about 26 CPU minutes together and the flow 8. The row
   loop_cpu_time in signoff/pending keeps it open.

3.5 Long decks against the 60-minute run
   Each lever was measured on the decks that signoff wrote for the drawn
   core (signoff sim signoff/ring_diffuse.toml loop --corner slow --at
   etf_phase=40, and deadzone --corner typical), cut to a fixed length and
   run with plain ngspice -b on one thread with rusage all. The CPU times
   below are ngspice's analysis time on this eight-core machine at a load
   average of 3 to 6, before and after run back to back, and each lever was
   checked against a run of the same cut at reltol=1e-4.

   KLU is kept in the openloop and dead-zone decks and was dropped from the
   loop deck. A 30 us cut of the
   slow loop deck took 83.4 s against 101.3 s, with a supply of 51.974 uA
   against 51.968 uA. A 79 us cut of the openloop deck took 194.3 s against
   240.3 s at slow and 268.4 s against 338.4 s at typical. The whole slow
   openloop deck read 22.03 counts a period with KLU against 21.77 at
   reltol=1e-4, and the deck without KLU had read 21.94 in the whole run.
   The whole slow loop deck at 40 deg read a phase error of +1.13 deg with
   a residue of 7 counts, against +0.37 deg and 0 at reltol=1e-4 and
   +0.81 deg in the whole run without KLU. By its residue the KLU run lies
   0.44 counts a window from the reltol=1e-4 run, over the 0.3 allowed,
   but the deck without KLU already lies about 0.37 away (0.44 deg at about
   1.2 deg a count a window), and KLU moves the figure from it by 0.31 deg.
   Most of the error is the deck's own tolerance, but KLU on the loop deck
   fails the 0.3-count test all the same, so the loop deck keeps Sparse.
   The dead-zone deck gained little: a 26.7 us cut over the first level
   took 244.7 s against 251.1 s, with the count at -0.3386 against -0.3379.

   A trtol of 5 in place of the 1 that ngspice sets beside XSPICE devices
   was dropped. With KLU the 79 us slow cut took 115.9 s against 194.3 s, and
   trtol values of 3 and 7 took 173.5 s and 114.9 s. Over four windows the
   counts stayed within 0.15 of the reltol=1e-4 run at trtol 3 and 5, but
   the whole slow openloop deck at trtol 5 read 22.23 counts a period
   against 21.77, and the whole slow loop deck at 40 deg read a phase error
   of +1.92 deg with a residue of 14 counts, against +0.37 deg and 0 at
   reltol=1e-4. At trtol 3 the whole loop deck took 653.4 s against 848.6 s
   with KLU alone and read +1.67 deg with a residue of 12, so it was dropped
   too. Four windows do not resolve a bias of 0.3 counts, because the
   deck's own tolerance scatters a window's count by up to 0.6. At
   reltol=1e-4 a trtol of 7 left the whole slow openloop deck at 21.81
   counts a period with a scatter of 0.05 a window, in 790.8 s against
   1196.5 s at trtol 1 and 712.1 s for the deck at its own tolerance with
   KLU. The whole slow loop deck at that setting, however, read +1.00 deg
   with a residue of 6 in 867.8 s, so it is neither cheaper nor within 0.3
   counts a window on the loop.

   The openloop deck now counts its 16 HOLD windows from the first after
   reset, which ends it at 228.5 us in place of 253.5 us. At reltol=1e-4 the
   first two swap pairs read 21.84 and 21.74 counts a window at slow and
   34.34 and 34.45 at typical. The words of windows 1 and 2 carry the whole
   ring difference, which cancels in their pair. The loop deck keeps its
   four HOLD windows. With one HOLD pair its record would hold the raw words
   of windows 1 and 2, which the estimator refuses once the mismatch passes
   about 10 counts, since it unwraps them about the mismatch-free gain.

   The dead-zone deck now stops Newton at reltol=1e-4 with trtol at 0.7, so
   its time step is that of reltol=1e-5. The cut took 214.3 s against
   251.1 s with the same time points, and the count read -0.3372. Bypassing
   quiet devices was dropped, because it moved ring A by 2.4 counts in the
   first window and the count to -0.284. Shorter windows or fewer levels
   were not tried. At the smallest level the rings' phase moves by about
   22 deg of a ring cycle a window, so the pull between them is taken over
   that span of their relative phase, as in a loop window, and a shorter
   window would take it over less.

   The order in which the runs start matters as much. signoff run starts
   them eight at once in the order of the rows, the locked file's first,
   so the fast openloop deck waits for the first deck to end, and the
   dead-zone deck, which a project row asks for, waits behind about a
   hundred shorter runs. With each deck's time in the whole run scaled by
   the kept levers above, a model of that order has the dead-zone deck
   start at about 40 minutes and the run end at about 66, to which the two
   cell configurations that the Makefile runs first add their own time.
   Started longest first, the same runs would end at about 54 minutes.

   The Makefile now starts the readout's configuration first on every core
   and runs the two drawn cells' configurations beside it on one core each.
   The whole .ci/run of commit af63486, with rd_cmfb in every chain deck and
   the longer cco sweep, took 52.8 minutes of wall time and 276.6 CPU
   minutes on this machine. The loop decks took 21 to 29 minutes each,
   the openloop commands 15 to 19 and the dead-zone deck 18, which started
   after the locked rows' runs and set the end. The 60 minutes are met on
   eight cores, but the loop and openloop decks are not a third cheaper,
   and two cores would need about 140 minutes, so loop_cpu_time stays in
   signoff/pending.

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

5.1 Open-loop gain short at the slow corner
   The openloop bench read 15.81 counts a period at the slow corner against
   the specification's 16, with 26.4 at typical and 29.8 at fast (signoff run
   of the whole configuration in a clean clone). The bench ETF scales its EMF with heater
   power, and at 1.62 V with the high poly corner the heater gives about
   0.70 of the typical 3.03 mW (estimated from the supply and the kit's
   55.6 against 48.2 ohm/sq), so the thermopile gives about 1.4 mV. Gm at
   -40 C (266 uS in the noise bench) and Kcco at the slow corner
   (1.56 MHz/uA against 1.96 in the cco bench) left the rest. The plan's count-gain budget (DR11) did not include the
   heater supply.

   The fix is more pair current, which keeps the ring frequency and so the
   loop deck's cost. With 20 uA a side and 18 uA sinks the noise bench read
   290 uS at typical but 311 uS at slow, -40 C, about 18.8 counts. The
   pair's output resistance (about 160 kohm) is not far above the switch
   and ring input (about 30 kohm), so at the slow corner about 16 % of the
   signal current stays in the pair. The pair now runs 22 uA a side from
   eleven tail units with W/L of 300/2 and 0.1 kohm of degeneration, and
   the sinks take 20 uA. The noise bench reads 316.4 uS at typical and
   333.7 uS at slow, -40 C (signoff sim noise on the schematic), and the
   openloop bench read 21.74 counts a period at the slow corner with the
   drawn ring pair and the schematic transconductor (signoff sim openloop
   --corner slow).

5.2 Sink headroom at the fast corner, cold
   With 20 uA sinks the noise bench read 0.197 V across the sink at fast,
   -40 C. The NMOS cascode gate is now set by a 0.6/8 um diode in rd_bias in
   place of 0.6/6 um, which raises VBNC, and every corner reads 0.233 V or
   more.

6. Layout
---------

6.1 Degeneration resistor shorter than the rules allow
   The kit's Magic rules read a res_high_po body 0.16 um shorter than drawn,
   so a length of 0.5 um fails the 0.35 um minimum, as the kit's own
   generator does. The resistors are drawn and simulated at 0.51 um (96.8
   against 96.2 ohm). Splitting each into four pieces gave the same value
   but LVS compared the merged size, so each leg is one piece, placed
   dummy, A, B, dummy.

6.2 Wiring of ring B under the capacitor plate
   A first arrangement of rd_cco_pair routed ring B's band under the
   grounded MiM plate, which gave IB 9.8 fF against IA 4.1 fF and PBB
   7.4 fF against PBA 1.8 fF after extraction. The second arrangement ran
   all tracks in one band above the supply rail, A beside B for each role,
   each between grounded shields, which coupled the rings (6.5).

6.3 Drawn rings run slower than their estimated wiring
   The extracted ring pair runs at 3.84 MHz at typical with Kcco of
   1.89 MHz/uA, against 4.00 MHz and 1.96 MHz/uA on the schematic with its
   estimated wiring (signoff sim cco on both). The count gain above was
   measured with the drawn rings.

6.4 A schematic fault no longer reached the simulation
   The planted noise fault made the side B sink units small in the
   schematic of rd_gm. Once rd_gm was drawn, the rows simulate its
   extracted layout, so a schematic patch no longer changes what is
   simulated, and the layout script draws its sink fingers in shared
   strips that do not take a smaller unit. The circuit fault now shortens
   the demodulator's overlap delay in rd_demod, which is still simulated
   from its schematic, and the demod_overlap row catches it (signoff sim
   demod --corner typical in a patched copy read -0.22 ns against the
   0.2 ns minimum).

6.5 Ring-to-ring coupling through crossing stubs
   The second arrangement interleaved the rings as A0 B0 B1 BM AM A1 A2 B2,
   with all ten tracks over the whole length. Every stub ran up on met2
   through the tracks below its own, and IB and IA were the lowest, so the
   stubs of both rings' taps crossed them. A shield beside a track does not
   lie between the track and a stub that crosses it. Summed from the other
   ring's full-swing nets, the extraction gave 0.196 fF into IA, 0.196 into
   PBA, 0.199 into IB and 0.211 into PBB, which pulled the rings (7.3).

   The pair is now drawn with ring A in the left half and ring B, mirrored,
   in the right half, the two mirror slots meeting at the centre. Each ring
   has its own five tracks over its own half, and grounded li, met1, met2
   and met3 walls close the centre. The extraction writes every coupling
   (cthresh 0) and has no line at all from one ring's full-swing nets to
   the other ring, so each of the four sums reads 0. The only couplings left
   between the rings are IA to IB (0.0067 fF) and PBA to PBB (0.0029 fF),
   between quiet nets. Each input sees 0.19 to 0.21 fF from each of its
   own taps, the same in both rings (python3 -m ring_diffuse.coupling on
   the netlist of signoff run signoff/rd_cco_pair.toml). The shorter tracks
   left the rings at 3.85 MHz at typical (signoff sim cco). The dead-zone
   row has not been run on this drawing.

   The mismatch row read 24.8 % with a sigma of 9.58 % on the new drawing,
   against 23.8 % and 7.90 % before (signoff sim cco_mismatch at typical).
   With the devices of the new netlist put back in the old extraction's
   order, the same 30 seeds read a sigma of 7.91 % and each sample lay
   within 0.42 % of its old value. Magic orders the devices by their place
   in the drawing, and each seed's draws go to the devices in that order,
   so a redrawn cell is judged on a new set of samples. The wiring itself
   moved no sample by more than 0.42 %.

6.6 Start-up detector beside the integrator
   The first drawing of rd_cmfb contacted the drains of the eight start-up
   PMOS (XMST0-7) on INT along their whole 20 um width, next to their DET
   gates, and the extraction gave 10.0 fF from DET to INT. DET rises to
   VDD as the start-up path turns off, and INT integrates only 0.125 uA on
   3.2 pF. The drains are now contacted over the middle 2 um of each
   device, which leaves 1.71 fF, most of it the devices' own gate-to-drain
   overlap. The shared drains then hold 3.6 um2 each against the 5.8 um2
   of the schematic, and at the fast corner (125 C), where junction
   leakage into INT counts, the centre current read -0.52 % on the drawn
   cell against -1.40 % on the schematic. The schematic with 3.6 um2 on
   those drains read -0.22 % (signoff sim centre at fast), so the
   difference is the drain area and not the wiring.

6.7 Ring inputs crossing in the sense array
   IA and IB cross once between the two rows of rd_cmfb's sense array, and
   the first drawing coupled them by 0.95 fF. Wider spacing of the
   parallel runs and grounded met3 walls between the facing risers brought
   it to 0.46 fF, with 8.89 fF on IA and 8.84 fF on IB in the cell. Both
   nets are quiet, but 0.46 fF joins the two rings' inputs, where rd_cco_pair
   leaves 0.0067 fF. Each ring edge kicks its own input, so the dead-zone
   row is the one that would show a pull through it. It read 1.45 % at
   typical with every block but rd_heater extracted (signoff sim deadzone,
   clean clone of commit 247c028), against 3.06 % on the schematic
   rd_cmfb.

6.8 Planted faults on the drawn cells
   Once rd_demod and rd_cmfb were drawn, a patch to their schematics alone
   no longer reached the chain decks, which simulate the extracted layouts
   (the same as 6.4). The faults short_overlap_delay, cmfb_small_capacitor
   and cmfb_half_tail now enter the same slip in the layout script and the
   schematic, so the patched cell still passes LVS, and signoff rebuilds
   the layouts before it simulates them. In the whole .ci/run of commit
   76e465f the overlap fell to 0.07, 0.15 and 0.34 ns at fast, typical and
   slow against the 0.2 ns minimum, the unity gain rose to 384, 408 and
   424 kHz against 100 kHz, and the centre current with 2.5 uA given rose
   to +113.6, +116.2 and +116.7 %.

6.9 Side tap of rd_cmfb short of its psdm
   The psdm of the substrate tap down the side of XMV1 reached 0.125 um
   past the tap at its far end only. At the end that joins the tap row,
   the tap's corner from x = -0.7 to -0.625 um at y = 22.97 um had no
   psdm enclosure against the 0.125 um of psd.5a. The kit's KLayout deck
   has no psd.5a rule and Magic's rules check it only across a butted
   junction, so the cell's own configuration passed DRC with it. The psdm
   now ends 0.125 um past the tap at both ends, flush with the tap row's
   psdm. Magic's extracted netlist of rd_cmfb is the same line for line
   (signoff run signoff/rd_cmfb.toml --only drawn before and after), and
   the whole .ci/run of commit 651a734 read the centre current at +2.43,
   +3.88 and -0.52 % at typical, slow and fast, as before.

7. Benches
----------

7.1 Dead-zone figure set by the solver
   The smallest input level of the dead-zone bench moves the ring currents
   apart by about 2 nA, a ten-thousandth of the pair current. At reltol=1e-4
   the figure read 16.8 % with a ratio of 1.17 at that level, from the
   solver alone, and at 1e-3 the counts were 2 % off. At 1e-5 the first
   level read 0.250 counts against 0.247 expected from the measured current
   and ring gain, so the deck runs at 1e-5 and its row is judged at the
   typical corner only (26 CPU minutes a run).

7.2 Ring kick at the transconductor input
   Ring kickback couples through the pair's gate-drain capacitance and
   swings the dead-zone bench's inputs by about 40 uV across the 10 kohm
   source, more than the smallest level of 7.5 uV. The bench checks the
   window mean of the input, not its instantaneous value. This is also a
   path by which the rings can pull each other.

7.3 Offset on the drawn core in the dead-zone bench
   On the schematic the dead-zone bench read 0.365, 0.729, 1.459 and 2.918
   swap-corrected counts at 0.11 to 0.92 % of I0, 0.046 % off a line
   through zero (signoff sim deadzone --corner typical --schematic). With
   the drawn transconductor and ring pair the whole .ci/run read -0.333,
   0.269, 0.712 and 2.423 counts at 0.116 to 0.921 %, so the row's 20 % was
   missed with 226 %. Most of the change is a nearly constant -0.6 counts a
   window, about 4 nA at the rings' inputs. The bench holds REF0 high, so
   an offset of the drawn transconductor is not chopped as it is in the
   loop and adds to the signal, and the bench cannot tell it from a pull
   between the rings. Fitted with an offset the worst deviation is still
   0.17 counts, 44 % of the smallest level. One path by which the rings
   can pull each other is known: each ring edge kicks its input node, the
   kick passes the closed switch to the transconductor's output, crosses
   the pair's gate-drain capacitance (22 fF from INN to OUTP in the drawn
   cell) to the input, where 7.2 showed tens of microvolts across the
   source resistance, and returns to the other ring through the other
   half of the pair. The next attempt must chop the input as the loop
   does, or add a window pair at zero input, and repeat the extracted run
   at reltol=1e-6 to find the solver's floor on the extracted netlist,
   before the pair's outputs are cascoded against the kick. The row stays
   in signoff/pending.

   The second attempt chopped the input with REF0, as the ETF's fundamental
   is chopped in the loop, so that the offset of the pair and sinks
   integrates to zero in every window (benches/deadzone.sp). The counts did
   not move: -0.338, 0.273, 0.708 and 2.397 (229 %, signoff sim deadzone at
   typical, 38 CPU minutes), within 0.03 counts of the first attempt. The
   offset is therefore not the transconductor's. Taken window by window,
   the rings' difference less the signal reads about -1.0 counts in every
   SWAP 0 window and +0.3 in every SWAP 1 window, an error that follows
   SWAP but not the reference.

   The third attempt tightened the solver and then split the drawn core.
   At reltol=1e-6 the figure read 225.5 % (counts -0.328, 0.258, 0.717 and
   2.396; 78 CPU minutes), so the solver's floor is not the cause, and the
   deck stays at 1e-5. With rd_gm drawn and the ring pair from its
   schematic the row read 1.8 %, and with the ring pair drawn and rd_gm
   from its schematic 220.7 % (signoff sim deadzone at typical in
   configurations with one layout key each). The drawn ring pair alone
   carries the error. Its extraction couples each ring's input and taps to
   the other ring by 0.05 to 0.18 fF a net pair (IA to OSCB0 0.10 fF, IB to
   OSCA1 0.10 fF, OSCA0 to OSCB0 0.16 fF, 1.5 fF in all). A 1.8 V tap edge
   through 0.1 fF puts 0.18 fC on the other ring's input, which with a Kcco
   of 1.89 MHz/uA moves that ring by about 2e-3 counts. While the rings run
   at nearly one frequency these kicks land at nearly the same phase, and
   300 of them a window add to about 0.6 counts, the size of the error. This
   is the pull between the rings that DR19 feared, coherent only when the
   rings' difference is near zero, as it is in this bench without mismatch.
   The fix belongs to the ring pair's layout (the input nets and the taps of
   each ring shielded from the other ring to well under 0.01 fF), followed by
   a new extraction and the whole run, which did not fit this run's time.
   The row stays in signoff/pending with 225.5 % as its best figure.

   The ring pair was then redrawn with the rings in two halves, each with
   its own tracks between grounded shields (6.5), and rd_cmfb joined the
   chain. On that drawn core the row read 2.825 % (counts 0.317, 0.653,
   1.292 and 2.607 at 0.112 to 0.919 % of I0; signoff sim deadzone at
   typical, reltol=1e-5), and 2.974 % with the deck's present Newton
   tolerance and KLU (3.5), so the row is met and has left signoff/pending.

7.4 Device probes in an extracted netlist
   The capture bench read the current of rd_cmfb's start-up path, and the
   startup bench that of rd_bias's start-up device, from the devices by
   instance name (@m.xcmfb.xmst0...). Magic names extracted devices by
   their place in the drawing (X0, X1 and so on), so with both cells
   extracted those probes would void the runs. Each bench now holds a
   copy of the devices whose gate and drain (or source) follow the
   circuit's nodes through unity-gain buffers, and reads its current. On
   the schematic chain at typical (signoff sim capture and startup) the
   capture bench read the same figures as before (0 and 2.2e-7 nA, centre
   +2.34 and +2.51 %), and the startup bench read 1.8 pA through the
   start-up device after start. The drive and detector currents that the
   capture bench printed for diagnosis are no longer printed.

7.5 Centre bench refused a mismatch sample
   With the chain extracted, sample 27 of centre_current_mismatch at the
   slow corner was refused eight times. Newton failed, and ngspice's
   pseudo-transient, 10 us by default, left INT drifting by 0.035 to
   6.6 mV in 200 ns. Other nodesets of INT (0.8 to 1.2 V) changed nothing.
   With the pseudo-transient run for 100 us the sample balanced (0.0001 mV)
   and read -0.63 %, so the centre bench now sets that time. A sample that
   needs the pseudo-transient now takes about six CPU minutes (samples 23
   and 27 at slow). The capture and cmfb benches keep ngspice's default,
   since their operating points at all three corners were accepted.

7.6 Planted small capacitor refused at the slow corner
   The planted fault cmfb_small_capacitor draws and enters rd_cmfb's
   integrating capacitor at a tenth of its size. In the whole .ci/run of
   commit e53f414 the row cmfb_unity_gain failed with it at typical
   (408.2 kHz, 37.3 deg of phase margin) and fast (384.0 kHz), but at slow
   the cmfb bench refused all eight operating points and the run ended in
   an ngspice error, so the fault check found no row that went from pass to
   fail and the run ended SIGNOFF FAIL. The bench's balance check allowed
   INT to move 0.02 mV in 200 ns, which is 0.3 nA on the 3.2 pF that it was
   set for. On the small capacitor the operating points that Newton found
   moved INT by 0.020 to 0.030 mV, a residual of 50 to 80 pA, and the four
   tries at reltol=1e-4 fell back to pseudo-transients that left INT
   drifting by 0.12 to 1 mV in 200 ns. Those refused runs took 13.6 CPU
   minutes. A pseudo-transient of 100 us, as the centre bench runs (7.5),
   ran over 8 CPU minutes on its first try at slow and was stopped.

   The cmfb bench now measures the capacitance at INT with a 10 MHz AC
   probe that carries no DC, and allows 0.3 nA as a drift on that
   capacitance. It reads 3.86 pF at slow on the drawn cell (0.016 mV
   allowed) and 0.51 pF with the fault (0.12 mV). With it the design's
   figures at all three corners were the same as in the whole run, with
   the same operating points accepted at the first try, and the fault was
   caught at every corner, 424, 408 and 384 kHz of unity gain at slow,
   typical and fast (signoff sim cmfb with and without the patch, commit
   e53f414 with the new bench). The centre and capture benches keep their
   fixed 0.02 mV, because no planted fault changes their integrator and
   their accepted drifts in the whole run were at most 0.0052 mV.

8. Model
--------

8.1 Quiet-device bypass in the block decks
   The loop and openloop decks bypass quiet devices (3.4). In the model's
   chain deck of rd_gm, rd_demod and rd_cco_pair the same option moved the
   operating point, so that the transconductance read 1.6e-5 uS and the
   injected charges read +-7 fC against +-0.9 fC without it. The block
   decks run without the bypass.

8.2 Constant lag in the resolution sweep
   Over the 5 to 40 deg sweep at 1 kS/s the model's error has a mean of
   +0.46 deg at typical, +0.57 at slow and +0.46 at fast, most of it the
   transconductor's lag of about 0.6 deg at 80 kHz, and the plain rms of
   the error is 0.47, 0.60 and 0.48 deg (signoff sim resolution at each
   corner). A constant lag is an offset, which the phase error rows bound
   and a one-point trim removes, so phase_rms_deg is taken about the
   sweep's mean error, and the mean and the plain rms are printed beside it
   as phase_mean_error_deg and phase_error_rms_deg.

8.3 Estimator time in the sweeps
   The estimator evaluates the ETF's demodulated gain once a window, which
   took 0.58 s an 80-period record and about 105 s of each 160 s resolution
   run. The gain is a pure function of phase and reference, so it is now
   cached.

8.4 Ring centre current under mismatch
   The offset command measures each mismatch sample's chain of rd_bias,
   rd_gm, rd_demod and rd_cco_pair. In the whole .ci/run of commit 4fe78f3
   the rings' centre current read 1.82 uA mean with a sigma of 0.54 uA
   (1.09 to 3.09 uA over 29 samples) against 1.92 uA without mismatch, and
   the pair and sink offset X a sigma of 0.19 uA. The centre current is the
   difference of a 22 uA pair half and a 20 uA sink, so a mismatch of a
   few percent between the tail's and the sinks' mirror chains moves it by
   tens of percent. In sample 22 the rings ran near 1.7 MHz in
   the chain deck, too slowly for the edge spacing taken from the ring deck
   at 2 uA, and the command refused the sample, so the row had no figure.
   The chain deck now runs a second time with the slowest cycle it showed.
   With it, signoff sim offset over the 30 samples read sample 22 at
   0.83 uA and all 30 at 1.79 uA mean with a sigma of 0.56 uA (0.83 to
   3.09 uA), and gave the row 0.644 deg (mean 0.476, sigma 0.056 deg).
   The design itself is still open. At the low end the signal's +-30 % of
   I0 takes the rings to about half their centre current, outside the range
   over which the ring deck fits f(I), so the model's figure for such a
   sample is an extrapolation. At the high end a ring at 145 % of a 3.1 uA
   centre would pass the 6.93 MHz that the logic's tap clocks are timed
   for. The fix is to set the rings' centre current by a loop or by a sink
   that copies the pair's own tail, so that it no longer rests on the match
   of two mirror chains. The item ring_current_mismatch stood in
   signoff/pending.

   rd_cmfb now holds the centre current (9.1). With rd_gm and rd_cco_pair
   drawn, the centre bench read -2.94 % against 2 uA at typical and -12.18
   to +4.90 % at 3 sigma about the mean of 30 fixed seeds (signoff sim
   centre at typical). The offset command's chain deck, with the rings
   running and the switches commutating, read 1.868 uA (-6.6 %) without
   mismatch (signoff sim offset --samples 0 at typical), 3.7 % below the
   bench's operating point with the switches held. The cause of that
   difference was not isolated. The item ring_current_mismatch has left
   signoff/pending.

   In the whole .ci/run of commit af63486 the offset command's 30 samples,
   with the rings running, read a mean of -5.86 % and a sigma of 3.19 %
   (1.773 to 1.973 uA), so the mean less three sigma lies at -15.4 %, just
   past the 15 % about which the cco bench sweeps the rings' range. The
   centre rows judge the operating point, where the same seeds lie within
   -12.2 and +4.8 % at three sigma. The range rows at the low extreme read
   at most 1.17 % against 2 %, so the extra 0.4 % of centre current is not
   expected to matter, but it was not simulated.

9. Centre-current loop
----------------------

9.1 Reference from one PMOS unit
   The first rd_cmfb compared the sensed sum with a cascoded PMOS unit on
   VBP and VBPC, as planned. Over 30 fixed seeds at typical the centre
   current spread by about 20 % at 3 sigma, and by 17 % once the sense and
   fold were enlarged, against 15 %. The reference unit mirrors rd_bias's
   single PMOS diode, whose own mismatch is a 2.3 % sigma. The reference is
   now four sink units in series on VBN, which match the bias diode's
   units, and the spread fell to a sigma of 2.9 % (signoff sim centre at
   typical on the schematic). The integrator capacitor sits on an internal
   node behind a 4 to 1 fold, because at the trim units' 70 uS a
   capacitor on VCTL would need 12 to 25 pF for the same unity gain.

9.2 Start-up at the limit
   The first start-up device of rd_cmfb, an lvt follower from the drive's
   mirror node, lifted the integrator only to the drive's threshold. At the
   end of the supply ramp VCTL sat 27 mV low at slow, the rings' centre
   current overshot to 4.3 uA and decayed with the loop's 2.5 us time
   constant, and the start-up row read 19.775 us against 20 (signoff sim
   startup at slow, drawn core). The follower is replaced by a PMOS
   precharge from a VBP unit, limited to about 2 uA, which a copy of the
   drive pair switches off once the integrator reaches its working range.
   The row then read 17.36 us at slow, 15.98 at typical, 16.44 at fast and
   15.55 at ss, 1.62 V, -40 C with low passives, with the loop's rows
   unchanged.

9.3 Operating point with the loop closed
   The integrator has no DC path but the loop, so ngspice's operating
   point in the chain decks often failed to converge, and its fallback gave
   centre currents up to 36 % off at slow in some mismatch samples. Every
   chain deck now sets a nodeset on the integrator and VCTL and raises the
   iteration limits, and the centre bench refuses a run whose integrator
   drifts by 1 mV or more in its first 200 ns.

9.4 Range sweep too short at the low extreme
   The cco bench's sweep about a centre current 15 % low first kept the
   2.5 us steps of the I0 sweep. At slow, ring A and B gave fewer than four
   periods in the second step (1.19 uA, 1.93 MHz), and the range rows read
   100 %. The steps are now 3.5 us and measured from 0.5 us after each
   change, so the sweeps take 96 us. The first step of the low sweep
   (0.94 uA, 1.53 MHz at slow) still measured from 0.8 us, which left
   3.2 us for four periods and the wait for the first edge, up to 3.3 us,
   so it read only when an edge came early. It is now measured from
   0.5 us as well. The rows moved by at most 0.0003 % (signoff sim cco at
   the three corners), and at the crossings slow_passives_low and
   fast_low_supply every range row read at most 1.34 % and the rings
   reached 7.93 MHz at 145 % of the high extreme.

9.5 Capture range of the centre loop
   With a DC current taken from both demodulator outputs in the centre
   bench's chain (schematic, signoff sim, commit a187565), the centre
   current stayed within 15 % of 2 uA only up to 1.0 uA taken a side at
   typical (-21.4 % at 1.5 uA), less at slow (-16.1 % at 1.0 uA) and 1.0 uA
   at fast (-16.6 % at 1.5 uA), and the centre bench's 30 seeds at slow
   read a 3 sigma of -25.7 to +22.1 % with seeds at -35.2 and -17.3 %. The
   fixed 0.6 uA into the VCTL diode kept VCTL from falling far enough to
   turn the trim units off, and the start-up detector, which released only
   while the drive passed more than its reference current, held the
   integrator on the starved side as well. The drive is now a pair on one
   sink unit that compares the integrator with VBN, whose integrator side
   feeds the VCTL diode through a PMOS mirror, so the diode takes 0 to
   2 uA with no fixed share and the loop's gain is highest at the working
   point. The loop's unity gain is the drive device's gm/Id times the error
   current that reaches the integrator over its capacitance, so the sense
   now copies a quarter of each ring's current behind an lvt cascode on
   VBN, the fold is eight to one and the reference a sixteenth of a sink
   unit (0.125 uA). The start-up path now compares a copy of the drive's
   current with 0.07 to 0.1 uA and mirrors the deficit forty times into the
   integrator, and the drive passes at least 0.25 uA at either end of the
   range, so the path is off there. The capture rows then read +3.8 / +2.3
   / -1.5 % with 2.5 uA taken and +4.0 / +2.5 / -1.3 % with 2.5 uA given
   (slow / typical / fast), the start-up path passed at most 1.3 pA, and
   the unity gain ran from 37.1 to 62.3 kHz over the range (signoff sim
   capture and cmfb at each corner). The attempts on the way were these.

   - A fold output of two series 8/8 units in weak inversion moved the
     centre current from +2.6 % at slow to -10.1 % at fast. Long 2/16
     units in strong inversion track over the corners.
   - A fold output of one device, or a 4 to 1 fold with 6.4 pF and a
     larger reference, left Newton failing at every corner, and its
     pseudo-transient ended off balance.
   - A drive device 16 um long gave a flat 42 kHz, and 8 um long a start-up
     of 19.27 us at slow. 6 um is kept.
   - A start-up source from a VBP unit switched by the detector met the
     start-up row, but two to three of 30 slow seeds then fell back to a
     pseudo-transient operating point. With the present start-up, one
     20/1 mirror device (about five times at 0.1 uA) gave 27.9 us at slow,
     four gave 22.0 us, and eight give 14.27 / 15.96 / 14.42 us.
   - The integrator now carries 0.125 uA, so the benches' 1 mV balance
     check allowed a 13 % error. The check is now 0.02 mV in 200 ns, and a
     refused operating point is retried with other gmin steps and reltol
     values. The VCTL nodeset follows the supply, since VBN falls about
     0.2 V a volt of supply.

   The planted fault cmfb_half_tail enters the drive's tail at half its
   width, which caps the trim units near their working point. With 2.5 uA
   given the centre current then reads +113.5 to +116.7 %, and
   capture_given fails at every corner. rd_cmfb now draws 3.90, 4.05 and
   4.20 uA at slow, typical and fast (centre bench), against 3.5 to 3.8 uA
   before. Sections 9.2 and 9.3 describe the loop before this change.

9.6 Start-up over 20 us at the hot crossings
   With every block but rd_heater extracted, the startup bench read
   20.46 us at ff, 1.62 V and 125 C and 20.19 us at ff, 1.98 V and 125 C
   with high passives, against its 20 us limit, and 15.88 us at ss,
   1.62 V and -40 C with low passives (signoff sim benches/crossings.toml
   startup on a clean clone of commit 76e465f). The rings' centre current
   settles last, at 20.27 and 19.27 us, after VCTL at 14.27 and 11.77 us.
   With rd_bias, rd_cmfb and rd_demod from their schematics the first
   crossing had read 16.30 us, and at the sign-off corners the row now
   reads 13.38, 17.48 and 12.80 us against 14.27, 15.96 and 14.42 before.
   The cause in the drawn cells is not isolated and no fix was tried. The
   case is listed in signoff/pending as startup_crossings.

10. Temperature
---------------

10.1 Law refused its own end point
   The inverse of the ETF law refused the phase that the law gives at
   150 C, because rounding put the result at 150.00000000000006 C, just
   outside the law's range (tests/test_etf.py). The range is now checked on
   the phase, between the law's phases at -55 and 150 C, and the result is
   held inside the range.

10.2 Temperature rows on one noise draw
   The temperature command's first runs, before the capture-range redesign
   of rd_cmfb (signoff sim temperature at each corner, working tree of
   commit 974b676), read an error after trim of +1.82, -0.59 and +1.08 K
   and a resolution of 2.53, 1.14 and 0.60 K rms at slow, typical and
   fast. On the present rd_cmfb the whole .ci/run of a clean clone of
   commit 74fd418 read -0.66, +0.78 and -0.57 K and 2.09, 1.38 and
   0.71 K rms, so the error row is met and the resolution row misses at
   slow and typical, both worst at 125 C.

   Each figure is one draw of the model's noise (seed 1). The model was
   rerun outside the project on that run's block parameters with seeds 1
   to 16 (a script that calls ring_diffuse.temperature's conversion and
   trim on each temperature's model.par). Over those seeds the worst error
   after trim exceeds 1 K in 10 of 16 draws at slow (up to 2.34 K), 2 at
   typical (1.15 K) and 1 at fast (1.12 K), and the resolution exceeds
   1.2 K in 16, 7 and 0 of 16. The mean error after trim over the seeds
   stays within 0.85 K at slow, 0.46 K at typical and 0.33 K at fast, so
   the circuit's own drift is inside the row; what misses is the scatter
   of one mean of eight conversions, 0.61 to 0.71 K from seed to seed at
   slow, to which the trim's own mean of eight adds as much. The spread of
   one conversion is largest at 125 C, where the transconductance has
   fallen by 16 to 18 % against 27 C and the input noise has risen to
   28 nV/rtHz, and at slow, where the open-loop gain is lowest
   (21.5 counts a period at ss, 1.62 V and -40 C in the openloop
   command). At
   0.128 deg a kelvin the 1.2 K row asks for 0.153 deg rms at 40 deg.

   No fix was tried; this is the first attempt's record. The seed stays
   the resolution command's, since a seed chosen after the result would
   bias the rows. The resolution row stays in signoff/pending with its
   figures. The error row is met on this draw, and with 10 of 16 draws
   over 1 K at slow it is met by the draw and not with margin: a finer
   phase resolution at the hot end and the slow corner would narrow both
   rows, and a trim averaged over more conversions would narrow the error.

10.3 Transistor loop reads 2 K low at -40 C after trim
   make temperature-loop on a clean clone of commit 74fd418 (tt, 1.8 V,
   48-period records with the final state read from the ring edges) read
   phase errors of +0.640, +0.894 and +0.889 deg at -40, 27 and 125 C.
   After the 27 C trim that is -0.254 deg, or -1.97 K, at -40 C and
   -0.04 K at 125 C. No row judges the transistors' temperature error, but
   the cold end is twice the 1 K that the model's row allows. The model at
   typical, from block runs at the same temperatures, reads +0.461, +0.494
   and +0.594 deg, so the transistors lie 0.18 to 0.40 deg above it and
   drift about eight times as much from 27 to -40 C. The same target on
   the rd_cmfb before section 9.5's redesign (commit 6fc265c) read -0.55
   and +1.05 K, so the centre loop's change alone moved the cold end by
   0.18 deg after trim, although the loop holds only the rings' common
   mode. The cause is not isolated and no fix was tried. Runs that would
   isolate it and were not made: the model with the transistor deck's
   heater power and open-loop gain at each temperature, the -40 C deck
   with the ETF amplitude of 27 C, and a longer record at -40 C to tell a
   drift of the lag from a pattern of the noiseless loop.

10.4 Temperature rows on the extracted chain
   With every block but rd_heater extracted, the temperature command read
   an error after trim of -1.08, +0.43 and +0.73 K and a resolution of
   1.63, 0.93 and 0.79 K rms at slow, typical and fast (signoff sim
   temperature on a clean clone of commit 247c028). On the schematic chain
   it had read -0.66, +0.78 and -0.57 K and 2.09, 1.38 and 0.71 K rms. The
   error row now misses at slow (at 0 C) and the resolution row is met at
   typical. The extracted cells give the model new block parameters, and
   the mismatch draws of a redrawn cell differ too (6.5), so seed 1 falls
   on another noise draw. As 10.2 found with 16 seeds, the error row at
   slow is met or missed by the draw, so both rows are listed in
   signoff/pending with these figures. No fix was tried.
