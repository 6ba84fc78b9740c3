.. ---------------------------------------------------------------------------
.. crossings.rst : block benches at the crossings of the specified ranges
.. ---------------------------------------------------------------------------

Corner crossings
================

The block benches were run once more at the crossings of the specified
ranges of process, supply, temperature and passives, to show that no block
stops working or misses a row away from the pairings of the sign-off
corners. Those pair slow transistors with cold, low supply and high
passives, and fast transistors with hot, high supply and low passives.

1. Corners
----------

The slow corner of the configuration already is the slow and cold crossing.
The other three are defined in benches/crossings.toml, which includes the
readout's configuration and adds them:

- slow: ss, 1.62 V, -40 C, resistors and capacitors high
- fast_low_supply: ff, 1.62 V, 125 C, resistors and capacitors low
- slow_passives_low: ss, 1.62 V, -40 C, resistors and capacitors low
- fast_passives_high: ff, 1.98 V, 125 C, resistors and capacitors high

The heater supply follows VDD at each corner.

2. Runs
-------

Each block's shortest bench was run once at each corner, one run at a time
on one thread, with the command below. The runs were made once, by hand,
outside CI, and CI does not repeat them.

::

   signoff sim benches/crossings.toml BENCH --corner CORNER -j 1 --out /tmp/crossings/BENCH_CORNER

In sections 3 to 7, rd_cco_pair and rd_gm are simulated from their
extracted layouts (Magic, from build/layout), and rd_bias, rd_demod and the
kit's hd cells from their schematics. Section 8 repeats the benches that
the later drawn cells touch, with every block but rd_heater extracted. The noise bench carries the input_noise row's temperature of
125 C to every corner, so at slow and slow_passives_low it was also run at
the corners' own -40 C with ``--at temp=-40``. At slow_passives_low it was
run once more with ``--at temp=125``, which gave the same figures as the
plain run. The loop, openloop, deadzone and cco_mismatch benches were not
run at the crossings.

3. Results
----------

The table below gives, for each block and bench, the figures that the rows
of signoff/ring_diffuse.toml read from it, and whether each row's limit is
met. Figures of rings A and B are given as A / B. A figure that no row reads
is marked as such. Both noise temperatures are given at the two cold corners,
and the input_noise row judges the 125 C figure.

.. list-table::
   :header-rows: 1
   :widths: 13 21 17 17 17 17

   * - Block, bench
     - Figure, limit
     - slow
     - fast_low_supply
     - slow_passives_low
     - fast_passives_high
   * - rd_cco_pair, cco
     - | linearity_a/b_pct, max 2 %
       | linearity45_a/b_pct, max 2 %
       | tau_a/b_ns, max 10 ns
       | fmax_a/b_mhz, no row
     - | 0.378 / 0.458, met
       | 1.163 / 1.416, met
       | 3.38 / 3.35, met
       | 4.505 / 4.506
     - | 0.158 / 0.226, met
       | 0.484 / 0.809, met
       | 4.45 / 4.42, met
       | 6.928 / 6.929
     - | 0.369 / 0.507, met
       | 1.227 / 1.509, met
       | 3.38 / 3.35, met
       | 5.770 / 5.772
     - | 0.083 / 0.228, met
       | 0.229 / 0.540, met
       | 4.49 / 4.46, met
       | 4.661 / 4.663
   * - rd_bias and rd_gm, noise at 125 C
     - | input_nv_rthz, max 30 nV/rtHz
       | gm_us, no row
       | pair_vsd_v, no row
       | tail_vsd_v, no row
       | sink_vsd_v, no row
     - | 18.47, met
       | 250.0
       | 0.282
       | 0.360
       | 0.246
     - | 19.25, met
       | 199.9
       | 0.191
       | 0.389
       | 0.237
     - | 18.30, met
       | 252.1
       | 0.282
       | 0.360
       | 0.246
     - | 18.19, met
       | 252.4
       | 0.247
       | 0.402
       | 0.234
   * - rd_bias and rd_gm, noise at -40 C
     - | input_nv_rthz, max 30 nV/rtHz
       | gm_us, no row
       | pair_vsd_v, no row
       | tail_vsd_v, no row
       | sink_vsd_v, no row
     - | 12.70, within 30
       | 333.6
       | 0.415
       | 0.245
       | 0.263
     - not a corner temperature
     - | 12.55, within 30
       | 337.2
       | 0.415
       | 0.245
       | 0.263
     - not a corner temperature
   * - rd_demod, demod
     - demod_overlap_ns, min 0.2 ns
     - 0.968, met
     - 0.838, met
     - 0.960, met
     - 0.550, met
   * - rd_bias with all blocks, startup
     - settle_us, max 20 us
     - 11.16, met
     - 10.71, met
     - 11.01, met
     - 10.87, met
   * - rd_heater
     - no bench of its own
     - not run
     - not run
     - not run
     - not run

4. Findings
-----------

No block stopped working and no row was missed at any of the four corners.
The closest margins are the ring B range linearity at slow_passives_low
(1.509 % against 2 %) and the demodulator overlap at fast_passives_high
(0.550 ns against 0.2 ns). The fast rows of linearity hold within the
stretch row's 1 % at both hot crossings, with 0.158 / 0.226 % at
fast_low_supply and 0.083 / 0.228 % at fast_passives_high.

The transconductor is weakest at fast_low_supply. Its transconductance into
the demodulator and rings is 199.9 uS against 250.0 to 252.4 uS at the
other corners at 125 C, and its pair has 0.191 V across it. The pair's well
is tied to VDD, so at 1.62 V its body effect is smallest, and with fast
low-threshold devices at 125 C its sources sit closest to the outputs,
which the switches and ring inputs hold near 0.556 V. No row reads the
transconductance of this bench, but the open-loop count gain scales with it,
and the openloop bench was not run at this corner.

rd_heater has no bench of its own. It is driven only in the loop and
openloop decks, which were not run at the crossings.

5. Ring frequency for the clock constraint
------------------------------------------

The highest ring frequency at 145 % of I0 over the four corners is
6.929 MHz, ring B at fast_low_supply (ring A 6.928 MHz), from the cco bench
on the extracted ring pair. Each current-starved stage charges its
capacitor over a swing set by the supply, so the low supply with low
capacitors gives the fastest rings of the crossings, although the
transistors are no faster than at the fast corner. The fast corner itself
was not run here. The tap clocks of rd_control must be constrained at no
less than the higher of this figure and the fast corner's.

Once rd_cmfb held the rings' centre current, the cco bench was extended to
sweep the range about a centre current 15 % high, the 3 sigma spread that
the centre rows allow, and it was run once more at fast_low_supply on the
redrawn ring pair (signoff sim benches/crossings.toml cco --corner
fast_low_supply -j 1). At 145 % of I0 the rings reached 6.932 and
6.925 MHz, and at 145 % of the high extreme 7.933 MHz. The tap clocks of
rd_control are now constrained at 7.93 MHz (a 125 ns period), and the flow
met it with 2.50 ns of setup slack at ss_100C_1v60 and 4.10 ns at
ff_n40C_1v95 (signoff sim signoff/ring_diffuse.toml flow).


6. Centre-current loop
----------------------

rd_cmfb was run at the two crossings at 1.62 V, once for each of its
benches, with rd_gm and rd_cco_pair from their extracted layouts. The slow
column is the configuration's slow corner, the same crossing with high
passives, from the whole .ci/run of commit af63486. The crossings were run
with ``signoff sim benches/crossings.toml cmfb centre --corner
slow_passives_low,fast_low_supply --samples 0 -j 2`` on commit 51ed4ca, and
the start-up with ``signoff sim benches/crossings.toml startup --corner
slow_passives_low -j 1`` on the start-up design of commit 196b5c0.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Bench
     - Figure, limit
     - slow
     - slow_passives_low
     - fast_low_supply
   * - cmfb
     - | cmfb_ugf_khz, max 100 kHz
       | cmfb_pm_deg, min 60 deg
       | cmfb_gm_db, min 10 dB
     - | 72.53, met
       | 86.16, met
       | 29.35, met
     - | 92.62, met
       | 84.80, met
       | 27.15, met
     - | 80.80, met
       | 84.37, met
       | 27.02, met
   * - centre
     - centre_dev_pct, -15 to 15 %
     - 1.46, met
     - 1.46, met
     - -4.99, met
   * - startup
     - settle_us, max 20 us
     - 17.36, met
     - 15.55, met
     - not run

The low capacitors raise the loop's unity gain to 92.62 kHz, the closest
margin of the loop rows.


7. Capture range of the centre loop
-----------------------------------

The centre loop of doc/failures.rst, 9.5, was run at the two crossings at
1.62 V with its capture and cmfb benches, and the start-up bench at
slow_passives_low, with rd_gm and rd_cco_pair from their extracted layouts
(``signoff sim benches/crossings.toml capture cmfb --corner
slow_passives_low,fast_low_supply`` and ``startup --corner
slow_passives_low``, on the rd_cmfb of commit 74fd418). The slow column is
``signoff sim`` of the same benches at the slow corner. The unity gains,
phase margins and gain margins are given at the working point, with 2.5 uA
taken and with 2.5 uA given a side.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Bench
     - Figure, limit
     - slow
     - slow_passives_low
     - fast_low_supply
   * - capture
     - | taken, -15 to 15 %
       | given, -15 to 15 %
       | start-up, max 1 nA
     - | +3.78, met
       | +3.97, met
       | 4e-13, met
     - | +3.78, met
       | +3.97, met
       | 4e-13, met
     - | -2.11, met
       | -1.90, met
       | 1.3e-3, met
   * - cmfb
     - | unity gain, max 100 kHz
       | phase margin, min 60 deg
       | gain margin, min 10 dB
     - | 62.3 / 37.1 / 60.3
       | 82.6 / 84.0 / 83.5
       | 24.3 / 26.4 / 25.1
     - | 78.1 / 46.5 / 75.7
       | 80.8 / 82.4 / 81.8
       | 22.3 / 24.4 / 23.2
     - | 56.8 / 41.5 / 47.4
       | 81.8 / 82.8 / 83.6
       | 23.3 / 24.8 / 25.3
   * - startup
     - settle_us, max 20 us
     - 14.27, met
     - 16.30, met
     - not run

Every figure is met. The low capacitors again give the highest unity gain,
78.1 kHz at the working point.

8. Drawn bias, demodulator and centre loop
------------------------------------------

Once rd_bias, rd_cmfb and rd_demod were drawn, the benches of the blocks
that they touch were run again at the three crossings on a clean clone of
commit 76e465f, with every block but rd_heater from its extracted layout
and without mismatch samples::

   signoff sim benches/crossings.toml centre cmfb capture demod startup noise --corner fast_low_supply,slow_passives_low,fast_passives_high --samples 0 -j 8

The table below gives the figures.

=============================  ===============  =================  ===================
Row                            fast_low_supply  slow_passives_low  fast_passives_high
=============================  ===============  =================  ===================
centre_current (+-15 %)        -1.13            +3.88              -0.52
capture_taken (+-15 %)         -1.23            +3.78              -0.60
capture_given (+-15 %)         -1.02            +3.97              -0.44
cmfb_unity_gain (100 kHz max)  54.1             74.6               44.3
cmfb_phase_margin (60 deg)     82.0             81.0               83.5
cmfb_gain_margin (10 dB)       23.6             22.5               25.4
demod_overlap (0.2 ns min)     1.248            1.446              0.897
input_noise (30 nV/rtHz)       19.17            18.30              18.18
startup (20 us max)            20.46, missed    15.88              20.19, missed
=============================  ===============  =================  ===================

Every row but startup is met. The start-up time misses at both fast
crossings, where the rings' centre current settles last (20.27 and
19.27 us), and is listed in signoff/pending as startup_crossings
(doc/failures.rst, 9.6). The taken and given unity gains at
slow_passives_low read 44.4 and 72.3 kHz, with phase margins of 82.7 and
82.0 deg and gain margins of 24.6 and 23.4 dB. The start-up paths pass at
most 1.3 pA at the capture extremes.

