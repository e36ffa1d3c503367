Digital-to-time converter
=========================

The DTC delays each rising edge of the 250 MHz reference by an amount set by the 10-bit code, and its output is the detector's refd input. A strong slvt NMOS discharges a ramp node that carries a binary bank of ideal capacitors, and a sensing inverter with a weak pull-up turns the slow ramp into a sharp rising edge on out. The delay grows with the capacitance switched onto the ramp, so it grows monotonically with code. Only the rising edge of out carries timing.

Operation
---------

The rising edge of in sets a latch through a pulse of about 30 ps, and the latch turns on the ramp driver. When the ramp falls through the sensing threshold, out rises and clears the latch. The ramp, and every bank node, is then recharged to vdd. Out is therefore a pulse of 50 to 100 ps, not a copy of the duty cycle of in.

We let the ramp run on after in falls because the span needed at ff grows about three times at ss. The longest delay at ss is about 2.8 ns, longer than half a reference period.

Bit k switches 2^k units of capacitance onto the ramp through an slvt NMOS of 2^(k+1) fins, so every bit has the same RC. Each bank node has its own PMOS to vdd, which is on during the precharge whether the bit is on or off. A bit that turns on during the precharge therefore moves no charge, and out cannot glitch when the code changes. An off bit's bank sits at vdd with its switch held off by a negative gate-source voltage.

The code must change after out has fired and at least 0.7 ns before the next rising edge of in. The code inputs drive small buffers inside the cell, so the logic sees one or two fins of gate per bit.

Ports
-----

===========  =========  ==============================================================
Port         Direction  Use
===========  =========  ==============================================================
vdd          supply     0.7 V
vss          supply     ground
in           input      reference clock, rising edge is the timing edge
out          output     refd, rising edge delayed by the code
code0-9      input      delay code, code0 is the LSB, full swing CMOS levels
===========  =========  ==============================================================

The port order of the subcircuit is exactly as listed, with code0 to code9 last. The cell needs no bias current.

Sizing
------

==================  ============================================================
Element             Size and reason
==================  ============================================================
Ramp driver         9 fins slvt NMOS, sets the ramp current and so the range
Ramp precharge      96 fins PMOS, recharges the ramp within 1 ns at ss
Bank capacitors     2^k units of 1.2 fF less 0.2 fF, the fixed load of each bank
                    node is absorbed so the smallest capacitor is 1 fF
Bank switches       2^(k+1) fins slvt NMOS
Bank precharge      one PMOS fin per 8 units, at least one
Sensing inverter    1 fin PMOS, 4 fins slvt NMOS, so the ramp is sensed low where
                    the switches conduct well
Output inverter     4 fins, drives the refd load
==================  ============================================================

Results
-------

The dtc testbench feeds in from a 250 MHz pulse with 20 ps edges through 200 ohm and a 4-fin kit inverter. Out is loaded with 1 fF as an estimate of the detector input. Each of three mismatch seeds (15 mV sigma of delvtrand on every device) is swept through code 0, every single bit, full code and both sides of the major transitions at 256, 512 and 768, one code per reference cycle. The figures below were made by the dtc bench at each corner and come from the schematic.

==================  ========  ========  ========
Figure              tt        ss        ff
==================  ========  ========  ========
range_ps            1635      2724      984
range_max_ps        1670      2807      1005
lsb_ps              1.62      2.71      0.97
dnl_major_ps        1.06      1.43      1.12
inl_major_ps        12.3      20.3      6.7
power_mw            0.121     0.132     0.111
==================  ========  ========  ========

range_ps is the smallest span over the seeds, dnl_major_ps the worst step error at a major transition, and inl_major_ps the worst error against the end-point line at the codes next to a major transition. Power is taken over one reference period at full code. The per-seed bit weights are written to dtc_weights.csv in the run folder.

Known limits
------------

The transfer bows by about 12 ps at mid-code at tt, well over the 1.5 ps INL goal. The bit weights fall from 1.2 to 1.02 LSB per unit from bit 0 to bit 9. Most of the bow comes from the sensing inverter, whose delay grows roughly with the square root of the ramp time. The model must take the measured curve, not a straight line.

Out is a short pulse, which the detector's flip-flops must accept as a clock. The 1 fF load is an estimate and is low, since the detector cell puts 21 fins of gate on refd.
