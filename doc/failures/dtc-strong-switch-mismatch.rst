DTC stronger bank switches raise the mismatch steps
===================================================

With the transmission-gate bank the dtc bench's major steps grew from about 1 ps to 5 to 6 ps under 15 mV of threshold mismatch. A short deck with 15 mV on one device of bit 9 at a time shows why. The step at 512 moved by 1.3 ps for the bit's NMOS switch and by 1.65 ps for its PMOS switch, and by under 0.1 ps for its bank precharge device or its code buffers. A switch's threshold sets how much channel charge it holds over the ramp's swing, and that charge is a fair part of the bit's capacitance, because the bench puts the same 15 mV on a 1,024-fin switch as on a 2-fin one.

We tried doubling the switches (two slvt NMOS fins and four sram PMOS fins per unit) and made up for the smaller lag with 100 fF of fixed load on the ramp and a 7-fin driver. The nominal bow came out lower (0.68, 0.61 and 0.87 ps over the used span and 0.77, 4.0 and 0.84 ps over the whole range at tt, ss and ff), but the same 15 mV moved the step at 512 by 1.8 ps for the NMOS and 2.3 ps for the PMOS. More switch fins carry more channel charge, so the steps grow with them. The transmission-gate bank kept one NMOS and two PMOS fins per unit, and the cell has since gone back to NMOS-only switches (dtc-transmission-gate-bank.rst).
