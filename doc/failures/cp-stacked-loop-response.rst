Stacked pump meets the model's rows but answers the loop slowly (attempt, not adopted)
======================================================================================

The second attempt at the pump's UP-to-DN spread made every ratio-setting mirror a stack in
series with a resistor at its foot that drops 30 mV: stacks of eight on the PMOS side (UP diode
8 x 80 fins at 12.5 uA, UP source 8 x 320 fins, trim legs of 2 fins a unit) and of sixteen on
the NMOS side (DN diode 16 x 80 and DN source 16 x 320, slvt), at half the old current density,
with 24-fin lvt steering switches. The pump bench clocked the PFD for ten cycles after its
power-up, and the trim logic tracked in eighths of a code once settled, so its limit cycle no
longer set the fractional spur. The cell is kept on the branch ``pump2`` of the repository's
history (merge 7b7f39b, reverted by b65933a).

On the blocks and the model it did what was asked. The cp bench gave a spread of 9.2% (1 sigma,
seeds 1 to 20) at tt and 6.8% at ss, with no seed outside the trim and the worst at code 26. The
pump bench gave -95.2, -91.1 and -91.9 dBc. The model bench at tt, ss and ff, with the worst of
the 20 seeds, gave gain_err_pct 0.54, 0.61 and 0.28%, frac_spur_dbc -38.4, -36.7 and -40.6,
switch_gain_err_pct 1.59, 1.75 and 0.77% and relock_us 5.8, 5.5 and 5.7 us, all met. The cp
bench did not finish at ff, where one DC sweep found no operating point.

The loop bench on transistors did not accept it. With the DTC's fixed bank also in (that cell is
on the branch ``dtc3``), the ten transistor cycles gave two corrections of the wrong sign at tt,
ss and ff, and the settling run's phase step differed from the model by 25.8, 21.5 and 25.1%
against the 20% limit, where the old pump gave 0 and 7.2, 6.2 and 6.2%. In the transistor cycles
at tt the pump's first charge was -3.5 fC against a +33 ps error and its second +0.6 fC against
-39 ps, and only from the fourth cycle did the charge follow the error at about 0.05 fC/ps. The
old cell gave +3.0 and -2.3 fC in the same cycles. The bench's power-up held the reference low,
so the first guess was a cold pump. Power-up runs that start the filter at its preset and clock
the PFD for 16 cycles first brought the settling run's second-to-third pair from +3.3 ps to
+1.2 ps at tt, but the old cell takes 5 ps off there, so the stacked cell still delivers less
charge than its DC currents promise on the long first pulses. Its large source drain nodes and
wide switches are the likely cause, and the model, which integrates the DC currents, does not
see them.

A charge run like the pump bench's later found the cause (at tt, on this cell's netlist outside
signoff, vctrl held at 0.325 V). Every run of the loop bench starts from uic at a saved state, and
from uic the kit's compiled devices do not start with the charges of their .ic voltages, so the
mirror gates are kicked at the first step (doc/failures/cp-restart-kick.rst). Restarted that way
from a warm clocked state, the stacked cell put -8.4 fC into vctrl in its first cycle and -1.1 fC
in its second, both at zero error, where its periodic cycle gives +0.15 fC, and the -60 ps pulse
that followed gave -1.46 fC against the -3.01 fC of its DC current. Within one clocked run, after
16 warm cycles, every pulse came within 3.5% of the DC current. The cell with units in parallel,
which has 462 gate fins on up_gate and 400 on dn_gate against 4080 and 6400, gave -0.58 and +0.01
fC in the same two cycles. The stacked cell is slow to recover from a kick on its mirror gates, not
slow to deliver charge.

A next attempt should keep the averaging where it sets the ratio, in the diodes and the trim
legs, and give the output sources a small drain node: short stacks or a cascode whose
internal node is held, with switches sized for the window at ss and no wider. The pump bench
should print the charge per pulse width against the DC current, so that the model's pump can be
checked before the loop bench runs.
