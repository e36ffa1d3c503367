Band step too coarse for the window at the fast end
===================================================

The redesigned ring meets the band and overlap rows at every corner, but a
locked band does not keep one band step, 1.6% and its drift inside the
control window at ss and tt. The vco bench prints this as
``lock_margin_pct``, taken over the bands that serve 3.2 to 4.8 GHz with the
drift over the rest of -40 to 125 C added on the side it uses:

======  =========  ===========  ========  ========  ===============
Corner  Kvco/f     drift %/K    room up   worst     lock_margin_pct
======  =========  ===========  ========  ========  ===============
tt      0.58       0.018        8.0-8.3%  band 5    -1.5
ss      0.42       0.016        5.5-6.1%  band 1    -7.1
ff      0.66       0.006        8.5-8.8%  band 14   +2.8
======  =========  ===========  ========  ========  ===============

Two things set it. The bank is binary, so the period is close to a straight
line in the band code, and the step in percent grows with frequency. The
bands must cover both R6 targets (band 0 above 4.88 GHz at ss, band 31 below
3.15 GHz at ff at vdd/2), and the corners move a band by 2.0 to 2.3 times
from ss to ff, mostly through rscale times cscale. At tt this gives a 3.6 to 1 span in 31 steps,
and the fast end, which serves 4.8 GHz at ss, steps by 7 to 9%. The plan's
Kvco of about 0.5 f/V gives only 0.15 to 0.17 V times 0.5, about 8%, above
vdd/2, and at ss the dense ring compresses the top of the window to 6%.

With the bank kept at five binary bits the rule cannot be met at ss for any
Kvco near 0.5 f/V. A sixth band bit, a thermometer-coded top segment, or a
band plan that does not follow the passive spread (for example caps that do
not scale with cscale) would each halve the fast-end step. These need a new
band port width or a new bank, so they are left for the next round.
