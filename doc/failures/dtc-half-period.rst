DTC ramp cut short by the falling edge of in
============================================

The first plan let in drive the ramp inverter directly, so the ramp was recharged on the falling edge of in, 2 ns after the timing edge. The span needed at ff (at least 820 ps) grows about 3.1 times at ss, because the ramp current falls by 2.3 times and the capacitors grow by 1.2 times, so the longest delay at ss reaches about 2.8 ns and would be cut off by that falling edge.

The rising edge of in now sets a latch through a short pulse, and the rising edge of out clears it. The ramp keeps discharging after in falls, and it is recharged only once out has fired. The cost is about 20 devices and a pulse on out of roughly 100 ps instead of a 50% duty cycle.
