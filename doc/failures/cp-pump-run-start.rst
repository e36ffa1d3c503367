Pump bench runs started off their saved state
=============================================

Each offset run of the pump bench starts from the node voltages at the end of the power-up, given
as .ic lines. With uic, the run's first point did not match them. At tt with the stacked mirrors,
up_gate started 0.53 V off its saved value, up and dn sat at 0.36 and 0.18 V with both clocks
idle, and the first refd edge put about 18 fC onto the filter. The gates then took two to three
cycles to return, so the charge of the measured cycles still drifted by 0.1 fC a cycle. The
kit's devices are compiled models, and from uic their charges do not take the .ic values, so
every node loaded only by device capacitance settles from a state of its own at the first step.

Without uic, ngspice finds an operating point with every listed node clamped to its .ic value,
and the run starts exactly in the saved state. The first edge then moves vctrl by 0.5 mV, as
every later edge does. The clocked power-up run still starts from uic, because from a clamped
operating point trap lost the bias core at its first clock edge at tt, as gear did. Its first
cycles settle the jump before its end state is saved.
