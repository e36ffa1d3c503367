Oscillator bench budget
=======================

The vco bench runs every one of the 32 bands at vctrl 0.15 V, vdd/2 and 0.50 V, one
oscillator a deck, then the lock band at vdd/2 and ±50 mV and at ±10 K, and the bias cell's
temperature sweep and supply ramp. Its share of the CI budget is 3 CPU-minutes a corner. The
last clean-clone CI run took 5.5, 7.3 and 4.9 CPU-minutes at tt, ss and ff.

Where the time went
-------------------

Nearly all of it went to the 96 band decks, about 4 s each at tt. The gain and drift decks
took about 25 s together and the 600 ns bias ramp 13 s. A deck's time goes with its time
points, since ngspice's start and operating point take about 0.3 s of a 3.3 s deck.

Attempts
--------

Every figure below is from the schematic at tt, on core 6 of a machine whose other cores
were busy (a load average of 11 to 13 on 8 cores). The run before shared the core with trials
of ours, and the same code gave 2.91 and 3.28 CPU-minutes in two runs, so CPU figures here
carry about 15% of noise, and the CI figures above are the fairer before-figures.

=====================================  ==========  ===========================  ========
Change                                 CPU min     Run                          Commit
=====================================  ==========  ===========================  ========
none (before)                          7.08        base                         5dc2f68
lean decks, 12 cycles, 150 ns ramp     2.91        run1                         58095dc
same code, run again                   3.28        final                        3ae37cb
=====================================  ==========  ===========================  ========

What each change did, tried on single decks first:

* Saving only the two vectors read (``.save``) made no difference on the band 9 deck at
  vdd/2 (3.43 against 3.26 s of CPU), so the decks save everything as before.
* A lean deck keeps the divider's input inverter on out and drops the 2/3 cell behind it.
  Out sees the same gate. The band 9 deck ran in 1.65 s instead of 3.26 s, and its
  frequency moved by 6 ppm and its power by 1 ppm.
* A run now lasts 12 planned periods instead of 20 and is measured from its seventh rising
  edge on, rather than from the first quarter on. The fastest bands start about 25% slow and
  settle with about half the error left each cycle, so six edges leave under 0.05%. Taken on
  the waveforms of the run before, 12 cycles moved no band by more than 490 ppm. A run left
  with fewer than four edges after the six (a band far slower than its plan) runs once more
  twice as long.
* The bias ramp run ends at 150 ns. The 600 ns run was within 1% by 13.7 ns at tt, and cut at
  60 to 300 ns it gave the same settling time.

Convergence run
---------------

The planned steps were kept (1.5 ps for the first two bands, a 60th of the period capped at
4 ps after that). Halving them on one deck each at vdd/2 at tt (lean, 12 cycles) moved the
figures as follows.

=====  ==================  ==================  =========  =========
Band   Frequency, step     Frequency, half     Moved      Power
=====  ==================  ==================  =========  =========
0      6.98932 GHz         6.99054 GHz         +175 ppm   -18 ppm
9      4.03884 GHz         4.04020 GHz         +335 ppm   -19 ppm
31     1.93964 GHz         1.93981 GHz         +88 ppm    -4 ppm
=====  ==================  ==================  =========  =========

Figures before and after
------------------------

Before is run base on 5dc2f68 and after is run final on 3ae37cb, which gave the
same figures as run1.

=================  ============  ============
Figure             Before        After
=================  ============  ============
fmin_ghz           1.70977       1.70977
fmax_ghz           7.51267       7.5122
overlap_min_pct    12.7138       12.6992
fmid_fastest_ghz   6.98787       6.98749
fmid_slowest_ghz   1.93963       1.93965
tuning_margin_pct  -2.31841      -2.31671
lock_band          9             9
kvco_ghz_per_v     2.33298       2.33054
kvco_ratio         0.577763      0.57696
power_mw           1.1245        1.1244
drift_pct_per_k    0.018409      0.0186314
lock_margin_pct    -1.49824      -1.5196
bias_ir_m40        0.997936      0.997936
bias_ir_125        1.01334       1.01334
bias_unit_ua       5.01004       5.01004
bias_punit_ua      4.83011       4.83011
bias_power_uw      74.7763       74.7763
bias_settle_ns     13.675        13.675
=================  ============  ============

The drift is the difference of two runs 20 K apart, so its 1.2% move is the two runs'
frequencies each moving by a few ppm.

Fault
-----

With ``tests/faults/band_bit3_capacitor.patch`` applied to a copy of commit 23f2445 and its
netlists rebuilt, the bench at tt gave overlap_min_pct = -14.27%, against -14.2% before, so
band_overlap still fails on it. fmin_ghz was 1.4407 and fmax_ghz 7.5152. That run took 3.16
CPU-minutes on the shared core. The ss and ff runs of the fault were not made here.

What is left
------------

At 2.9 to 3.3 CPU-minutes at tt the bench sits at its share. Scaled from the CI run by the
ratio of the runs before and after here, it would take about 2.5 CPU-minutes at tt, but the
run before shared its core with more of our runs than the runs after did, so the ratio may
flatter the change. What is left is the 96 band decks of 12 cycles at a 60th of a period a
step, which keeps the 20% margin over the bench's own 50 steps a cycle, and the first two
bands of each sweep, which run 4 ns at 1.5 ps and take about a sixth of the points. A first
run planned for 12 cycles of band 1 at ss rather than 20 would save a few percent more. It
was not tried.

The lean bench at ff
--------------------

The lean bench was first run at ss and ff in a clean-clone ``.ci/run`` of 07f5481. At ff it
stopped in its first sweep, on band 16 at 0.15 V ("timestep too small", trouble with node hi at
1.37 ns under the 4 ps cap). The staircases already ran a deck that ngspice stops once more at
0.7 of its step, and now the sweeps do the same. At ff (``signoff sim signoff/vista_strobe.toml
vco --corner ff``) bands 16 and 19 of the first sweep and band 27 of the second
ran again at 2.8 ps, and the bench gave tuning_low 2.615 GHz, tuning_high 10.86 GHz and
band_overlap 17.90%, against 2.616, 10.86 and 17.92 from the full decks of 8c6915f, in 2.76
CPU-minutes.
