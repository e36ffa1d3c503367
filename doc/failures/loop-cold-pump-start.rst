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
pump's sources run into its dump node through band search and calibration, while the PFD is
held in reset, so its mirrors are biased when the loop closes.

The settling run's power-up now starts the filter at the preset and clocks the PFD from 17 to
80 ns, with div following refd through two inverters, so the PFD fires equal pulses and vctrl
stays at the preset.

The same warm start did not work for the whole loop's power-up, where div comes from the ring.
With the precharge off, div ran for 17 ns before the first reference edge, the PFD held DN and
pulled vctrl, and the loop was still pulling in at 80 ns, with div 0.15 ns behind the reference.
No point 8 ring cycles before a div edge then had the reference low for 0.5 ns, and the bench
stopped. Allowing 4 to 8 ring cycles found a start, but the first measured cycle at tt gave
-0.3 fC against a +29 ps error with the current-steering pump, because the follower's dump node had followed
the sagging vctrl and the start state moved only vctrl and C1 back to the preset. Holding the
filter by the precharge during that power-up fixed tt, but at ss the precharge's 0.5 vdd lies
85 mV above the preset (0.248 V) and the first cycle gave -0.13 fC against +20 ps (sign_err 1,
``signoff sim ... loop --corner ss`` with the DTC's fixed bank). The whole loop's
power-up therefore holds the reference low as before, with the precharge set, and only the
settling run's power-up is clocked.
