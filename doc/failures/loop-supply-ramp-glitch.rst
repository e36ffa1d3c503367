Supply ramp made a false reference edge
=======================================

The loop decks first ramped vdd from zero, as the DTC bench does. While the supply rose, the DTC's
pulse latch fired once and gave a refd edge at 0.14 ns, long before the first reference edge.
The PFD then held UP for almost a whole cycle, which spoiled the planned 50 ps start. With
``rshunt=1e9`` and ``abstol=1e-10`` the whole top level has an operating point at full supply, so
the loop decks now start at full vdd, and refd edges before the first reference edge are not
counted when the reference is placed.
