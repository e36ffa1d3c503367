Divider takes p one cycle later than the logic assumed
======================================================

The first loop logic loaded p at div edge n-1 for the cycle ending at edge n, and took the DTC
code from the same residue register. The 2/3 chain samples its p bits in the last eight VCO
periods before the div edge that starts a cycle, so a p written after edge n-1 sets the cycle
from edge n to edge n+1. The code would then have cancelled the residue of the wrong cycle, a
full VCO period of error on some edges. The residue now passes through one more register
(``phi_dtc`` in ``loop_logic``) before the code and the LMS pairing, and the R1 testbench's
behavioural divider uses the previous cycle's p. The LMS still converges to 0.02% from ±30%.
