K moves across the rate switch on the measured DTC
==================================================

The logic bench's rate-switch case expects K within 1% of its value before each switch. On the
measured tt block record K moves 1.15% going to 4.8 GHz and 1.18% coming back, so the case
counts two failures (clean-clone sign-off run, ``logic.failures = 2``). The hand-made record
that the bench was first run on has a smaller bow and passed.

The cause is the DTC's bow, not the logic. Sign-LMS finds the K that best fits the codes in
use, which run up to 2K/N, and the measured curve sags at mid-code, so the best K at N = 12.8
and at N = 19.2 differs by about 1%. The logic keeps K across the switch as it should, and LMS
then moves it to the new rate's best fit. Not mended yet. A second LMS coefficient that
cancels the bow would bring the two best values together. Until then ``logic_bench`` stays on
the pending list with its figure.
