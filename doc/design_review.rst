Design review
=============

The plan was reviewed before design work by readers who had no part in it and who got only the
requirements and the plan. They worked concrete cases through it by hand and reported each fault
with its failing case. A second reading of the plan and the specification added cases C1 to C5, and a review of the
first whole loop, from the figures of its sign-off run, added L1 to L5. A review of the logic, the
model and the corners (at 9c48f16) added V1 to V21; the rows below carry those of the logic (V1,
V2, V3, V5 for the detector, V13, V14 and V17 to V21) and of the model (V4, V5 for the model, V7,
V8 and V10), and the benches' V rows are still to come. The table keeps each fault, its
severity, the fix and the run or test that covers it. For the logic's V rows, "before" is the
logic bench's new case run on the RTL of ffe20aa (the logic as reviewed, with the code
registered for timing) and "after" the same case on this RTL, both ``python3 -m benches.logic``.
For the model's, "before" is the plant or protocol of 444fe8c and "after" this one. A review
of the logic and model repairs (at d239c02) added W1 to W7, and a review of the plan for the CI
budget and the LMS added X1 to X5; W1, W2, W7, X2 and X3, which the lms bench answers, W3 to W6, X4
and X5, which the logic answers, and V6, V12, V16 and X1 are below. For the
logic's W and X rows, "before" is the logic bench's new case run alone on the RTL of e8d3216 and
"after" the same case in the whole bench on this RTL (``doc/logic_bench.rst`` names the run). The model
runs named there are ``python3 -m benches.model --blocks`` on block records that
``strobe/blocks.py`` measure() wrote at tt, ss and ff from this tree (the sign-off run's own
figures are in the datasheet).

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
       the true gain in both. The model bench's gain_err_pct runs the RTL from +30% and -30%
       under cocotb with the worst pump seed and meets the 2% row at every corner (see L3).
   * - R2
     - With ±12% pump trim, a 1σ pump seed leaves about 10 ps of static offset, and sign-LMS stalls
       at 3.5 to 5% gain error against the 2% row.
     - high
     - trim[4:0] covers about ±40% in steps of 3% or less and settles before LMS starts.
     - cp bench prints the trim range and step and the UP-to-DN spread over 20 seeds. The model's
       gain_err_pct uses the worst of 20 pump seeds, all inside the trim since L3.
   * - R3
     - 1,024 slip-free cycles bound the frequency error to 977 ppm, not 100, so lock could be
       asserted with vctrl pinned and the ring 500 ppm off.
     - high
     - The PFD gives a window output (wide, about 150 ps) and lock needs 768 cycles inside it.
     - pfd bench prints the wide threshold. Logic bench case ``offset_never_locked`` (ring held
       500 ppm off, locked never rises) and ``tests/test_control_logic.py`` (110 ppm never locks,
       90 ppm locks).
   * - R4
     - A 128-cycle Kvco count is too coarse, so at ff with passives -20% the loop reaches
       2.50 MHz and 49.4°, and 5.87 MHz at ss.
     - high
     - 256-cycle counts at 0.3 and 0.65 vdd, 4-bit icp in steps of 12% or less, Icp·R within
       ±15% over the corners.
     - cp bench prints the icp step. Model bench at tt, ss and ff with icp from the RTL's count
       law and integer counts: bandwidth 3.88, 4.05 and 4.02 MHz and phase margin 59.9, 57.9 and
       57.2° (worst of N = 12.8 and 19.2).
   * - R5
     - A span of exactly 650 ps at ff makes a +30% LMS start ask for code 1,280, which clips.
     - high
     - The DTC spans at least 820 ps at ff, and cal_fail is raised only if clipping persists
       after μ steps down.
     - dtc bench range_ps at every corner, and the model's gain_err_pct from +30% and -30% at
       every corner. Logic bench case
       ``cal_fail_small_kvco`` keeps a calibration that cannot succeed.
   * - R6
     - A fastest band that just meets 4.8 GHz at 0.50 V runs at about 4.42 GHz at vdd/2 at ss, so
       band search at N = 19.2 finds no band.
     - high
     - VCO targets are set at vdd/2: fastest band at ss above 4.88 GHz, slowest at ff below
       3.15 GHz, each band tuning one step plus 1.6% either side inside the window.
     - vco bench (fmin_ghz, fmax_ghz, overlap_min_pct at every corner), and the model's band
       search and lock_us at N = 12.8 and 19.2 at every corner.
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
     - vco bench prints the drift at its corner (0.018, 0.016, 0.006 %/K after L1). The model's
       temperature ramp is not run yet (locked_band_temperature on the pending list).
   * - R9
     - A 15-minute transistor loop plus a full DTC sweep over three seeds takes the loop bench past
       40 minutes a corner.
     - medium
     - The route is chosen from the measured time of the whole loop bench, and the DTC is
       measured by bit weights and major transitions.
     - loop bench prints its CPU and wall time and the route it took (``route``,
       ``full_transistor_estimate_min``); the datasheet records them. At tt the bench takes
       17 minutes of wall time in CI, and a transistor settling run would take about 46.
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
     - vco bench prints the drift at the lock band: 0.018, 0.016 and 0.006 %/K at tt, ss and ff
       after the ring was rescaled (L1), and lock_margin_pct, the room a locked band keeps after
       one band step, 1.6% and the drift over -40 to 125 °C: -1.5, -7.1 and +2.8%. The case
       still holds at tt and ss and stays on the pending list (locked_band_temperature).
   * - C3
     - At ff with K 30% off, pulses reach about 115 ps while the gate-delay wide threshold
       shrinks to about 105 ps, so wide keeps firing. If the sequencer waits for lock before it
       starts trim and LMS, neither lock nor calibration ever happens.
     - high
     - Trim and LMS start a fixed time after the loop closes, whatever locked says.
     - ``tests/test_control_logic.py``: with wide on every cycle, trim and LMS still start 500
       reference cycles after the loop closes. Logic bench cases ``fast_wide_k_high`` and
       ``fast_wide_k_low``: K 30% high and 30% low with a 96 ps wide threshold, trim and LMS
       start before lock and the loop locks (logic.failures = 0).
   * - C4
     - A wide pulse that ends before the next reference edge samples it is missed, so lock can be
       declared with the ring 500 ppm off.
     - high
     - Hold wide in the PFD until the reference domain has sampled it, with a defined clear, and
       make the model drive the same waveform.
     - pfd bench: wide sets for pulses over the threshold, stays held after the pulse ends and
       is cleared by wide_clear (wide_held = 1, wide_cleared = 1 at tt). lock_detect samples
       it on the falling reference edge and drives wide_clear; the model's plant holds wide
       the same way. Logic bench case ``offset_never_locked``: with the ring held 500 ppm off,
       locked never rises.
   * - C5
     - In a constant-gm bias I·R goes with absolute temperature, so Icp·R is about 34% high at
       125 °C and 22% low at -40 °C against the ±15% budget.
     - high
     - A Vgs/R branch is summed with the PTAT current in the bias cell so that I·R is nearly
       flat over temperature; the pump and the ring's fixed path mirror it.
     - vco bench prints bias_ir_m40 and bias_ir_125: I·R stays within 2% of its 25 °C value at
       every corner. The model's bandwidth rows are met at every corner (see R4).
   * - L1
     - Kvco of 0.93·f/V puts the crossover at 6.9 MHz with icp = 8, so the 4 MHz design needs
       icp = 0. The tuning margin after one band step and 1.6% is 0.62% at ss and the drift of
       0.073 to 0.093 %/K is not covered.
     - high
     - The ring was rescaled: slvt inverters at a current density near their zero-temperature
       point, a larger fixed share and a source-degenerated vctrl path. Kvco/f at the lock band
       is 0.58, 0.42 and 0.66 /V and the drift 0.018, 0.016 and 0.006 %/K at tt, ss and ff.
       A locked band still lacks room at tt and ss, because the 5-bit binary bank steps by 7 to
       9% at the fast end (``doc/failures/vco-band-step.rst``).
     - vco bench (kvco_ghz_per_v, drift, lock_margin_pct -1.5, -7.1 and +2.8%). Model bench:
       icp from the count calibration is 6 and 7 at tt, 12 and 15 at ss, 4 and 5 at ff (N = 12.8
       and 19.2), bandwidth 3.88, 4.05 and 4.02 MHz. At ss the code reaches the top of its range
       at N = 19.2. The locked band from -40 to 125 °C stays open.
   * - L2
     - A 0.09 mW ring cannot meet 5 ps of random jitter.
     - high
     - The ring's devices and capacitors were scaled 16 times (1.1 mW at tt). The device-noise
       estimate then showed the ring's supply node, fed by the mirrored bias current, 20 dB
       above the three stages. An RC filter on the mirror's gate cut the jitter to about 4.5 ps
       but took 1.1 to 1.7 µs to settle against the 0.5 µs bias wait, so it was not kept
       (``doc/failures/vco-bias-filter.rst``). The filter is now 50 kΩ and 13 pF with two
       switches across the resistor that are closed while the filter precharge is set, and the
       bias cell's output branch is eight times wider, so N1 settles within 1% in 236 ns (tt)
       and 394 ns (ss). What is left comes from the mirror and the switching stage
       (``doc/failures/vco-supply-noise-floor.rst``).
     - Device-noise estimate (``strobe/noise.py``) through the model: rj_ps 17.5, 16.0 and
       16.3 ps at tt, ss and ff with the ring scaled, 6.9, 4.7 and 7.5 ps with the switched
       filter. Still missed at tt and ff (random_jitter).
   * - L3
     - A 47% (1σ) UP-to-DN spread outruns the ±40% trim, so sign-LMS stalls above 2%.
     - high
     - Every mirror that sets the ratio is drawn as units in parallel at the old cell's fins,
       current density and nodes, so its offsets average without the gate area that slowed two
       earlier cells (``doc/failures/cp-stacked-mirrors.rst``,
       ``doc/failures/cp-stacked-loop-response.rst``), with 16-fin steering switches for the
       window at ss and 1 pF on two mirror gates against the kick of a saved-state start
       (``doc/charge_pump.rst``). The trim tracks in eighths of a code once settled, so its
       limit cycle no longer sets the fractional spur (``doc/failures/cp-trim-limit-cycle.rst``).
     - cp bench: updn_spread_pct 10.6, 8.0 and 13.1% at tt, ss and ff, no seed outside the
       trim. Model bench with the worst of 20 seeds, gain_err_pct at every corner and the loop
       bench's sign and step rows at every corner: see the datasheet's Model and Closed loop
       tables (clean-clone sign-off run).
   * - L4
     - The loop bench takes 22 minutes at tt before the model bench and the corners are added, so
       CI is at its 30 minutes.
     - medium
     - The model bench and the loop bench share one set of block runs (``strobe/blocks.py``,
       about 5 minutes of one thread a corner), the DTC is measured at 16 codes, and the loop
       bench runs the model's phase step rather than the whole model.
     - ``.ci/run`` on a clean clone: 44.6 minutes (2,674 s) of wall time on 8 cores before,
       33.1 minutes (1,988 s) once the loop bench measured only the block runs it reads and ran
       its transistor cycles beside the settling run (loop bench 17.2, 16.8 and 15.6 minutes at
       tt, ss and ff), recorded in the datasheet. With the pump's units in parallel and the four
       faults the same run took 71.1 minutes (4,264 s; loop bench 28 to 31 minutes a corner,
       faults 1,126 s), so L4 is open again.
   * - L5
     - Sixty reference cycles end the settling run before a 4 MHz loop has settled, and lock_ppm
       is taken while the error still moves.
     - medium
     - The settling run goes on in pieces of four cycles until the last 24 errors lie within
       2 ps rms of their line, drift under 3 ps, and agree with the window before within 3 ps,
       with a cap of 100 cycles; the bench prints the cycles run and the criterion's figures.
     - Loop bench at every corner (settle_cycles, settled, settle_spread_ps, settle_drift_ps):
       93 cycles, settled, 1.43 ps rms and 1.46 ps drift at tt; 89 cycles, settled, 0.79 and 0.61 ps at ff; at ss the run reached its 100-cycle cap with 1.14 ps rms and 2.13 ps drift but means 3 ps or more apart, so it is printed as not settled (settled = 0) and lock_ppm (23.2) is taken over its last window.
   * - V1
     - Loss of lock gets no response: with the ring stepped 25% slow in TRACK, locked falls, the
       sequencer stays in TRACK, and trim and LMS adapt on a loop that has let go.
     - high
     - ``lock_monitor``: a sticky lock_lost status bit, trim and LMS held after a held lock is
       lost, and a rerun from the stored band when the loss persists, under ctrl.relock_off.
     - Logic bench ``loss_in_track``. Before: no rerun, the loop never relocks, lock_lost does not
       exist. After: one rerun, relocked in band 8 (the slowed ring's), flag 9.77 µs after the
       step, K +0.04% from its value before, lock_lost set.
   * - V2
     - A write to the active rate profile changes N live with no band search.
     - high
     - An accepted write to the active profile starts the rate-change sequence
       (doc/loop_logic.rst says why it is not refused).
     - Logic bench ``active_write`` (19.2 into rate_a while it runs at 12.8). Before: band 14
       kept, never locked. After: band 6, flag 8.96 µs after the write, 5.14 µs to 100 ppm.
   * - V3
     - Band search can take a count left over from the window before a rate change.
     - high
     - band_search and kvco_cal raise the count window's start in the cycle in which they begin
       to wait, and a start aborts the window in flight and clears done.
     - Logic bench ``rate_write_band_window`` and ``rate_write_kvco_window``, a rate write at
       every cycle of each window. Before: 90 of 91 in the band window (the write at cycle 221
       ended in the wrong band), 155 of 155 in the Kvco window. After: 91 of 91 and 155 of 155.
   * - V4
     - The model's vctrl has no rail, so a wrong band still locks in the model, at 1.32 V on a
       0.7 V supply.
     - high
     - The ring's curve is held at its measured ends, and vctrl and C1 are held inside the pump's
       compliance, which the block runs measure (UP or DN at half its current at the window's
       centre: 0.034 to 0.658 V at tt, 0.042 to 0.610 V at ss, 0.030 to 0.700 V at ff). Every
       model run and every logic bench case that locks checks vctrl inside 0.15 to 0.50 V.
     - ``tests/test_model_plant.py``: band 31 driven at 16·fref. Before: vctrl ran to 21.9 V in
       3,000 cycles (band 0 to -6.3 V). After: held at the compliance, or at the supply where
       the record has none. Model at tt: vctrl 0.332 and 0.398 V at lock, 0.331 to 0.398 V over
       every spur record. Logic bench: 0.258 to 0.398 V in every case that locks.
   * - V5 (detector)
     - The lock bound follows the wide threshold: with ss's 210 ps, 768 cycles bound the error
       only to 137 ppm.
     - high
     - LOCK_CYCLES = 1,100, sized for a crossing of ±220 ps (ss's 210 ps and its 10 ps of
       resolution). The model's own use of each corner's PFD timing stays with the model's V5.
     - Logic bench ``lock_bound`` at ss's threshold and overlap, div set at the side of the
       window from which the drift crosses all of it. Before: 110 ppm locked for 212 cycles.
       After: 110 ppm never locks, 90 ppm locks. ``tests/test_control_logic.py`` does the same
       on lock_detect alone with a tri-state PFD model.
   * - V5 (model)
     - The model holds tt's reset overlap (86 ps) and wide threshold (150 ps) at every corner.
     - high
     - The block record carries the corner's PFD timing, measured on the pfd cell by
       ``strobe/pfd.py`` timing(), and the plant takes it from there; a record without it needs
       both figures given, or the first PFD edge fails.
     - Block runs: overlap and wide threshold 86.4 and 144.7 ps at tt, 122.1 and 214.6 ps at ss,
       62.9 and 94.7 ps at ff (pfd bench: 86, 122 and 63 ps; 150, 210 and 90 ps on its 20 ps
       grid). ``tests/test_model_plant.py``: the static offset follows the record's overlap, and
       a record without timing fails.
   * - V7
     - The fractional-spur runs start LMS at the fitted true gain, so the row never shows LMS
       reaching it.
     - high
     - Every word starts from the logic's own K preset (nothing written to k_init), and the worst
       die also from 30% high and 30% low. Each run records only after the 20,000-cycle budget,
       and the bench prints K's error there at each word (``k_err_pct_<N>``).
     - Model at tt (ten dies, CI run of d2af7d1): K within 0.46% of each die's gain at the end of the budget at
       every word and start, frac_spur_dbc -40.3 dBc (die 102, N = 18 + 2^-6). At ss (nominal
       cells) LMS settles K 0.53% above the DTC's line at N = 16.3 from every start, and the
       spur there is -36.3 dBc, where the same word from the fitted gain gave -45.3 dBc in the
       sign-off run of ce592dc: sign-LMS holds the gain that zeroes its own correlation, which
       on a bowed DTC is not the line's. The row is met with 4.3 dB to spare. Before, every word
       started at the fitted gain and recorded after 8,000 cycles.
   * - V8
     - The sense flip-flop carries no mismatch, and the DTC has three seeds, ranked by a bow
       outside the used span.
     - high
     - Ten dies, each the i-th of ten DTC seeds (101 to 110) and the i-th pump seed, whose cells
       give the sense offset. Every die runs through the spur (every word) and the gain (both
       ends, ±30%) figures, and the worst result of each row is kept; the worst spur die then
       runs every word from ±30%. A run that takes trim to an end of its range prints no
       figure. ``make mismatch`` runs the dies at tt, ss and ff. CI runs the nominal cells: with
       the dies at tt the spec check took 78 minutes and the loop bench 56 of its 60 (CI run of
       90aca82), and the whole run 100.6 minutes, close to the two hours in which a run must
       land (signoff/pending, model_mismatch).
     - Block runs at tt: sense offsets -6.0 to -8.0 ps over the ten seeds (nominal -7.0 ps).
       Model at tt (also in the clean-clone CI run of d2af7d1): spur per die -47.4 to -40.3 dBc (worst die 102; the bow over all codes, the
       proxy of 444fe8c, ranks seed 105 first of the ten, whose die gives -42.6 dBc), gain error
       per die 0.03 to 0.46% (worst die 110), trim 7 to 25 over every record. Ten dies at ss
       and ff, outside CI: worst spur -37.0 and -42.2 dBc, worst gain error 0.65 and 0.35%,
       trim 8 to 22 and 7 to 27. Nominal cells at ss: -36.3 dBc.
   * - V10
     - Reference jitter is clamped at the undelayed reference edge in the model.
     - medium
     - Reference jitter moves the reference edge itself, ahead of the DTC, with no bound; the
       DTC's and the PFD's jitter go on refd.
     - ``tests/test_model_linear.py`` and ``tests/test_model_plant.py``: white reference jitter
       at four times the DTC's code-0 delay. Output variance per unit input against that at
       1 ps: before -57%, after -0.09%.
   * - V13
     - locked is claimed while the DTC code clips.
     - medium
     - A clipped code, stretched over four div edges and synchronised, resets the lock count
       and drops locked; cal_fail keeps its persistence rule.
     - Logic bench ``clip_path`` (DTC range cut to 434 ps, N = 16.3). Before: locked high six
       cycles after 84 clipped codes. After: never, and cal_fail raised.
       ``tests/test_control_logic.py``: one clipped cycle drops lock and restarts the count.
   * - V14
     - Cases that a user would expect are missing from the logic bench, and the lock flag's own
       time is never held to 10 µs.
     - medium
     - The cases of V1 to V21 below and in doc/logic_bench.rst, each self-checking, with the flag
       held to 10 µs in every start-up and rate-change case.
     - Logic bench: 19 cases and 246 sweep runs; 15 failed checks before, 0 after.
   * - V17
     - A LOCK_CYCLES sized for the widest threshold puts the lock flag past 10 µs.
     - high
     - The Kvco counts are 128 cycles instead of 256 (258 cycles saved) and K is preset from the
       band, so acquisition is tens of cycles; the Start-up budget in doc/loop_logic.rst.
     - Logic bench ``corner_startup`` with each corner's record and PFD: flag at 9.31 and
       9.51 µs (tt), 9.31 and 8.56 µs (ss), 9.49 and 9.46 µs (ff) at N = 12.8 and 19.2.
   * - V18
     - At ff, start-up from K_RESET leaves a residual at the wide threshold, so the flag waits
       for LMS and misses 10 µs.
     - high
     - ``k_estimate``: K preset from the band that search found at N, fitted to the DTC's gain at
       tt, ss and ff within 3.3%; k_init, once written, replaces it.
     - Logic bench ``startup_ff_a``. Before: flag 12.52 µs, preset 36% low. After: 9.49 µs,
       preset +0.1%; every corner's preset within 2.3%. At the crossings the preset is worked
       from the crossing table only (about ±22% with the passives against the transistors), not
       run, and stays in the crossings row of signoff/pending.
   * - V19
     - A loss-of-lock rule armed before lock fires at every close, and one judged on locked
       reruns forever or turns a phase hit into a rerun.
     - high
     - Armed once locked has risen in the sequence, disarmed outside CLOSE and TRACK and while
       cal_fail or band_fail holds; a rerun only when wide or slips are still arriving 256 cycles
       into an episode that no 32 quiet cycles have ended.
     - Logic bench ``phase_hit`` (1 ns at cycle 5,000): no rerun, locked back after 4.58 µs.
       Every start-up case: one band search and lock_lost never set. ``cal_fail_small_kvco``: no
       rerun.
   * - V20
     - A profile written keeps its stale stored band, so its next search walks one band a count.
     - high
     - An accepted write to a profile drops its stored band.
     - Logic bench ``active_write`` (above) and ``inactive_write`` (rate_b rewritten to 16.3
       after B was searched, then selected): band 9, flag 7.89 µs. Before, the inactive case also
       passed (8.35 µs), since the walk there is three bands.
   * - V21
     - A sticky bit cleared by any write is lost to unrelated writes, and a relock enable that
       resets to 1 is cleared by today's CTRL words.
     - medium
     - lock_lost is cleared only by a write of 1 to its bit, and a set wins in the same cycle;
       relock sits under ctrl.relock_off, which resets to 0.
     - ``tests/test_control_logic.py`` (regs: mu and a write of 0 leave the bit set, 1 clears it,
       a loss in the cycle of the clear leaves it set, CTRL written as today leaves relock on).
       Logic bench ``loss_in_track``: CTRL written before the step, mu after the loss, the rerun
       happens and lock_lost reads 1.
   * - W3
     - ctrl.enable dropped during band search leaves the search running against the live N and
       storing the result under the profile it started for.
     - high
     - band_search takes the sequencer's BAND state as an enable and drops to IDLE, storing
       nothing, when it falls, as kvco_cal does.
     - ``tests/test_control_logic.py`` (a search for A left after 140 and 200 cycles with B's N
       live, then A searched in full). Logic bench ``disable_140`` and ``disable_200``: CTRL
       written with rate 1 and enable 0 at cycle 140 (200), enable back at 2,400, rate A at
       9,000. Before: A walked for 1,205 cycles from B's band, flag 10.64 µs (10.84 µs) after
       the switch back. After: A searched in full in 742 cycles, band 14, flag 8.99 µs (8.79 µs).
   * - W4, X4, X5
     - A code clip after lock but before μ steps down freezes trim and LMS for good, with no rerun
       and no cal_fail. A rerun after a long hold must not break relock off, and a design that
       reruns for ever must not pass.
     - medium
     - With relock on, a hold that has not ended in lock after LOCK_CYCLES + RECOVERY_CYCLES
       reruns the sequence. With relock off the hold lasts. A clip while K is frozen raises
       cal_fail, as one after μ has stepped down does.
     - ``tests/test_control_logic.py`` (a loss with no evidence reruns 1,356 to 1,362 cycles
       later, and never with relock off). Logic bench ``clip_freeze``, the short DTC at N = 16.3
       with K preset at 0.86 of its gain over 20,000 cycles. Before: lock at cycle 2,111, first
       clip at 3,213, no cal_fail in the record. After: cal_fail at 3,454, no rerun, locked low
       from then on. Logic bench ``relock_off_hold`` (W5 below) holds trim for its 6,000 cycles.
   * - W5
     - The logic bench's freeze check passes with hold tied to 0.
     - medium
     - The bench checks hold, and that K does not move and trim stays within one code, from the
       loss to the rerun, and a relock-off case holds the ring out of its band for 6,000 cycles.
     - ``make hold-check`` runs the bench on a copy with ``tests/cases/hold_tied_low.patch``,
       which ties hold to 0, and expects it to fail. It failed on 6 checks: loss_hold,
       loss_k_frozen, hit_hold, relock_off_hold, relock_off_k_frozen (K moved 45.5 steps) and
       relock_off_trim_frozen (trim 3 to 13).
   * - W6
     - A k_init write in TRACK is lost, since the running K is captured again in the next cycle.
     - low
     - The write stops that capture until LMS next stops, so the written K is the preset at the
       next close. ``doc/loop_logic.rst`` tables when a write takes effect in each state.
     - ``tests/test_control_logic.py`` (k_init written in TRACK, then a rate change closes on
       it). Logic bench ``k_write_track``: 1.06 times B's gain written in TRACK at A, then a
       switch to B. Before: K at B's close 2,342.63, the running K. After: the written 2,474.51.
   * - W1
     - At ss and N = 16.3 K crept 0.5% as the code histogram moved and then jumped in about 250
       cycles, a 2.1 ps step of the output phase; K moved 0.78 to 1.16% peak-to-peak over the
       record at 12.8, 16.3 and 19.2.
     - high
     - The cause is the code lattice under a noiseless sense bit, not the bow: a straight-line
       DTC still moves K 0.48%. While LMS runs the code is rounded at a PRBS point, so the mean
       update has one continuous zero, and μ gears down to mu_track (1/8,192), which holds K on
       the average of that zero (``doc/budget/lms.rst``, Fixed point). The ff tones of the DTC's
       carry steps remain (below).
     - ``tests/test_rtl.py`` (the dither's share, mean and spread, the gear's exponent at four
       cycles). lms bench on 756b957 with the CI records of 3810a57: k_pp_pct 0.015, 0.034 and
       0.0049% at tt, ss and ff; frac_spur_dbc -46.1 and -46.3 dBc at tt and ss, and -43.7 dBc
       at ff (die 6, N = 18.016), which misses -45 dBc.
   * - W2
     - The die that got the ±30% starts was picked by its spur from the preset, a figure set by
       whether a K jump falls in the record, so the ranking followed transients and not mismatch.
     - medium
     - No ranking: every die runs from the preset at every spur word and from 30% above and
       below its own gain at both rate words, and each row is the worst over all 120 runs.
     - ``tests/test_lms.py`` (every die, word and start is a run; the worst in both orders). lms
       bench in the clean-clone CI run of d7fbbd7: the worst spur came from a preset start at
       every corner (tt die 6 at N = 15.996, -39.7 dBc; ss die 2 at 16.3, -36.7 dBc; ff die 0 at
       15.996, -41.8 dBc) and the worst gain error from N = 19.2 (tt die 9 from -30%, 0.46%; ss
       die 8 from +30%, 0.64%; ff die 8 from +30%, 0.34%).
   * - W7
     - CI ran the model on the nominal cells, so the spur and gain rows carried neither the DTC's
       nor the sense flip-flop's mismatch; ten dies as ten runs cost about 46 CPU-minutes a corner.
     - high
     - The rows read the lms bench, which measures its blocks with the seeds (ten DTC seeds over
       the codes the dies reach, and the currents, sense offset and PFD overlap of ten pump seeds)
       and runs the ten dies side by side on ``model/dies.sv``, one simulator step for the next
       event of every die.
     - ``tests/test_dies.py``: three dies alone match the ten-die run cycle for cycle over 5,000
       cycles (K, trim, code, locked, div edges, phase error). lms bench in the clean-clone CI run
       of d7fbbd7: the dies' logic runs took 12.5, 13.5 and 12.5 CPU-minutes at tt, ss and ff for
       436,608 cycles of ten dies, about 1.7 ms a cycle beside the other benches (1.46 ms alone).
   * - X2
     - With the dies inside the model bench, the fault that moves the phase margin reruns them at
       three corners.
     - high
     - The spur and gain rows are the lms bench's, so the model bench runs the nominal cells only
       (lock and the rate switch) and the filter fault reruns that lean bench.
     - The filter fault's CPU in the CI time table of the datasheet.
   * - X3
     - A shared register bus writes one k_init to every die, so a 30% start is 30% off the
       nominal gain, not the die's own (at ff the seeds' gains run from 3,709.7 to 3,879.6).
     - medium
     - Each die has its own register port and writes 1.3 or 0.7 times its own gain, from its own
       DTC seed's curve.
     - ``tests/test_lms.py`` (each lane writes 1.3 or 0.7 times its die's own K, on a record whose
       dies differ by 9%). ``tests/test_dies.py`` runs ten dies with different writes.
   * - V6
     - At ss the settling run stopped at its cap of 100 cycles with settled = 0, yet printed
       lock_ppm (23.1) and step_err_pct (4.7) read off a window that still moved.
     - high
     - A run that ends unsettled prints no lock_ppm, sign_err or step_err_pct, so those rows
       fail, and the cap is 200 cycles, 3.9 times R·C1 at ss (207 ns).
     - ``tests/test_loop.py`` (a settled run gives 25 ppm for a drift of 0.1 ps a cycle, an
       unsettled one no lock figure). Loop bench in the clean-clone CI run of 8c6915f: settled = 1
       after 97, 105 and 89 cycles at tt, ss and ff, lock_ppm 18.4, 27.4 and 8.5 ppm.
   * - V12
     - div reached the PFD and the sense flip-flop straight from an XSPICE bridge with a 20 ps
       ramp and no source impedance.
     - medium
     - div_src, the phase-domain divider's comparator, reaches div through 200 Ω and a kit
       inverter pair, loaded by an inverter for the logic's clock input, as refd's path is. The
       comparator leads by the pair's delay, which the probe run measures.
     - ``tests/test_phase_ring.py``: the phase-domain ring and divider place div_src's edges
       within 0.004 ps of the old d_osc and counting divider over 24 cycles of changing moduli
       at two vctrl. Loop bench in the clean-clone CI run of 8c6915f: pair delay 10.6, 13.2 and
       8.6 ps at tt, ss and ff.
   * - X1, loop bench
     - The settling run held a 2 ps cap over every cycle, with a 4 GHz ring whose every edge
       was an event, and the bench's block runs measured far more than the loop reads: 51.0
       CPU-minutes at tt in the clean-clone run of aaffb2b.
     - high
     - Phase-domain ring and divider; the 2 ps step held only in windows around the reference's
       edges and, finer, around div's, by a truncation-error schedule (``strobe/phase_ring.py``);
       block runs of only the points the loop reads; power-ups that write only their ends.
     - Clean-clone CI runs of aaffb2b and 8c6915f: 51.0, 50.5 and 52.5 CPU-minutes at tt, ss and
       ff before, 41.3, 40.4 and 42.3 after (blocks 3.6 to 4.2, settling 17.7 to 20.9,
       transistor run 16.0 to 20.4). The aim of 10 is not met, and the transistor run is its
       floor (datasheet, CI time). Halving the 20 ps cap outside the windows moved lock_ppm and
       step_err_pct by under 0.5% at tt.
   * - V16
     - Clean-clone runs of ``.ci/run`` took 58 to 71 minutes against an aim of 30, and a run
       past 120 minutes does not land, while every seed added lengthens it.
     - high
     - Every bench prints its own CPU and wall minutes (user and system time of itself and
       every run it waited for) as it ends, and ``make budget`` tables them by bench, corner
       and fault from a run's folder (``tools/budget.py``). Benches spread their block runs
       over workers that follow the cores they find, and the filter fault reruns the lean
       model bench, the shortest that carries a model row.
     - Budget table in the datasheet (CI time) from the clean-clone run of 3810a57:
       92.3 minutes of wall time on 8 cores, so the aim of 30 is not met. ``tests/test_budget.py`` (a child that burns
       1 s of CPU reads as 1 s; a bench with no accounting line, or two, fails the table).
   * - X1, whole run
     - The 200 CPU-minute budget does not add up under the rule that nothing is cut: 411
       CPU-minutes bench by bench, and 578 in the clean-clone run of 8c6915f.
     - high
     - Each bench keeps only the points, vectors and deck lengths it reads, at the largest
       step its own convergence run allows, and each bench's attempts and floor are recorded
       in ``doc/budget/``: ring bands that band search may visit, the model's PFD and sense
       decks at 3 ps with a 2 ps fall-back, the lms overlap from the sense decks, vco runs measured after six
       settling edges, the DTC seeds paced, the divider on trap, the pump's balancing runs at
       4 ps (1 ps at ff), the logic bench's rate writes side by side, and the flow on two ORFS threads with a free
       site beside each cell.
     - Budget table (datasheet, CI time): 499.4 CPU-minutes in the clean-clone run of
       3810a57 against 578 before. The floors add to more than 200 (loop bench about 40 a
       corner, lms about 36 with the longer spur record, flow 38.6 alone and 47.6 in that run,
       pump 24 at ff at 1 ps), so the budget is not met, and the table gives each floor.
   * - K1
     - ss, N = 19.2: the live pump pulled vctrl off the precharge taps, Δ 6 to 8, cal_fail.
     - high
     - PFD reset held while pre ≠ 0; tap gates 96 fins.
     - Model bench lock rows need the flag; Kvco count on transistors.
   * - K2
     - N = 13 + 1/32, 18 + 1/16: every trim window summed to zero, so trim never settled and K
       stayed 30% off.
     - high
     - A zero-sum window counts as a settling event.
     - lms bench gain row at both words from ±30%, every corner.
