Divider run stalls at ff with trap
==================================

At ff the divider deck stopped at 1.19 ns with "timestep too small" on the clock driver, at a
maximum step of 1/50 of the 7 GHz period (2.9 ps) and with trap integration. Raising abstol to
0.1 nA or adding rshunt did not help. Trap at a 1 ps step ran, but took about three times as
long. Gear at the 2.9 ps step runs every corner, so the div testbench uses gear for the divider
run. The counts do not depend on the integration method, and the clock-to-div delay moves by
well under a picosecond.
