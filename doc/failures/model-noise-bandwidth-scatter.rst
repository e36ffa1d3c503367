Noise bandwidth read over its limit from one short record
=========================================================

The first noise-bandwidth run took the output variance over the input's from 30,000 reference
cycles of 1 ps white jitter, and read 10.3% above the closed form of the second-order loop
(9.11 against 8.26 MHz, tt case record, N = 16, ζ = 0.97). Two seeds at 100,000 cycles gave
9.9% and 9.3%. A least-squares fit of the impulse response over 30,000 cycles, which is exact
for this noiseless linear loop, gave 8.81 MHz, the same as a discrete recursion of the sampled
loop with the plant's proportional and integral steps. So the sampled loop sits 6.7% above the
continuous closed form, and the rest was the scatter of one record's variance, about ±2% at
100,000 cycles. The bench now runs 300,000 cycles (about 35 s), which read 7.4% and 7.7% with
two seeds.
