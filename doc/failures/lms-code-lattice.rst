Sign-LMS locked to the DTC's code lattice
=========================================

At ss and N = 16.3 K crept by about 0.5% over the record and then fell 0.8% in about 250
cycles, a 2.3 ps step of the output phase, as the lowest code in use moved from 9 to 8. The
design review put this down to the DTC's bow, which makes the best K follow the code histogram.
A single die on the ss test record (``tests/cases/blocks_ss.json`` with the logic bench's PFD
timing, nominal cells, model, b890f0f) shows the same: K 0.91% peak-to-peak over the spur record
and a -2.34 ps step at cycle 28,887.

The bow is not the cause. The same run on a straight-line DTC through the curve's two ends
still gave 0.48% and 1.32 ps of wander, and a least-squares fit of K to the bowed curve over
each 2,000 cycles of the MASH's residue at this word moves by under 0.01%. The cause is that the
sense bit only says on which side of its target a whole code fell, and the plant has no noise.
At N = 16.3, 12.8 and 19.2 the residue sits in 20 to 30 narrow clusters, so each cluster uses
one or two codes, and the sign of its error does not change while K moves across most of a code.
The mean update is then a staircase in K. Its steps sit where one cluster's code rounds the
other way, and they move as the clusters drift with the fraction's last bits. K rides one step
and follows it, and jumps when another step takes over. In the straight-line run the mean error
of each tenth of the residue's range followed a smooth line, while the mean sign of the same
bins ranged from -0.71 to +0.61 with no order.

The fix has two parts in ``dtc_lms``. While LMS runs, the code is rounded at a pseudo-random
point (eight PRBS bits in place of one half), so a cluster between codes c and c+1 takes c+1 on
a share of cycles that rises smoothly with K, and the mean update becomes a ramp through one zero
instead of a staircase. Dither alone removed the step (largest 0.15 ps) but left the zero moving
with the clusters, and K followed it, 0.70% peak-to-peak. The zero cannot be pinned closer than
the lattice allows, since without noise the sense bit cannot see where a target lies inside a
code, but it wanders about the true gain as the clusters drift. So the step size then gears down
to mu_track, whose time constant is hundreds of thousands of cycles, and K holds the average
of the zero. Gearing down without the dither left K pinned to a step that moved, 0.26%
peak-to-peak. With both (756b957) the same run gave 0.039% and no step.
