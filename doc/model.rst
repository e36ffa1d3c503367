Loop model
==========

The model steps the analog part of the loop from edge to edge, one reference cycle at a time,
and leaves the logic to Icarus (``model/harness.py``) or to a Python copy of the loop logic
(``model/step.py``). Every block comes in through the record of ``model/blocks.py``, which the
block runs fill at the corner being signed off. Beside the sampled plant, ``model/linear.py``
gives the continuous loop gain, and ``model/noise.py`` gives the random jitter estimate.

Sampled plant
-------------

``model/plant.py`` keeps the two filter voltages, the ring's phase since the edge that launched
the last div edge, and the PFD's state. Between two events the pump current is constant, so the
filter is solved exactly. The charge on C1 and C2 ramps with the current, and the voltage across
R relaxes towards I·R·C1/(C1+C2) with τ = R·C1·C2/(C1+C2). With C2 = 0 it is I·R at once. The
ring's phase is the integral of its frequency over the filter's trajectory, taken by six-point
Gauss-Legendre, and a div edge falls where the phase reaches the modulus, found by Newton steps.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - What the plant does with the record
   * - ring
     - frequency of the band interpolated in vctrl (held at the measured ends beyond them), times
       1 + drift·(T - T0) and an optional offset in ppm
   * - divider
     - div follows the ring edge that ends ``modulus`` periods by the measured delay
   * - DTC
     - refd is the reference edge plus the delay of the code, interpolated over the measured
       codes, from the nominal curve or a mismatch seed
   * - PFD
     - refd sets UP, div sets DN, both clear the reset overlap after the later one; wide is
       flagged when one side runs alone for the wide threshold. Both are the record's, measured
       on the pfd cell at the record's corner
   * - pump
     - Iup = up_a·(8+icp)/16 and Idn = dn_a·(8+icp)/16·(1 + trim_step·(trim-16)), from a
       mismatch seed or from 16·unit_a on both sides; a measured DN trim curve replaces the
       straight trim law where the record has one
   * - filter
     - exact steps as above, with vctrl and C1 held inside the pump's compliance (the supply
       where the record has none); with pre ≠ 0 the ladder drives C1 and vctrl together, as
       one node on C1 + C2, through its source resistance at that code, and the pump acts
       against it unless the record's PFD is held under precharge. Both are measured in the
       block runs. A record without the source resistance holds C1 and vctrl at the tap
   * - sense
     - sampled at refd: 1 when div rose more than the sense offset earlier and is still high
       (two ring periods); the offset is the nominal cell's, or that of a pump seed's cells

The PFD is a state machine, not a pairing of edges, so the plant runs through cycle slips
during acquisition and runs open loop under precharge (band search and the Kvco counts) with
no change. The DTC code is taken at the reference edge, as the DTC does.

The pump's compliance is the vctrl range over which it can still drive: the block runs sweep
vctrl across the supply with UP alone and DN alone at icp = 8 and take the points where each
falls to half its current at the control window's centre. Without it a wrong band could lock in
the model at a vctrl the pump cannot reach (1.3 V on a 0.7 V supply was seen), and a run would
still count as locked.

Noise is off unless a ``Noise`` record is passed. It moves each reference edge by white jitter
before the DTC, with no bound, adds the DTC's and the PFD's white jitter on refd, pump current
noise while a source conducts, and the ring's white and flicker FM. The FM is a fractional frequency held over each reference period, white with variance
c/Tref for L(f) = c·f0²/f², and a bank of Lorentzians, one pole an octave from 1 kHz, for the
flicker part. Every source draws from ``numpy.random.default_rng(seed)``.

The calls a testbench uses are these (times in seconds).

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Call
     - Effect
   * - ``Plant(blocks, band, icp, trim, pre, vctrl, phase, ref_start, pump_seed, dtc_seed, sense_seed, offset_ppm, temp, noise, seed, overlap_s, wide_s)``
     - a plant with reference edge k at ref_start + k·Tref; overlap_s and wide_s replace the
       record's PFD timing
   * - ``band``, ``icp``, ``trim``, ``pre``, ``code``, ``temp``, ``offset_ppm``
     - settings, applied from ``plant.time``
   * - ``next_div(modulus)``
     - integrates through every reference, refd, reset and wide event up to the next div edge
       and returns its time
   * - ``advance(time)``
     - integrates up to a time before the next div edge, to change a setting there
   * - ``events``
     - ``Event(time, kind, value)`` for ``ref``, ``refd`` (sense), ``div`` (modulus) and
       ``wide``, in time order
   * - ``refd_times``, ``div_times``, ``vctrl``, ``v_c1``, ``frequency()``
     - edges so far and the present state

Continuous loop
---------------

The open loop is G(s) = Icp/(2π)·Z(s)·2πKvco/(N·s), with Z of R in series with C1 and C2 across.
The bandwidth is the unity crossover and the margin is 180° plus the phase of G there. The loop
at each end of N is set up as the logic would do it. The band comes from an emulation of
``band_search`` (binary search at vdd/2 over 64 cycles, then the nearer of the bracketing pair,
with one 256-cycle count over both bands when their short counts are within two of a tie), and icp
from the Kvco counts at 0.3 and 0.65 vdd over 128 cycles at modulus nint, whole counts, through
8 + icp = round(CAL_NUMERATOR/Δcount). The counts come from the plant, run through the logic's
sequence: band search's precharge at pre = 2, then each window's code, its 25-cycle wait and its
count, so the ladder's settling through its source resistance is in them, and so is the pump's
pull where the PFD is not held under precharge. Kvco is the slope of the band's curve where it
meets N·fref.

CAL_NUMERATOR is read from ``rtl/kvco_cal.sv`` and a file without it fails the bench. While that
file is not in the tree, the bench derives the value from the nominal pump and filter. It asks
for |G| = 1 at 4 MHz with nint taken for N, which gives 271. The logic uses 272 from the
(b-1)/b approximation. Because the counts run at nint, the calibrated loop gain falls as nint/N,
about 6% low at N = 12.8.

Random jitter estimate
----------------------

Each source reaches the output through its own transfer function. Reference, DTC and PFD jitter
and the pump's current noise (referred to the input as i·Tref/Icp) are low-pass, G/(1+G). The
thermal noise of R drives vctrl through its own branch, Z/(R + 1/sC1), and the ring's
free-running noise is high-pass, 1/(1+G). The sum is integrated from 10 kHz to 100 MHz at both
ends of N, and the worse one is rj_ps. ``noise.plot`` draws L(f) by source. Every jitter figure
is an estimate, since the device noise comes from .noise and the ring's impulse sensitivity and
not from a noisy transient.

Model checks
------------

The noise bandwidth of the second-order loop, Bl = ζωn/2·(1 + 1/(4ζ²)) ("A New Process to
Measure the Jitter of a System", section IV.C), is checked against the plant with C2 removed,
the pump balanced and the calibrated icp at N = 16, and with the ring's curve continued at its
end slopes past the measured span (``linear_ends``), since with C2 gone each pulse kicks vctrl by
Icp·R, up to 0.3 V at ss, and the closed form takes the ring's gain as constant. (With the curve
held at its ends, as everywhere else, the kicks run off it and the model read 17.8% under the
closed form at ss.) White jitter of 1 ps rms is put on the reference
edges for 300,000 cycles, and Bl = fref/2 times the variance of the div edges over that of the
input. The jitter goes on the reference edge ahead of the DTC, so no part of it is cut at the
undelayed edge. ``tests/test_model_linear.py`` drives four times the DTC's code-0 delay and holds
the output variance per unit input within 5% of that at 1 ps. An earlier plant added the jitter
to refd and kept refd after its reference edge, which cut about 40% of the edges at that level. The sampled loop sits about 7% above the continuous closed form at ζ ≈ 1 and Bl/fref ≈
3.3% (see ``doc/failures/model-noise-bandwidth-scatter.rst``).

The MASH check runs ``model/mash.py``, which matches ``rtl/mash11.sv`` bit for bit
(``tests/test_model_mash.py`` compares 3,000 cycles of ``tests/rtl/tb_mash11.sv`` in Icarus at
four words). The one-sided spectrum of y - F/2^20 over 2^18 cycles (Welch, 4,096 points) is
compared with 2·|1 - z^-1|^4/12 in octaves from fref/32 to fref/2, and mash_err_pct is the worst
octave. The closed form assumes white quantisation in the second stage. The fractions of the
product rates (0.8, 0.3 and 0.2) are close to simple ratios and their spectra are tonal, so the
check runs at frac = 123,457 (N = 16.118). The octave errors at the three product rates are
printed beside it.

Rows that run the logic
-----------------------

``model/runs.py`` closes ``vista_logic`` in Icarus around the plant for the rows that need the
logic, and spreads the runs over forked workers, each run in its own folder. The model bench
runs the nominal cells: lock from reset and the rate switch. The fractional-spur and gain-error
rows belong to the lms bench, which runs the ten mismatch dies at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Runs
   * - lock_us (model)
     - from reset at N = 12.8 and 19.2 on the nominal cells, band search included; the time to
       stay within 100 ppm (128-cycle mean)
   * - relock_us, switch_gain_err_pct (model)
     - 12.8 to 19.2 and back on the nominal cells, K written 10% high
   * - frac_spur_dbc (lms)
     - every die at the eight fractional words from the logic's own K preset, and at N = 12.8 and
       19.2 from 30% above and 30% below the die's own gain. Each run records 32,768 div edges
       after the 20,000-cycle LMS budget, and the row is the largest tone of all 120 runs, each
       read in three windows of the record (below)
   * - gain_err_pct (lms)
     - every die at N = 12.8, 19.2, 13 + 1/32 and 18 + 1/16 from 30% above and below its own
       gain; K's mean over cycles 19,000 to 20,000 against the die's own DTC line over the codes
       the loop uses, worst of 80 runs. The last two words, whose residue repeats within the
       trim's window, run the budget alone, without a spur record

A run that lost lock during its record, left the control window (0.15 to 0.50 V), or took trim
to either end of its range prints no figure for its row, and the reason goes to the log.
``k_err_pct_<N>`` is K's worst error at the end of the budget at each word, over dies and
starts, and ``vctrl_low_v``, ``vctrl_high_v``, ``trim_low`` and ``trim_high`` are the extremes
over every record. The lms bench prints the die, the word and the start of each worst
(``frac_spur_die``, ``frac_spur_n``, ``frac_spur_k_start_pct`` and the same for ``gain_err``,
``k_pp``, ``phase_wander`` and ``phase_step``, with 0 for the preset). It also prints the worst
tone's frequency and the first cycle of its window (``frac_spur_mhz``, ``frac_spur_cycle``), and
three figures without a row, each the worst over every record: ``k_pp_pct``, ``phase_wander_ps``
and ``phase_step_ps`` with its cycle (``phase_step_cycle``). At each of the eight words it
prints the worst over the dies and starts of the tone, with its frequency, of K's peak-to-peak
and of the wander (``spur_dbc_16p3000``, ``spur_mhz_16p3000``, ``k_pp_pct_16p3000`` and
``wander_ps_16p3000`` at N = 16.3).

Fractional spur, phase step and wander
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We read the output phase at each div edge against an ideal clock at N·fref
(``measure.output_phase``). The spur is the largest tone in any of three windows of 16,384
edges, which start 0, 8,192 and 16,384 edges into the record. Each window is detrended, weighted
with a 4-term Blackman-Harris window and transformed, and a tone's level is the power in its
main lobe of nine bins.

A peak counts as a tone only where the mean power per bin over its lobe stands 3 dB above each
of the two bins just outside the lobe. When K jumps, the output phase steps, and the leakage of a
step falls bin by bin, so the bin below any of its peaks holds more than the peak and the step
never counts, whatever the margin. A fractional tone of the loop is not a clean line. The trim's
dither spreads the tone at fref/128 into a pedestal beside its lobe, and a margin of 10 dB took
that pedestal for the neighbouring bins on several dies (below). A low margin takes more bumps of
noise and wander for tones, which can only raise the row, so we keep 3 dB.

The window length is set by N = 13 + 2^-10 and 14.5 + 2^-10. Their MASH sequence repeats every
2,048 cycles, so their tones lie fref/2048 (122 kHz) apart, which is eight bins in a window of
16,384 and the full width of a main lobe. A window of 8,192 would merge them. A step also hides
the weaker tones of the lowest few MHz in a window that holds it, and half overlap is the least
that leaves one window clear of any single step. The lowest bin searched is at 92 kHz, so the
slow tones that N = 12.8, 16.3 and 19.2 make from sequences repeating only every 2^21 cycles
show in the wander and not as tones.

The phase step is the largest change of the phase's 2,048-cycle mean from one block to the next,
less the median change over the record. A sharp step gives its whole size, and a step spread
over 250 cycles 97% of it. The wander is the peak-to-peak of the same 2,048-cycle mean over the
record. We take no line out first, since a locked loop holds the mean frequency and a drift of
its phase is wander too. A block of 2,048 cycles holds whole periods of the trim tone and of
every tone of the words that repeat within it, so those tones reach neither figure. K's
peak-to-peak over the record is a percentage of the die's own gain and includes the LMS dither.

We ran the lms bench with this measurement on the ss block record of the CI run of 07f5481
(``taskset -c 0 python3 -m benches.lms --blocks BLOCKS --folder RUN`` on 664ce7e, where BLOCKS
is that record), and set it beside that CI run's own lms bench at ss, which read the
spur the old way on the same record. The first 20,000 cycles of every run are the same in both,
and so is every gain figure. The table gives the worst over the ten dies and every start at
each word. Every figure is the model's.

.. list-table::
   :header-rows: 1
   :widths: 16 17 25 20 11 11

   * - N
     - spur before
     - tone now
     - largest step
     - wander
     - K p-p
   * - 12.8
     - -46.7 dBc
     - -46.7 dBc at 0.626 MHz
     - -2.66 ps (die 0)
     - 2.62 ps
     - 0.78%
   * - 13.001
     - -44.7
     - -44.7 at 0.244
     - +0.21
     - 0.21
     - 0.56
   * - 14.501
     - -49.9
     - -49.9 at 0.977
     - +0.14
     - 0.15
     - 0.36
   * - 15.996
     - -41.6
     - -41.6 at 0.977
     - -0.12
     - 0.12
     - 0.35
   * - 16.3
     - -36.7
     - -47.9 at 1.953
     - -2.54 (die 2)
     - 2.56
     - 0.93
   * - 17.496
     - -46.4
     - -46.4 at 1.953
     - -0.12
     - 0.10
     - 0.24
   * - 18.016
     - -43.3
     - -43.3 at 1.953
     - -0.01
     - 0.01
     - 0.17
   * - 19.2
     - -44.7
     - -42.6 at 1.938
     - +2.64 (die 8)
     - 2.69
     - 1.16

The row moves from -36.7 dBc (die 2, N = 16.3, preset) to -41.6 dBc, the fref/256 tone of N =
16 - 2^-8 on die 1 from its preset, in the window from cycle 20,000. At the words whose
sequence repeats within 2,048 cycles every run reads the tone it read before, or a stronger one
in a later window, but for die 0 at N = 17.496, whose old -52.3 dBc was a hump at 1.755 MHz and
which now reads its fref/512 tone at -53.8 dBc. At N = 12.8, 16.3 and 19.2 K wanders, and on 13
of the 70 runs the phase steps by more than 1 ps. There 25 runs read more than 3 dB under the
old figure. The largest drops are the steps, where the old figure was the step's leakage
falling from the lowest bin. Dies 2 and 7 at N = 16.3 went from -36.7 and -37.7 to -56.8 and
-47.9 dBc, and die 8 at N = 19.2 from -44.7 to -54.6 dBc. In the preset runs, whose phase
records we kept in a run outside the bench, the others were humps of in-band noise between 0.5
and 2 MHz. The same bench with a margin of 10 dB (1f7562c) gave the same row,
but 67 of the 120 runs read lower, and the trim tone went uncounted on dies 1, 4 and 7 at N =
16.3 (-63.0, -61.9 and -64.4 dBc against -48.5, -48.7 and -47.9 at 3 dB).

The dies' runs took 17.0 CPU-minutes on one core (``lms_cpu_min``), and
``doc/budget/lms.rst`` sets that against the shorter record.

These figures are from the logic before ``dtc_lms`` rounded its code at a dithered point and
geared its step size down to mu_track. With both, on the lms block records of a later CI run,
K's worst peak-to-peak fell to 0.015, 0.034 and 0.0049% at tt, ss and ff, no phase step exceeds
0.5 ps, and the worst tones are the trim's and the DTC's own nonlinearity's
(``doc/budget/lms.rst``, Fixed point of K).

Mismatch dies
~~~~~~~~~~~~~

A die is the i-th DTC seed (101 to 110) with the i-th pump seed (1 to 10). The pump seed's
netlist carries the 15 mV offsets on the pump and the PFD cells, so it gives the die's UP and
DN currents, its sense flip-flop's offset and its PFD reset overlap. The lms bench measures
those with the seeds (``strobe.blocks.lms_measure``), and the plant of die i takes its DTC curve,
pump currents, sense offset and overlap from the record by seed. The ring, filter, divider and
the wide threshold are the nominal cells'.

The ten dies run side by side in one simulation. ``model/dies.sv`` holds ten ``vista_logic``
instances on one reference clock and reset, each with its own div, sense, wide and register
port, and the harness keeps one plant and one register script a die. Since every die writes its
own k_init, a 30% start is 30% off that die's own gain (the seeds' gains spread by about 5%).
The dies share nothing but the reference, so a die's logic sees the same thing whatever the
others do. The harness uses that to apply the next event of every die in one simulator step,
keeping each die's own events in order against the shared reference edges, so the simulator's
time is a step count and the logs carry the plant's times. ``tests/test_dies.py`` runs ten dies
with different seeds and starts for 5,000 cycles and three of them alone, and holds K, trim,
the code, locked, the div edges and the phase error equal cycle for cycle.

Phase step for the loop bench
-----------------------------

``model.step.phase_step(blocks, band, icp, trim, vctrl0, start_error_s, cycles, nint, frac,
k_steps)`` returns div minus refd for edge pairs 0 to cycles-1. It runs the plant closed by a
copy of ``loop_logic`` without LMS or trim. The copy holds the MASH, the residue register one
edge behind it and the DTC code as ``dtc_lms`` computes it. It starts from reset, with the
divider's first cycles at nint, and places the ring's starting phase so that pair 1 is
start_error_s apart, as the settling run does. C1 and vctrl both start at vctrl0. Optional
``pump_seed`` and ``dtc_seed`` pick mismatch seeds, and the nominal curves are used otherwise.

Results
-------

These come from ``signoff sim signoff/vista_strobe.toml model --corner C`` with the block runs,
the device-noise estimate and the logic in the tree. Every figure is the model's, from schematic
block runs, and the jitter is an estimate. At ff the block runs stopped on a time step too small
in the ring's band 18, so there is no ff column yet. The same bench prints lock_us, relock_us and
switch_gain_err_pct from ``model/runs.py`` (above), and the spur and gain rows are the lms
bench's.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - tt
     - ss
   * - band, icp, Δcount at N = 12.8
     - 15, 1, 60
     - 8, 4, 46
   * - band, icp, Δcount at N = 19.2
     - 6, 2, 54
     - 1, 5, 42
   * - Kvco at the lock point, N = 12.8 and 19.2
     - 2.88, 4.14 GHz/V
     - 2.37, 3.41 GHz/V
   * - bandwidth, N = 12.8 and 19.2 (bw_mhz is the lower here)
     - 3.80, 4.01 MHz
     - 4.00, 4.15 MHz
   * - phase margin, worst (pm_deg)
     - 59.8°
     - 58.2°
   * - random jitter estimate, worst end (rj_ps)
     - 21.2 ps
     - 20.6 ps
   * - ring, resistor, pump, DTC, PFD, reference at N = 12.8
     - 21.1, 0.73, 0.40, 0.21, 0.10, 0.01 ps
     - 20.6, 0.71, 0.37, 0.37, 0.17, 0.02 ps
   * - noise bandwidth, closed form and model (ζ)
     - 8.71, 9.38 MHz (1.00)
     - 8.75, 8.91 MHz (1.25)
   * - bl_err_pct
     - 7.7%
     - 1.8%
   * - mash_err_pct (worst octave, frac = 123,457)
     - 1.6%
     - 1.6%
   * - worst octave at N = 12.8, 16.3, 19.2
     - 56%, 1.3%, 56%
     - 56%, 1.3%, 56%
   * - bench time
     - 9.5 min
     - 8.9 min

The ring's free-running noise sets the jitter. The noise estimate puts L(1 MHz) at -66 dBc/Hz
at tt, most of it through the ring's supply node, so the 5 ps limit is missed by four times
at both corners. The sampled loop's noise bandwidth moves closer to the closed form as the
damping rises (ζ = 1.25 at ss).

``tests/cases/blocks_tt.json`` is a hand-made record built from the datasheet's tt figures for
the tests. It is not a block run. ``python3 -m benches.model --blocks FILE`` runs the model on
any saved record, such as the ``blocks.json`` that every bench run leaves in its folder.
