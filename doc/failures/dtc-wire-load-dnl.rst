DTC wire load adds up at the major transitions
==============================================

Each bank node carries its own 0.15 fF of wire load and some junction capacitance that does not scale with the bit. At the 511 to 512 step the nine lower banks carried about 1 fF more than bit 9, which is one whole LSB, so the step was almost zero.

The drawn capacitors are now 2^k units of 1.2 fF less 0.2 fF, so the fixed load of each bank node is absorbed. The smallest drawn capacitor stays at 1 fF.
