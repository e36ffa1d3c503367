Whole loop's power-up started pbias over the supply
===================================================

The whole loop's power-up starts from uic with .ic lines for the filter and the bias cell, but
it had none for vdd. ngspice then starts each capacitor from its node voltages as if vdd were at
0 V, so the bias cell's 200 fF from pbias to vdd started pbias at 0.99 V, 0.29 V over the 0.7 V
supply. Only the weak diode on that node pulled it back, at about 27 mV/ns, and it reached its
operating point of 0.289 V after some 30 ns. The 40 ns power-up hid this, since pbias had
settled by its start point, but a 12 ns power-up left pbias at 0.53 V.

The power-up's .ic lines now hold vdd too. With the 40 ns power-up at tt the start state was the
same within 14 mV on every node, and the ten transistor cycles gave the same figures to the
last digit printed (first error 35.06 ps, power_mw 1.9132).

The fix alone did not make a 12 ns power-up good enough. Its pump mirror gates, which uic
starts at 0 V, were still up to 0.14 V off at the start point, and the cycles gave a first
error of 48.8 ps against 35.1 ps and power_mw 1.943 against 1.913. The pump and the bias cell
now start from the settling run's clocked power-up instead (``doc/budget/loop.rst``).
