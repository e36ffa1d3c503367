Bias start-up run stopped at ff
===============================

The start-up run ramps the supply from 0 to vdd in 1 ns. At ff (-40 C) with
free step control, ngspice stopped at 0.83 ns with "timestep too small" on the
core node, while the start-up device was handing over to the core. Capping
the step at 10 ps lets the run finish, and the cell then settles within 1%
in 15 ns. The cap costs about 8 s a run.
