Phase-frequency detector
========================

Design
------

The detector is two D flip-flops with D tied high, one clocked by refd and one by div, each
built as a two-stage dynamic cell. The first stage precharges a node x while the clock is low,
and the second stage is a NAND of the clock and x, so the rising clock edge sets the flip-flop
through two series NMOS devices. A weak long-channel PMOS holds x high for as long as the other
edge is late, which can be most of a cycle during acquisition. When both flip-flops are set, a
NAND and five inverters drive the reset about 30 ps later. The reset pulse is self-timed, since
it only ends after both states have fallen and the fall has come back through the delay line, so
it stays complete at every corner. The overlap this gives (about 78 ps at tt) lets the pump's
switches turn fully on for equal minimum UP and DN pulses, so there is no dead zone.

Each output has its complement from a separate path of equal depth. The true output is taken
through a pass gate and one inverter, the complement through two inverters, which keeps up and
upb (and dn and dnb) within 5 ps of each other for the pump's differential switches.

The sense flip-flop is a static master-slave flip-flop with a clocked-inverter input. It is
clocked by refd and samples div, so sense is high when div rose before refd. A dummy copy
clocked by div samples refd, so refd and div see the same load. Its output is left open.

The wide flag delays each state through an RC of 100 kohm and 2 fF and two inverters, ANDs the
delayed copy with the state itself and ORs the two sides. It is set when the phase error exceeds
about 157 ps at tt (a pulse of about 235 ps). The RC makes it move with rscale and cscale.
wide is a pulse that lasts as long as the excess error. It is not yet held until the reference
domain samples it.

Ports
-----

======  =========  ==================================================
Port    Direction  Function
======  =========  ==================================================
vdd     supply     0.7 V
vss     supply     ground
refd    input      delayed reference from the DTC, rising edge active
div     input      divider output, rising edge active
up      output     high while refd leads
upb     output     complement of up
dn      output     high while div leads
dnb     output     complement of dn
sense   output     1 when div rose before refd, held for the cycle
wide    output     pulse while the phase error exceeds about 157 ps
======  =========  ==================================================

Results
-------

These figures come from the schematic (pfd bench, tt, 0.7 V, 25 C), with refd and div driven by
4-fin kit inverters and every pump output loaded with 0.5 fF (8 fins of gate and wire).

==================  =========  ===================================================
Figure              Value      Meaning
==================  =========  ===================================================
min_pulse_ps        77.8       UP and DN width at zero offset
gain_linear         1.001      slope of UP minus DN width against offset, ±200 ps
gain_error_ps       0.13       largest departure from that line
dead_zone_ps        0          offsets of 1 ps and up all reach the output
skew_ps             4.4        worst time between an output edge and its complement
sense_offset_ps     -7.4       div minus refd at which sense flips
sense_delay_ps      16.5       refd to sense, far from the flip point
sense_tau_ps        13.5       resolution time constant near the flip point
sense_window_ps     1.4        span in which sense is over 10 ps late
wide_threshold_ps   157        phase error that sets wide (both sides)
power_mw            0.0019     at 250 MHz with zero offset, pump loads included
==================  =========  ===================================================

The sense offset is the setup time of the master latch. It appears as a static phase error that
the pump trim settles out, and the loop model takes it as measured.

Testbench
---------

benches/pfd.py runs one transient with one reference cycle for each phase offset and reads every
cycle on its own, then a second transient around the sense flip point in which each test cycle
follows a cycle that forces the opposite decision. The deck sets rshunt and abstol to get past
the operating point and the clock edges (see doc/failures/pfd-operating-point.rst). It runs in
about 2.5 minutes at tt with `signoff sim signoff/vista_strobe.toml pfd --corner tt`.
