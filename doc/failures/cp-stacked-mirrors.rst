Stacked and degenerated pump mirrors (attempt, not adopted)
===========================================================

With 15 mV on every device, the pump's UP to DN ratio spreads by 49% (1 sigma) over seeds 1 to 20
at tt (operating points of the cp alone at vctrl = 0.325 V), and 10 of the 20 seeds need a trim
code at or past an end of the range. The ratio goes through four weakly inverted stacks of two
(UP source, DN diode, DN source and the fixed trim leg) at a gm/Id of about 20 /V. A run that
shifted one device at a time gave 44% from those four alone. The same operating-point sweeps
show that the cell also misses the window at ss (0.665 V, 125 C): UP falls 15.7% at 0.50 V and
DN 10.3% at 0.15 V, because the 8-fin lvt steering switch drops 73 mV at 50 uA.

Our mismatch model draws one offset for each device instance whatever its size, so a stack of
eight in series averages eight offsets, much as a longer channel does. The attempt made the UP
diode, the UP and DN sources, the DN diode and the fixed trim leg stacks of eight (the trim bits
stacks of four) with four times the fins, so the fins per length stayed the same. Each got an
ideal source resistor that drops 30 mV. The reference chain's mirrors got 56 to 60 mV, the
steering switches 24 fins, and the trim law became (20 + trim) / 36 (2.78% steps, -44.4% to
+41.4%). The cp bench then gave a spread of 13.6% over the same 20 seeds, a worst seed of 28.7%
needing trim code 25, and no seed outside the range, with icp_mid 50.6 uA and a window error
at ss of 8.2% from operating-point sweeps. A first version with 50 mV on the DN side measured
17%, because the reference chain's own mismatch set one seed's current to 148 uA and the DN
resistors then ate the source's headroom.

The pump bench did not accept it. Its seeds balanced at -75 to -81 ps at tt and up to 192 ps at
ss. A nominal run showed a net charge slope of only 0.003 fC/ps against the expected 0.05, and
with ten settling cycles instead of two the slope was right (0.0525 fC/ps). The stacks carry 16
times the old gate area, so the UP and DN mirror gates are slow nodes that every switching edge
kicks through the top device's gate-drain capacitance, and the pump took about eight cycles to
reach its periodic state after the clocks started. Holding vctrl during power-up did not help,
and clocking the PFD during the 40 ns power-up still left about 6 fC in the first measured
cycle. The bench would need 25 or more cycles of power-up with the clocks running (about six
more minutes a corner). That was not run, so the old cell stays.

A next attempt should keep the averaging and cut the gate area. Stacks of eight at the old fin
count run at four times the current density, which lowers gm/Id but needs the 24-fin switches
for headroom at ss. A decoupling capacitor on each mirror gate would also hold the gates against
the switching kicks. The pump bench's power-up must clock the PFD in either case.
