RC filter on the ring's nbias mirror settles too slowly
========================================================

The device-noise estimate puts almost all of the scaled ring's phase noise on its supply node
vring, 20 to 25 dB above the three stages, and at 1 MHz the bias cell gives 54% of that
current noise at tt and 92 to 95% at ss and ff (``doc/noise.rst``). We tried a series resistor
and a capacitor to vss between nbias and the gate of the fixed-path mirror N1, so that the bias
cell's noise is cut above the 4 MHz loop bandwidth.

The ring part of the estimate ran in a command bench outside the sign-off benches, at band 9
and vctrl 0.35 V (tt), band 3 and 0.35 V (ss) and band 20 and 0.30 V (ff). L(f) below takes
the supply node's noise density at f itself, because the filter makes the density fall between
1 and 30 MHz, and the jitter adds L(f) from 4 to 100 MHz (a brick-wall loop). Every figure is
an estimate.

=========================  ======  ======  ======  ===========  ===========  ===========
Ring                       L(1M)   L(4M)   L(10M)  jitter tt    jitter ss    jitter ff
=========================  ======  ======  ======  ===========  ===========  ===========
no filter                  -66.7   -79.2   -87.3   11.8 ps      9.0 ps       11.5 ps
5 kohm, 13 pF (65 ns)      -68.0   -86.0   -96.2   4.5 ps       2.4 ps       4.3 ps
20 kohm, 1 pF (20 ns)      -64.3   -77.9   -89.3   10.4 ps      not run      not run
the stages alone           -91.0   -103.4  -111.4  0.7 ps       0.9 ps       0.6 ps
=========================  ======  ======  ======  ===========  ===========  ===========

L is in dBc/Hz at tt. The 65 ns filter brings the ring under 5 ps at every corner, but it fails
on settling. The filter cap can only be charged by the bias cell's output, about 10 uA into
its nbias diode, and N1 sits near weak inversion, so 1% of its current is about 0.4 mV of gate
voltage. A deck with the bias cell, the filter and N1 alone, after a 1 ns supply ramp, took
these times for N1's current to stay within 1%:

==================  ========  ========
Filter              tt        ss
==================  ========  ========
none                13 ns     19 ns
5 kohm, 13 pF       1105 ns   1651 ns
15 kohm, 4.3 pF     616 ns    not run
5 kohm, 3 pF        not run   394 ns
10 kohm, 2 pF       not run   344 ns
20 kohm, 1 pF       not run   260 ns
==================  ========  ========

The sequencer allows 0.5 us for the bias, and the loop bench starts its transistor runs from a
40 ns power-up, so the cap must stay near 1 pF. At that size the resistor's own noise is as
large as the bias cell's and the corner sits above 4 MHz, so the jitter improves by only
about 1.4 ps at tt. With the 5 kohm, 13 pF filter the vco bench at tt also stopped in its
15 C run, where the transient's operating point failed (trouble with node "hi"). The
schematic change was reverted.

With the 65 ns filter, the supply node's current noise at 10 MHz in the quiet part of the
cycle comes from the pmos diode N3 (about 35%), N1 (25%), the bias cell (23%) and the filter
resistor (6%). Where a stage switches, that stage's own devices give about 90% of it.

A filter large enough to help needs a charge path that does not come from the bias cell. One
option is a switch across the resistor that is closed during the sequencer's bias wait, which
needs a port on the ring and a logic output. Another is a stronger nbias output in the bias
cell, which changes every block that mirrors nbias. A bias wait of about 2 us would
also do, but the loop bench's power-up would have to grow to match.
