Design review
=============

The plan was reviewed before design work by readers who had no part in it and who got only the
requirements and the plan. They worked concrete cases through it by hand and reported each fault
with its failing case. A second reading of the plan and the specification added cases C1 to C5.
The table keeps each fault, its severity, the fix and the run or test that covers it. "Pending"
names the part that will bring the test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At div edge n the code for reference edge n+1 is loaded from φ[n+1], but the sense bit for
       that edge is captured after edge n+1, when the φ register already holds φ[n+2]. For a
       MASH 1-1, E[φ[n+1]·sign(φ[n])] = -1/6 against +1/3, so K runs the wrong way and clips.
     - high
     - LMS takes φ from a register one cycle behind, the residue that set the judged edge's code.
     - ``tests/test_rtl.py``: dtc_lms driven with a DTC gain +30% and -30% off, K must move toward
       the true gain in both. The logic bench around the model is pending.
   * - R2
     - With ±12% pump trim, a 1σ pump seed leaves about 10 ps of static offset, and sign-LMS stalls
       at 3.5 to 5% gain error against the 2% row.
     - high
     - trim[4:0] covers about ±40% in steps of 3% or less and settles before LMS starts.
     - cp bench prints the trim range and step. The model's gain-error run with the worst pump
       seed is pending (model).
   * - R3
     - 1,024 slip-free cycles bound the frequency error to 977 ppm, not 100, so lock could be
       asserted with vctrl pinned and the ring 500 ppm off.
     - high
     - The PFD gives a window output (wide, about 150 ps) and lock needs 768 cycles inside it.
     - pfd bench prints the wide threshold. The logic bench case with a 500 ppm offset is pending
       (lock_detect is not built).
   * - R4
     - A 128-cycle Kvco count is too coarse, so at ff with passives -20% the loop reaches
       2.50 MHz and 49.4°, and 5.87 MHz at ss.
     - high
     - 256-cycle counts at 0.3 and 0.65 vdd, 4-bit icp in steps of 12% or less, Icp·R within
       ±15% over the corners.
     - cp bench prints the icp step. The model's bandwidth and margin rows are pending (model).
   * - R5
     - A span of exactly 650 ps at ff makes a +30% LMS start ask for code 1,280, which clips.
     - high
     - The DTC spans at least 820 ps at ff, and cal_fail is raised only if clipping persists
       after μ steps down.
     - dtc bench range_ps at every corner. The gain-error rows from ±30% are pending (model).
   * - R6
     - A fastest band that just meets 4.8 GHz at 0.50 V runs at about 4.42 GHz at vdd/2 at ss, so
       band search at N = 19.2 finds no band.
     - high
     - VCO targets are set at vdd/2: fastest band at ss above 4.88 GHz, slowest at ff below
       3.15 GHz, each band tuning one step plus 1.6% either side inside the window.
     - vco bench (fmin_ghz, fmax_ghz, overlap_min_pct at every corner). Lock rows at both ends of
       N are pending (model).
   * - R7
     - At N = 16.3 modulus 15 bypasses the fourth 2/3 cell, which runs free and re-enters in an
       arbitrary phase, so a cycle can be up to 8 VCO periods wrong.
     - high
     - A bypassed cell is held in its start state and released on the div edge that begins its
       first cycle.
     - div bench: steps 15 to 16 and 16 to 15 on consecutive cycles, counted in moduli_failed.
   * - R8
     - With a fixed ring current from the constant-gm bias, the ring drifts 0.14 to 0.20%/K at
       fixed vctrl and runs out of the window after 22 to 31 K of warming.
     - high
     - The ring's fixed path is made flat enough in temperature that drift stays under 0.05%/K.
     - vco bench prints drift_pct_per_k at its corner. The model's temperature ramp is pending.
   * - R9
     - A 15-minute transistor loop plus a full DTC sweep over three seeds takes the loop bench past
       40 minutes a corner.
     - medium
     - The route is chosen from the measured time of the whole loop bench, and the DTC is
       measured by bit weights and major transitions.
     - loop bench prints its CPU and wall time and the route it took (``route``,
       ``full_transistor_estimate_min``); the datasheet records them. At tt the bench takes
       23 to 25 minutes, at the edge of the 25-minute budget, and a transistor settling run
       would take about 38.
   * - C1
     - At ss, 0.665 V, the loop can start with ref and div almost a cycle apart. The pump then
       holds UP, the ring overshoots past the divider's top frequency, div looks slow and the
       loop latches up with vctrl near vdd.
     - high
     - The divider must divide correctly at the fastest band with vctrl at vdd, at every corner.
     - div bench: the ring itself, band 0 with vctrl at vdd, clocks the chain (clock_ghz 7.9 at
       tt, 6.0 at ss, 10.6 at ff) and moduli_failed must be 0.
   * - C2
     - 0.05%/K over 165 K is 8.25% of frequency, about half of the window's 17.5% of tuning, so a
       band locked at one temperature extreme can run out of range at the other.
     - high
     - Every band must tune one band step, 1.6% and the whole temperature drift inside the
       window, which asks for about 0.02%/K.
     - vco bench prints the drift: 0.073%/K at tt and 0.093%/K at ss, so the case still holds
       and is on the pending list (locked_band_temperature).
   * - C3
     - At ff with K 30% off, pulses reach about 115 ps while the gate-delay wide threshold
       shrinks to about 105 ps, so wide keeps firing. If the sequencer waits for lock before it
       starts trim and LMS, neither lock nor calibration ever happens.
     - high
     - Trim and LMS start a fixed time after the loop closes, whatever locked says.
     - Pending (sequencer and lock_detect are not built): start-up with K 30% off at the fast
       corner's wide threshold.
   * - C4
     - A wide pulse that ends before the next reference edge samples it is missed, so lock can be
       declared with the ring 500 ppm off.
     - high
     - Hold wide in the PFD until the reference domain has sampled it, with a defined clear, and
       make the model drive the same waveform.
     - Pending (lock_detect is not built; wide is still a pulse).
   * - C5
     - In a constant-gm bias I·R goes with absolute temperature, so Icp·R is about 34% high at
       125 °C and 22% low at -40 °C against the ±15% budget.
     - high
     - A Vgs/R branch is summed with the PTAT current in the bias cell so that I·R is nearly
       flat over temperature; the pump and the ring's fixed path mirror it.
     - vco bench prints bias_ir_m40 and bias_ir_125: I·R stays within 2% of its 25 °C value at
       every corner. The model's bandwidth rows at every corner are pending.
