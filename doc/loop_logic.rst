Loop logic
==========

The loop logic runs on the divider output (div). Every rising div edge loads a modulus from the
MASH and the residue φ at the end of the divider cycle that modulus sets. The divider takes a new
p one cycle after it is written, so the DTC code follows φ through one more register and comes
out for the reference edge that meets that cycle's end. The sense flip-flop at the
PFD changes on the reference edge, close to the rising div edge, so we sample it on the falling
edge of div. Sign-LMS and the pump trim read it half a cycle later.

The RTL is in ``rtl/`` (``mash11``, ``dtc_lms``, ``pump_trim`` and the top ``loop_logic``).
``make rtl`` lints it with Verilator (``-Wall``, nothing waived) and synthesises it with Yosys,
failing on any latch.

Ports of loop_logic
-------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Meaning
   * - div
     - in
     - divider output, the clock of every register
   * - rst_n
     - in
     - asynchronous reset, active low
   * - sense
     - in
     - 1 when div rose before refd (refd late), sampled on the falling edge of div
   * - mash_en, trim_en, lms_en
     - in
     - MASH running, pump trim running, LMS allowed (it also waits for trim_settled when
       trim_en is set)
   * - nint[4:0], frac[19:0]
     - in
     - N = nint + frac/2^20, nint from 12 to 19
   * - recip_n[17:0]
     - in
     - round(2^21/N)
   * - k_init[29:0]
     - in
     - K preset, Q14.16 in DTC steps per reference period, loaded while LMS is off
   * - trim_init[4:0]
     - in
     - trim preset, loaded while trim_en is low
   * - mu_fast[3:0], mu_slow[3:0]
     - in
     - μ = 4·2^-mu in steps of K per unit of φ, mu_slow after MU_CYCLES (2,000) cycles
   * - p[4:0]
     - out
     - nint + y, from 11 to 21, for the divider cycle that begins at the next div edge
   * - code[9:0]
     - out
     - round(K·(φ+1)/N) clipped to 1,023, for the next reference edge
   * - trim[4:0]
     - out
     - pump trim, 16 at mid-code, a higher code must give more DN current
   * - k[29:0]
     - out
     - K for readback
   * - trim_settled, cal_fail
     - out
     - trim has reversed three times (or hit a rail three times), and the code clipped after μ
       stepped down

The parameters K_RESET and TRIM_RESET set the reset values of K and trim. A testbench that starts
in lock sets them to its presets so that code and trim are right from the first reference edge.

Pipeline and signs
------------------

Div edge n is late by φ[n]·Tvco against an ideal grid of N·Tvco, and the DTC delays reference
edge n by (φ[n]+1)·Tvco, which puts refd on the same grid. The p that sets the cycle ending at
edge n is written at edge n-2, since the divider chain samples p near the end of the cycle before
the one it sets (see ``spice/divider.sp``). φ[n] is registered with it and copied to ``phi_dtc``
at edge n-1, which is when the code for reference edge n appears. The sense bit for edge n is sampled at the falling edge after edge n, and the LMS
update at edge n+1 pairs it with φ[n] from the register ``phi_judged``. The residue register
holds φ[n+1] by then, and pairing with it drives K the wrong way (R1 in the design review). The
diagram is in the header of ``rtl/dtc_lms.sv``.

The LMS step is K += μ·s·φ with s = +1 when refd led (sense = 0). A DTC that is too short leaves
refd early whenever φ > 0, so K rises.

Residue format
--------------

φ is a signed 21-bit number with 20 fraction bits, so -1 < φ < 1. It is computed as
(acc2[n-1] - acc2[n])/2^20 and equals the direct sum of y - frac/2^20 exactly from reset
(``tests/rtl/tb_mash11.sv`` checks 50,000 cycles at N = 12.8, 16.3 and 19.2).

Co-simulation in ngspice
------------------------

``strobe.cosim.build(folder, presets)`` writes a wrapper module with the presets tied off,
compiles it with Icarus into the folder and returns the path of the ``.vvp`` file and the SPICE
lines. The wrapper has scalar ports, inputs first, because d_cosim takes the top module's ports in
declaration order and maps a vector port MSB first. The lines contain an adc_bridge for div and
sense (threshold vdd/2, 1 ps), the d_cosim instance with 100 ps from a div edge to its outputs,
and a dac_bridge to p0..p4, code0..code9 and trim0..trim4 (0 to vdd, 20 ps edges). XSPICE
bridges and d_cosim default to 1 ns of delay, so each delay is set explicitly.

Results
-------

Run with ``pytest tests/test_rtl.py`` (Icarus, no corner). The testbench closes a first-order
loop around a behavioural divider and DTC at N = 16.3 with 0.2 ps of reference jitter.

.. list-table::
   :header-rows: 1

   * - Case
     - Gain error after 2,000 cycles
     - Gain error after 20,000 cycles
   * - K starts 30% high
     - +3.4%
     - +0.02%
   * - K starts 30% low
     - -3.4%
     - +0.03%
   * - K starts 30% high, φ of the next cycle
     - +40%
     - +51%

Control logic still to come
---------------------------

Band search, lock detection, the sequencer and the register block are not built yet, so the
benches preset band, icp, trim, K and vctrl. Two rules bind them when they are.

The sequencer starts the pump trim and then LMS a fixed time after it closes the loop, whatever
lock detection says. At the fast corner with K 30% off, the uncancelled error (about 94 ps) plus
the reset overlap can outlast the wide threshold on every cycle. Lock would then wait for LMS and
LMS for lock. The start-up test with K 30% off at the fast corner's wide threshold is on the
pending list.

Lock detection samples a wide that the PFD holds until the reference domain has read it (see
``doc/pfd.rst``). A wide pulse that ends before the next reference edge would be missed, and lock
could be declared with the ring 500 ppm off.
