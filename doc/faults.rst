Planted faults
==============

Each fault is a slip a designer could make in one part of the project, kept as a patch in
``tests/faults`` and listed as a ``[[fault]]`` in ``signoff/vista_strobe.toml``. Sign-off applies
the patch to a copy, rebuilds what it touches and reruns the row named in ``fails`` at every
corner. The fault counts as caught when that row, which passes on the clean tree, fails.

There is one fault in the logic, two in the circuits (one of them seen by the model), one in
the wire-load estimate and one in the routed logic's layout. The wire load stands in for a layout
fault in the analog blocks, because none of them is drawn on ASAP7.

.. list-table::
   :header-rows: 1
   :widths: 20 34 14 16 16

   * - Fault
     - Slip
     - Row
     - Clean
     - With the fault
   * - ``lock_window_short``
     - ``LOCK_CYCLES`` is 110 instead of 1,100, so lock is declared with the ring up to about
       680 ppm off at tt's threshold
     - logic_bench
     - 0 failures
     - 15 failures
   * - ``filter_resistor_half``
     - the filter's R1 is drawn at 2k instead of 4k in ``cells/lf.sch``
     - phase_margin
     - 59.9° at tt
     - 44.3° at tt
   * - ``band_bit3_capacitor``
     - bit 3 of the band bank carries bit 4's 174f instead of 89.1f in all three stages of
       ``cells/vco.sch``
     - band_overlap
     - 12.7% at tt
     - −14.2% at tt
   * - ``wire_load_decimal``
     - ``tools/wire_load.py`` writes a fixed 1.5f on every local net instead of ``{cwire}``
       (0.15 fF)
     - divider_moduli
     - 0 at tt and ss
     - 8 at tt, 9 at ss and ff
   * - ``route_iteration_cap``
     - ``flow/config.mk`` caps detailed routing at iteration 1
       (DETAILED_ROUTE_END_ITERATION = 1)
     - flow_routing
     - 0 violations
     - 354 violations

The clean circuit figures are those of the results table in ``README.md``. The clean logic figure
is a logic bench run at tt on the same tree as this note, in which every case passes. The figures
with the fault come from one bench at one corner on a patched copy, after ``make all``:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Fault
     - Run
   * - ``lock_window_short``
     - ``python3 -m benches.logic`` on a copy of the tree with the patch applied (the faults
       check of ``signoff run`` runs the same bench)
   * - ``filter_resistor_half``
     - ``signoff sim signoff/vista_strobe.toml model --corner tt``
   * - ``band_bit3_capacitor``
     - ``signoff sim signoff/vista_strobe.toml vco --corner tt``
   * - ``wire_load_decimal``
     - ``signoff sim signoff/vista_strobe.toml div --corner tt``, the same at ss and ff, and
       ``vco --corner ss``
   * - ``route_iteration_cap``
     - ``signoff sim signoff/vista_strobe.toml flow`` on a copy of 9a8952c with the patch applied,
       before the free site beside each cell

How each one shows
------------------

With the short lock window, locked rises with the ring 560 to 3,020 ppm off in all six start-up
cases at tt, ss and ff and in the relocks after a loss and after both profile writes, it is
high for 50 cycles in the case that holds the ring 500 ppm off and for 1,163 cycles at 110 ppm
at ss's threshold, and in both start-up cases with K 30% off it rises before trim has moved. An
early lock also arms the loss-of-lock monitor, whose hold and rerun then disturb the two held
rings. That makes 15 failed checks.

With R1 halved the zero moves from 1.1 to 2.2 MHz while the bandwidth falls towards it, and the
phase margin drops below 50° at tt and ff. At ss the margin holds but the bandwidth falls just
under its floor. Lock time grows by about 0.7 µs and still meets its row.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - model.bw_mhz
     - model.pm_deg
     - model.lock_us
   * - tt
     - 3.89 clean, 2.54 fault
     - 59.9 clean, 44.3 fault
     - 6.32 clean, 6.95 fault
   * - ss
     - 4.04 clean, 2.48 fault
     - 57.9 clean, 51.6 fault
     - 6.14 clean, 7.00 fault
   * - ff
     - 3.74 clean, 2.75 fault
     - 56.3 clean, 35.3 fault
     - 6.27 clean, 7.01 fault

The tt run is the ``signoff sim`` run above. The ss and ff runs are those of the faults check.

With bit 3 at bit 4's value, codes 8 to 15 nearly repeat codes 16 to 23 and nothing lies between
code 7 and code 8. At tt band 7 reaches down to 3.93 GHz and band 8 up to 3.41 GHz, a gap of
14.2% inside 3.2 to 4.8 GHz. The lowest frequency drops from 1.71 to 1.44 GHz and the highest
stays at 7.52 GHz, so only band_overlap sees the fault. At ff the vco bench first stopped on this bank
("bands2_16: 5.11 GHz gets under 50 steps a cycle"), because it plans each band's run from a
straight line through the three bands before it, and band 16 is far faster than that line. The
bench now runs such a deck again at a step from its fastest case, and at ff the fault then gives
a least overlap of 2.2%, met, with tuning_low 2.21 GHz and tuning_high 10.86 GHz, and at ss 5.0%,
also met (``signoff sim signoff/vista_strobe.toml vco --corner C`` on a patched copy), so tt is
the corner that catches it.

Ten times the wire load leaves the ring within its rows at ss (highest frequency 4.96 GHz against
5.24 GHz clean, least overlap 6.1%), but the TSPC 2/3 cells then miss 8 of the 11 moduli at tt
(ring on band 0 at 7.24 GHz), 9 at ss (5.00 GHz) and 9 at ff (10.61 GHz). The divider is the block with the least
room for wire load.

A picofarad slip (0.15p on every net, a thousand times the estimate) was tried first and is not
used. It stops the benches instead of failing a row. The vco bench found its highest frequency at
1.91 GHz and then ended with "no pair of bands meets between 3.2e+09 and 4.8e+09", and the dtc
bench saw no output edge at tt or ff. Sign-off counts a bench that stops as no catch.

With detailed routing capped at iteration 1, the route ends after its two full passes and keeps
the violations the repair passes would clear, 354 of them (metal spacing, shorts and end-of-line
keep-outs on M1 and M2). Setup and hold slack stay met (0.0796 and 0.0161 ns), so only
flow_routing sees the fault. The flow as it stands, with one free site beside each cell, leaves
202 violations after the same two passes (attempt 3 in ``doc/budget/flow.rst``).

In the clean-clone ``.ci/run`` of fffb4b4, on the present RTL and flow, the capped route left 304
violations with setup and hold slack met (0.0985 and 0.0145 ns), in 33.2 CPU-minutes.

No clean-clone run has yet caught all five. The run of 3810a57 caught four, and the filter fault
could catch nothing there, because phase margin had no figure at ff without the fault (the model
bench's output at ff carried an ngspice error, now repaired). The run of fffb4b4 caught four, and
the wire-load fault could catch nothing, because the div benches passed their time-out while a
second CI run shared the cores and divider_moduli had no figure without the fault. Both faults
were caught on their own in earlier runs (the table above).
