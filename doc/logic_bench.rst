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
wide is set when the plant reports UP or DN alone for 150 ps and is held until the logic raises
wide_clear, as the PFD does. A setting from the reference domain reaches the plant up to one
div period late. Band search and the Kvco counts settle for 100 ns before they count, so they
do not see it.

Every run writes a log with one row a reference cycle (time, ring frequency, vctrl, phase
error, code, K, trim, band, icp, locked, cal_fail, band_fail, status) and every div edge with
its modulus. Lock is judged on the ring frequency averaged over 128 divider cycles, because a
correction of a few ps moves the ring by hundreds of ppm within one cycle through the filter's
resistor. The spur is taken from the output phase at each div edge against an ideal clock at
N·fref, detrended, with a 4-term Blackman-Harris window over 2^14 edges.

A run of 20,000 reference cycles takes about 9 s of one core.

Logic bench
-----------

``python3 -m benches.logic`` runs the cases below on ``tests/cases/blocks_tt.json`` and prints
``failures`` (checks that failed, each named on stderr) and ``unknown_outputs`` (the Icarus
reset test). Writes wait eight cycles after rst_n, since the registers leave reset two
reference edges after it.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Case
     - Checks
     - Result at tt
   * - lock at rate A and B
     - band is the ring curve's nearest at vdd/2, locked within 10 µs of reset and held, ring
       within 100 ppm when locked rises, no cal_fail or band_fail
     - bands 15 and 5 as expected; locked at 15.2 and 13.9 µs, so both flag checks fail
   * - ring 500 ppm off
     - vctrl held from the moment the loop closes, K at the DTC's gain; locked never rises
     - never locked (ring 498 ppm off)
   * - K 30% high and low, wide at 96 ps
     - trim and K move before locked rises, and lock is reached
     - locked at 9.0 and 12.2 µs
   * - Kvco a twentieth
     - cal_fail raised and in status, locked never rises
     - as expected
   * - rate switch A to B and back
     - relock to 100 ppm and locked within 10 µs, band as expected, K within 1% of its value
       before the switch
     - 5.8 and 4.3 µs to 100 ppm, K within 0.6%
   * - refused writes
     - N just below 12.8 and just above 19.2 leave rate_a and rate_b as they were and set
       write_refused, an accepted write clears it, and the loop stays locked
     - as expected

The wide threshold of 96 ps is 150 ps scaled by rscale·cscale at ff, since the PFD's wide delay
is an RC. The lock-flag misses come from K_RESET (see
``doc/failures/logic-k-reset-lock-time.rst``). With k_init written to the DTC's gain, the same
runs assert locked at 8.9 and 8.6 µs.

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
