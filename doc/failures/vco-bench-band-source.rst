Band sweep stopped at ff
========================

At ff the first band deck aborted at 0.32 ns with "timestep too small" on
the branch of the source that held the high band bits. That source drove the
switch gates of 16 oscillators directly, with nothing but gate and overlap
capacitance on the line. The deck now feeds the high level through 100 ohm,
and the same deck runs to the end.
