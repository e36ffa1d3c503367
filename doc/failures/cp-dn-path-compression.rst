DN path compressed on high-current seeds
========================================

The first stacked version had rvt DN diodes and sources (stacks of eight, 30 mV at the foot).
Its spread over seeds 1 to 20 was 26% (1 sigma, cp bench at tt), against about 10% from a run
that shifted one device at a time. The seeds far from one were the ones whose reference chain
gave a large current (up to 120 uA at trim = 16), where DN lagged UP by 20 to 80%. With nominal
devices and the bias current raised, UP to DN stayed within 1% up to 1.5 times the nominal
current and reached 24% at twice. At that current the DN diode sat at 0.44 V, so the trim legs'
slvt select switches had only 0.26 V of gate drive and dropped 63 mV, and the top device of each
leg went into triode.

The DN diode and source are now nmos_slvt, which lowers dn_gate by about 80 mV. The ratio then
stays within 3% up to twice the nominal current, and the seeds with large currents lie with the
rest.
