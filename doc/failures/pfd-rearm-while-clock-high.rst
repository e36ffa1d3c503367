PFD state followed the clock instead of the edge
================================================

In the first closed-loop runs refd arrived from the DTC as a 60 to 100 ps pulse and div from
the divider as a pulse of 500 ps to 1.5 ns. Each flip-flop's second stage was a dynamic NAND of
the clock and the armed node x, with a PMOS on the clock that precharged the state node while
the clock was low. The state therefore dropped as soon as its clock fell, so UP never lasted
longer than the 60 ps refd pulse. When div came after that, the reset NAND never saw both
states set, and DN stayed high for the whole div pulse and pulled vctrl down every cycle. The
pfd bench drove both inputs with 50% clocks, which hid it.

The clock precharge of the state node was removed. The state node now holds through weak
keepers driven by the state itself, and x is a small static latch that is armed only while the
clock is low and cleared by the reset. A flip-flop sets on a rising edge, holds until the reset,
and cannot set again until its clock has gone low and risen again. The pfd bench now also runs
a 60 ps refd against 500 ps and 1.5 ns div pulses, and the reverse, at offsets of ±300 ps and
counts every cycle in which up or dn is still high, or high again, 200 ps after the later edge.
