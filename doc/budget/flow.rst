Flow bench budget
=================

The flow bench (``python3 -m benches.flow``, rows flow_routing, flow_setup and flow_hold) takes
vista_logic through the kit's stock OpenROAD flow on ASAP7 (``flow/flow.sh``, ``flow/config.mk``)
and times the routed logic at the slow and fast Liberty corners with ``flow/sta.tcl``. Its share
of the CI budget is 8 CPU-minutes. The logic maps to 14,078 cells, 1,079 of them FAx1 full adders
and 995 HAxp5 half adders from the two DTC-code multipliers.

Where the time goes
-------------------

ORFS logs the CPU time of every stage, and the table sums user and system time from the stage
logs. The run before is the clean-clone sign-off run of 8c6915f (eight cores shared
with the other benches), in which the bench handed ORFS ``os.cpu_count()`` threads, eight.
Attempts 2 and 3 ran side by side as ``taskset -c 4,5 signoff sim signoff/vista_strobe.toml flow``
and the same on cores 2 and 3, each on its own copy of the tree, with a third flow (the layout
fault) on cores 6 and 7.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Stage
     - Before, 8 threads
     - Attempt 1, 2 threads
     - Attempt 2, 2 threads
     - Attempt 3, 2 threads
   * - synthesis (1_*)
     - 40 s
     - 30 s
     - 31 s
     - 30 s
   * - floorplan (2_*)
     - 28 s
     - 30 s
     - 32 s
     - 33 s
   * - global placement without pins (3_1)
     - 184 s
     - 39 s
     - 13 s
     - 15 s
   * - global placement (3_3)
     - 640 s
     - 136 s
     - 98 s
     - 98 s
   * - resizing, pins and detailed placement (3_2, 3_4, 3_5)
     - 71 s
     - 72 s
     - 77 s
     - 80 s
   * - clock tree (4_1)
     - 54 s
     - 51 s
     - 70 s
     - 69 s
   * - global route (5_1)
     - 336 s
     - 97 s
     - 330 s
     - 104 s
   * - detailed route (5_2)
     - 2,228 s, 4 passes
     - 723 s for pass 0 alone
     - 2,049 s, 4 passes
     - 1,762 s, 5 passes
   * - fill and final report (5_3, 6_*)
     - 76 s
     - not reached
     - 80 s
     - 89 s
   * - all stages
     - 60.9 min
     - not finished
     - 46.4 min
     - 38.0 min

Placement, global routing and pin access spend much of their CPU time in threads that wait on
each other when the threads outnumber the free cores. Global placement fell from 640 to 98
CPU-seconds and the first placement from 184 to 13 with two threads. Detailed routing gains
little: one full pass costs about 10 to 12 CPU-minutes whatever the thread count.

Detailed routing in this OpenROAD starts over from every net in its first two passes, so a pass
costs the same whether the one before left 2,598 violations or 300. Passes 2 and later only
reroute round the violations. Routing ends as soon as a pass leaves none, so the route can only
get much cheaper if the first pass is clean.

Attempts
--------

Attempt 1 (run1, on 5dc2f68 with the bench handing ORFS the cores it finds): CORE_UTILIZATION 30
instead of 45, PLACE_DENSITY 0.40 instead of 0.60 and one free site beside every cell in
detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT 1). The same flow with the hold margin at
-15 ps (a first try at the layout fault) got through
its first routing pass. That pass still left 2,485 violations against 2,598, in 12.1
CPU-minutes. Its mix hardly moved: 566 metal spacing and 175 shorts on M1
(565 and 171 before), 669 end-of-line keep-outs and 421 rechecks on M2. Counts that do not move
with the density point at the pin shapes of some cells rather than at congestion. Both runs were
stopped by the 40-minute time-out of ``signoff sim``, run1 in the first routing pass and the other
in the second, since the machine's core 6 was taken by other runs. Pin access, which runs once in
global routing and again before detailed routing, took 27 and 28 CPU-seconds with the free
sites, against 294 in the run before, for about the same number of unique instances (229
against 224).

Attempt 2 (the flow bench of 9a8952c): the stock geometry, with the
bench handing ORFS two threads, or fewer where it finds fewer cores. The route took four passes
(2,598, 354, 202 and 0 violations).

Attempt 3 (9a8952c with the free site of attempt 1 alone, as in
``flow/config.mk`` since): the stock utilisation and density, and one free site beside every
cell in detailed placement. Pin access in global routing fell from 330 to 104 CPU-seconds. The
route took five passes (2,575, 202, 166, 1 and 0 violations) for 1,762 CPU-seconds against
2,049, because the repair passes had fewer violations to work round. Setup slack fell by
18 ps, since the free sites spread the cells.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Before (8c6915f)
     - Attempt 2
     - Attempt 3, kept
   * - accounting, CPU-minutes
     - 48.5
     - 47.0
     - 38.6
   * - accounting, wall minutes
     - 
     - 26.3
     - 22.3
   * - flow.route_violations
     - 0
     - 0
     - 0
   * - flow.setup_slack_ns (slow)
     - 0.0783
     - 0.0783
     - 0.0599
   * - flow.hold_slack_ns (fast)
     - 0.0162
     - 0.0162
     - 0.0163

The CPU-minutes are the bench's own accounting line (user and system time of the bench and
every child). The flow has no time step, so no convergence run applies. Every check stays: zero
route violations with the antenna check, setup and hold slack at both corners with the 5%
derate, and the unlisted-crossing check.

What is left
------------

The bench stays above its share of 8 CPU-minutes after three attempts. Its floor is detailed
routing, about 29 CPU-minutes for 14,078 cells with its two full passes of 10 to 12
CPU-minutes each, and about 9 CPU-minutes for the other stages, so 38.6 CPU-minutes in all.

The next step is to find which cells the first pass's M1 and M2 violations sit on, with
``detailed_route -droute_end_iter 1`` on the global route and its DRC report. If they are the
FAx1 and HAxp5 adders, mapping the adders to plain gates (ADDER_MAP_FILE empty, or a project map)
may leave the first pass clean and save the repair passes, at the cost of about 3,000 more
cells. It changes the netlist and its timing, so it needs a full flow run.

The logic itself can shrink. The DTC code takes two multipliers in ``rtl/dtc_lms.sv``: K/N,
20 by 18 bits, registered every div cycle, and the code, 24 by 21 bits. One multiplier shared
over two div cycles would drop about a third of the adders and some 1,500 cells, which cuts every
routing pass by roughly a tenth. It moves K/N a cycle later, so the code differs from today's in
the cycle after K changes. That changes what the loop, lms, model and logic benches simulate, so
it was not made here.
