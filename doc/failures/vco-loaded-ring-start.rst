Loaded ring would not start in the band sweep
=============================================

With the divider's first cell and the output buffer on out, the band sweep
failed in several ways before it ran to the end at every corner.

The restorer in front of the output inverter is self-biased, so out sits at
mid-rail in the operating point. The 2/3 cell behind it then had no
operating point, or an unloaded modout slewed so fast in the first 80 ps
that the step collapsed. Out is now held low by ``.ic`` until the start, and
the cell's outputs each drive one divider inverter, as they do in the chain.

Four loaded oscillators in one deck failed the operating point in band 16 at
tt, although each one alone passed. The sweep now runs one oscillator a
deck, which costs about the same per oscillator.

The slow bands at tt stopped with "timestep too small" at planned steps near
9 ps, with trap and gear alike, and ran at 8 ps and below. Planned steps are
capped at 4 ps, and vntol is raised to 10 uV, which let a band 26 run finish
that failed at the default.

At ff (-40 C) the operating point failed in 14 of the 32 bands at 0.50 V,
and in a few at the other control voltages. Gmin and source stepping both
gave up, first near the first-stage nmos, whose drain the start condition
held at exactly 0 V, and then at the bias cell's core. Holding ring1 at
50 mV rather than 0 did not cure it. The decks now use the KLU solver, with
which every band converged at every corner and control voltage.
