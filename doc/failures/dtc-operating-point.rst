DTC operating point returns NaN
===============================

With the supplies at 0.7 V from time zero, ngspice found no operating point for the full DTC cell. Gmin and source stepping both failed, and the kit model returned NaN on the supply node. Subsets of the cell converged or failed depending on which groups were kept, so no single device was at fault.

The testbench now ramps vdd from zero over 0.2 ns and runs two warm-up cycles before any delay is measured. The state at the end of the ramp is fixed by the circuit (the latch is cleared and every bank is precharged), so the warm-up cycles are enough.
