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

A filter large enough to help needs a charge path that does not come from the bias cell's
10 uA alone.

Fix
---

A switch across the resistor, closed while the precharge code pre is nonzero, does not help
on its own. The same deck, with two 8 fin lvt switches across 5 kohm and the cap at 13 pF,
still took 931 ns at tt and 1414 ns at ss for N1's current to stay within 1%, because the
bias cell's output still has to carry the whole charge. At ss the current was 87% low at the
end of the 0.5 us bias wait, where band search starts counting.

We therefore kept the switches and gave the bias cell an output branch eight times larger
(N11, N12 and N13 at 16, 32 and 32 fins, 80 uA into N13 at tt). The current density in N13 is
the same, so nbias sits at the same voltage and every block that mirrors it sees the same
unit current. With the switches closed, N1's current was within 1% after 198 ns at tt and
315 ns at ss. Opening the switches moved it by less than 0.04% in the same deck. The bias cell
now draws about 75 uW at tt instead of 25 uW.

Since the switches carry the charge, the resistor no longer sets the settling time, and the
model bench showed that the 2.4 MHz pole sat too high. With 5 kohm its random jitter at tt
came to 11.1 ps, because the real loop still passes much of the ring's noise between 1 and
4 MHz, which the 4 to 100 MHz sum above leaves out. R5 is now 50 kohm, a 245 kHz pole. Above
the pole the resistor's own noise falls as 1/(R·(ωC)²), so it is quieter there too. The
deck above gave 236 ns at tt and 394 ns at ss with the switches closed, and after they
opened N1's current held within 0.01% for 1.5 us. N1's gate leakage through 50 kohm moves its
gate by under 0.1 mV. The model bench then gave 6.9 ps at tt
(``doc/failures/vco-supply-noise-floor.rst``).

Benches that start from uic (the divider bench and the loop bench's transistor power-up)
start the bias cell and the filter node at the bias cell's operating point, since the
filter still takes longer than their 40 ns power-up. With the filter in, the vco bench's
15 C run again failed its transient operating point with KLU, this time on the bias core,
and with the larger output branch so did one of the pump decks at tt. The bias cell now
carries its tt operating point as a .nodeset, which cures both. A guess of only four of its
nodes, rounded to 10 mV, cured those two but lost a different pump deck. The tt guess in
turn lost the vco bench's first deck at ff, so every vco deck also carries the bias cell's
operating point at its own corner and temperature, from a DC run of the cell alone.
