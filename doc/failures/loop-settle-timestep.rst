Settling run stopped on a tiny time step
========================================

To save time the settling run first allowed time steps of 5 to 25 ps between edges. ngspice
stopped with "timestep too small" at a different edge in each try (3.8 ns to 143 ns), with trap
and with gear, and the PFD with edge-held flip-flops failed even at 3 ps. The PFD and DTC hold
fast internal pulses that need small steps. The run now uses gear, gmin of 1e-10 S and a 2 ps
maximum step. That costs about 2.5 s of CPU for each simulated nanosecond at tt, so the settling
length was cut from 400 to 60 reference cycles. A linear model of the loop (Icp 50 µA, Kvco
3.6 GHz/V, N = 16.3) leaves about 30 ppm over the last 30 of those cycles after a 50 ps start.
