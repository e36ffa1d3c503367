Phase-frequency detector
========================

Design
------

The detector is two D flip-flops with D tied high, one clocked by refd and one by div. Each
flip-flop has an arm node x and a state node y. x is a small latch that is set while the clock
is low and cleared by the reset. y is pulled low through two series NMOS devices when the clock
is high and x is set, and pulled back high by a PMOS on x once the reset has cleared x. Weak
long-channel keepers hold both nodes between these events. The state therefore stays set after
its clock falls, however short the clock pulse, and the flip-flop cannot set again until its
clock has gone low and risen again, however long the pulse. Both cases occur in the loop,
because refd comes from the DTC as a pulse of 60 to 100 ps and div from the divider as a pulse
of 500 ps to 1.5 ns (see doc/failures/pfd-rearm-while-clock-high.rst).

When both flip-flops are set, a NAND, four inverters and a second NAND drive the reset about
30 ps later. The reset pulse is self-timed, since it only ends after both states have fallen and
the fall has come back through the delay line, so it stays complete at every corner. The overlap
this gives (about 87 ps at tt) lets the pump's switches turn fully on for equal minimum UP and DN
pulses, so there is no dead zone.

The second input of the last NAND is idle, the NOR of pre0 and pre1. While the filter is
precharged (band search and the Kvco counts) the reset is therefore held, UP and DN stay low and
the pump carries no current, so each count sees the ring at its precharge tap. When pre returns
to 0 the reset falls and the flip-flops arm on the next low half of their clocks. The last
NAND's two NMOS devices in series have 4 fins each, which keeps the overlap within about 1 ps of
the single 3-fin device it replaced (``doc/failures/kvco-count-pump-against-ladder.rst``). The
flip-flops and their reset loop have no unique DC state, so the PFD decks start with pre = 2
and release it an eighth of a period before the first edge, as the sequencer leaves band search
with the PFD in reset.

Each output has its complement from a separate path of equal depth. The true output is taken
through a pass gate and one inverter, the complement through two inverters, which keeps up and
upb (and dn and dnb) within 5 ps of each other for the pump's differential switches.

The sense flip-flop is a static master-slave flip-flop with a clocked-inverter input. It is
clocked by refd and samples div, so sense is high when div rose before refd. A dummy copy
clocked by div samples refd, so refd and div see the same load. Its output is left open.
Because sense samples the level of div, it reads correctly only while div leads by less than
its own pulse width (500 ps from the divider). That covers the phase errors near lock.

The wide flag delays each state through an RC of 100 kohm and 2 fF and two inverters, ANDs the
delayed copy with the state itself and ORs the two sides into wide_set. It fires when the phase
error exceeds about 150 ps at tt (an UP or DN pulse of about 236 ps). The RC makes it move with
rscale and cscale. wide_set is only as long as the excess error, so it sets a latch of two
cross-coupled NOR gates, and wide stays high until the logic raises wide_clear. The clear wins
while it is high, so the latch has a defined state whenever the clear is asserted, including at
power-up. The logic samples wide on the falling edge of the reference and, if it was high, holds
wide_clear from that edge to the next rising one. The clear is therefore low again before the
next PFD decision, and a long pulse in the following cycle sets wide again.

Ports
-----

==========  =========  ==================================================
Port        Direction  Function
==========  =========  ==================================================
vdd         supply     0.7 V
vss         supply     ground
refd        input      delayed reference from the DTC, rising edge active
div         input      divider output, rising edge active
up          output     high while refd leads
upb         output     complement of up
dn          output     high while div leads
dnb         output     complement of dn
sense       output     1 when div rose before refd, held for the cycle
wide        output     set once the phase error exceeds about 150 ps, held until wide_clear
wide_clear  input      clears wide while high, active high
pre0, pre1  input      precharge code; UP and DN are held low while it is not 0
==========  =========  ==================================================

Results
-------

These figures come from the schematic (pfd bench, ``signoff sim signoff/vista_strobe.toml pfd
--corner tt`` on 3d22c3e, tt, 0.7 V, 25 C, on the cell with the precharge hold), with refd, div and
wide_clear driven by 4-fin kit inverters and every pump output loaded with 0.5 fF (8 fins of
gate and wire). At ff the same bench gives a minimum pulse of 63.6 ps and a wide threshold of
90 ps. At ss the bench stops on a time step too small at a reference edge (vdrv's branch), on
this cell in its first pulsed-input deck and on the cell before the hold in its sweep, so ss has
no figures from it. The pfd bench carries no row and CI does not run it.

====================  =========  ===================================================
Figure                Value      Meaning
====================  =========  ===================================================
min_pulse_ps          87.1       UP and DN width at zero offset
gain_linear           1.006      slope of UP minus DN width against offset, ±200 ps
gain_error_ps         0.25       largest departure from that line
dead_zone_ps          0          offsets of 1 ps and up all reach the output
skew_ps               4.8        worst time between an output edge and its complement
sense_offset_ps       -7.0       div minus refd at which sense flips
sense_delay_ps        16.3       refd to sense, far from the flip point
sense_tau_ps          2.9        resolution time constant near the flip point
sense_window_ps       2.4        span in which sense is over 10 ps late
wide_threshold_ps     150        phase error that sets wide (both sides), ±10 ps
wide_set_ps           236        UP or DN width at that threshold
wide_held             1          wide stays high after a 300 ps error until the clear
wide_cleared          1          the clear drops wide, and a short cycle after it leaves it low
wide_clear_delay_ps   5.3        wide_clear rising to wide falling
wide_power_up         0          wide at the end of the clear held from power-up
rearm_failures        0          cycles with up or dn high 200 ps after the later edge
pulse_gain_error_ps   1.7        UP minus DN against offset with pulsed inputs
power_mw              0.0026     at 250 MHz with zero offset, pump loads included
====================  =========  ===================================================

The sense offset is the setup time of the master latch. It appears as a static phase error that
the pump trim settles out, and the loop model takes it as measured.

Testbench
---------

benches/pfd.py runs one transient with one reference cycle for each phase offset and reads every
cycle on its own, then a second transient around the sense flip point in which each test cycle
follows a cycle that forces the opposite decision. wide_clear is driven in every cycle as the
logic drives it, so each cycle of the sweeps starts with wide low. The deck sets rshunt and
abstol to get past the operating point and the clock edges (see
doc/failures/pfd-operating-point.rst). The clear is also high from the operating point to the
first edge, because the wide latch has two stable states at DC and ngspice found neither. The wide
sweep runs from 60 to 300 ps of error in 20 ps steps, so the threshold stays inside it at ss and
ff, and the threshold is known to ±10 ps.
The deck itself is written by strobe/pfd.py, which the block runs share for the sense offset.

Three more transients drive the inputs as the loop does, with refd a 60 ps pulse against div
pulses of 500 ps and 1.5 ns, and then refd a 500 ps pulse against a 60 ps div pulse. Each runs
offsets from -300 to +300 ps. A cycle counts towards rearm_failures when up or dn is above half
supply at any time from 200 ps after the later input edge to the end of the cycle, which covers
an output that never clears and one that sets again while its clock is still high. The outputs
clear about 110 ps after the later edge at tt and 152 ps at ss (pulse runs of the pfd bench),
so a 150 ps limit would flag every slow clear at ss.

The hold run gives a 300 ps UP error and later a 300 ps DN error, each followed by a cycle without
the clear and then a cleared one. wide_held needs wide high from 200 ps after the long cycle's
later edge to the clear, and wide_cleared needs it low from 200 ps after it falls to the end of
the short cycle after the clear. The bench runs in about 6 minutes at tt with
`signoff sim signoff/vista_strobe.toml pfd --corner tt`.

Open items
----------

The loop model must drive wide with the same hold and clear. That is not checked here.
