.. ---------------------------------------------------------------------------
.. datasheet.rst : datasheet of the ring-diffuse phase readout
.. ---------------------------------------------------------------------------

ring-diffuse datasheet
======================

ring-diffuse reads the phase of an electrothermal filter (ETF) on a
processor die, and is specified for 0.4 deg rms at 1 kS/s. The ETF heater
is driven at 80 kHz and its thermopile gives 5 to 40 deg of phase at 2 mV.
A phase-domain delta-sigma loop compares that phase with one of two
references, at 0 and 45 deg, and integrates the difference as the phase of
two current-controlled ring oscillators instead of on an op-amp. Its
estimator turns a conversion record into phase and, through a single-point
trim, into die temperature (section 7). The IP is built in SKY130 from
hand-written SPICE blocks and SystemVerilog control logic.

1. Function
-----------

A PMOS differential pair with res_high_po degeneration (rd_gm) converts the
thermopile voltage to current. Commutating switches in rd_demod demodulate
that current by the reference that the last bit selected, and pass it to the
two current-starved three-stage rings of rd_cco_pair, which never stop. The
control logic rd_control counts both edges of every tap of both rings,
decides one bit per heater period from the sign of the accumulated count
difference, and swaps the rings every period so that their centre-frequency
mismatch cancels. rd_bias derives every bias from the 5 uA reference and has
its own start-up, and rd_heater drives the low side of the heater through a
wide nfet_01v8 switch. The rings' centre current is what the pair leaves
after its sinks, a small difference of two large currents, so rd_cmfb
senses both rings' input currents, compares their sum with a reference from
the bias, and trims two of the ten sink units on each side of rd_gm through
VCTL to hold it at 2 uA. That loop acts on the common mode only, and its
unity-gain frequency stays at 100 kHz or below so that it passes no ring's
edge kicks to the other ring.

The signal path is shown below, with the bench parts in brackets.

::

   CLK_HEAT -> rd_heater --HEAT--> [ETF: res_generic_po heater, thermal RC, thermopile 2 x 10 kohm]
                                                       | INP, INN (2 mV, 0.3 V common mode)
   IBIAS 5 uA -> rd_bias --VBP VBPC VBN VBNC--> rd_gm (lvt PMOS pair, res_high_po degeneration)
                                                       | OUTP, OUTN
   REF0, REF45 ------------------------------> rd_demod (reference select, swap, switches)
                                                       | IA, IB
                                                rd_cco_pair (two current-starved 3-stage rings)
                                                       | OSCA0-2, OSCB0-2    IA, IB -> rd_cmfb --VCTL--> rd_gm trim sinks
   CLK_HEAT, REF45 -------------------------> rd_control (SystemVerilog)
                                                       -> SEL SWAP BIT WORD[5:0] STROBE

A reference at angle t lags the heater clock by t + 90 deg, so REF0 lags it
by 90 deg and REF45 by 135 deg, and bit 1 selects REF45 for the next period.
The density of ones therefore rises monotonically with the ETF phase. Every
heater period runs the sequence in the table below.

=========================  ===================================================
Instant                    Event
=========================  ===================================================
REF45 falling edge         all tap counters captured, SWAP toggles, the next
                           count window starts
CLK_HEAT rising edge       SEL takes the new bit, and BIT, WORD and STROBE
                           are registered
CLK_HEAT falling edge      STROBE falls
=========================  ===================================================

Both references are low from 45 deg before to 90 deg after the heater edge,
so each window demodulates exactly one period of one reference. WORD is the
swap-corrected state S modulo 64, and BIT is the decision taken from the
same S (1 when S is positive).

With HOLD asserted, SEL and BIT stay at 0 and S is cleared after each strobe,
so WORD reports the count gain of every period against REF0. The ring
mismatch is taken from the raw count differences of the HOLD swap pairs, in
which the signal cancels, and is subtracted with the swap sign from every
later window. After HOLD is released, S restarts from zero with SWAP at 0,
so the first window of a conversion always runs on REF0.

RST_N is released inside the logic on the second CLK_HEAT falling edge after
it rises, and HOLD is taken through two REF45 falling flops that come out of
reset asserted. The first window therefore starts at the REF45 falling edge
after that release, and the first two windows after reset always run as a
HOLD swap pair, which loads the mismatch register whatever HOLD is. A change
of HOLD reaches the windows two periods after the REF45 falling edge that
samples it.

2. Ports
--------

2.1 Top cell
~~~~~~~~~~~~

The top cell ring_diffuse (spice/ring_diffuse.spice) has the ports below.

=============  =========  ===================================================
Port           Direction  Description
=============  =========  ===================================================
VDD, VSS       supply     core supply and ground
VDDH           supply     heater supply
IBIAS          input      5 uA reference current, sunk by rd_bias
INP, INN       input      thermopile, 0.3 V common mode
CLK_HEAT       input      80 kHz heater clock, 50 % duty
HEAT           output     low side of the heater
REF0           input      reference lagging CLK_HEAT by 90 deg
REF45          input      reference lagging CLK_HEAT by 135 deg
RST_N          input      reset, active low
HOLD           input      open-loop mode, reference held at REF0
BIT            output     bitstream, 1 selects REF45 for the next period
WORD0-WORD5    output     state S modulo 64 at each strobe, WORD0 the LSB
SWAP           output     ring swap of the running window
STROBE         output     high from the CLK_HEAT rising edge that registers
                          BIT and WORD to its falling edge
=============  =========  ===================================================

2.2 Conversion control
~~~~~~~~~~~~~~~~~~~~~~

rd_control (rtl/rd_control.sv) is instantiated through rd_control_io, which
passes every signal between logic and transistors through one
sky130_fd_sc_hd__inv_1. Its pins are listed below.

=============  =========  ===================================================
Pin            Direction  Description
=============  =========  ===================================================
clk_heat       input      heater clock, registers the decision
ref45          input      REF45, its falling edge closes each count window
osc_a[2:0]     input      the three taps of ring A
osc_b[2:0]     input      the three taps of ring B
rst_n          input      reset, active low
hold           input      open-loop mode
sel            output     reference select to rd_demod, 1 selects REF45
swap           output     ring swap to rd_demod
bit_out        output     decision, BIT at the top level
word[5:0]      output     state S modulo 64
strobe         output     word strobe
=============  =========  ===================================================

RST_N and HOLD are asynchronous to the logic's clocks and are synchronised
inside rd_control before use. The tap counters are Gray coded, so only
Gray-coded buses cross from the ring clocks to the 80 kHz clocks. The
parameters are given in the table below.

=============  =======  =====================================================
Parameter      Value    Use
=============  =======  =====================================================
TAPS           3        taps a ring, each counted on both edges
COUNT_WIDTH    10       bits of each tap counter
STATE_WIDTH    12       bits of S and of the mismatch register
=============  =======  =====================================================

3. Operating conditions
-----------------------

The IP is specified over the conditions below. The signal and clock values
are those of the bench, which feeds every input through a real source
impedance.

=============================  =======  =======  =======  =======  ===========================
Parameter                      Min      Typ      Max      Unit     Bench source
=============================  =======  =======  =======  =======  ===========================
Supply VDD                     1.62     1.8      1.98     V
Heater supply VDDH             1.62     1.8      1.98     V        follows VDD at each corner
Temperature                    -40      27       125      C
Reference current IBIAS                 5                 uA       10 Mohm and 1 pF, returned
                                                                   to VDD in the block benches
                                                                   and to ground in the loop
                                                                   bench
CLK_HEAT frequency                      80                kHz      100 ohm, 1 ns edges
ETF phase                      5                 40       deg
ETF fundamental                         2                 mV       at the typical heater power
Input common mode                       0.3               V
Thermopile resistance                   2 x 10            kohm
=============================  =======  =======  =======  =======  ===========================

The heater is a 1 kohm res_generic_po resistor, which takes 3.03 mW with
the switch on at the typical corner. The ETF amplitude follows the heater
power at each corner, so it is below 2 mV at the slow corner.

A row is judged at the three corners below unless it names one, and the
input_noise row takes the slow corner at 125 C.

=========  =======  =======  ========  ==================  ========
Corner     Process  VDD (V)  Temp (C)  Resistors and caps  VDDH (V)
=========  =======  =======  ========  ==================  ========
typical    tt       1.8      27        nominal             1.8
slow       ss       1.62     -40       high                1.62
fast       ff       1.98     125       low                 1.98
=========  =======  =======  ========  ==================  ========

4. Performance
--------------

4.1 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The table below holds every row of the specification with its limit, the
two locked stability rows of the centre-current loop among them. Every
figure comes from the .ci/run of commit e53f414 in a clean clone, which ran
``signoff run`` on the six configurations. Min and Max are the least and
greatest figure over the corners and ETF phases that a row judges, and Typ
is the typical corner's, the greater where two phases are judged. In the
Source column, "core" means the blocks that the bench holds, on
transistors, with rd_bias, rd_gm, rd_cmfb, rd_demod and rd_cco_pair
simulated from their extracted layouts and rd_heater and the kit cells from
their schematics. "extracted" means rd_cco_pair alone from its extracted
layout, loaded by kit inverters, and "extracted cell" a drawn cell's own
row, on that cell's extracted layout with the blocks around it from their
schematics. "model" means the numpy model with parameters from
the block runs that its command makes at that corner, on the same netlists
as "core", and "RTL" and "routed logic" mean rd_control in its logic bench
and reset test and after the OpenROAD flow.

=============================  ==============  ========  ========  ========  =================  ======
Row                            Limit           Min       Typ       Max       Source             Met
=============================  ==============  ========  ========  ========  =================  ======
phase_error_typical (typical)  +-2.0 deg       +0.71     +0.91     +0.91     core               yes
phase_error                    +-4.0 deg       +0.67     +0.91     +1.22     core               yes
supply_current (typical)       120 uA max      59.0      59.0      59.0      core               yes
open_loop_counts               16 counts min   21.55     34.71     39.16     core               yes
model_agreement                +-5 %           -3.04     -2.41     -2.41     model and core     yes
oscillator_linearity_a         2 % max         0.11      0.25      0.39      extracted          yes
oscillator_linearity_b         2 % max         0.13      0.24      0.40      extracted          yes
input_noise (slow, 125 C)      30 nV/rtHz max  18.47               18.47     core               yes
startup                        20 us max       12.80     17.48     17.48     core               yes
cmfb_phase_margin              60 deg min      81.9      82.4      82.8      core               yes
cmfb_gain_margin               10 dB min       23.5      24.0      24.4      core               yes
phase_offset (3 sigma)         1.5 deg max               0.556               model              yes
resolution                     0.4 deg max     0.104     0.125     0.214     model              yes
density_monotonic              1 min           1         1         1         model              yes
logic_bench (typical)          0 failures max            0                   RTL                yes
logic_reset (typical)          0 outputs max             0                   RTL, Icarus        yes
setup_slack_slow               0 ns min                  2.50                routed logic       yes
hold_slack_slow                0 ns min                  0.581               routed logic       yes
setup_slack_fast               0 ns min                  4.10                routed logic       yes
hold_slack_fast                0 ns min                  0.177               routed logic       yes
route_violations               0 max                     0                   routed logic       yes
=============================  ==============  ========  ========  ========  =================  ======

The phase error is read by the estimator from a 16-period record after four
HOLD periods, at ETF phases of 5 and 40 deg. At the typical corner it is
+0.91 deg at 5 deg and +0.71 deg at 40 deg, at slow +1.22 and +1.12 deg,
and at fast +0.81 and +0.67 deg. They move by some tenths of a degree with
each change of the chain: with rd_bias, rd_cmfb and rd_demod from their
schematics the whole run of commit e46925c read +0.98 and +0.71 deg at
typical, +0.67 and +1.15 at slow and +0.88 and +0.49 at fast. The supply
current is the mean VDD current over the settled conversion without the
heater and the 5 uA reference, with the 4.05 uA of rd_cmfb, and the loop
runs read 56.0 uA at slow and 69.1 uA at fast, where
no row judges it. The supply current leaves out the control logic's own
current, because rd_control is simulated as a digital model that draws none;
only its boundary inverters are included. The start-up time runs from the
start of the 10 us supply ramp until the bias, the rings' centre current and
both rings' frequencies are within 1 % of their final values. The start-up
figures are taken with the reference's 10 Mohm returned to VDD, which gives
rd_bias slightly more than 5 uA. At the fast corner the start-up time
lengthens when the reference delivers less. The open-loop gain is the
mean swap-signed count difference a period over 16 HOLD periods at 40 deg,
read from the rings' interpolated tap edges. The noise is estimated from
.noise with the switches held, because ngspice has no periodic noise
analysis. The stability rows break the centre-current loop at VCTL in the
cmfb bench, with the chain at its working point.

The model agreement row compares the model's open-loop gain over the same
16 HOLD periods with the transistors' in the same command run. The model
reads 20.99, 33.87 and 37.97 counts against 21.55, 34.71 and 39.16 at slow,
typical and fast. The phase offset is the model's mean error at 20 deg over
eight conversions of 80 periods for each of 30 fixed mismatch samples at
the typical corner, with the sample's pair and sink offset, injected
charges, switch delays and ring curves from its own block runs, and the row
holds the mean plus three sigma (mean 0.427 deg, sigma 0.043 deg). The
resolution is the spread of the model's error about its mean over 5 to
40 deg in 2.5 deg steps, each phase with eight ring-frequency shifts of
1/16 count a window so that the coherent capture quantisation is inside the
sweep, with noise and ring jitter as seeded sequences sized from .noise.
The mean error is 0.44 deg at typical, 0.56 at slow and 0.47 at fast,
mostly the transconductor's lag at 80 kHz, which a one-point trim removes
(section 7), and the plain rms of the error is 0.46, 0.60 and 0.48 deg.

The stretch rows below gate nothing and are printed for information.

=============================  ==============  ========  ========  ========  =================  ======
Row                            Limit           Min       Typ       Max       Source             Met
=============================  ==============  ========  ========  ========  =================  ======
oscillator_linearity_fast_a    1 % max (fast)  0.11                0.11      extracted          yes
oscillator_linearity_fast_b    1 % max (fast)  0.13                0.13      extracted          yes
resolution_2k                  0.4 deg max     0.134     0.158     0.243     model              yes
=============================  ==============  ========  ========  ========  =================  ======

4.2 Project rows
~~~~~~~~~~~~~~~~

The project adds the rows below, from the same run. All but the last five
are rows of signoff/ring_diffuse.toml, and the last five are the rows of
the drawn cells' own configurations, which also end with zero DRC errors
and an LVS match. Each of those simulates its own cell from its extracted
layout and the blocks around it from their schematics. Rows marked 3s hold
the mean plus and minus three sigma of 30 fixed mismatch seeds, at typical
for the rings and at every corner for the centre current. The capture and
cmfb rows marked "taken" and "given" take 2.5 uA from, or give it to, each
demodulator output.

=============================  ==============  ========  ========  ========  =================  ======
Row                            Limit           Min       Typ       Max       Source             Met
=============================  ==============  ========  ========  ========  =================  ======
oscillator_range_a             2 % max         0.41      0.84      1.24      extracted          yes
oscillator_range_b             2 % max         0.42      0.83      1.23      extracted          yes
oscillator_range_low_a         2 % max         0.35      0.78      1.16      extracted          yes
oscillator_range_low_b         2 % max         0.36      0.78      1.17      extracted          yes
oscillator_range_high_a        2 % max         0.47      0.91      1.26      extracted          yes
oscillator_range_high_b        2 % max         0.47      0.91      1.27      extracted          yes
oscillator_input_tau_a         10 ns max       3.72      3.72      5.34      extracted          yes
oscillator_input_tau_b         10 ns max       3.72      3.72      5.41      extracted          yes
oscillator_mismatch (3s)       40 % max        -32.7               24.8      extracted          yes
demod_overlap                  0.2 ns min      0.90      1.03      1.45      core               yes
oscillator_deadzone (typical)  20 % max                  1.45                core               yes
centre_current                 +-15 %          -0.52     +2.43     +3.88     core               yes
centre_current_mismatch (3s)   +-15 %          -7.1      -5.6,     +14.5     core               yes
                                                         +11.6
capture_taken                  +-15 %          -0.60     +2.34     +3.78     core               yes
capture_given                  +-15 %          -0.44     +2.51     +3.97     core               yes
capture_startup_taken          1 nA max        0.0000    0.0000    0.0013    core               yes
capture_startup_given          1 nA max        0.0000    0.0000    0.0009    core               yes
centre_current_spread_running  5 % max sigma             3.17                model's chain      yes
cmfb_unity_gain                100 kHz max     55.1      58.1      60.1      core               yes
cmfb_taken_unity_gain          100 kHz max     35.7      38.7      40.3      core               yes
cmfb_given_unity_gain          100 kHz max     47.1      54.0      58.2      core               yes
cmfb_taken_phase_margin        60 deg min      82.9      83.8      84.1      core               yes
cmfb_given_phase_margin        60 deg min      83.4      83.4      83.6      core               yes
cmfb_taken_gain_margin         10 dB min       25.0      26.1      26.5      core               yes
cmfb_given_gain_margin         10 dB min       25.1      25.1      25.3      core               yes
temperature_error              +-1.0 K         -1.08     +0.43     +0.73     model              no
temperature_resolution         1.2 K max rms   0.79      0.93      1.63      model              no
sink_unit_current (rd_bias)    1.90-2.14 uA    1.951     2.018     2.085     extracted cell     yes
transconductance (rd_gm)       240 uS min      254.6     316.4     332.8     extracted cell     yes
centre_current (rd_cmfb)       +-15 %          -0.52     +2.43     +3.88     extracted cell     yes
demod_overlap (rd_demod)       0.2 ns min      0.88      1.03      1.45      extracted cell     yes
linearity_a (rd_cco_pair)      2 % max         0.12      0.26      0.39      extracted cell     yes
=============================  ==============  ========  ========  ========  =================  ======

The range rows hold each ring's linearity over 55 to 145 % of its centre
current I0, the input range that the loop uses, and again about a centre
current 15 % low and 15 % high, the spread that the centre rows allow. The
mismatch row draws 30 fixed seeds at the typical corner, with a mean A to B
difference of -3.97 % and a sigma of 9.58 %. The demodulator row is the
shortest make-before-break overlap of the switch gates at 0.75 VDD, with
rd_gm feeding and rd_cco_pair loading rd_demod.

The dead-zone row holds the swap-corrected count difference of the rings
against a small differential input at 0.1 to 0.9 % of I0. It read 0.32,
0.65, 1.29 and 2.58 counts at 0.11 to 0.91 % of I0 with every block but
rd_heater extracted, 1.45 % off a line through zero. The rings are drawn in two halves, each with its own
tracks between grounded shields, and no coupling from one ring's
full-swing nets into the other ring's IA, IB, PBA or PBB is left in the
extracted netlist, where 0.2 fF into each had pulled the rings by about
0.6 counts a window (doc/failures.rst, 6.5 and 7.3).

The centre-current rows judge rd_cmfb. The centre bench reads the rings'
centre current at the operating point of the chain of rd_bias, rd_gm,
rd_cmfb, rd_demod and rd_cco_pair, and its 30 seeds gave a mean of +4.54,
+2.98 and -0.08 % and a sigma of 3.31, 2.87 and 2.35 % at slow, typical and
fast (1.904 to 2.203 uA over all 90). The upper bound at slow, +14.5 %, is
close to the row's 15 %. The offset command's chain deck reads it with the
rings running and the switches commutating, and over its 30 samples at
typical gave 1.973 uA mean with a sigma of 0.063 uA (1.884 to 2.127 uA),
against a sigma of 0.56 uA before rd_cmfb. The capture bench
holds the same chain at its operating point with a DC current of 2.5 uA
taken from or given to each demodulator output, about 4.5 times the open
loop's sigma of 0.56 uA, and prints the centre current and the current of
the start-up path, which is off at both ends (at most 1.3 pA). The cmfb
bench breaks the loop at VCTL and injects there in both directions, at the
working point and at both ends of the capture range. The unity gain is
highest near the working point, where the drive pair is balanced, and
falls towards both ends (doc/failures.rst, 9.5).

The temperature rows are the model's, from section 7.3. Both miss at slow
and are listed in signoff/pending with their figures.

4.3 Characteristics
~~~~~~~~~~~~~~~~~~~

The block figures below have no limit of their own. They come from the cco
bench on the extracted rd_cco_pair in the same run, and are given for ring A.
Ring B's frequencies lie within 0.04 % of ring A's and its gain within
0.1 %, since the redrawn pair is a mirror image.

=================================  ========  ========  ========  ========
Characteristic                     slow      typical   fast      Unit
=================================  ========  ========  ========  ========
Centre frequency at I0 = 2 uA      3.19      3.85      4.17      MHz
Gain over 70 to 130 % of I0        1.51      1.88      2.09      MHz/uA
Frequency at 145 % of I0           4.51      5.52      6.03      MHz
Ring pair supply current at I0     4.9       6.4       13.1      uA
rd_cmfb supply current             3.90      4.05      4.21      uA
=================================  ========  ========  ========  ========

The rd_cmfb supply current comes from the centre bench on the extracted
rd_cmfb in the same run.

At 145 % of a centre current 15 % high the rings reach 5.13, 6.31 and
6.93 MHz at slow, typical and fast, and 7.93 MHz at ff, 1.62 V and 125 C
(doc/crossings.rst). The logic's tap clocks are constrained at 7.93 MHz.

5. Plots
--------

The plots are generated by doc/plots.py (``make plots``) from the run
folders that signoff leaves, and each names its run and its netlists under
the plot. They are drawn from the same .ci/run as section 4, and every
corner that the run holds is drawn. The temperature plot is in section
7.3.

The frequency of both rings against their input current is shown below, as
the cco bench measures it on the extracted rd_cco_pair. The shaded range is
the one that the linearity rows fit. Run: the whole .ci/run of commit
e53f414, cco bench at each corner.

.. image:: cco_frequency.png

The input-referred noise density of rd_gm and rd_bias is shown below, from
the noise bench at the slow corner and 125 C. It is a .noise estimate with
the switches held, and the row reads it at 80 kHz. Run: the whole .ci/run
of commit e53f414, noise bench at the slow corner and 125 C.

.. image:: input_noise.png

The density of ones of the model over the 5 to 40 deg sweep of the
resolution command at 1 kS/s is shown below, with the density that the ETF
gains D0 and D45 predict. Run: the whole .ci/run of commit e53f414,
resolution command at each corner.

.. image:: resolution_density.png

The model's phase error over the same sweep is shown below, one point a
conversion. The spread about each corner's mean is the resolution figure,
and the mean is mostly the transconductor's lag.

.. image:: resolution_error.png

6. Conversion record and estimator
----------------------------------

6.1 Record
~~~~~~~~~~

A conversion is read as a record, and ring_diffuse/estimator.py returns the
ETF phase from it. A record holds the lines below, and text after # is a
comment.

===================  ========================================================
Line                 Content
===================  ========================================================
periods N            declared number of strobes after HOLD is released,
                     even
hold W1 W2 ...       an even number of HOLD words taken just before
                     release, SWAP 0 first
k BIT WORD SWAP      one row a strobe, k from 1 to N, with the SWAP of the
                     window that WORD closes
===================  ========================================================

The record below is the loop bench's at the typical corner and 40 deg, from
the run of section 4. The estimator reads 40.64 deg from it.

::

   periods 16
   hold 34 36
   # strobe bit word swap
     1 1 35 0
     2 1 32 1
     3 1 29 0
     4 1 26 1
     5 1 24 0
     6 1 21 1
     7 1 19 0
     8 1 17 1
     9 1 15 0
    10 1 12 1
    11 1 11 0
    12 1 10 1
    13 1 10 0
    14 1  8 1
    15 1  6 0
    16 1  4 1

6.2 Estimate
~~~~~~~~~~~~

Each WORD is unwrapped into 1 to 64 when its BIT is 1 and into -63 to 0
when it is 0, which gives S itself as long as S stays within that range.
HOLD words span more than 64 values over phase, gain and mismatch, so each
is unwrapped about the record's own REF0 gain of the same SWAP sign. Window
1 always runs on REF0 with SWAP 0 and gives that centre.

Window k runs on the reference that BIT k-1 selected. The count scale and
the residual mismatch come from a least-squares fit of every window's gain,
the HOLD words included, as the scale times D0(p) or D45(p) plus or minus
the mismatch with the SWAP sign. D0 and D45 are the demodulated gains of the
square-driven ETF with its odd harmonics to the 15th (ring_diffuse/etf.py).
Over an even record the mismatch cancels, and the phase p solves

::

   n0 D0(p) + n1 D45(p) = S_N / scale

where n0 and n1 count the REF0 and REF45 windows and S_N is the final
residue. The root nearest the phase that the density of ones alone gives is
taken, from 0.25 to 60 deg.

6.3 Refused records
~~~~~~~~~~~~~~~~~~~

The estimator returns no phase for the records below, and says why.

==================================================  =========================
Record                                              Cause
==================================================  =========================
missing, unreadable line, no periods or hold line   not a record
strobes out of sequence, or SWAP not toggling       rows lost or repeated
declared period count odd or not positive           mismatch would not cancel
BIT, WORD or SWAP count other than declared         truncated record
HOLD words not a positive even number               no whole swap pair
BIT other than 0 or 1, WORD outside 0 to 63         not a word of rd_control
first SWAP at 1                                     not started at release
no REF45 window                                     phase below the range
scale and mismatch not separable                    windows too alike
no phase from 0.25 to 60 deg fits                   outside the range
a window gain over 10 counts from expected          BIT and WORD from
                                                    different periods
==================================================  =========================

The estimator cannot see the fractional ring phase at each capture. When a
ring advances by exactly a whole number of counts over a swap pair, every
capture leaves the same fraction, and at 5 deg a 16-period record reads
1.7 deg low. That case is kept as a listed miss in tests/test_estimator.py.

7. Temperature
--------------

7.1 Law
~~~~~~~

The ETF's phase follows the thermal diffusivity of silicon, which falls
about as T^-1.8 (Design of a Digital Temperature Sensor based on Thermal
Diffusivity in a Nanoscale CMOS Technology, section 1.1). The bench ETF is
first order, so its thermal time constant rises as T^1.8 with T in kelvin,
and its phase is atan(2 pi 80 kHz tau(T)), scaled to 40 deg at 125 C.
ring_diffuse/etf.py holds the law, its inverse and its slope, and refuses a
temperature outside -55 to 150 C. The table below gives the law at the
temperatures that the benches use.

==============  ==========  ============
Temperature     ETF phase   Slope
==============  ==========  ============
-40 C           17.757 deg  0.1285 deg/K
0 C             23.066 deg  0.1361 deg/K
27 C            26.775 deg  0.1382 deg/K
85 C            34.741 deg  0.1348 deg/K
125 C           40.000 deg  0.1275 deg/K
==============  ==========  ============

7.2 Trim
~~~~~~~~

The phase that the estimator returns carries the signal path's lag, about
0.4 to 0.6 deg, which is 3 to 5 K. A single-point trim removes it: the part
converts at one known die temperature, 27 C in this datasheet, and the
error of that reading against the law is stored as a trim file. Every later
reading of the same part has the stored error subtracted before the law is
inverted. The trim is a constant of one part, so the file and the record
both name the part, and the estimator refuses a trim of another::

   # ring-diffuse single-point trim
   corner          typical
   netlist         extracted
   seed            none
   temperature_c   27.00
   phase_error_deg 0.5364

The record lines that name the part are given below. They come before the
periods line, and a record without them is still read for phase, but takes
no trim.

===================  ========================================================
Line                 Content
===================  ========================================================
corner NAME          corner of the run
netlist KIND         model, schematic or extracted (any drawn cell from its
                     layout)
seed N               mismatch seed, or none where no sample was drawn
===================  ========================================================

``python3 -m ring_diffuse.estimator RECORD --take-trim 27 --write FILE``
takes a trim, and ``python3 -m ring_diffuse.estimator RECORD --trim FILE``
prints the phase, the trimmed phase and temperature_c. A trim file that
lacks a field, repeats one, holds an unknown or garbled one or a
temperature outside the law's range, or names another corner, netlist or
seed than the record, is refused with its reason.

7.3 Temperature error on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The temperature command keeps each corner's process and supply, runs the
model's block decks at -40, 0, 27, 85 and 125 C (each set by a .temp line
after the corner's header, so the corner's own temperature applies to
none of them), and converts the ETF's phase at each temperature eight times
over 80 periods (1 kS/s), once at each of the resolution command's eight
ring-frequency shifts, with noise on and seed 1. The mean error of the
eight at 27 C is the trim. Each error after trim is turned into kelvin with
the law's slope at its own temperature. The error row holds the worst mean
of eight over the five temperatures, and the resolution row the worst
spread of the eight about their mean. The table below gives the figures of
the whole .ci/run of commit e53f414, temperature command at each corner.

===========  ==============================  ==============================  ==============================
Temperature  slow                            typical                         fast
             error, after trim, spread       error, after trim, spread       error, after trim, spread
===========  ==============================  ==============================  ==============================
-40 C        +0.613 deg, +0.15 K, 0.49 K     +0.417 deg, +0.20 K, 0.67 K     +0.357 deg, -0.00 K, 0.30 K
0 C          +0.447 deg, -1.08 K, 1.33 K     +0.395 deg, +0.03 K, 0.52 K     +0.420 deg, +0.46 K, 0.52 K
27 C         +0.594 deg, trim, 1.51 K        +0.391 deg, trim, 0.93 K        +0.358 deg, trim, 0.36 K
85 C         +0.473 deg, -0.90 K, 1.52 K     +0.449 deg, +0.43 K, 0.84 K     +0.423 deg, +0.49 K, 0.75 K
125 C        +0.521 deg, -0.58 K, 1.63 K     +0.446 deg, +0.43 K, 0.33 K     +0.451 deg, +0.73 K, 0.79 K
===========  ==============================  ==============================  ==============================

"Error" is the mean phase error of the eight conversions before trim,
"after trim" their mean error in kelvin after the 27 C trim has been
subtracted, and "spread" their rms about that mean in kelvin. The trims are
0.594, 0.391 and 0.358 deg at slow, typical and fast. The error after trim
stays within 0.73 K at typical and fast, and reaches -1.08 K at slow and
0 C, so the temperature_error row misses at slow. The spread at slow is
1.3 to 1.6 K from 0 to 125 C, and the resolution row reads 1.63, 0.93 and
0.79 K, so it misses its 1.2 K at slow. Both rows stay in signoff/pending
with these figures (doc/failures.rst, 10.2 and 10.4). From 27 to 125 C the
transconductance falls from 292, 308 and 313 uS to 245, 251 and 247 uS and
the input noise rises from 24 to 28 nV/rtHz, so the loop's gain is lowest
and its noise highest at the hot end. At 0.128 deg a kelvin, 1.2 K asks for
0.153 deg rms at 40 deg, while the resolution row's 0.4 deg rms over the
whole sweep is met with 0.214 deg at slow. Each figure is one draw of the
model's noise with seed 1. On the schematic chain of commit e46925c the
same command read -0.66, +0.78 and -0.57 K and 2.09, 1.38 and 0.71 K rms,
and rerun with seeds 1 to 16 on those block parameters the model kept the
mean error after trim within 0.85 K at every temperature and corner, while
one mean of eight conversions moved by 0.6 to 0.7 K from seed to seed at
slow and the worst error after trim exceeded 1 K in 10 of 16 draws at
slow, 2 at typical and 1 at fast (doc/failures.rst, 10.2). The error row
is met or missed at slow by the draw.

.. image:: temperature_error.png

7.4 Temperature error on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make temperature-loop`` runs the whole loop deck with the drawn core
extracted at tt and 1.8 V at -40, 27 and 125 C, the ETF at the law's phase
for each, and reads a 48-period record after four HOLD periods. A transient
is noiseless, so the words' integer final state carries one fixed capture
error of 0.14 to 0.17 deg rms, about three times the drift that the run
looks for. The final state is therefore read from the rings' interpolated
tap edges, in which every capture's fraction cancels, and the estimator
takes it in place of the integer one. The 27 C record gives the trim,
which is written as a trim file and applied to all three records through
the estimator. The table below gives the run of a clean clone of commit
74fd418, whose rd_cmfb is the one that the rows of section 4 judge.

=============  =========  =========  =========  ==========  ==========  =========
Temperature    ETF        Words      Exact      Error       After trim  After trim
=============  =========  =========  =========  ==========  ==========  =========
-40 C          17.757     18.533     18.397     +0.640 deg  -0.254 deg  -1.97 K
27 C           26.775     27.836     27.669     +0.894 deg  0 (trim)    0 (trim)
125 C          40.000     40.988     40.889     +0.889 deg  -0.005 deg  -0.04 K
=============  =========  =========  =========  ==========  ==========  =========

The phases are in degrees, "Words" is the estimate from the integer final
state and "Exact" from the edges' one. After the trim the circuit reads
1.97 K low at -40 C and 0.04 K low at 125 C, and the words alone give
-2.22 and -0.57 K. At -40 C this is twice the 1 K that the model's
temperature_error row allows, and no row judges the transistors' figure.
The model at the typical corner, from block runs at the same three
temperatures, puts the error before trim at +0.461, +0.494 and +0.594 deg,
so it predicts -0.26 and +0.78 K after trim, while the transistors' errors
lie 0.18 to 0.40 deg above the model's and their drift from 27 to -40 C is
about eight times the model's. The same run on the rd_cmfb before the
capture-range redesign (commit 6fc265c) read +0.786, +0.856 and +0.990 deg
before trim, -0.55 and +1.05 K after it, so the centre loop alone moved
the cold end's reading after trim by 0.18 deg (1.4 K). The cause of the cold-end drift
is not isolated (doc/failures.rst, 10.3).

The three decks ran at once on one thread each and took 38.5, 39.2 and
34.9 CPU minutes (-40, 27 and 125 C), and the make target 39.3 minutes of
wall time and 112.9 CPU minutes on this eight-core machine, with make demo
beside it for its first 15 minutes and two loop decks for 15 minutes
after that.

8. Layout
---------

8.1 Drawn cells
~~~~~~~~~~~~~~~

Every block but rd_heater is drawn by a klayout.db script in layout/ and
passes DRC and LVS in its own analog configuration, and every chain deck
simulates the five from their extracted netlists (capacitance only). Each
cell is extracted alone and the wiring between the cells is not drawn, so
no coupling between two cells is extracted. The table below gives each
cell's bounding-box area and the wiring capacitance that extraction adds,
as signoff reports them (whole .ci/run of commit 76e465f).

============  ===========  ===========  =========================================
Cell          Area (um2)   Wiring (fF)  Row of its own configuration
============  ===========  ===========  =========================================
rd_bias       2280.3       94.6         sink_unit_current, 1.90 to 2.14 uA
rd_gm         5621.9       833.0        transconductance, 240 uS min
rd_cmfb       8709.6       516.3        centre_current, +-15 %
rd_demod      1351.9       81.7         demod_overlap, 0.2 ns min
rd_cco_pair   1138.9       129.5        linearity_a, 2 % max
============  ===========  ===========  =========================================

rd_cmfb is the largest cell, because its 3.2 pF integrating capacitor alone
takes 40 x 40 um and its sixteen reference units are 9 um long each.

8.2 Coupling in the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch gates of rd_demod swing rail to rail at every commutation, and
each edge couples charge into IA and IB. The table below gives every
capacitance in the extracted rd_demod between a logic or gate net and the
switch terminals, read from the C lines of the netlist that
``signoff run signoff/rd_demod.toml`` writes (whole .ci/run of commit
76e465f). No other logic net (GAX, GAD, GBX, GBD, Q, QN, REFS, X1 to X3,
R0N, R45N, SELN), no control input and not VDD has a C line to IA, IB,
OUTP or OUTN.

=======  ==========  ==========  ==========  ==========
Net      IA (fF)     IB (fF)     OUTP (fF)   OUTN (fF)
=======  ==========  ==========  ==========  ==========
GA       0.0077      0.0077      0.0074      0.0077
GB       0.0053      0.0053      0.0160      0.0149
=======  ==========  ==========  ==========  ==========

Each gate couples equally into IA and IB, so the charge of an edge enters
both rings alike and leaves their difference. IA and IB carry 0.380 fF
each inside rd_demod, nearly all of it to OUTP and OUTN (0.15 fF each).

In rd_cmfb the start-up detector DET swings to VDD as the start-up path
turns off, and the trim drive's nets PX, TL and VCTL move over the capture
range. The capacitances from these into the sense and integrator nodes
are given below (same run).

===========  ==========
Pair         C (fF)
===========  ==========
DET to INT   1.71
TL to INT    0.12
PX to INT    0.08
VCTL to INT  0.02
===========  ==========

Most of DET to INT lies inside the start-up PMOS, between their DET gates
and their INT drains, which are contacted over only 2 um of their width
(doc/failures.rst, 6.6). No C line joins DET, PX, TL or VCTL to IA, IB,
SC, SNS or the sense stack's inner nets. INT sees 5.8 fF from nets other
than VSS, 2.0 fF of it from VDD, against its 3.2 pF capacitor. IA and IB carry 8.89 and 8.84 fF inside
rd_cmfb and couple to each other by 0.46 fF where they cross between the
sense rows (doc/failures.rst, 6.7).

rd_bias has no full-swing net. Its mirror gate VBN sees no C line from
VDD and 0.01 to 0.02 fF from IBIAS, VBNC and VBP, so the long wire from the
5 uA pad reaches VBN only through the resistor. IBIAS couples 0.64 fF to
VBNC and 0.20 fF to VBP. The PMOS bias lines VBP and VBPC couple 3.2 and
5.5 fF to VDD through their gate bars inside the well, which only ties them
to the supply that their devices are referred to, and VBNC sees 1.7 fF
from VDD where its bar runs beside the well tap (same run, netlist of
``signoff run signoff/rd_bias.toml``).

8.3 Pictures
~~~~~~~~~~~~

The pictures below show each drawn cell, rendered by ``make snapshot``
with implants, wells and the cuts above li hidden.

.. image:: rd_bias_layout.png

.. image:: rd_gm_layout.png

.. image:: rd_cmfb_layout.png

.. image:: rd_demod_layout.png

.. image:: rd_cco_pair_layout.png
