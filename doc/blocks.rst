Block runs for the loop model
=============================

The loop model takes its block parameters from short transistor runs at the
corner it models. ``strobe.blocks.measure(corner, folder)`` makes those runs in
a command bench (it reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` through
``strobe.spice.Corner``) and returns a ``model.blocks.Blocks`` record, which
``Blocks.save`` writes as JSON. The noise part of the record is left at its
default, since the noise estimate fills it. The model and loop benches both
call it at every corner, so the runs are kept to a few minutes of one thread,
and the CPU time of each part is printed to stderr. The ring's band table runs
in a second process beside the other parts, since it takes about half of the
CPU time, and two ngspice runs go on at once.

Every variant also measures the precharge ladder and the PFD under precharge, both short. The
filter's DC deck reads vctrl at each pre code with 5 µA pushed into it and pulled out of it,
which gives the ladder's source resistance at vctrl (``pump.precharge_ladder``). A four-cycle
PFD deck holds pre at 2 over the first two cycles, a 300 ps UP error and a 300 ps DN error,
and releases it for the same two again (``pfd.pre_hold``). The PFD counts as held when it gives
no pulse while pre is set, and the deck fails unless the cycles after the release give the
longer pulse on their own side, so a dead detector cannot read as held. On the cells of
b32a72e, whose PFD had no pre pins, the model bench at ss (``signoff sim
signoff/vista_strobe.toml model --corner ss``) read it as not held, with a 562 ps pulse under
precharge, and since the PFD's hold it reads held with no pulse at every corner. Both figures go
to the plant, which runs band search and the Kvco counts through them (``doc/model.rst``).

The loop bench calls ``strobe.blocks.loop_measure(corner, folder)`` instead,
which measures only the points the loop reads. The loop takes its band, vctrl
preset and behavioural ring from the ring, K from the DTC without mismatch and
the clock-to-div delay from the divider, and its model step response runs the
plant without mismatch and without LMS at trim 16. So the loop's runs differ
from the model bench's as follows.

- Ring: only the bands that band search visits for the lock frequency, each at
  every control point and measured when the search first asks for it (bands 16,
  8, 12, 10 and 9 at tt), and no drift run, so ``drift_per_k`` is zero. The
  plant scales the ring by it only away from the record's temperature, which
  the loop never leaves.
- DTC: a run of code 0 and the full code places the end of the loop's fit
  (2K/N plus 128 codes), and a second run measures the sweep's codes up to the
  first code past it, and the full code (23 of 32 codes at tt).
- PFD: the overlap and wide threshold at the 4 ns period in two shorter decks,
  every fourth offset first and then the offsets on each side of each flip, so
  both figures keep the full sweep's resolution.
- Pump: trims 15, 16 and 17 only, which give the trim step, and one mismatch
  seed, because the record's check wants one.
- Compliance, filter and divider as in the model bench.

At tt this cut the runs from 509 to 199 s of CPU on the same tree. Band, DTC
step, K and clock-to-div delay came out equal, the vctrl preset 0.1 mV higher
(band 9's curve moved by up to 2e-4 with the staircase's longer plan), and the
model's step response moved by under 0.03 ps.

The model bench calls ``strobe.blocks.model_measure(corner, folder, targets)``, with the
frequencies of every band search that the model makes or the logic runs (N = 12.8, 19.2,
16.3 and 16). It runs the nominal cells only, since the mismatch dies run in the lms bench,
and differs from ``measure()`` as follows.

- Ring: the bands that a search for any target can visit when a band within two counts of
  64 (3.1%) of the target may read either way, each such trial followed both ways, and band 0,
  where the plant starts before the logic's first band reaches it. At tt these are 13 of the
  32 bands. There is no drift run, as for the loop bench.
- DTC: the loop bench's codes, whose fit over two periods at 4.075 GHz and 128 codes also
  holds two periods at 3.2 GHz (code 365 at tt).
- PFD: the loop bench's search for the wide threshold, and the timing and sense decks step
  at 4 ps. At tt the overlap read 86.86 ps against 86.36 ps at 2 ps, and every wide and sense
  decision was the same. A run at 4 ps that stops, or reads no threshold or flip, runs again
  at 2 ps, since the step that a deck goes through at can change from one corner to the next
  (doc/failures/pump-bench-step.rst).
- Pump: every trim code, since the plant reads the DN trim curve, and one mismatch seed.

Every block deck keeps only the vectors that it writes (``.save``), which leaves each run's
numbers as they were and took a quarter off the pump bench's decks. The model bench's
budget is in doc/budget/model.rst.

The lms bench calls ``strobe.blocks.lms_measure(corner, folder, words)`` with the output
frequencies of its eight words. Its ring runs the bands of ``margin_ring()``, as for the model
bench, for the eight words (bands 0 and 4 to 16 at tt in a run with a 3% margin), with no drift
run. The sense runs take the ten pump seeds alone, since no die reads the nominal offset, and
each seed's PFD overlap comes from its coarse sense deck, which starts with the overlap run's
cycles (``pfd.sense_with_overlap``). The DTC seeds run the codes the dies reach in cycles paced
by the nominal curve, and the nominal sweep's own cycles are paced by the line through its two
end codes from a short run of those. The runs and their CPU are in ``doc/budget/lms.rst``.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Block
     - Run
     - Record
   * - ring
     - Every band at 0.15 V, 0.3 vdd, 0.5 vdd, 0.65 vdd and 0.50 V. One transient a band
       steps vctrl through the points, and band 16 runs again 20 K towards the middle of
       -40 to 125 °C.
     - ``vctrl``, ``freq`` by band, ``drift_per_k`` of band 16 at vdd/2, ``power_w`` of
       band 16 at vdd/2
   * - dtc
     - Code 0, every single bit, full code and both sides of 256, 512 and 768 (16 codes),
       one code a reference cycle, without mismatch and for seeds 101 to 103 of the dtc
       bench
     - ``codes``, ``delay``, ``seeds``
   * - pump
     - DC runs into vctrl held at 0.325 V with the bias cell on nbias, icp = 8: UP and DN
       at trim 16 for seeds 1 to 20 (15 mV σ on every cp and pfd device, as in the pump
       bench), DN at every trim code without mismatch. Two short PFD runs place the sense
       flip-flop's flip point without mismatch.
     - ``unit_a``, ``up_a``, ``dn_a``, ``trim_step``, ``trim_a``, ``held_v``,
       ``sense_offset_s``
   * - filter
     - R1, C1 and C2 read from the lf cell with rscale and cscale, and one DC run for the
       precharge levels
     - ``r``, ``c1``, ``c2``, ``precharge_v``
   * - divider
     - The chain at modulus 16, clocked at 4.075 GHz through two inverters, as the loop
       bench's own fit
     - ``delay_s``, ``frequency_hz``

Ring
~~~~

The oscillator decks are those of the vco bench with one change: out keeps the
gates it sees in the chip (the divider's input inverter and obuf into 250 fF),
but the 2/3 cell behind the inverter is dropped, which halves the cost. Each
hold lasts four periods to settle and five to measure, and the first hold six
more for the start. We plan the holds of each band from the periods of the
bands before it, so a run lasts about 50 cycles whatever the band. A hold whose
first two periods differ from its last two by more than 0.2% raises, and the
band runs once more with longer holds. A band that ngspice stops on "timestep
too small" runs once more at 0.7 of its step.

Against the vco bench's single-point decks at vdd/2 at tt, the staircase reads
0.15% low in band 0, falling to 0.05% at band 16 and under 0.01% at band 31.
The fast bands have the most switches off, and their floating bank nodes keep
moving the period by a few parts in 10^4 for nanoseconds after each change, so
neither run is fully settled there. The step is 1/60 of a period and at most
5 ps, which reads about 2·10^-4 low at every point alike.

Drift is the change of band 16's frequency at each point between the corner's
temperature and 20 K away, per kelvin, over the frequency at the corner. It is
positive when the ring speeds up as it warms.

DTC and pump
~~~~~~~~~~~~

The DTC runs at a 3 ps largest step rather than the dtc bench's 1 ps. Every
delay reads about 0.3 ps later, and the steps between codes agree within
0.1 ps. The model builds any code from the bit weights and the major
transitions.

Iu is the mean of UP and DN without mismatch at icp = 8, divided by 16. The
trim step is the least-squares slope of DN over all 32 trim codes as a fraction
of DN at trim 16. The DC runs put 1 Tohm from every node to ground, but an
operating point that ngspice reports singular is run again alone with 1 Gohm,
since at ff one seed's singular point came out as 3 A of UP current. The sense offset is the div-minus-refd time at which sense
flips, from a coarse sweep in 2 ps steps and a fine one in 0.5 ps steps. Its
runs use a 1 ns cycle rather than the reference's 4 ns and drive wide_clear in every
cycle as the pfd bench does, and at tt they give the pfd bench's -7.0 ps. Per-seed
sense offsets are not measured, since each seed would cost about 20 s.

Results
-------

``tests/cases/blocks_tt.json``, ``blocks_ss.json`` and ``blocks_ff.json`` hold
the records of the three corners.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - CPU of one run, machine loaded by other runs
     - 337 s
     - 389 s
     - 338 s
   * - band nearest 4.075 GHz at vdd/2, Kvco/f there
     - 9, 0.87 /V
     - 4, 0.71 /V
     - 19, 0.99 /V
   * - drift of band 16 at vdd/2
     - 0.077 %/K
     - 0.091 %/K
     - 0.050 %/K
   * - DTC step and end-point bow at the majors, no mismatch
     - 1.59 ps, 11.8 ps
     - 2.64 ps, 19.6 ps
     - 0.95 ps, 6.6 ps
   * - sense offset, no mismatch
     - -7.0 ps
     - -10.0 ps
     - -5.5 ps

The tt run took 279 s on a quieter machine. At ff six bands and four pump runs
took their retries.
