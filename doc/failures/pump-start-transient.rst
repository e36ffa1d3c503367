Pump bench measured the start transient of the stacked pump
===========================================================

With the stacked and degenerated pump, the pump bench gave balance offsets of -75 to -81 ps at tt
and up to 192 ps at ss, far more than the UP to DN ratio of those seeds explains. A nominal run
without mismatch showed why. Its net charge per cycle moved by only 0.06 fC between offsets of
-10 and +10 ps, where 50 uA should give 1 fC. The power-up run left vctrl at 0 V and the dump
node near 0.1 V, and each run then started with vctrl at vdd/2. The old pump recovered from that
jump within the two settling cycles, but the stacked one took about eight (vctrl fell 3.5 mV in
the first cycle). With ten settling cycles the nominal slope was 0.0525 fC/ps, as expected.

The power-up run now holds vctrl at its start level with a voltage source, so the dump follower,
the steering nodes and the stacks settle where the measured run begins.
