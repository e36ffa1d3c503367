Divider operating point returns NaN
===================================

ngspice found no operating point for a single div23 cell. Gmin and source stepping failed and the
kit model returned NaN on the supply and on every node of the cell, whichever clock level was
applied. A lone TSPC flop, a NAND and the static flop of the chain all converged, and removing
any one device of the cell did not help, so no single device was at fault.

The div testbench starts the transient with ``uic`` and runs three warm-up cycles at modulus 16
that are not scored. The cells come up in an arbitrary state, and the chain settles into its
cycle after the first div edge. A deck that needs an operating point for the divider (the loop
bench, for instance) must do the same or set rshunt.
