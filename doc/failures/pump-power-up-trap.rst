Pump bench power-up stalled at ff
=================================

With the held wide latch in the PFD, the power-up run of seed 3 at ff stopped 4.8 ps in with
"timestep too small" on the bias cell's core node. Adding wide_clear's latch shifts every later
seed draw, so the seeds are new realisations. Raising abstol to 0.1 nA did not help. The
power-up run starts every node from zero and only has to hand a state to the measured runs, so
it now uses gear, which took that deck through in 18 s. The measured runs keep trap.
