PFD bench stalled at the operating point and on clock edges
============================================================

The first pfd runs found no operating point. The stacked mid-nodes of the sense flip-flop's
clocked inverters sit between two off devices at DC, and the BSIM-CMG model through OSDI gives
them no conductance that Newton can use. The bench now sets rshunt to 1 Gohm, which leaks under
1 nA a node. Transients then stopped with "timestep too small" on a supply or source branch at
random edges, and any maximum step above 3 ps failed the same way. Raising abstol from 1 pA to
0.1 nA cured it, so the bench runs at a 2 ps maximum step. At 5 ps the pulse widths came out
1.6 ps long against a 1 ps step, at 2 ps they agree within 0.3 ps.
