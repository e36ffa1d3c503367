Loop bench CPU budget
=====================

The loop bench (``benches/loop.py``) has three parts at each corner: the block runs, the settling
run with its two power-up runs, probe and placement runs, and the transistor run, which is a
power-up of the whole loop, a probe and the ten cycles. The settling and transistor runs go side
by side. Its share of the CI budget is 10 CPU-minutes a corner. The figures below are the
bench's own accounting at tt (``taskset -c 0,1 signoff sim signoff/vista_strobe.toml loop
--corner tt --out RUN``, schematic, two cores). The parts that were tried on their
own ran in a script that called ``transistor_cycles`` or ``--settle-only`` on the block record
and settling power-up of run0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - CPU-minutes at tt
     - run0, 5dc2f68
     - run1
     - run2
   * - block runs
     - 3.76
     - 3.97
     - 4.20
   * - settling run with its power-ups, probe and placement
     - 17.92
     - 18.11
     - 18.74
   * - transistor run: power-up, probe and cycles
     - 16.20
     - 11.37
     - 11.80
   * - of which the ten cycles
     - 10.04
     - 8.97
     - 8.45
   * - whole bench
     - 37.88
     - 33.45
     - 34.74
   * - wall minutes
     - 23.0
     - 27.0
     - 21.7

run0 is the tree before these changes. run1 and run2 are the tree of the second commit
recorded here, but for a probe that ended 0.3 ns after the predicted div edge in run1 against
0.5 ns. run0 shared its two cores with one transistor run of the trials below for its last
10 minutes, run1 with one for most of its length, and run2 with the test suite for its first
2 minutes, so the wall figures and, less so, the CPU figures carry that load. The settling
run's CPU did not change beyond that noise: its probe and placement runs take about half the
time they did, and it ran 93 cycles against 97, but its power-up took 102 s of wall in run2
against 78 s in run0 with the same deck. The clean-clone CI run of 8c6915f gave 41.3
CPU-minutes at tt.

Attempts
--------

**Runs that end after the last point read.** The transistor probe ran 1.5 cycles to find its
first div edge, which comes about 1.9 ns in. It now ends 0.5 ns after the time at which the
power-up's last div edge came, counted from the start point, 2.5 ns in all against 6.1 ns. The
ten cycles ran 12 reference cycles, and the last judged charge is read 1.5 ns after the tenth
reference edge. They now end 0.5 ns after that read, 9.6 cycles at tt, and the bench fails if
the run does not hold every judged charge. The settling probe ran three cycles at the fine cap
and now runs 0.75 (5 ns, the first div edge comes at 3.85 ns), and each placement run 1.5 cycles
against three, since only the second pair is read. None of this changes a time step. With the
40 ns power-up the transistor run gave the same first error (35.06 against 35.05 ps), the same
ten errors and charges to 0.01 ps and 0.005 fC, power_mw 1.9132 against 1.9132 and the same
counts and signs, and its cycles took 8.2 CPU-minutes against 10.0.

The settling probe's edges moved by 0.01 to 0.03 ps, which moved the reference by 0.03 ps. The
third placement run's second pair then came 47.010 ps apart against 46.997 ps, inside the 3 ps
tolerance where it had been just outside, so run1 and run2 stopped placing one run earlier and
their settling runs started at 47.0 ps against 50.6 ps. Their settling figures differ for that
reason alone, as the datasheet notes for an earlier run that started at 47.0 ps.

**A short power-up of the whole loop.** The 40 ns power-up took about 5 CPU-minutes. At 12 ns
(8 ns kept) the ten cycles at tt gave a first error of 48.8 ps against 35.1 ps and power_mw
1.943 against 1.913, with count_err and sign_err still 0. Two things were not settled at 12 ns.
pbias started over the supply for want of vdd in the .ic lines
(``doc/failures/loop-power-up-supply-ic.rst``), which is now fixed and changed nothing at 40 ns,
and the pump's mirror gates, which uic starts at 0 V, were still up to 0.14 V off. The pump and
the bias cell now start as the settling run's power-up left them, after 16 cycles clocked at the
preset, which is the pump's state in lock. The 12 ns power-up
then only starts the ring and the divider.

The warm pump moves the transistor cycles. With the 40 ns power-up and the old start the first
cycle put 2.52 fC into the filter for a 35.1 ps error, 0.063 fC/ps measured from the settled
error of -4.8 ps, and only by the tenth cycle did that fall to the pump's 0.043 fC/ps. The warm
pump gives 0.042 to 0.047 fC/ps from the first cycle. The errors now fall from 34.2 to 18.3 ps
over the ten cycles, where they fell from 35.1 to 3.5 ps.

The power-up's length was checked once at tt by running the transistor run with the warm start
after a 40 ns power-up as well (the trial script, on the block record and settling power-up of
run0). The rows did not move, and the first error moved by 0.07 ps, but the later errors did.
From the second cycle on they drift apart by about 1.3 ps a cycle, as a ring about 300 ppm
slower would, and the tenth lies 12.3 ps higher after 12 ns. The nodes that the cycles take
from the power-up differ by up to 31 mV between the two lengths, on the divider, on the filter's
precharge ladder and on the ring's steering node, which followed vctrl while DN was held. So
the bench keeps the 40 ns power-up with the warm start. At 12 ns every row held, but the cycles
would start from nodes that are not yet settled, and sign_err would judge errors up to 12 ps
larger than the loop has, which is an easier check.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Transistor run, warm start, tt
     - 40 ns power-up
     - 12 ns power-up
     - moved
   * - probe's first div edge
     - 1.9278 ns
     - 1.9248 ns
     - 2.9 ps
   * - first error
     - 34.26 ps
     - 34.19 ps
     - 0.07 ps
   * - error of the tenth cycle
     - 6.01 ps
     - 18.33 ps
     - 12.3 ps
   * - count_err, sign_err
     - 0 of 8, 0 of 10
     - 0 of 8, 0 of 10
     - none
   * - power_mw
     - 1.9119
     - 1.9111
     - 0.04%
   * - CPU-minutes, power-up, probe and cycles
     - 16.4
     - 10.9
     -

**A larger cap away from the edges.** With the settling run's cap outside the windows at 40 ps
against 20 ps (``--quiet-step 40e-12``), the run took 1,077 time points a cycle against 1,134,
5% fewer, and 0.156 CPU-minutes a cycle against 0.144, so no gain (both runs shared their cores,
the 40 ps run with more). Its placement also stopped one run earlier at 47.0 ps, so its figures
could not serve as a convergence run. The run was stopped after 85 cycles and the cap stays at
20 ps, whose own halving to 10 ps moved lock_ppm and step_err_pct by under 0.5%
(``doc/datasheet.rst``).

Fine windows that follow the DTC's code were not tried. The code for a reference edge changes
about 130 ps after the div edge of the same cycle, inside the window that would follow it, so
the window would have to hold the code from the reference edge on. Measured on the old fixed
windows, the part of the window that such a schedule could drop is the DTC's swing from the
code-0 delay to the code in use and on to the longest, about 0.4 ns of the 1.45 ns of fine
windows a cycle, and a
schedule that followed the edges through decaying nodes cut a quarter of the points for no
CPU (``doc/failures/loop-settle-schedule.rst``).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at tt
     - run0, 5dc2f68
     - run2
   * - lock_ppm
     - 18.44
     - 22.58
   * - settling run: start error, cycles run
     - 50.6 ps, 97
     - 47.0 ps, 93
   * - settled error
     - -4.85 ps
     - -5.06 ps
   * - step_err_pct
     - 6.95
     - 7.34
   * - count_err
     - 0 of 8
     - 0 of 8
   * - sign_err
     - 0 of 10
     - 0 of 10
   * - power_mw
     - 1.9132
     - 1.9111
   * - first error of the transistor cycles
     - 35.05 ps
     - 34.19 ps

The settling figures moved with the placement, not with a time step, and the transistor
figures with the warm start.

Floor
-----

The bench stays above its share. run2 took about 35 CPU-minutes at tt with the 12 ns
power-up, and the 40 ns power-up that the bench keeps adds about 5.5 (16.4 against 10.9
CPU-minutes for the transistor run in the trial above), so about 40 at tt. The settling run itself takes
about 15 of them for its 93 to 97 cycles, at some 1,100 time points a cycle, of which the 2 ps
windows around each reference edge, which the PFD's flip-flops need, hold about 1,000. The ten
transistor cycles take 8 to 9 at the 2 ps cap, since the ring runs at 4 GHz on transistors,
and the block runs about 4, of which the PFD's timing search, which the model's step response
reads through the wide threshold and overlap, takes almost 2. So the bench cannot reach
10 CPU-minutes without a shorter settling run or fewer transistor cycles, and neither the
settled criterion nor the ten cycles may go. What is left to try: looser tolerances in the
settling deck, whose schedule is tuned to the kit's reltol of 1e-4 and would need its own
convergence run; fewer than the 16 clocked cycles of the settling power-up, where the pump
needs five to seven; and the PFD's search in the shared block runs.
