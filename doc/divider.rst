Divider and output buffer
=========================

The feedback divider is a chain of four 2/3 cells in the modular form of Vaucher et al. ("A
family of low-power truly modular programmable dividers in standard 0.35-µm CMOS technology",
IEEE JSSC, 2000), with range extension on the fourth cell and a retiming flop on the VCO clock.
It divides by any modulus from 8 to 31, and the loop uses 11 to 21. The leaf cell is
``cells/div23.sch`` and the chain above it is hand-written SPICE in ``spice/divider.sp``.

The 2/3 cell
------------

Each cell holds three positive-edge TSPC flops on its input clock. The first stage of each flop
is a NAND, so a flop stores the NAND of its inputs at the clock edge and the cell needs no other
logic.

* The toggle flop gives out, which normally divides by 2. When the swallow flop is set, the
  toggle holds out low for one more input period, so that out period is 3 input periods.
* The end-of-cycle flop sets modout for one input period when modin is high and out is high.
* The swallow flop does the same, gated by p, and so it is set at most once per modin pulse.

Modin of a cell is modout of the next one, so the end-of-cycle pulse runs from the last cell back
to the first. Each cell swallows at most one period of its own input per division cycle, which
gives N = 16 + 8·p3 + 4·p2 + 2·p1 + p0 with all four cells in use. For example, modulus 21 is
p = 10101, and the first and third cells each swallow once per cycle.

The hold input forces out low at each clock edge and is the only way to park the toggle while its
clock keeps running. It is tied to vss on the first three cells.

The chain
---------

The VCO clock goes through a two-inverter buffer to the first cell and to the retiming flops. Div
is m0 (modout of the first cell) sampled on the VCO clock and ORed with a copy one period later,
so div is a pulse two VCO periods wide whose rising edge trails a VCO edge by a fixed delay. The
delay does not depend on the modulus.

With p4 = 0 the fourth cell is bypassed, its modin path to the third cell is forced high, and the
chain divides by 8 to 15 (p3 = 1 in that range). A bypassed fourth cell that ran free would
re-enter in either of its two phases, and the first cycle after a step from 15 to 16 could be
8 periods wrong. The bypass flop therefore samples p4 on the rising edge of m0 and holds the
fourth cell with out low. Released on that edge, the fourth cell pulses modout after its second
input edge, which is exactly where the chain expects it, so moduli can step across 15 and 16
from one cycle to the next.

The rule of which cycle uses which p is written at the top of ``spice/divider.sp``. In short,
the value of p present before div edge k+1 sets the cycle from edge k+1 to edge k+2, so logic
that writes p just after edge k sets the cycle after the running one.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Cell
     - Ports, in order
     - Notes
   * - div23
     - vdd vss in out modin modout p hold
     - hold is active high, tie to vss when unused
   * - divider
     - vdd vss in p0 p1 p2 p3 p4 div
     - p0 is the LSB, full-swing CMOS levels, no bias current
   * - obuf
     - vdd vss in out
     - out drives the 250 fF clock tree of the PHY

The divider's input load is one inverter of 2 fins. Each of p0 to p3 drives one NAND input (a
2-fin PMOS and a 3-fin NMOS), and p4 drives one inverter of 2 fins.

Output buffer
-------------

The buffer is four inverters tapered by about 4, from 3/2 fins (PMOS/NMOS) at the ring output to
192/144 fins at the clock tree. The PMOS are one third wider than the NMOS so that the rising and
falling edges match and the duty cycle is kept.

Testbench
---------

``benches/div.py`` clocks the chain from the ring itself, wired as in the top level. The bias
cell feeds the VCO on band 0, the fastest band, and vctrl is pulled to vdd through 1 kΩ with
1 pF on the node. That is the highest frequency the ring can reach, and a start-up with UP held
can take it there, so the divider must count correctly at this frequency or the loop can latch
up. The VCO output drives the divider and the output buffer with its 250 fF, and the bench
prints the ring frequency over the scored cycles as ``clock_ghz``.

A d_state machine clocked by div sets p through a dac_bridge, 1 kΩ and one kit inverter per bit,
so p changes about 265 ps after each div edge. The sequence runs two cycles of each modulus
from 11 to 21 and then steps 15, 16, 15, 16, 16, 15 and a few others. The first cycle of each
modulus is entered from the modulus below and the second from itself, and a third would repeat
the second from the same state, so the run has no third. Seven warm-up cycles at 16 are not
scored, because the bias cell takes up to about 20 ns to settle at ss. In the earlier runs with
ten, the ring was within 0.1% of its final frequency after five at every corner. A start-up pulse
on div can move the sequence on by a state or two before the ring runs, so scoring begins at the
first cycle that expects 11, and at least four warm-up cycles must come before it. The run fails if
the ring frequency over the first scored cycles differs from the last by more than 1%. The
transient stops when the sequencer reaches its last state, so its length is a count of div
cycles at every corner.

Almost all of the bench's time is the divider run. It integrates with trap, which took 0.77 of gear's CPU time at tt, and a run that ngspice stops runs again with gear, since an earlier deck stalled with trap at ff (``doc/failures/div-trap-stall-ff.rst``, ``doc/budget/div.rst``). The table below comes from gear runs. Its cost goes with the number of ring cycles,
since the solver takes about 115 points a cycle at tt and ff and 140 at ss. The bench prints the wall time
of each run and the share of the divider run's time points in the warm-up, the moduli, the steps
and the tail. The shorter sequence takes 0.76 of the points of the earlier one (three cycles of
each modulus and ten warm-up cycles) at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Divider run
     - tt
     - ss
     - ff
   * - time points, earlier sequence
     - 108,037
     - 128,801
     - 106,048
   * - time points, present sequence
     - 82,563
     - 98,487
     - 80,462
   * - warm-up, moduli, steps, tail
     - 17, 49, 32, 2%
     - 17, 48, 32, 2%
     - 14, 50, 33, 3%
   * - wall time on a machine shared with other runs
     - 466 s
     - 518 s
     - 550 s

The expected modulus of each cycle is read from the p pins at the div edge that begins it, and
the cycle counts come from ``strobe.div.count_cycles``. A modulus fails when any of its cycles
has the wrong count or when fewer than two of its cycles were checked.

The output buffer runs in a separate deck from a 4.8 GHz clock behind a kit inverter pair into
250 fF. Rise and fall are 10 to 90%, the duty-cycle distortion is the rising-edge delay less the
falling-edge delay, and the power is taken in a second run at 4 GHz.

Results
-------

From ``signoff sim signoff/vista_strobe.toml div --corner CORNER``, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - clock_ghz, band 0 with vctrl at vdd
     - 7.69
     - 5.28
     - 11.33
   * - moduli_failed
     - 0
     - 0
     - 0
   * - cycles_checked
     - 38
     - 38
     - 38
   * - t_clk_to_div_ps
     - 43.2
     - 62.2
     - 31.0
   * - power_mw of the divider at clock_ghz
     - 0.044
     - 0.027
     - 0.079
   * - obuf_rise_ps / obuf_fall_ps at 4.8 GHz
     - 36.6 / 37.7
     - 67.7 / 65.1
     - 20.0 / 21.8
   * - obuf_dcd_ps at 4.8 GHz
     - -0.2
     - 0.9
     - 0.1
   * - obuf_power_mw at 4 GHz
     - 0.56
     - 0.58
     - 0.52

The chain passes at the ring's top frequency at every corner without a change to the cells.
The ff run at 11.3 GHz is the hardest case, since the ring gains more speed there than the
TSPC flops do.

Limits
------

A step from a modulus of 15 or less straight to 24 or more gives one cycle 8 periods short,
because the fourth cell is still held when it would sample p3. The loop never makes that step.

The transient starts with ``uic`` because no operating point could be found for the cell (see
``doc/failures/div-operating-point.rst``).
