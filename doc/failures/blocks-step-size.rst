Block runs stopped or misread at coarse time steps
==================================================

The block runs for the loop model have to finish in a few minutes a corner, so
their decks step as coarsely as the figures allow. Three limits were found on
the way.

The DTC deck stopped with "timestep too small" at a code move when its largest
step was raised to 4 ps, with trap and with gear. It runs at 3 ps, which reads
every delay about 0.3 ps later than 1 ps and the steps between codes within
0.1 ps, and a run that fails there is run again at 2 ps.

The ring's vctrl staircase first judged a hold settled from one period against
the next. At the 5 ps step cap the edge of out is only placed to about 0.2 ps,
so slow bands showed 0.1% from one period to the next and failed the check
although they had settled. Each hold now measures four periods and compares
the mean of the first two with the last two, within 0.2%.

The drift run at the second temperature holds band 16 alone, and it was first
planned from the period meant for band 0, so its holds were too short and it
ran twice. It is now planned from band 16's own periods at the corner.

At ff, band 18 stopped with "timestep too small" on the band switch gates at a
3.7 ps step, as band 16 had at 8 ps at tt. A staircase that ngspice stops now
runs once more at 0.7 of its step.
