lms bench budget
================

The lms bench measures its blocks at one corner and then runs the ten mismatch dies side by
side in twelve logic runs of 52,768 cycles each: the eight spur words from the logic's K preset,
and N = 12.8 and 19.2 from 30% above and below each die's own gain. Four runs of the 20,000-cycle
LMS budget alone add N = 13 + 1/32 and 18 + 1/16 from the same starts, words whose residue
repeats within the trim's window, about 13% more logic time. Its share of the CI budget
is 12 CPU-minutes a corner. Every figure here is a model figure on schematic block runs at tt,
from ``taskset -c 2,3 signoff sim signoff/vista_strobe.toml lms --corner tt --out RUN`` on two
cores of an 8-core machine that other runs kept fully loaded. No other corner was run.

The load matters for reading the CPU figures. The PFD timing deck did not change between the
runs below, and its CPU still went from 109 s in run0 to between 114 and 130 s in the later
runs, so a run's CPU time moves by 10 to 20% with the load alone. The cuts are therefore also
given as the decks and time points that went away, and the logic runs' overhead was compared
side by side, both trees at once on the two cores.

Runs
----

.. list-table::
   :header-rows: 1

   * - run
     - tree
     - CPU-minutes
     - of them block runs
     - wall minutes
   * - run0
     - 5dc2f68
     - 28.9
     - 16.1
     - 14.7
   * - run2
     - 63108df
     - 27.9
     - 15.9
     - 14.2
   * - run3
     - d8c5063
     - 28.0
     - 15.3
     - 14.3
   * - run4
     - abf055b
     - 28.1
     - 15.4
     - 14.1
   * - run5
     - 02b3c0b
     - 29.2
     - 16.0
     - 14.8

Run5 took more CPU than run0, although every part of it ran the same decks or fewer and
shorter ones, and its logic runs the same work with less overhead: the machine was busier. On
the time points that ngspice wrote, the block runs came down by 19%, and the logic runs' side by
side pairs are given with the third commit below.

Block runs by part, CPU seconds and the time points that ngspice wrote:

.. list-table::
   :header-rows: 1

   * - part
     - run0, CPU
     - run5, CPU
     - run0, points
     - run5, points
   * - DTC, nominal and ten seeds
     - 315
     - 363
     - 261,809
     - 247,535
   * - sense and overlap
     - 310
     - 318
     - 186,998
     - 161,480
   * - ring
     - 175
     - 90
     - 150,493
     - 62,115
   * - PFD timing (unchanged)
     - 109
     - 130
     - 65,636
     - 65,636
   * - pump, divider, compliance (unchanged)
     - 50
     - 56
     -
     -

Attempts
--------

The first commit (63108df) made three cuts. The ring now runs only the bands that band search
may visit for the dies' eight words, each at every control point, and band 0, in which every
plant runs its first div edges before the logic's band from reset reaches it. A trial band
within 3% of its target, two counts of the 64-cycle window, is followed both ways, since a count
may read it either way. At tt this is bands 4 to 16, the same set that the dies' logs of run0
show, and 14 staircases took 77 to 90 s against 175 s for the whole table and the drift run. The
dies never leave the record's temperature, so the drift run went too. The sense run on the
nominal cells went, since every die's plant reads its own seed's offset. The plant's
``frequency()`` lost its call chain and the harness reads its ports as bit strings, past
cocotb's LogicArray. Over 3,000 cycles of ten dies the logs were the same to the bit.

The second commit (d8c5063) takes each pump seed's PFD overlap from its sense decks. The coarse
deck starts with the overlap run's four cycles at zero offset, and up to their end it is that
deck, so ten overlap decks of four cycles go for two more cycles in each coarse deck. On seeds
1, 4 and 7 the overlap came out as from its own run to the digit and the coarse flip was the
same, and the record of run3 equals that of run2.

The third commit (abf055b) keeps the ring's scale in the plant until its temperature, offset or
FM changes and clamps the filter voltages inline. Side by side with the tree before it, one
tree on each core, 6,000 cycles of ten dies took 3 to 7% less CPU, with logs the same to the
bit, and run4's figures equal run3's. Against 5dc2f68, in three such pairs on 02b3c0b, the
logic runs took 4 to 18% less CPU, 11% on the mean of the three.

The fourth commit (02b3c0b) paces the nominal DTC sweep's cycles by the line through code 0
and the full code, from a run of those two codes, as the seeds are paced by the nominal curve.
The two runs wrote 32,065 points against 46,339 for the sweep on full cycles. The nominal
delays moved by up to 0.015 ps, the reach codes and the seeds' paced cycles stayed, so the
seeds' delays and every other part of the record of run5 equal those of run4, and so do its
figures.

Not kept:

- Sense decks on gear at 4 ps took 52 to 74% of the CPU of trap at 2 ps, but moved the flip of
  five of the ten pump seeds by 0.5 ps. Its convergence run, gear at 2 ps, moved seed 1's
  overlap from 88.69 ps to 87.27 ps against 86.77 ps on trap at 2 ps, so gear at 4 ps is not
  converged. On trap at 4 ps and on gear at 8 ps ngspice stopped at the first reference edge
  with a time step too small. Trap at 3 ps kept seed 1's flip for 11% less CPU, too little to
  take.
- Sense decks at a 0.5 ns period kept the flips of seeds 1 and 7 for 53 to 70% of the CPU, but
  read the decision 125 ps after the later edge, where it settles within about 200 ps at tt and
  later at ss. Without runs at the other corners it was left out.
- The PFD timing by ``pfd.timing_search`` at 2 ns, two shorter decks in place of one, stopped
  at tt in its coarse deck with a time step too small on the inverters' supply, as the loop
  bench had found.

Figures
-------

The ring's staircases are planned from the bands measured before them, so with fewer bands
each band's plan and step differ, and its frequencies moved by up to 4.4e-4 (band 13). That is
the only change in the block record that reaches a die, and it moved the rows as below, with
the worst die, word and start unchanged. Single runs far below the worst moved more, up to
8.2 dB in spur (die 4 at N = 19.2 from 30% high, -46.0 to -54.1 dBc) and 0.41% in K's error
(die 5 at N = 18.016 from its preset, -0.18 to +0.23%), since where a single run's K and
residue pattern settle moves with small changes.

.. list-table::
   :header-rows: 1

   * - figure
     - run0, 5dc2f68
     - run2 to run5
   * - frac_spur_dbc
     - -39.73 (die 6, N 15.9961, preset)
     - -39.85 (die 6, N 15.9961, preset)
   * - gain_err_pct
     - 0.458 (die 9, N 19.2, -30%)
     - 0.457 (die 9, N 19.2, -30%)
   * - k_err_pct at 12.8, 19.2, 16.3
     - 0.206, 0.458, 0.225
     - 0.206, 0.458, 0.246
   * - k_err_pct at 13.001, 15.996, 18.016
     - 0.163, 0.126, 0.178
     - 0.163, 0.121, 0.228
   * - k_err_pct at 14.501, 17.496
     - 0.109, 0.125
     - 0.143, 0.140
   * - vctrl_low_v, vctrl_high_v
     - 0.3315, 0.3977
     - 0.3314, 0.3975
   * - trim_low, trim_high
     - 7, 25
     - 7, 25

No kept cut changes a time step or a transient's length, so none needed a convergence run of
its own. The convergence runs made were those of the gear steps above, which were not kept.

Spur record
-----------

The spur record after the LMS budget is now 32,768 div edges, read in three half-overlapping
windows of 16,384 (``doc/model.rst``), so each of the twelve logic runs takes 52,768 cycles
against 36,384. We timed one of them, the ten dies at N = 16.3 from the preset, at both lengths
on one core while CI ran on the others (a script outside the tree through ``runs.Runner`` on
1f7562c). It took 65.6 CPU-seconds at 36,384 cycles and 95.1 at 52,768, 45% more. The whole set
of logic runs on the ss record of the CI run of 07f5481 took 17.0 CPU-minutes on one core
(``taskset -c 0 python3 -m benches.lms --blocks BLOCKS --folder RUN`` on 664ce7e, where BLOCKS
is that record), so the longer record adds about 5.3 CPU-minutes a corner. In that
CI run the bench took 31.1 CPU-minutes at ss, 16.7 of them in its block runs and 14.4 in its
logic runs under the load, and 45% more logic brings it to about 38. A window of 8,192 would
have kept the old record, but it merges the tones of N = 13 + 2^-10 and 14.5 + 2^-10, and
windows overlapping by more than half leave no window clear of a step that falls in the middle
of the record.

Fixed point of K
----------------

Sign-LMS must hold K within 0.1% peak-to-peak over the spur record at every word, die and
corner, and the worst-window spur must be -45 dBc or lower. Before the change, on the ss record of
an earlier CI run, K moved by up to 1.16% peak-to-peak (N = 19.2), 0.93% (16.3) and 0.78%
(12.8), and at 16.3 it fell 0.8% in about 250 cycles, a 2.1 ps step of the output phase.

The DTC's bow is not what moves K. On a straight-line DTC K still moves (below), and a
least-squares fit of K to the bowed curve of the ss test record over each 2,000 cycles of the
residue at N = 16.3 (a script outside the tree, no loop) stays within 0.01%. What moves it is the code lattice. The sense bit only tells on which side of
its target a whole code fell, and the model's sense is noiseless. At N = 12.8, 16.3 and 19.2 the
residue sits in 20 to 30 narrow clusters whose positions drift with the fraction's last bits, so
each cluster uses one code or two, and the mean update of K is a staircase whose steps drift with
the clusters. K rides a step and jumps when another one takes over
(``doc/failures/lms-code-lattice.rst``).

The design has two parts, both in ``dtc_lms`` (``doc/loop_logic.rst``, Step size and rounding).

- While LMS runs the code is rounded at a pseudo-random point, eight PRBS bits in place of one
  half. A cluster between codes c and c+1 then takes c+1 on a share of cycles that rises with K,
  so the mean update is a ramp through one zero, and K has a fixed point that moves smoothly. The
  zero still sits within the lattice's reach of the true gain, since noiseless sensing cannot see
  where a target lies inside a code. Its spread follows from the clusters: each cluster's zero is
  off by up to half a code, N/(2(1+φ)) steps of K, and 20 clusters of equal weight would average
  that to about 2.6 steps rms, 0.2% at ss, wandering over tens of thousands of cycles (an
  estimate, consistent with the offsets of 0.2 to 0.3% that K settles at in the single runs).
- After mu_fast and mu_slow the step size gears down one binary step every 1,024 cycles to
  mu_track = 15, μ = 1/8,192. Its time constant, N/(2μ·E[φ²]) with E[φ²] about 1/6, is 320,000
  to 470,000 cycles (1.3 to 1.9 ms) over N, so K holds the average of the wandering zero and
  its own dither is about 0.02 steps rms. At the reset value K can still follow up to 10 steps a
  millisecond, 0.7% at ss and 0.26% at ff, and software can trade that for stillness through
  mu_track.

The fixed point is therefore one zero of a continuous mean update, held on the average over the
lattice's wander, and not a step that moves. The rounding without the gear leaves the zero
moving, and the gear without the rounding leaves K pinned to a moving step. Single runs of the
nominal cells on the ss test record at N = 16.3 (``tests/cases/blocks_ss.json`` with the logic
bench's PFD timing, ``runs.Runner`` driven by a script outside the tree, model) show each part:

.. list-table::
   :header-rows: 1

   * - RTL
     - K p-p over the record
     - largest phase step
     - spur
   * - b890f0f, plain rounding and mu_slow
     - 0.91%
     - -2.34 ps
     - -46.6 dBc
   * - b890f0f on a straight-line DTC
     - 0.48%
     - -0.11 ps (1.32 ps of wander)
     - -46.2 dBc
   * - rounding dither alone (a working copy before 756b957)
     - 0.70%
     - -0.15 ps
     - -52.5 dBc
   * - gear to 13 alone (a working copy)
     - 0.26%
     - -0.20 ps
     - -47.1 dBc
   * - 756b957, dither and gear to 15
     - 0.039%
     - +0.16 ps
     - -47.5 dBc

Attempts at the limits
~~~~~~~~~~~~~~~~~~~~~~

Every figure below is the model's, on the lms bench's block records of the CI run of 3810a57
at tt, ss and ff, with ``taskset -c 6,7 python3 -m benches.lms --blocks BLOCKS --folder RUN``,
two workers, where BLOCKS is that run's block record at the corner. The block runs are not
repeated, so lms_cpu_min is the logic runs alone.

Attempt 1 is 756b957 (the rounding dither and the gear to mu_track = 15), runs tt1, ss1 and
ff1. The logic before it (b890f0f, runs tt0, ss0 and ff0, the same command from a copy of that
tree) is beside it. K holds within 0.1% at every corner, and the spur is -45 dBc or lower at tt
and ss, but at ff two words miss it: N = 18.016 (-43.7 dBc, die 6) and 15.996 (-44.2 dBc, die 7).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, b890f0f
     - tt, 756b957
     - ss, b890f0f
     - ss, 756b957
     - ff, b890f0f
     - ff, 756b957
   * - k_pp_pct (worst run)
     - 0.67 (die 0, 13.001, preset)
     - 0.015 (die 9, 19.2, preset)
     - 1.16 (die 8, 19.2, preset)
     - 0.034 (die 8, 19.2, +30%)
     - 0.47 (die 4, 19.2, +30%)
     - 0.0049 (die 8, 19.2, preset)
   * - frac_spur_dbc
     - -39.8 (die 6, 15.996, preset, 0.977 MHz)
     - -46.1 (die 6, 13.001, preset, 0.244 MHz)
     - -41.6 (die 1, 15.996, preset, 0.977 MHz)
     - -46.3 (die 1, 19.2, -30%, 1.953 MHz)
     - -41.8 (die 6, 13.001, preset, 0.244 MHz)
     - -43.7 (die 6, 18.016, preset, 3.906 MHz)
   * - gain_err_pct
     - 0.457 (die 9, 19.2, -30%)
     - 0.163 (die 9, 19.2, +30%)
     - 0.646 (die 8, 19.2, +30%)
     - 0.362 (die 8, 19.2, +30%)
     - 0.344 (die 8, 19.2, +30%)
     - 0.215 (die 1, 12.8, +30%)
   * - phase_step_ps, phase_wander_ps
     - 1.77, 1.73
     - 0.46, 0.72
     - 2.66, 2.69
     - 0.36, 1.19
     - 1.07, 1.01
     - 0.38, 0.54
   * - lms_cpu_min
     - 26.0
     - 23.5
     - 28.4
     - 21.8
     - 27.7
     - 23.6

The CPU figures of the whole runs differ with the load more than with the logic (tt0, ss0 and ff0
ran on cores 4 to 7 with CI and each other beside them). Side by side, one ten-die run at N = 16.3 from the
preset (52,768 cycles, ``runs.lms_job`` through ``runs.Runner``, a script outside the tree) took
146.2 CPU-seconds on b890f0f and 127.3 on 756b957 with the two trees at once, one core each, and
121.6 and 113.1 with the cores swapped. The dither and the gear add no CPU that shows, and the
new tree came out 7 to 13% lower in both pairs, which we have not traced. The bench stays at
about 22 to 24 CPU-minutes of logic runs a corner on this loaded machine, over its share as
before (Floor).

The worst tones are no longer K's. At ss they are the pump trim's fref/128 tone (-46.3 to
-48.1 dBc at five words), and at tt and ff they sit at the repeat rate of the words whose
residue sweeps the code range slowly (fref/1024 at 13.001, fref/256 at 15.996 and 17.496, fref/64
at 18.016), with K still to 0.001%. Those are the DTC's own nonlinearity read out as the residue
sweeps it. At ff the used span runs to about 480 codes and crosses the bank's carries at 128 and
256, where the seeds step by up to 1.1 ps. A least-squares estimate of the tone from each seed's
curve and the residue alone (a script outside the tree, no loop) gives -44.6 dBc at 18.016 and
-46.0 at 15.996 with K fitted, -47.9 and -46.9 with a second-order term fitted as well, and -54.0
and -55.4 with a weight for each of the carries at 128, 256 and 512.

Attempt 2 (e4e05cb) therefore added a weight for each of those carries, adapted by sign-LMS on
the judged code's carry and added after the code register by a dithered rounding. On single
dies it took ff die 6 at 18.016 from -43.7 to -52.6 dBc, but ff die 7 at 15.996 stayed at -43.9
dBc and tt die 6 at 13.001 went from -46.1 to -42.3 dBc with K 0.63% off its gain. In the RTL
testbench with a straight-line DTC and no step the weights settled at -0.45 codes each with K
0.34% high, a sawtooth of under half a code that the noiseless sense bit cannot tell from zero,
the same lattice limit with more freedom. It was taken out (9b1ad06) and not run on the whole
bench.

So after two recorded attempts the spur target of -45 dBc stays unmet at ff, with -43.7 dBc
(die 6, N = 18.016, fref/64) as the best figure, against -41.8 dBc before. K's peak-to-peak is
met at every corner. The ff tones are the DTC's carry steps swept by the residue, not K, and
the LMS alone cannot learn a correction for them finer than the code lattice lets the sense bit
see. What is left to try is a DTC whose carries step by less (the cell's own design), or carry
weights learnt with a settled K and then frozen, which needs a case of its own in the logic
bench.

Floor
-----

The bench stays at more than twice its share after four recorded attempts. The logic runs are
120 die runs of 52,768 cycles, about 17 CPU-minutes on this machine (12 at 36,384 cycles before
the spur record grew), of which about 60% is the plant and the harness in Python and 30% Icarus
with ten copies of vista_logic, and no die, word, start or cycle is dropped. The block runs are
about 15 CPU-minutes of transistor decks at the steps their own failures allow: the DTC seeds at
3 ps over the codes the dies reach (4 ps stops at a code move), the sense decks on trap at 2 ps
(above), and the PFD timing at 2 ns (the shorter search stops at tt). What is left to try is a
sense deck at a shorter period once it is checked at ss and ff, and a wide-threshold search
whose decks go through at 2 ns.
