Pump bench budget
=================

The pump bench (``python3 -m benches.pump``) balances each of pump seeds 1 to 3 before trim,
from a power-up run and transients of 2 settling and 3 measured reference cycles at offsets
of -10 and +10 ps and then at the secant's roots, to 0.1 ps in at most three refinements,
and takes the reference spur from the ripple at the balance. Its share is 4 CPU-minutes a
corner. Every figure here is from schematic runs with ``taskset -c 4,5 signoff sim
signoff/vista_strobe.toml pump --corner tt --out FOLDER`` at tt only.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 12 18 12 58

   * - Run
     - Tree
     - CPU, wall (min)
     - What changed
   * - run2
     - 5dc2f68
     - 19.80, 19.82
     - Nothing. One process: the oscillator gain 8 s, three power-ups of 31 to 37 s and
       eleven transients of 81 to 113 s, each at a largest step of 1 ps.
   * - run3
     - 5dc2f68 and changes
     - 7.23, 8.82
     - Transients at a largest step of 4 ps, each keeping only the two vectors it writes,
       and the power-up writing only its last point. Seeds 2 and 3 took all three
       refinements, against two each before.
   * - run5
     - 5dc2f68 and changes
     - stopped
     - At 2 ps the deck of seed 1 at -10 ps stopped on a time step too small at a clock
       edge (doc/failures/pump-bench-step.rst).
   * - run8
     - 5dc2f68 and changes
     - 7.57, 4.83
     - A seed whose deck stops or whose offset does not settle runs all its decks again at
       1 ps. The seeds and the oscillator gain run in workers of their own, one a core.
   * - run10
     - the commit of this record
     - 7.24, 4.60
     - The power-up at a largest step of 20 ps.

The bench stays above its share. What is left is 13 transients of 23 to 30 s at 4 ps, three
power-ups of 12 to 15 s and the oscillator gain. The cycle counts, start offsets, tolerance
and refinements are the bench's criteria and stay. A coarser step does not go through: a
single deck at 8 ps stopped at 1.03 ns on the bias core, and 2 ps stopped as above, so 4 ps
with the 1 ps fall-back is the floor of these decks at about 7 CPU-minutes a corner.

At ff the decks start at 1 ps. In the clean-clone run of 3810a57 the 4 ps decks of seeds 1
and 2 stopped on a time step too small at the bias cell's core node at the first clock edge,
1.02 ns into the transient. Both seeds ran every deck again at 1 ps, the bench took 19.7
CPU-minutes at ff against 7.4 and 7.7 at tt and ss, and the sign-off run took no figure from
it, since its output carried ngspice's error. At 3 ps (``signoff sim ... pump --corner ff --out
FOLDER``) seed 1 went through, but seeds 2 and 3 stopped at +10 ps in the same
place. The bias cell's PTAT loop has no capacitor of its own on its core and gate nodes, and
the pump's first edge reaches it through nbias. A capacitor there is a change to the bias cell
and its noise, so it belongs with the ring's noise and was not tried here.

Convergence
-----------

- One deck (seed 1 at the offset where the 1 ps run balanced) at 1, 2 and 4 ps: ripple 3.962,
  4.087 and 3.981 uV, net charge 0.0032, 0.0043 and 0.0031 fC a cycle. The step moves the
  ripple by about 3% either way and the charge by under 0.002 fC, 0.04 ps of offset.
- The whole bench at 4 ps against 1 ps (a quarter of the step, since 2 ps stops): offsets move
  by up to 0.83 ps, ripple by up to 14% (the smallest, seed 1), the worst spur by 0.56 dB.
- ``.save`` of the written vectors left the deck's output the same to the byte, for 21.3 s of
  CPU against 28.0 s.
- Power-up at 20 ps against 10 ps and 5 ps: the end state of seed 1 within 2.3 uV on every
  node, for 9.2, 16.2 and about 32 s of CPU. The bench's figures came out the same as with 5 ps
  to every printed digit (run8 against run10).

Figures
-------

Before is run2 (5dc2f68), after is run10, both at tt. The reference spur stays 55 dB inside
its limit of -32 dBc.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - before
     - after
   * - offset_seed1_ps
     - -2.27011
     - -2.50225
   * - ripple_seed1_uv
     - 3.96184
     - 4.51866
   * - spur_seed1_dbc
     - -96.9444
     - -95.8022
   * - residual_seed1_fc
     - 0.00322613
     - 0.00793116
   * - offset_seed2_ps
     - 23.6627
     - 24.4895
   * - ripple_seed2_uv
     - 11.7018
     - 12.476
   * - spur_seed2_dbc
     - -87.5373
     - -86.9808
   * - residual_seed2_fc
     - 0.00232456
     - 0.00458731
   * - offset_seed3_ps
     - -14.3168
     - -14.0939
   * - ripple_seed3_uv
     - 9.70013
     - 9.33766
   * - spur_seed3_dbc
     - -89.1668
     - -89.4976
   * - residual_seed3_fc
     - 0.0023544
     - -0.00072825
   * - kvco_ghz_per_v
     - 1.79412
     - 1.79412
   * - ref_spur_dbc
     - -87.5373
     - -86.9808
