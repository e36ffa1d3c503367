Delays inside the co-simulated Verilog broke d_cosim
====================================================

The first settling run put the divider's clock-to-output delay and the logic's output delay
inside the Verilog as ``#`` delays. Icarus then ran ahead to its own scheduled events, ngspice
rejected a time step behind them, and the shim stopped with "time reversal in Icarus Shim VPI".
d_cosim cannot take a step back. The Verilog now has no delays; d_cosim gets 30 ps of its own so
that it can cut the analog step short of an output, and the rest of each delay is an XSPICE
d_buffer.
