Settling run's fine step held only around the edges
===================================================

The settling run held a 2 ps cap over every reference cycle, although the PFD's flip-flops need
it only at their edges. ngspice takes one cap for the whole transient, so the fine step is now
held by the deck itself inside windows around the reference's edges, and the tran command's
cap of 20 ps holds elsewhere. Four tries led there, each timed on the same few cycles at tt.

The first schedule was an XSPICE square wave whose corners set a breakpoint every 2 ps inside
the windows. The step stayed at 2 ps there, but ngspice drops the integration order to one for
the step after every breakpoint, and backward Euler needed 0.3, 0.7 and 1.0 ps steps for each
2 ps while the DTC ramp was moving. Three cycles took 62 s of CPU against 57 s at a plain 2 ps
cap. The schedule now drives a quadrature pair of sine waves onto two 1 pF capacitors, under a
smooth envelope that is one inside the windows, and the truncation test holds the step there
without a breakpoint, so gear keeps its second order. At 50 GHz and 0.2 mV the step stayed
near 1.7 ps but a fifth of the time points were rejected. At 20 GHz and 3.2 mV the step is at
most 1.86 ps and rejections fell from 1,887 to 369 in five cycles. At 5 and 10 GHz the step
near some edges rose over 2 ps at any amplitude.

Without any cap near the edges, the same cycles stopped with "timestep too small" 20 ps before
the first refd edge, so the windows stay. With windows on the rising edges alone, the ff
power-up stopped at the reference's first falling edge. div's pulse first lasted half a
period, so its falling edge needed a window as wide as the DTC's reach. It now lasts one ring
cycle and falls inside the rising edge's window, and the falling edge's window covers only the
reference source's fall. Five cycles then took 14,911 Newton iterations against 27,004 at a
plain 2 ps cap.

A schedule that followed the edges (the DTC's ramp near its trip point, UP or DN high, and
div's edges predicted from the ring's phase, each held about 140 ps by a decaying node) cut
the time points by a quarter against the fixed windows, but the CPU time stayed the same, so
the fixed windows stay.

The power-up stopped at ss and ff 44 to 83 ps after its start under the 20 ps cap, naming the
reference gate as the power-up of the whole loop had. ngspice sets its least step to 1e-11 of
the cap, and the steps near 2.5e-23 s that the 2 ps cap allowed fell under it. The power-up's
first 2 ns now run on their own at the 2 ps cap, and the rest starts from where they end. For
the same reason a placement run at ss stopped on a tiny step at a div edge inside its window,
so a run that ngspice stops that way runs again at the 2 ps cap throughout, with the finer
step around div kept, and the bench
prints how many did (``settle_repeats``).

At ff the settling run and a placement run stopped on a tiny step 1 to 2 ps after a div edge
that came 55 ps after refd, with the PFD's UP already high, and the same run at a plain 2 ps
cap stopped there too. The old bench fed the PFD a 20 ps ramp from a dac, which sets a
breakpoint at its start, while div now comes from the inverter pair with no breakpoint. At a
1 ps cap the run went through. The comparator's clipped ramp was made a smooth step first,
which alone did not help, and a second sine pair at 50 GHz now holds the step near 0.9 ps from
40 ps before div_src's crossing, which the ring's phase predicts, to 60 ps after it. Run from
the same power-up state, the placement deck then went through where it had stopped without
that pair.

div's inverter pair starts from uic with its device nodes unset, which lifted div to 0.38 V
at its first time points. The adc read that as a div edge, and the divider's first target
moved on a cycle early. The logic and the divider now take div only from 0.5 ns on.
