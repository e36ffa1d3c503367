Logic closed around the model
=============================

The whole logic (``rtl/vista_logic.sv``) runs in Icarus under cocotb, and the sampled plant
(``model/plant.py``) stands in for the DTC, PFD, pump, filter, ring and divider. The glue is
``model/harness.py``. The plant integrates forward to each div edge and reports the reference,
refd and wide events on the way. We replay those events into the simulator in time order at a
1 ps resolution, read the logic's outputs a step after the edge that moves them, and hand them
back to the plant: code, trim and p after every div edge, band, icp and pre after every falling
reference edge. The divider takes p one cycle late, so two moduli are queued from reset.

sense is driven at each refd edge with the value the plant's sense flip-flop samples there.
wide is set when the plant reports UP or DN alone for its wide threshold (150 ps unless a case
gives its corner's) and is held until the logic raises wide_clear, as the PFD does. A setting from the reference domain reaches the plant up to one
div period late. Band search and the Kvco counts settle for 100 ns before they count, so they
do not see it.

Every run writes a log with one row a reference cycle (time, ring frequency, vctrl, phase
error, code, K, trim, band, icp, locked, cal_fail, band_fail, status, and from inside the
logic the sequencer state, lock_lost and the hold of trim and LMS) and every div edge with
its modulus. Lock is judged on the ring frequency averaged over 128 divider cycles, because a
correction of a few ps moves the ring by hundreds of ppm within one cycle through the filter's
resistor. The spur is taken from the output phase at each div edge against an ideal clock at
N·fref, detrended, with a 4-term Blackman-Harris window over 2^14 edges.

A run of 20,000 reference cycles takes about 9 s of one core.

Logic bench
-----------

``python3 -m benches.logic`` runs the cases below and prints ``failures`` (checks that failed,
each named on stderr, a sweep run counting as one check) and ``unknown_outputs`` (the Icarus
reset test). The runs go to worker processes, one for each core the bench finds and at most
eight, and share one Icarus build. The rate writes of the sweep below run side by side as dies of
``vista_dies`` in a second build, one group of dies a worker. Each die stops at its own cycle
count and logs exactly what it logs alone (``tests/test_dies.py``), so a group costs one
simulator start instead of one a write. Each corner's case uses that corner's block record (``tests/cases/blocks_tt.json``,
``blocks_ss.json``, ``blocks_ff.json``) and that corner's PFD and precharge ladder: a wide
threshold of 150, 210 and 90 ps and a reset overlap of 87, 123 and 64 ps at tt, ss and ff (pfd
bench, ``wide_threshold_ps`` and ``min_pulse_ps``, at tt and ff, and the model bench's block
runs at ss, where the pfd bench stops on a time step), the PFD held idle under precharge, and
the ladder's source resistance at pre = 1, 2 and 3 from the same block runs (1.07, 1.57 and
1.46 kΩ at tt, 1.35, 1.94 and 1.90 kΩ at ss, 0.82, 1.19 and 1.08 kΩ at ff). These records were
written before the block runs measured the PFD's timing and the ladder, so the bench adds those
figures to each. The other cases run on the tt record with tt's PFD and ladder. Every case that locks also checks vctrl inside the control window (0.15 to 0.50 V)
where locked rises, or at the end of the run. Writes wait eight cycles after rst_n, since the
registers leave reset two reference edges after it.

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - Case
     - Checks
     - Result
   * - start-up at tt, ss and ff, N = 12.8 and 19.2 (V14, V17, V18)
     - no K written, so the loop closes on the preset from the band; band is the ring curve's
       nearest at vdd/2, locked within 10 µs of reset and held, ring within 100 ppm and vctrl
       inside 0.15 to 0.50 V when locked rises, no cal_fail or band_fail, one band search and
       lock_lost never set; the preset within 10% of the record's gain
     - flag at 9.50, 9.31 µs (tt), 9.59, 8.91 µs (ss), 9.46, 9.46 µs (ff); preset −2.3 to +2.1%
   * - ring 500 ppm off
     - vctrl held from the close, K at the DTC's gain; locked never rises
     - never locked
   * - lock bound at ss's threshold (V5)
     - ring held 90 and 110 ppm fast with ss's PFD, div moved 205 ps late once the MASH's error is
       cancelled so that the drift crosses the whole window; 90 ppm must lock, 110 ppm never.
       The offset is read where locked first rises, since the rerun after the lost lock
       precharges vctrl off the pinned point. With the pin taken out of the case's actions
       (a script calling ``lock_bound`` on 8dd2e13) the offset check failed, -0 ppm when
       locked rose
     - 90 ppm locked for 135 cycles, 110 ppm never
   * - K 30% high and low, wide at 90 ps
     - trim and K move before locked rises, and lock is reached
     - locked at 9.73 and 9.76 µs
   * - Kvco a twentieth
     - cal_fail raised and in status, locked never rises, no rerun and lock_lost clear
     - as expected
   * - rate switch A to B and back, at tt, ss and ff
     - relock to 100 ppm and locked within 10 µs, band as expected, no cal_fail or band_fail;
       at tt also K within 1% of its value before the switch
     - 5.08 and 4.10 µs to 100 ppm, flag at 8.78 and 7.88 µs (tt); 5.83 and 4.36 µs, flag at
       9.49 and 8.03 µs (ss); 5.07 and 4.01 µs, flag at 8.94 and 7.89 µs (ff)
   * - refused writes
     - N just below 12.8 and just above 19.2 leave rate_a and rate_b as they were and set
       write_refused, an accepted write clears it, and the loop stays locked
     - as expected
   * - loss of lock in TRACK (V1, V19, V21, W5)
     - CTRL written with today's word, then the ring stepped 25% slow at cycle 5,000, mu written
       after the loss; locked falls, K within 0.5% until the rerun, exactly one rerun, relocked
       in the band nearest the slowed ring, K within 2% of its value before, lock_lost read set.
       From the loss to the rerun hold is high, and from 16 cycles after the loss K does not
       move and trim stays within one code of its value at the loss
     - one rerun, band 8, flag 9.77 µs after the step, K +0.04%; hold high for all 257 cycles,
       K still over 243, trim 12 to 13
   * - reference phase hit in TRACK (V19, W5)
     - 1 ns step of the reference at cycle 5,000; no rerun, locked again and on frequency, hold
       high while locked is low
     - locked fell for 4.58 µs, no rerun, hold high for all 1,144 cycles
   * - relock off, ring stepped out (W5, X4)
     - CTRL written with relock_off at cycle 4,000, the ring stepped 25% slow at 5,000 and left
       there for 6,000 cycles; locked falls, no rerun and TRACK throughout, hold high to the end,
       and over at least 5,000 cycles K does not move and trim stays within one code of its value
       at the loss (a reload of TRIM_RESET fails), lock_lost set, no cal_fail
     - no rerun, hold high for all 5,993 cycles, K still over 5,979, trim 12 to 13
   * - write to the active profile (V2, V20)
     - 19.2 written into rate_a while it runs at 12.8; full search, band and flag within 10 µs
     - band 6, flag 8.96 µs, 5.14 µs to 100 ppm
   * - write to the inactive profile (V20)
     - B searched and stored, rate_b rewritten to 16.3 while A runs, then selected; full search,
       band and flag within 10 µs
     - band 9, flag 7.89 µs
   * - clipped code (V13)
     - the DTC's delays scaled to a 434 ps range and K set to its gain, N = 16.3, so the code
       needs more than 1,023; locked low 6 cycles after every clipped code, cal_fail raised
     - 284 clipped cycles, locked never high after one, cal_fail raised
   * - clip after lock, before μ steps down (W4, X5)
     - the same short DTC with K preset at 0.86 of its gain, 20,000 cycles; lock before the first
       clip, cal_fail within the record, at most one rerun, locked never high after cal_fail
     - locked at cycle 2,111, first clip at 3,213, cal_fail at 3,454, no rerun
   * - enable dropped in band search (W3)
     - CTRL written with rate 1 and enable 0 at cycle 140 of start-up (and, a run of its own, at
       200), enable back at 2,400 and rate back to A at 9,000; the sequencer was in BAND at the
       write and IDLE after it, B's band right before 9,000, A's search after 9,000 no longer than
       B's full one, and for A band, flag within 10 µs and held, 100 ppm and vctrl as in start-up
     - A searched in 742 cycles, band 14, flag 8.99 and 8.79 µs
   * - k_init written in TRACK (W6)
     - 1.06 times B's gain written into k_init at cycle 5,000 in TRACK at A, ctrl.rate = 1 at
       5,400; K within 0.5% of its running value until the switch, the written K exactly at B's
       close, and band, flag and lock as in start-up
     - K moved 0.06%, the written 2,474.51 at the close, band 6, flag 9.02 µs
   * - rate write during a count (V3)
     - a write of ctrl.rate = 1 at each cycle of the first band-search window (91 cycles) and of
       the first Kvco window (155 cycles) of start-up at A, each a die of its own run for 3,000
       cycles past its write; each must end in B's band, locked and within 100 ppm
     - 91 of 91 and 155 of 155

The figures are from the logic bench of the ``signoff run`` in the clean-clone ``.ci/run`` of
a12eaaa, with the PFD held under precharge and each corner's ladder, which printed failures = 0
and unknown_outputs = 0. Its accounting line reads 6.62 CPU-minutes and 2.74 wall minutes. The
same bench (``python3 -m benches.logic``) on b32a72e, with the PFD not held (the plant given the ladder of the cells before the hold, 1.01 to
3.30 kΩ) failed 36 checks, among them startup_ss_b, which never raised locked, the ss rate switch raised cal_fail,
and band search landed one band off at tt and ff. The lean bench before the four cases
of the enable, the clip while frozen, relock off and k_init in TRACK took 4.53 CPU-minutes in the
clean-clone run of 3810a57 on eight cores (``doc/budget/logic.rst``). doc/design_review.rst gives
for each V, W and X row what the same cases gave on the RTL before its repair.

Hold tied to 0
--------------

A check that cannot fail proves nothing, so the bench is run on a copy of the logic whose
loss-of-lock monitor never raises hold. ``make hold-check`` copies the tracked files to
``build/hold-check/tree``, applies ``tests/cases/hold_tied_low.patch`` (a deliberate test bug),
runs ``python3 -m benches.logic`` there, prints the checks that failed and fails itself when the
bench reports none. It is a make target of its own and not one of the sign-off faults.

``taskset -c 4,5 make hold-check`` on the tree of this page (bench output in
``build/hold-check/result.txt`` and ``checks.log``) reported failures = 6, and the target
passed. Its accounting line reads 5.99 CPU-minutes and 7.98 wall minutes on two cores beside a
CI run. The same target on the logic repairs before the lean bench (2e0d388) failed the same six
checks with the same figures.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result with hold tied to 0
   * - loss_hold
     - hold high for 0 of the 257 cycles from the loss to the rerun
   * - loss_k_frozen
     - K moved 2.07 steps over 243 cycles
   * - hit_hold
     - hold high for 0 of the 1,144 cycles out of lock
   * - relock_off_hold
     - hold high for 0 of 5,993 cycles
   * - relock_off_k_frozen
     - K moved 45.5 steps over 5,979 cycles
   * - relock_off_trim_frozen
     - trim 3 to 13, from 13 at the loss

Every other check passed, loss_trim_frozen among them. Once settled, trim steps by an eighth of a
code a 64-cycle window, so over the 243 cycles from the loss to the rerun it stays within one
code with or without the hold. The relock-off case, 5,979 cycles long, is the one in which trim
shows a missing freeze. With hold tied to 0 the clip_freeze case still passes, with cal_fail at
cycle 4,171 from the clip after μ stepped down instead of 3,454.

Model rows
----------

``model/runs.py`` holds the model rows that need the logic. ``runs.rows(blocks, folder)``
returns the figures and the wall time of each run. It is called by the model bench.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Run
   * - lock_us
     - reset to the averaged ring within 100 ppm of N·fref to the end of a 20 µs run, worst of
       N = 12.8 and 19.2
   * - gain_err_pct
     - K preset 30% high and 30% low, worst pump and DTC seeds, K averaged over cycles 19,000
       to 20,000 against the straight line through the codes the loop uses, worst of both starts
       at both ends of N
   * - frac_spur_dbc
     - K preset at the DTC's gain, worst seeds, 8,000 cycles to settle, then the spur of 2^14
       div edges, worst of eight words (both rates, 16.3, three near-integer and two near-half)
   * - relock_us, switch_gain_err_pct
     - K preset 10% high, ctrl.rate to B at cycle 12,000 and back at 20,000; time to 100 ppm of
       the new rate, and the gain error over the 1,000 cycles after relock

The block record in ``tests/cases`` has no DTC mismatch seeds, so the gain, spur and switch rows
raise on it. They were run once outside the bench on that record with four made-up DTC and pump
seeds, giving lock_us 6.4, gain_err_pct 0.38, frac_spur_dbc -34.3, relock_us 5.8 and
switch_gain_err_pct 0.35 in 146 s. On every word the largest spur there was at fref/128, which
is the pump trim stepping by one every 64 cycles after it has settled.
