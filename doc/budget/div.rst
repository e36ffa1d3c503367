Divider bench budget
====================

The div bench clocks the divider chain from the ring on band 0 with vctrl at the supply,
through seven warm-up cycles, two cycles of each modulus from 11 to 21, 15 steps and three
tail cycles, in one transistor-level run of about 750 ring cycles. Two short runs then
measure the output buffer. Its share of the CI budget is 3 CPU-minutes a corner. The last
clean-clone CI run took 6.8, 6.4 and 7.7 CPU-minutes at tt, ss and ff.

Where the time went
-------------------

The divider run is nearly all of it. In the run before (base, on 5dc2f68) it took
1621 s of wall time on a shared core against 4.8 and 4.4 s for the two buffer runs. Only 35%
of its steps sit on the 1.5 ps cap. The rest are held shorter by the truncation-error test at
the header's reltol of 1e-4, so the ring's and the flops' edges set the count of points, about
115 a ring cycle at tt.

Attempts
--------

Every figure below is from the schematic at tt. The single-deck trials ran the divider deck
for its first 6 or 15 ns in pairs, so that both of a pair shared core 6 alike. The bench runs
were made on core 6 of a machine whose other cores were busy (a load average of 9 to 13 on
8 cores), and the run before shared the core with trials of ours, so the CI figures above are
the fairer before-figures. The ratio of the runs before and after, 0.78, matches the trial.

================================================  =============================  ==========
Trial, first 6 or 15 ns of the divider deck       CPU s, before and after        Taken
================================================  =============================  ==========
KLU solver (15 ns)                                102.7 and 102.3                no
only the vectors read (``.save``, 6 ns)           38.3 and 37.9                  no
2.17 ps cap, a 60th of the tt period (6 ns)       41.3 and 43.0                  no
trap in place of gear (6 ns)                      43.7 and 33.6                  yes
================================================  =============================  ==========

The larger cap took 4% fewer points but more Newton iterations a point, so it saved
nothing, and a cap planned from the ring's frequency would have needed a run of its own.
Trap took 4,440 points where gear took 5,169 over the same 6 ns. An earlier divider deck
stalled with trap at ff (``doc/failures/div-trap-stall-ff.rst``), so a divider run that
ngspice stops runs again with gear, and the bench says so on stderr.

==============================  ==========  ===========================  ============
Bench run                       CPU min     Run                          Commit
==============================  ==========  ===========================  ============
none (before)                   10.72       base                         5dc2f68
trap, gear on a stop            7.75        run3                         3ae37cb
same code, run again            8.38        final                        3ae37cb
==============================  ==========  ===========================  ============

Convergence run
---------------

The whole divider run with trap at tt was made again at half the step cap, 0.75 ps
(10.8 CPU-minutes on the shared core), against run3 at 1.5 ps.

========================  ==========  ==========
Figure                    1.5 ps      0.75 ps
========================  ==========  ==========
moduli_failed             0           0
cycles_checked            38          38
clock_ghz                 7.69581     7.69723
t_clk_to_div_ps           43.0728     43.0389
t_clk_to_div_spread_ps    0.5407      0.5042
power_mw                  0.0446254   0.0446511
========================  ==========  ==========

The halved step moved the clock by 0.02%, the delay and its spread by under 0.04 ps and the
power by 0.06%. Gear at 1.5 ps sat further from the halved-step run than trap does (7.69062
GHz and 43.20 ps).

Figures before and after
------------------------

Before is run base on 5dc2f68 (gear) and after is run final on 3ae37cb (trap),
which gave the same figures as run3.

======================  ============  ============
Figure                  Before        After
======================  ============  ============
moduli_failed           0             0
cycles_checked          38            38
clock_ghz               7.69062       7.69581
t_clk_to_div_ps         43.2023       43.0728
t_clk_to_div_spread_ps  0.50001       0.540734
power_mw                0.0444934     0.0446254
obuf_rise_ps            36.6413       36.6413
obuf_fall_ps            37.7163       37.7163
obuf_dcd_ps             -0.215372     -0.215372
obuf_duty_pct           50.2074       50.2074
obuf_power_mw           0.562847      0.562847
======================  ============  ============

Fault
-----

With ``tests/faults/wire_load_decimal.patch`` applied to a copy of commit 3ae37cb and its
netlists rebuilt, the bench at tt gave moduli_failed = 8
with the ring at 7.25 GHz, so divider_moduli still fails on it. The trap run went through.
That run took 6.88 CPU-minutes on the shared core. The ss and ff runs of the fault were not
made here.

Floor
-----

The bench stays at about twice its share. Scaled from the CI run by 0.78, it would take about
5.3 CPU-minutes at tt. The divider run must hold every one of its 47 div cycles, about 750
ring cycles, on transistors at the ring's top frequency, and the truncation-error test rather
than the cap sets most of its roughly 100 points a ring cycle. Neither the solver, the saved
vectors nor a larger cap cut the cost of a point or the number of points. Splitting the run
into pieces from saved states would spread the same points over more runs. We see no further
cut that keeps every cycle on the chain's transistors at this accuracy, so about 5 CPU-minutes
a corner is the floor of this bench as it stands.
