Stacked pump started cold in the loop bench
===========================================

With the stacked pump cell the loop bench missed two rows it had met. At tt the ten transistor
cycles gave two corrections of the wrong sign (sign_err = 2), and the settling run's phase step
differed from the model by 25.8% (step_err_pct, limit 20%). ss gave 2 and 21.5%, ff 2 and 25.1%
(``signoff sim signoff/vista_strobe.toml loop --corner C`` after the cell, the ring's bias
filter and the DTC's fixed bank were merged). In the transistor cycles the pump's first charge
was -3.5 fC against a +33 ps error and its second +0.6 fC against -39 ps, and only from the
fourth cycle did the charge follow the error at about 0.05 fC/ps. The old cell gave +3.0 and
-2.3 fC in the same two cycles. In the settling run the error grew from 51 to 55 ps over the
first two cycles before it fell, where it had fallen from 47 to 42 ps.

The cause was the bench's start, not the loop. Both power-up runs held the reference low, so the
PFD never fired before the measured cycles. The settling run's power-up also left vctrl near
0 V and the transistor run's pulled it to the precharge ladder's 0.35 V, and both were then set
to the preset (0.368 V at tt) in the start state. The old pump's small mirrors followed that
within a cycle. The stacked cell's mirror gates and output nodes carry several times the
capacitance and need about five to seven clocked cycles to reach their periodic state, which
is what the pump bench's own clocked power-up showed (``doc/charge_pump.rst``). In the IP the
pump is clocked through band search and calibration, so it is warm when the loop closes.

Both power-up runs now start the filter at the preset with the precharge off and clock the PFD
from 17 to 80 ns: the settling run with div following refd through two inverters, the
transistor run with the ring's own div. The transistor run starts at a div edge where the
reference has been low for 0.5 ns.
