Transistor cycles stopped on a tiny time step at ff
===================================================

With the presets from the block record, the ten transistor cycles at ff stopped at 5.86 ns with
"timestep too small" and no node named. That is 15 ps after the second refd edge, which came
42 ps after its div edge, so the PFD was clearing UP and DN together. The same deck ran at ff
with the presets of the loop bench's own block fits, whose second pair fell a few picoseconds
elsewhere. The run had a 2 ps cap. With a 1 ps or a 1.4 ps cap the same deck runs past that
point. The probe and the cycles runs now run once more at a 1 ps cap when ngspice stops on a
tiny step, and the bench prints the cap that the cycles ran at (cycles_max_step_ps).
