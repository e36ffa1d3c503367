K moves across the rate switch on the measured DTC
==================================================

The logic bench's rate-switch case expects K within 1% of its value before each switch. On the
measured tt block record K moves 1.15% going to 4.8 GHz and 1.18% coming back, so the case
counts two failures (clean-clone sign-off run, ``logic.failures = 2``). The hand-made record
that the bench was first run on has a smaller bow and passed.

The cause is the DTC's bow, not the logic. Sign-LMS finds the K that best fits the codes in
use, which run up to 2K/N, and the measured curve sags at mid-code, so the best K at N = 12.8
and at N = 19.2 differs by about 1%. The logic keeps K across the switch as it should, and LMS
then moves it to the new rate's best fit. Not mended yet.

Two changes that were tried show where the 1% comes from. The pump trim's limit cycle adds to
the move: a trim that tracks in eighths of a code once settled (part of the pump attempt in
``doc/failures/cp-stacked-loop-response.rst``) gave 0.55% and 0.63% on the same record. A DTC
with a mid-supply sense stage and a fixed 32-unit bank ahead of the NMOS-only bank took the
used-span INL from 6.6 to 1.9 ps (worst seed, tt) and gave 0.63% and 0.66% with the old trim on
a record remeasured with it. That cell met its range at every corner and gave a fractional spur
of -49.3 dBc in the model at tt, but it has not been through the loop bench on its own, so it
is kept on the branch ``dtc3``. Until one of the two is adopted, ``logic_bench`` stays on the
pending list with its figure.
