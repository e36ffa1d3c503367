Noise bias points of the edge chain had no operating point
=========================================================

The first edge-jitter runs held each stage's input and output in a copy of the whole
chain (reference buffer, DTC, PFD, pump and bias cell) and ran .noise there. With vdd at
0.7 V from the start, the operating point failed on the DTC as it does in the DTC bench
(see dtc-operating-point.rst), even with every node given a .nodeset from the transient, and
each failed attempt cost over two minutes. An earlier run had appeared to work only because
the supply's PWL source was missing from the saved state and sat at 0 V in the DC deck.

Each stage now gets a deck of its own: the elements on its output node, with every other node
held at its transient value, so there is no free node left for Newton to find. Nodes that
follow the output through a closed switch (the DTC banks behind their switches) stay free,
so their capacitance and the switches' noise still reach the ramp. A PWL or PULSE source
whose node has no saved value now stops the run instead of reading 0 V.
