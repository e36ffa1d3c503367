Digital-to-time converter
=========================

The DTC delays each rising edge of the 250 MHz reference by an amount set by the 10-bit code, and its output is the detector's refd input. A slvt NMOS discharges a ramp node that carries a binary bank of ideal capacitors through NMOS switches, and a fast sense inverter turns the ramp into a sharp rising edge on out. The delay grows with the capacitance switched onto the ramp, so it grows monotonically with code. Only the rising edge of out carries timing.

Operation
---------

The rising edge of in sets a latch through a pulse of about 30 ps, and the latch turns on the ramp driver. When the ramp falls through the sense threshold (about 0.31 V at tt), out rises and clears the latch. The ramp, and every bank node, is then recharged to vdd. Out is therefore a pulse of 50 to 100 ps, not a copy of the duty cycle of in.

We let the ramp run on after in falls because the span needed at ff grows about 2.5 times at ss. The longest delay at ss is about 3.1 ns, longer than half a reference period.

Bit k switches 2^k units of capacitance onto the ramp through 2^(k+1) fins of slvt NMOS, so every bit has the same RC. Each bank node has its own PMOS to vdd, which is on during the precharge whether the bit is on or off. A bit that turns on during the precharge therefore moves no charge, and out cannot glitch when the code changes. An off bit's bank sits at vdd with its switch held off by a negative gate-source voltage. A fixed bank of 32 units hangs on the ramp through a switch whose gate is tied to vdd, so it is on at every code (see Linearity).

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
Ramp driver         6 fins slvt NMOS, a long ramp keeps the sense stage's bow
                    small
Ramp precharge      96 fins PMOS, recharges the ramp within 1 ns at ss
Bank capacitors     2^k units of 1.2 fF less 0.2 fF, the fixed load of each bank
                    node is absorbed so the smallest capacitor is 1 fF
Bank switches       2^(k+1) fins slvt NMOS, two per unit
Fixed bank          32 units, 64 fins slvt NMOS with its gate at vdd
Bank precharge      one PMOS fin per 8 units, at least one
Sense inverter      8 fins slvt each side, fast so its delay hardly depends on
                    the ramp's slope
Second inverter     2 fins slvt each side, a light and fast load on the sense
Output inverter     4 fins, drives the refd load
==================  ============================================================

Linearity
---------

The loop uses the codes from 0 to 2K/N. In delay that is two output periods at 3.2 GHz, 625 ps, at every corner, which is codes 0 to about 350 at tt, 200 at ss and 570 at ff. Sign-LMS fits K to the codes in use, so a bow inside that span makes the best K differ between N = 12.8 and N = 19.2 and moves K across the rate switch. The INL over the used span is therefore the figure that matters for the loop, and the dtc bench prints it (inl_used_ps) next to the INL over the whole range (inl_ps).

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

The bank switches are single NMOS devices, which do not conduct until the ramp is a threshold below vdd. In the first cell the ramp first fell alone to between 0.40 V (code 64) and 0.52 V (code 400) within 30 ps, then the banks joined, pulled it back up and held it on a plateau. This bent only the first 32 codes. The larger part came from the first sense inverter, a weak 1-fin PMOS against 4 fins of slvt NMOS. It fired at 0.14 V on the fastest ramp and at 0.21 V on a slow one, so its delay past a fixed level grew roughly as the square root of the ramp time. A deck of the driver, a linear capacitor and the sense stages alone gives 3.8 ps of sense bow, and shows that it shrinks as the sense gets faster or the ramp longer.

The present cell keeps the first cell's bank, whose switch mismatch gives steps of about 1 ps, and changes three things. The sense inverter is 8 fins of slvt each side into a 2-fin stage, so it fires near 0.31 V with little dependence on slope. The driver is cut from 9 to 6 fins, which makes the ramp longer, shrinks the sense's share and restores the range that the higher threshold took away. A fixed bank of 32 units is on at every code, so code 0 has the switch conductance and the plateau that code 32 had and the low-code bend falls outside the code range.

The fast sense needs the fixed bank. Without it, the ramp at codes 4 and 8 fell straight through the threshold while the small banks, behind switches of few fins, were still being pulled down. From code 32 on it first held a plateau above the threshold (near 0.38 V at code 32 and 0.44 V at code 64) until the banks had joined. The short deck at tt put codes 1 to 8 up to 1.6 ps under the line and code 24 1.3 ps over it, 2.4 ps in all (dtc-fast-sense-low-codes.rst). A fixed bank of 64 units gave 0.93 ps at tt against 1.29 ps for 32 units, but its 32 more units add about 90 ps (32 steps of 2.8 ps) to the longest delay at ss, which must end before the code moves, so the cell has 32.

==========================  ========  ========  ========
Nominal cell, short deck    tt        ss        ff
==========================  ========  ========  ========
used span, first cell, ps   5.9       7.4       4.6
used span, this cell, ps    1.29      1.33      1.05
whole range, this cell, ps  4.3       6.6       2.1
==========================  ========  ========  ========

What is left is a smooth bow that peaks near code 128 at tt. We have not split it into its parts as we did for the first cell. The transmission-gate bank tried before took it down to 0.5 to 1.2 ps, but its PMOS switches raised the mismatch steps to 5 or 6 ps (dtc-transmission-gate-bank.rst).

Results
-------

The dtc testbench feeds in from a 250 MHz pulse with 20 ps edges through 200 ohm and a 4-fin kit inverter. Out is loaded with 1 fF as an estimate of the detector input. Each of three mismatch seeds (15 mV sigma of delvtrand on every device) is swept through code 0, every single bit, full code, both sides of the major transitions at 256, 512 and 768, and 16 codes from 48 to 640 that cover the used span at every corner, one code per reference cycle. The cycles are paced as in the lms bench, each as long as its code's delay on the line through code 0 and the full code of the cell without mismatch, with 10% on top, the cell's recovery and the code lead, and at most 4 ns. The largest step is 2 ps. Both are set out with their checks in ``doc/budget/dtc.rst``. The figures below were made by the dtc bench at each corner on full cycles at a 1 ps step, and come from the schematic. At tt the present bench moves each of them by under 0.1 ps.

==================  ========  ========  ========
Figure              tt        ss        ff
==================  ========  ========  ========
range_ps            1739      2779      1054
range_max_ps        1805      2876      1101
lsb_ps              1.72      2.76      1.05
dnl_major_ps        1.38      2.48      1.53
inl_major_ps        4.4       8.7       2.8
inl_ps              4.7       8.7       2.8
inl_used_ps         1.9       1.4       2.1
used_top_code       352       192       576
power_mw            0.103     0.112     0.095
==================  ========  ========  ========

range_ps is the smallest span over the seeds and lsb_ps the mean step. dnl_major_ps is the worst step error at a major transition, inl_major_ps the worst error against the end-point line at the codes next to a major transition and inl_ps the worst at any code measured. inl_used_ps is the worst error over the used span against the line through code 0 and used_top_code, the highest measured code within 625 ps of code 0. Power is taken over one reference period at full code. The per-seed bit weights are written to dtc_weights.csv in the run folder.

The three cells, run through the same sweep and seeds, compare as below (a seed draws different offsets in each cell, since their device lists differ). The first cell's major steps come from the same runs as its other figures, before the span codes were added to the sweep.

=================================  ========  ========  ========
Worst seed                         tt        ss        ff
=================================  ========  ========  ========
inl_used_ps, first cell            6.6       8.0       4.8
inl_used_ps, transmission gates    2.2       3.1       5.5
inl_used_ps, this cell             1.9       1.4       2.1
dnl_major_ps, first cell           1.06      1.43      1.12
dnl_major_ps, transmission gates   5.2       6.0       5.5
dnl_major_ps, this cell            1.38      2.48      1.53
=================================  ========  ========  ========

On a tt block record made with this cell, the logic bench passes every case (logic.failures = 0). Its rate-switch case moves K by at most 0.63% going to 4.8 GHz and 0.66% coming back, within its 1% bound, where the first cell's curve moved it by 1.15% and 1.18% and the transmission-gate cell's by 0.38% and 0.24%. K is 2343.0 before the first switch, settles at 2329.8 at 4.8 GHz and returns to 2344.3.

The model bench at tt, which makes its own block runs, gives these figures.

=====================  ============  ==========================
Figure                 This cell     Earlier cells, same pump
=====================  ============  ==========================
frac_spur_dbc          -49.3         -26.6 first, -24.8 gates
gain_err_pct           30.0
switch_gain_err_pct    10.4
=====================  ============  ==========================

The worst fractional spur is at N = 15.996 (-49.28 dBc) and 18.016 (-49.29 dBc), and the other words lie between -49.9 and -55.6 dBc. The spur runs take the worst pump seed and the worst DTC seed and start from the true K. gain_err_pct is 30.0 at both rates from starts of 0.7 and 1.3 times the true K, so K stayed at its start in those runs, as it does when the worst pump seed's offset stalls sign-LMS. They were not run with another pump seed.

Known limits
------------

Mismatch sets most of the DTC's errors. The major steps stay near the first cell's, since the bank is the same, but at ss the worst one is 2.5 ps. The whole-range bow at ss (6.6 ps on the nominal cell) comes from the sense stage on ramps of up to 3 ns, well past the used span. With the fixed bank the longest delay at ss is about 3.1 ns over the seeds (code 0 at 0.21 ns plus the widest range), against the code move 3.3 ns after the edge of in.

Out is a short pulse, which the detector's flip-flops must accept as a clock. The 1 fF load is an estimate and is low, since the detector cell puts 21 fins of gate on refd.
