Logic bench budget
==================

The logic bench (``python3 -m benches.logic``, rows logic_bench and logic_reset) closes
vista_logic in Icarus around the sampled plant. It runs 23 cases and a sweep of 246 rate writes,
one a cycle through the first band-search window (91 writes) and the first Kvco window (155
writes) of start-up, each run for 3,000 cycles past its write. Its share of the CI budget is
4 CPU-minutes. The lock-window fault reruns the same bench on the patched logic.

Where the time goes
-------------------

One run of one die was timed on core 7 at commit 5dc2f68. It costs about
0.86 CPU-seconds to start (Python, cocotb and the Icarus image) and 0.29 CPU-milliseconds a
reference cycle, spent mostly in the plant and in replaying its events into the simulator.
The sweep's 246 runs of 3,130 to 4,030 cycles therefore took about 7.6 of the bench's 9.3
CPU-minutes, and close to half of that was start-up. A cocotb profile of one 3,200-cycle run
puts about a quarter of the Python time in reading and driving the ports and a third in the
plant.

Eight dies side by side in ``vista_dies`` cost 0.84 CPU-seconds a die for the same writes and
thirty-two dies 0.86, so the cost a die does not grow with the group.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 10 50 14 14 12

   * - Step
     - Change
     - CPU-minutes
     - Wall minutes
     - Run
   * - before
     - every write a run of its own, eight workers whatever the cores
     - 11.3
     - 13.2
     - logic0, 5dc2f68
   * - 1
     - the writes run as dies side by side, one group a worker, each die stopping at its own
       cycle count; workers from the cores the bench finds
     - 5.5
     - 18.7
     - logic1

Both runs are ``taskset -c 7 signoff sim signoff/vista_strobe.toml logic --corner tt`` on one
core that the flow run shared. That sharing put the run before at 11.3 CPU-minutes, against 9.3
in the clean-clone run of 8c6915f. With one core the bench makes one group of 246 dies, so its
wall time is its CPU time stretched by the sharing. On eight cores the groups hold 31 dies.

A die's own cycle count is the ``cycles`` key of a die in the harness script (``model/harness.py``).
The die stops where its run alone would end: no more events, rows or register traffic, while
its copy of the logic stays in the simulator with nothing driving it. ``tests/test_dies.py``
checks that two such dies log, field for field, what they log alone.

The bench has no time step, so no convergence run applies. No case, cycle count or check
changed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - Before
     - After
   * - logic.failures
     - 0
     - 0
   * - logic.unknown_outputs
     - 0
     - 0

Every pass and fail line the bench prints, with its detail, is the same in both runs. Only the
case times differ.

What is left
------------

The bench stays above its share. What remains is about 246 × 3,500 die-cycles of the sweep and
120,000 cycles of the other cases at 0.27 CPU-milliseconds a die-cycle, about 4.5 CPU-minutes
with the builds and the reset test. That cost sits in the plant and in the port traffic of
``model/harness.py``, which the loop, lms and model benches share. Running the other 23 cases
as dies too would save their start-up, about 0.3 CPU-minutes.
