Digital-to-time converter
=========================

The DTC delays each rising edge of the 250 MHz reference by an amount set by the 10-bit code, and its output is the detector's refd input. A slvt NMOS discharges a ramp node that carries a binary bank of ideal capacitors through transmission gates, and a fast sense inverter turns the ramp into a sharp rising edge on out. The delay grows with the capacitance switched onto the ramp, so it grows monotonically with code. Only the rising edge of out carries timing.

Operation
---------

The rising edge of in sets a latch through a pulse of about 30 ps, and the latch turns on the ramp driver. When the ramp falls through the sense threshold (about 0.33 V at tt), out rises and clears the latch. The ramp, and every bank node, is then recharged to vdd. Out is therefore a pulse of 50 to 100 ps, not a copy of the duty cycle of in.

We let the ramp run on after in falls because the span needed at ff grows about 2.5 times at ss. The longest delay at ss is about 3 ns, longer than half a reference period.

Bit k switches 2^k units of capacitance onto the ramp through a transmission gate of 2^k slvt NMOS fins and 2^(k+1) sram PMOS fins, so every bit has the same RC. The PMOS half carries the bank while the ramp is near vdd, where the NMOS has no gate drive, and the NMOS half carries it near the bottom. Each bank node has its own PMOS to vdd, which is on during the precharge whether the bit is on or off. A bit that turns on during the precharge therefore moves no charge, and out cannot glitch when the code changes. An off bit's bank sits at vdd with its NMOS held off by a negative gate-source voltage and its PMOS at zero. The PMOS switches are sram devices because an slvt PMOS at zero gate-source voltage leaks the off banks into the ramp at 125 °C.

The code must change after out has fired and at least 0.7 ns before the next rising edge of in. The code inputs drive small buffers inside the cell, so the logic sees between 2 and 32 fins of gate per bit.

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
Ramp driver         6 fins slvt NMOS, sets the ramp current and so the range
Ramp precharge      96 fins PMOS, recharges the ramp within 1 ns at ss
Bank capacitors     2^k units of 1.2 fF less 0.2 fF, the fixed load of each bank
                    node is absorbed so the smallest capacitor is 1 fF
Bank switches       2^k fins slvt NMOS and 2^(k+1) fins sram PMOS
Bank precharge      one PMOS fin per 8 units, at least one
Sense inverter      8 fins slvt each side, fast so its delay hardly depends on
                    the ramp's slope
Second inverter     2 fins slvt each side, a light and fast load on the sense
Output inverter     4 fins, drives the refd load
==================  ============================================================

Linearity
---------

The loop uses the codes from 0 to 2K/N. In delay that is two output periods at 3.2 GHz, 625 ps, at every corner, which is codes 0 to about 350 at tt, 220 at ss and 560 at ff. Sign-LMS fits K to the codes in use, so a bow inside that span makes the best K differ between N = 12.8 and N = 19.2 and moves K across the rate switch. The INL over the used span is therefore the figure that matters for the loop, and the dtc bench prints it (inl_used_ps) next to the INL over the whole range (inl_ps).

The first cell bowed by 5.9 ps over the used span at tt. Short decks of the nominal cell, with the ramp and the sense nodes probed, split it as follows.

===================================  ===========================================
Part of the delay                    Bow over the used span, first cell, tt
===================================  ===========================================
driver gate, in to mid-supply        none, 38.9 ps at every code
ramp at 0.21 V, codes 32 to 400      none, 1.600 ps a code throughout
ramp at 0.21 V, codes 0 to 32        2.1 ps
sense and output stages              about 4 ps
in to out                            5.9 ps
===================================  ===========================================

The bank switches were single NMOS devices, which do not conduct until the ramp is a threshold below vdd. The ramp first fell alone to between 0.40 V (code 64) and 0.52 V (code 400) within 30 ps, then the banks joined, pulled it back up and held it on a plateau. This bent only the first 32 codes. The larger part came from the sense inverter, a weak 1-fin PMOS against 4 fins of slvt NMOS. It fired at 0.14 V on the fastest ramp and at 0.21 V on a slow one, so its delay past a fixed level grew roughly as the square root of the ramp time. A deck of the driver, a linear capacitor and the sense stages alone gives 3.8 ps of sense bow, and shows that it shrinks as the sense gets faster or the ramp longer.

The cell now takes the bow out in four ways. The transmission gates let the banks follow the ramp from vdd, so the ramp is one clean ramp (under 0.8 ps of bow at any level). The sense inverter is 8 fins of slvt each side into a 2-fin stage, so it fires near 0.33 V with little dependence on slope. The driver is cut from 9 to 6 fins, which makes the ramp longer, shrinks the sense's share and restores the range that the higher threshold took away. What bow is left is cancelled by the lag of each bank behind the ramp through its switch. The charge a lagging bank still holds when out fires shortens the delay by an amount that saturates as the bank grows, which bends the transfer the other way to the sense stage. One NMOS fin and two sram PMOS fins per unit set that lag.

==========================  ========  ========  ========
Nominal cell, short deck    tt        ss        ff
==========================  ========  ========  ========
used span, first cell, ps   5.9       7.4       4.6
used span, this cell, ps    0.48      1.22      0.90
whole range, this cell, ps  2.8       5.8       1.9
==========================  ========  ========  ========

The lag depends on the PMOS switch's strength, which falls at ss, so the low codes at ss sit up to 1.2 ps under the line.

Results
-------

The dtc testbench feeds in from a 250 MHz pulse with 20 ps edges through 200 ohm and a 4-fin kit inverter. Out is loaded with 1 fF as an estimate of the detector input. Each of three mismatch seeds (15 mV sigma of delvtrand on every device) is swept through code 0, every single bit, full code, both sides of the major transitions at 256, 512 and 768, and 16 codes from 48 to 640 that cover the used span at every corner, one code per reference cycle. The figures below were made by the dtc bench at each corner and come from the schematic.

==================  ========  ========  ========
Figure              tt        ss        ff
==================  ========  ========  ========
range_ps            1810      2864      1126
range_max_ps        1878      2966      1170
lsb_ps              1.80      2.85      1.12
dnl_major_ps        5.2       6.0       5.5
inl_major_ps        5.2       8.3       4.6
inl_ps              5.3       8.3       4.6
inl_used_ps         2.2       3.1       5.5
used_top_code       320       192       544
power_mw            0.105     0.112     0.099
==================  ========  ========  ========

range_ps is the smallest span over the seeds and lsb_ps the mean step. dnl_major_ps is the worst step error at a major transition, inl_major_ps the worst error against the end-point line at the codes next to a major transition and inl_ps the worst at any code measured. inl_used_ps is the worst error over the used span against the line through code 0 and used_top_code, the highest measured code within 625 ps of code 0. Power is taken over one reference period at full code. The per-seed bit weights are written to dtc_weights.csv in the run folder.

With the nominal cell the used-span bow is under 1.3 ps at every corner, and the figures above are set by mismatch. At ff the used span crosses the major transition at 512, so inl_used_ps there is the step at 512. The first cell, run through the same sweep and seeds, gives the figures below (a seed draws different offsets in the two cells, since their device lists differ).

==========================  ========  ========  ========
inl_used_ps, worst seed     tt        ss        ff
==========================  ========  ========  ========
first cell                  6.6       8.0       4.8
this cell                   2.2       3.1       5.5
==========================  ========  ========  ========

On a tt block record made with this cell, the logic bench's rate-switch case moves K by at most 0.38% going to 4.8 GHz and 0.24% coming back, within its 1% bound, where the first cell's curve moved it by 1.15% and 1.18%. K is 2244.5 before the first switch, settles at 2242.5 at 4.8 GHz and returns to 2244.9. The model bench at tt gives frac_spur_dbc = -24.8 dBc, against -26.6 dBc with the first cell's curve in the same record. The spur runs take the worst pump seed, whose offset stalls sign-LMS, and the worst DTC seed, whose bit steps now count for more than the bow.

Known limits
------------

Mismatch now sets the DTC's errors. A 15 mV shift on the NMOS or the PMOS switch of bit 9 moves the step at 512 by 1.3 or 1.65 ps, because the switch's threshold sets how much channel charge it holds over the ramp's swing. The bench puts the same 15 mV on the 1,024-fin PMOS switch of bit 9 as on a 1-fin device, so these steps are pessimistic for a drawn array, but they are what the model's worst seed sees.

The whole-range bow at ss (5.8 ps on the nominal cell) comes from the sense stage on ramps of up to 3 ns, well past the used span. Out is a short pulse, which the detector's flip-flops must accept as a clock. The 1 fF load is an estimate and is low, since the detector cell puts 21 fins of gate on refd.
