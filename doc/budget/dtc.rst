DTC bench budget
================

The dtc bench runs each of three mismatch seeds through 37 codes, one code a reference
cycle after two warm-up cycles. Its share of the CI budget is 3 CPU-minutes a corner. The
last clean-clone CI run took 6.1, 6.4 and 6.1 CPU-minutes at tt, ss and ff.

Where the time went
-------------------

Each seed's run was 157 ns long, and 99% of its 157,713 time points sat on the 1 ps step
cap, so the cost went with the length of the run and the cap. Most of each 4 ns cycle is the
cell sitting still after out has fired and the ramp has recharged.

Attempts
--------

Every figure below is from the schematic at tt, on core 6 of a machine whose other cores
were busy (a load average of 11 to 13 on 8 cores). The run before shared the core with trials
of ours, and the same code gave 3.24 and 3.60 CPU-minutes in two runs, so the CI figures
above are the fairer before-figures.

=========================================  ==========  ===========================  ========
Change                                     CPU min     Run                          Commit
=========================================  ==========  ===========================  ========
none (before)                              9.14        base                         5dc2f68
2 ps step, paced seeds                     3.24        run2                         23f2445
same code, run again                       3.60        final                        3ae37cb
=========================================  ==========  ===========================  ========

What each change did, tried on seed 101 first:

* The largest step went from 1 ps to 2 ps, which halved the time points (79,198). Every
  delay read 0.09 to 0.18 ps later, and the figures of that seed moved by under 0.03 ps.
* Each seed's cycles are now paced as the lms bench paces its own (``dtc.paced_periods``).
  A cycle lasts its code's delay with 10% on top, 4.5 delays of code 0 for the cell to
  recover and the 0.7 ns code lead, rounded up to 0.25 ns and at most 4 ns. The delays come
  from the line through code 0 and the full code of the cell without mismatch, from a short
  run of those two codes. The last cycle keeps the whole 4 ns, since the power is taken over
  it. On seed 101 at 1 ps the paced run took 0.59 of the points of full cycles and read every
  delay within 0.017 ps of them, the code after the full code included. A seed too slow for
  its paced cycles runs again on full cycles.

* Saving only the three vectors read (``.save``) made no difference on the first 30 ns of
  seed 101's paced run at 2 ps (20.16 against 20.12 s of CPU), so the deck saves everything
  as before.

Convergence run
---------------

Seed 101 at tt on full cycles, 2 ps against the halved 1 ps of the run before:

================  ==========  ==========
Figure, seed 101  1 ps        2 ps
================  ==========  ==========
span, ps          1804.450    1804.372
mean step, ps     1.7639      1.7638
dnl_major, ps     0.752       0.748
inl_major, ps     4.004       3.977
inl, ps           4.117       4.094
inl_used, ps      1.938       1.932
used top code     352         352
================  ==========  ==========

Figures before and after
------------------------

Before is run base on 5dc2f68 and after is run final on 3ae37cb, which gave the
same figures as run2.

=============  ============  ============
Figure         Before        After
=============  ============  ============
range_ps       1739.06       1738.98
range_max_ps   1804.45       1804.38
lsb_ps         1.72392       1.72384
dnl_major_ps   1.37939       1.37375
inl_major_ps   4.38261       4.34234
inl_ps         4.72788       4.69319
inl_used_ps    1.93789       1.92974
used_top_code  352           352
power_mw       0.103433      0.103439
=============  ============  ============

At ss the longest codes already need nearly the whole 4 ns, so pacing saves less there than
at tt and ff.

What is left
------------

At 3.2 to 3.6 CPU-minutes at tt the bench stays just above its share. Scaled from the CI run
by the ratio of the runs before and after here, it would take about 2.4 CPU-minutes at tt,
but the run before shared its core with more of our runs than the runs after did, so the
ratio may flatter the change. Each seed's paced run still holds about 46,000 points on the 2
ps cap, and each cycle carries the 0.7 ns code lead and about 0.7 ns of recovery at tt that
no code's delay can use. The block runs found that a 3 ps cap reads every delay about 0.3 ps
late and moves the steps between codes by up to 0.1 ps, and that 4 ps stops at a code move,
so the cap stays at 2 ps. What would still pay is a step that is fine only around the ramp
and the edges of in and out, as the loop bench's settling run schedules its step, with a
convergence run of its own. It was not tried.
