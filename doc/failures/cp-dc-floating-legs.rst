DC sweeps of the pump failed at the first point
===============================================

A deselected icp or trim leg leaves its drain node between an off PMOS and an off select switch.
ngspice could not find an operating point for the first UP sweep at icp = 0 and aborted with
"timestep too small" on the bias node. The cp bench now sets rshunt to 1 Tohm, which gives
each floating node a path to ground and moves no current by more than 1 pA.
