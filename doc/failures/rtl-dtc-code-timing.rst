DTC code too slow for a div cycle at the slow corner
====================================================

The first ``dtc_lms`` formed the code combinationally from the K register and the residue
register, through two multiplies in series (K·(1/N), then that times φ+1). The first routed run
of the OpenROAD flow (``make flow``, slow Liberty corner, 5% derate) put the code 3.08 ns after
its div edge, 1.22 ns past the 1.86 ns that the DTC allows in lock at 3.2 GHz with modulus 11.
On silicon at the slow corner the DTC would have taken the previous edge's code on many cycles.

The code is now a register loaded on the div edge before the reference edge it delays, from the
MASH's own residue register, which holds that residue one edge earlier. K/N is a register too,
so each register-to-register path has one multiply and a whole div cycle. The code uses K from
two edges before, which moves it by a fraction of a code step. The reset values of both
registers are worked out from K_RESET and the reset 1/N, so a testbench that starts in lock
still gets the preset code on its first reference edge. With the change the routed logic has
111 ps of setup slack at the slow corner, the R1 testbench's codes match the ideal within one
step on every cycle, and the logic bench passes every case.
