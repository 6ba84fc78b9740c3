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
