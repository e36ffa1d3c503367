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

Not mended yet. Comparing the neighbours over 256-cycle windows would resolve 0.4%, at the
cost of about 2.3 us of lock time (three windows of 256 cycles in place of 64), which takes
the model's lock_us from about 6.3 to about 8.6 us against the 10 us limit. A cheaper fix takes
the long windows only when the short ones leave the centre and a neighbour within two counts of
each other. Until one of these is built, ``logic_bench`` stays on the pending list.
