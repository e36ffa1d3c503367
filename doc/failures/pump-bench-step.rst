Pump bench stopped at a 2 ps step
=================================

To cut the pump bench's CPU time, its decks were tried at a largest step of 2 ps and 4 ps
against the 1 ps they had run at. At tt the 2 ps deck of seed 1 at -10 ps stopped at 6.98 ns
with "timestep too small" on the div clock's source, on a clock edge, while the same deck went
through at 1 ps and at 4 ps. The step control of these decks depends on where the largest
step lands against the clock edges, so a step that works at one corner may stop at another.

The decks now step at 4 ps, and a seed whose deck stops, or whose offset does not settle in
the three refinements, runs all its decks again at 1 ps. Its secant then never mixes charges
from two step sizes.
