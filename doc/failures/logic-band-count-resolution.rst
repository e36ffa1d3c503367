Band search picks the farther band at 4.8 GHz on the tt record
===============================================================

With the block record remeasured at tt after the stacked pump, the ring's bias filter and the
DTC's fixed bank (``tests/cases/blocks_tt.json``), the logic bench's ``lock_b_band`` check
fails: band search at N = 19.2 ends on band 5, while band 6 is the nearer curve at vdd/2. On
that record band 5 runs 3.19% above 4.8 GHz at vdd/2 and band 6 2.59% below it, so the two
differ by only 0.6%.

The neighbour comparison uses the same 64-cycle windows as the binary search. At N = 19.2
with the MASH off, div counts about 64 edges a window, so one count is 1.6% of frequency, and
the count of a window can come out one higher or lower with the edges' phase. Band 5's error
then reads 1.33 counts and band 6's -1.67, and band 5 wins. The loop still locks in band 5
(every other check of the case passes), but the case asks for the nearer band and is right to.

A first fix counted the centre and its nearer neighbour again over two 256-cycle windows
whenever the short counts left them within two counts. It picked band 6, but every lock flag of
the logic bench rose about 2.3 us later, 10.66 us at rate A, 11.14 us at rate B and 10.95 us
after the switch to B, all over the 10 us limit. The flag trails the ring's 100 ppm lock by
the detector's 768 clean cycles (3.1 us), so it had only about 1.2 us to spare.

The search now spends less. The binary search keeps the count of its last failed trial, which
is always the band just slower than its result, so it ends with the pair that brackets the
target and counts no neighbour. When the pair's short distances differ by less than two counts,
one 256-cycle window runs the faster band for its first and last quarter and the slower band
for its middle half. Its count is the pair's mean against the target, to one count in about 260
(0.4%), and a mean above the target picks the slower band. On this record the mean lies 0.78
counts above the target, so the count stays above it at any phase of the ring. The long window
costs 284 cycles (1.14 us) when it runs, less the neighbour counts no longer taken. The Icarus
tests in ``tests/test_control_logic.py`` hold a ring with this pair and its mirror image at
eight phases, and the same search without the long window picks band 5 at some of them.

The logic bench was run on this record with the earlier logic (``python3 -m benches.logic``)
and with this one (``signoff sim signoff/vista_strobe.toml logic --corner tt``). The model bench
ran at tt on a record measured with the same cells, and its lock and relock runs were repeated
with the earlier logic on that record for the left column.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Before
     - After
     - Limit
   * - ``logic.failures``
     - 1 (``lock_b_band``)
     - 0
     - 0
   * - lock flag, rate A and rate B
     - 8.46, 8.77 us
     - 9.16, 9.25 us
     - 10 us
   * - lock flag after the switch to B and back to A
     - 8.72, 6.75 us
     - 8.74, 7.42 us
     - 10 us
   * - ``model.lock_us``, rate A and rate B
     - 5.99, 6.32 us
     - 6.69, 6.78 us
     - 10 us
   * - ``model.relock_us``, to B and to A
     - 6.76, 5.32 us
     - 6.88, 6.24 us
     - 10 us

The model's own ``linear.band_search`` still follows the earlier search and gives band 5 at
N = 19.2 on this record, so the model bench's figures at 19.2 (band, icp, bandwidth) are for
band 5 while the logic locks in band 6.
