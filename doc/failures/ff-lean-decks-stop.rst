Lean pump and model decks stop at ff
====================================

The lean pump and model benches were tuned at tt and first ran at ff in the clean-clone run of
3810a57. There the pump's 4 ps decks of seeds 1 and 2 stopped 1.02 ns in, at the first clock
edge, with a time step too small on the bias cell's core node. The model bench's 4 ps PFD timing
search stopped at the first reference edge on refd_gate. Both benches ran those decks again at
the finer step and printed ngspice's error as they did, so sign-off took no figure from either.
The model bench then failed outright on the fifth held point of the ring noise estimate, whose
operating point found no solution on the bias core. That deck set the bias cell's nodes twice,
from the transient state and from the cell's own nodeset.

At 3 ps the pump's seed 1 went through, but seeds 2 and 3 stopped at +10 ps in the same place,
and gear at 4 ps stopped as trap did. The pump's decks now start at 1 ps at ff, which every seed
passed (``signoff sim signoff/vista_strobe.toml pump --corner ff --out FOLDER`` and the run of
3810a57), for about 24 CPU-minutes. The model's PFD and sense decks step at 3 ps at every corner
(overlap 86.67 ps at tt, against 86.86 at 4 ps and 86.36 at 2 ps). The held decks leave the bias
cell to its own nodeset. Without the second set the fifth point at ff converged, and the held
decks at tt and ff wrote the same noise files to the byte. The model bench then ran at tt, ss
and ff with no deck run again (run ffix in ``doc/budget/model.rst``).

The bias cell's PTAT loop has no capacitor of its own on its core and gate nodes, and the pump's
first edge reaches it through nbias. A capacitor there would likely let the coarser steps
through, but it changes the bias cell and its noise, so it was left for the ring's noise work.
