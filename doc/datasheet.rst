vista-strobe datasheet
======================

vista-strobe multiplies a 250 MHz reference to 3.2 to 4.8 GHz for the write clock of a mobile
DRAM PHY. It is a charge-pump PLL with a three-stage current-starved ring, a 2/3-cell divider
chain dithered by a 20-bit MASH 1-1, and a 10-bit DTC in the reference path that removes the
MASH error before the phase detector. A sense flip-flop beside the detector gives the sign of the
residual error, which sign-LMS correlates with the MASH residue to hold the DTC gain, and a trim
loop centres the pump's UP/DN balance.

Every analog block is a transistor schematic on the ASAP7 predictive models with 0.15 fF on
every local net. Nothing is drawn, so every figure below comes from the schematic unless it says
model or estimate. The control logic (band search, Kvco and icp calibration, lock detection, the
sequencer and the register block) is SystemVerilog in ``rtl/`` and is described, with its
registers, in ``doc/loop_logic.rst``. The sampled loop model is in ``model/`` and
``doc/model.rst``. Random jitter and phase noise are estimates from device noise
(``doc/noise.rst``).

Interface
---------

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir
     - Function
   * - ref_in
     - in
     - 250 MHz reference, rising edge used
   * - clk_out
     - out
     - 3.2 to 4.8 GHz clock into the PHY's clock tree (250 fF)
   * - div, sense, wide
     - out
     - divider output, sign of the residual phase error (1: div led), long-pulse flag held until
       wide_clear
   * - wide_clear
     - in
     - clears the held wide flag (clear dominates while high)
   * - code[9:0]
     - in
     - DTC code from the loop logic
   * - p[4:0]
     - in
     - divider modulus, 8 to 31; a p written after div edge k sets the cycle from edge k+1
   * - band[4:0]
     - in
     - ring band, 0 fastest
   * - icp[3:0]
     - in
     - pump current, Icp = 3.125 µA × (8 + icp)
   * - trim[4:0]
     - in
     - DN current trim, Idn = Iu·(8+icp)·(24+trim)/40, 16 nominal
   * - pre[1:0]
     - in
     - filter precharge to 0.3, 0.5 or 0.65 vdd (0: off)
   * - vdd, vss
     - supply
     - 0.7 V ±5%

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - R and C
   * - tt
     - tt
     - 0.70 V
     - 25 °C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - +20%
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - -20%

Block figures
-------------

Each figure comes from the schematic, from the bench named with
``signoff sim signoff/vista_strobe.toml BENCH --corner C``. Offsets are before trim.

.. list-table::
   :header-rows: 1
   :widths: 12 34 12 12 12 18

   * - Block
     - Figure
     - tt
     - ss
     - ff
     - Bench
   * - bias
     - unit current on nbias (nfin 2, l 40 nm)
     - 5.01 µA
     - 4.18 µA
     - 6.31 µA
     - vco
   * - bias
     - I·R at -40 °C and 125 °C against 25 °C
     - 0.998, 1.013
     - 0.986, 1.010
     - 0.997, 1.018
     - vco
   * - vco
     - Kvco/f at the lock band (band 9, 3 and 20) near 4.075 GHz
     - 0.58 /V
     - 0.42 /V
     - 0.66 /V
     - vco
   * - vco
     - drift at fixed vctrl, lock band
     - 0.018 %/K
     - 0.016 %/K
     - 0.006 %/K
     - vco
   * - vco
     - room of a locked band after one band step, 1.6% and the drift over -40 to 125 °C
     - -1.5%
     - -7.1%
     - +2.8%
     - vco
   * - vco
     - ring power at the lock band
     - 1.13 mW
     - 0.89 mW
     - 1.49 mW
     - vco
   * - dtc
     - span, worst of seeds 101 to 103 (15 mV σ)
     - 1739 ps
     - 2778 ps
     - 1054 ps
     - dtc
   * - dtc
     - step (LSB), and end-point INL at the major transitions
     - 1.72 ps, 4.4 ps
     - 2.76 ps, 8.7 ps
     - 1.05 ps, 2.8 ps
     - dtc
   * - dtc
     - INL over the used span (codes to 2K/N) and its top code, worst seed
     - 1.94 ps, 352
     - 1.37 ps, 192
     - 2.06 ps, 576
     - dtc
   * - pfd
     - UP and DN width at zero phase error
     - 86 ps
     - 122 ps
     - 63 ps
     - pfd
   * - pfd
     - sense offset (div minus refd where sense flips), before trim
     - -7.0 ps
     - -10.1 ps
     - -6.7 ps
     - pfd
   * - pfd
     - wide threshold
     - 150 ps
     - 210 ps
     - 90 ps
     - pfd
   * - cp
     - Icp at icp = 8, and its worst change over vctrl 0.15 to 0.50 V
     - 49.9 µA, 4.8%
     - 8.9%
     - 50.4 µA, 4.1%
     - cp
   * - cp
     - DN trim range and largest step
     - -39.6 to +36.8%, 2.5%
     -
     -
     - cp
   * - cp
     - UP-to-DN spread before trim, 1σ and worst of seeds 1 to 20 (15 mV σ), seeds outside the trim
     - 10.6%, 22.9%, 0
     - 8.0%, 17.0%, 0
     - 13.1%, 27.8%, 0
     - cp
   * - div
     - clock from the ring's band 0 with vctrl at vdd; moduli 11 to 21 failed
     - 7.69 GHz, 0
     - 5.28 GHz, 0
     - 11.33 GHz, 0
     - div
   * - div
     - VCO edge to div edge
     - 43.6 ps
     - 62.8 ps
     - 31.2 ps
     - div
   * - pump
     - reference spur, worst of seeds 1 to 3, before trim, with the bench's own Kvco
     - -77.6 dBc
     - -85.2 dBc
     - -71.8 dBc
     - pump
   * - obuf
     - rise and fall into 250 fF at 4.8 GHz, duty cycle
     - 36.6/37.7 ps, 50.2%
     - 67.7/65.1 ps, 49.6%
     - 20.0/21.8 ps, 50.1%
     - div

Every mirror that sets the pump's UP-to-DN ratio is drawn as units in parallel, so with 15 mV
of threshold mismatch on each device its spread is 10.6% (1σ, 20 seeds of the cp alone at tt) and every
seed lies inside the ±40% trim. The averaging rests on the mismatch model's one offset for each
device instance (``doc/charge_pump.rst``). The cp figures above come from runs of the cp bench
on the release's cell before its sign-off run (the cp bench has no row, so CI does not run it).
At ff the bench's DC sweeps converged but its precharge transient found no operating point, so
the ff column comes from its sweeps alone. The DTC's fixed 32-unit bank keeps the INL over the
span the loop uses at 2.1 ps or less at every corner, and the model takes the measured curve
with its bow.

Model
-----

The model bench (``benches/model.py``, ``signoff sim signoff/vista_strobe.toml model --corner
C``) measures every block at the corner on the nominal cells (``strobe/blocks.py``: ring curves
of all 32 bands, DTC codes, pump currents, sense offset, the PFD's reset overlap and wide
threshold, whether the PFD stays idle under precharge, the pump's compliance, the filter with
the precharge ladder's source resistance, and the divider delay) and the device noise
(``strobe/noise.py``), then runs the model.
The bandwidth and margin come from the loop gain with icp from the RTL's count law on integer
counts, at N = 12.8 and 19.2, where the counts come from the plant run through the count's
precharge sequence. Lock from reset and the rate switch run vista_logic in Icarus
under cocotb, closed around the sampled plant. The fractional-spur and gain-error rows belong to
the lms bench (next section). Every figure below is a model figure on schematic block runs, and
the jitter is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bw_mhz, worst of N = 12.8 and 19.2
     - 3.90
     - 4.33
     - 3.75
     - 2.5 to 6
   * - Kvco count difference and icp from the count calibration, N = 12.8 and 19.2
     - 19, 17; icp 6, 8
     - 13, 12; icp 13, 15
     - 24, 22; icp 3, 4
     -
   * - pm_deg
     - 59.9
     - 57.8
     - 56.4
     - ≥ 50
   * - lock_us, reset to 100 ppm, band search included
     - 5.72
     - 5.93
     - 5.59
     - ≤ 10
   * - lock flag from reset, worst of N = 12.8 and 19.2 (lock_flag_us)
     - 9.50
     - 9.59
     - 9.46
     -
   * - rj_ps, 10 kHz to 100 MHz (estimate)
     - 6.85
     - 4.45
     - 7.62
     - ≤ 5
   * - bl_err_pct, noise bandwidth against the closed form
     - 4.2
     - 1.6
     - 7.3
     - ≤ 10
   * - mash_err_pct, MASH spectrum against the closed form
     - 1.6
     - 1.6
     - 1.6
     - ≤ 10
   * - relock_us, 3.2 to 4.8 GHz and back
     - 5.11
     - 5.82
     - 5.06
     - ≤ 10
   * - lock flag after each switch, worst (relock_flag_us)
     - 8.90
     - 9.49
     - 8.92
     -
   * - switch_gain_err_pct
     - 0.25
     - 0.42
     - 0.22
     - ≤ 2
   * - PFD reset overlap and wide threshold (block runs)
     - 87.4, 144.7 ps
     - 123.3, 214.7 ps
     - 63.9, 94.7 ps
     -
   * - precharge ladder's source resistance at pre = 1, 2, 3 (block runs)
     - 1.07, 1.57, 1.46 kΩ
     - 1.35, 1.94, 1.90 kΩ
     - 0.82, 1.19, 1.08 kΩ
     -
   * - pump compliance (block runs)
     - 0.034 to 0.658 V
     - 0.042 to 0.610 V
     - 0.030 to 0.700 V
     -

These come from the model benches of the ``signoff run`` in the clean-clone ``.ci/run`` of
a12eaaa, on the nominal cells, where the bench took 6.4, 5.6 and 7.5 CPU-minutes at tt, ss and
ff. The
lock and rate-switch runs count only where cal_fail and band_fail stay low and the lock flag
rises and holds, and the flag times are printed beside them. Every row but random jitter is met
at every corner. The PFD is held in reset while the filter is precharged, so the Kvco counts
see the ring at its taps (``doc/failures/kvco-count-pump-against-ladder.rst``); before that, the
same bench at ss gave no lock or relock figure, because the count at N = 19.2 raised cal_fail.
Band search settles a close pair with one 256-cycle count, which adds about 0.46 us to the lock
time (``doc/failures/logic-band-count-resolution.rst``) and picks band 6 at N = 19.2 at tt.
Random jitter is missed at tt and ff (estimate, see Phase noise).

Calibration over the mismatch dies
----------------------------------

The lms bench (``benches/lms.py``, ``signoff sim signoff/vista_strobe.toml lms --corner C``)
holds the fractional-spur and gain-error rows. It measures its own blocks with the mismatch
seeds (``strobe.blocks.lms_measure``): ten DTC seeds over the codes the dies can reach, and the
UP and DN currents, sense offset and PFD reset overlap of ten pump seeds, beside the nominal
ring, filter, divider and PFD timing. Die i is DTC seed 101 + i with pump seed 1 + i. The ten
dies then run side by side in one Icarus simulation (``model/dies.sv``), each closed around its
own plant and with its own register port. Every die runs from the logic's own K preset at the
eight spur words, and from 30% above and 30% below its own gain at N = 12.8 and 19.2, each
through the 20,000-cycle LMS budget and then a record of 32,768 div edges. It also runs from
±30% at N = 13 + 1/32 and 18 + 1/16, whose MASH residue repeats within the trim's 64-cycle
window, through the budget alone (``doc/failures/trim-balanced-window.rst``). The spur row is
the largest tone of the 120 recorded runs, each run read in three half-overlapping windows of
16,384 edges, where a peak counts as a tone only if it clears its neighbouring bins
(``doc/model.rst``). The gain row is the largest error of K at the end of the budget over the
80 runs from ±30%. Beside
them the bench prints the worst tone's frequency, and K's peak-to-peak and the output phase's
step and wander over the records, which have no row. The pump's trim and the sense offset act in
every run, so the spur and gain figures are after trim. Every figure is the model's on
schematic block runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - frac_spur_dbc, worst tone of 120 recorded runs (limit ≤ -32)
     - -41.8 (die 9, N = 15.996, preset, 0.977 MHz)
     - -43.4 (die 1, N = 15.996, preset, 0.977 MHz)
     - -41.0 (die 1, N = 15.996, preset, 0.977 MHz)
   * - gain_err_pct, worst of 80 runs (limit ≤ 2)
     - 0.19 (die 6, N = 18.0625, +30%)
     - 0.46 (die 8, N = 19.2, +30%)
     - 0.23 (die 2, N = 13.03125, +30%)
   * - K's error at N = 13 + 1/32 and 18 + 1/16, worst of 20 runs each
     - 0.11%, 0.19%
     - 0.08%, 0.36%
     - 0.23%, 0.16%
   * - K's peak-to-peak over the record, worst run
     - 0.010% (die 9, N = 19.2, preset)
     - 0.038% (die 8, N = 19.2, +30%)
     - 0.0048% (die 0, N = 12.8, preset)
   * - largest phase step, and wander, over the records
     - 0.43 ps, 0.77 ps
     - 0.42 ps, 1.18 ps
     - 0.41 ps, 0.53 ps
   * - trim over every record
     - 8 to 23
     - 8 to 20
     - 7 to 27
   * - PFD reset overlap of the ten pump seeds
     - 83.7 to 89.9 ps
     - 118.4 to 127.4 ps
     - 61.1 to 65.3 ps
   * - sense offset of the ten pump seeds
     - -8.0 to -6.0 ps
     - -11.0 to -8.5 ps
     - -6.0 to -5.0 ps

These come from the lms benches of the ``signoff run`` in the clean-clone ``.ci/run`` of
a12eaaa, where the bench took 46.9, 48.2 and 48.2 CPU-minutes at tt, ss and ff (14.0, 15.0 and
15.2 of them in its block runs) beside the other benches of that run. LMS rounds the DTC code at a pseudo-random point and gears μ down to
mu_track once it has settled (``doc/loop_logic.rst``), so K holds one fixed point and the worst
tones are not K's. The worst sits at fref/256 at N = 16 − 1/256, whose residue sweeps the DTC's
codes slowly, so the DTC's own steps read out as a tone. The mismatch draws run through the
netlist's devices in order, so the six devices that the PFD gained for its precharge hold gave
every pump seed new offsets, and these ten dies are other samples than those of the tree
before (which gave -46.1, -46.3 and -43.7 dBc). The logic and plant of that tree, run on
the same tree's tt record (lms bench, ``signoff sim signoff/vista_strobe.toml lms --corner tt``
on 3d22c3e), give die 9's tone at N = 15.996 within 0.1 dB of the figure above, so
the change comes from the dies and not from the logic or the model. The design aims at -45 dBc,
which these dies miss at every corner by 1.6 to 4.0 dB at N = 15.996. The two attempts on the
earlier dies' miss at ff are recorded in ``doc/budget/lms.rst`` (Fixed point of K), and none has
been made on these. The fractional-spur row's -32 dBc is met with 8.9 dB or more to spare.

Phase noise (estimate)
----------------------

.. image:: img/phase_noise_tt.png

Phase noise by source at tt, N = 12.8, from the model bench's run above (``model/noise.py``
through the loop's transfer functions, sources from ``strobe/noise.py``). It is an estimate:
ngspice has no periodic noise analysis and its devices are silent in transient, and the ASAP7
cards carry no noise parameters, so BSIM-CMG's default coefficients stand. The ring gives
almost all of the 6.9 ps at tt (6.86 ps), and the loop filter's resistor, the DTC, the pump and
the PFD 0.1 to 0.5 ps each. The ring's nbias mirror gate sits behind a 50 kΩ, 13 pF filter that
is shorted while the filter precharge is set, so it charges within the bias wait and filters
once the loop is closed. What is left on the ring's supply node comes from the mirror and the
switching stage and spreads over the whole band (``doc/failures/vco-supply-noise-floor.rst``).

Closed loop
-----------

The loop bench (``benches/loop.py``, ``signoff sim signoff/vista_strobe.toml loop --corner C``)
runs N = 16.3 (4.075 GHz) in three steps.

1. Block runs (``strobe.blocks.loop_measure``, ``doc/blocks.rst``) give the band (the bands
   that band search visits at vdd/2), that band's tuning curve and the vctrl preset, the DTC
   step and so K, and the delay from a VCO edge to div. They measure only the points the loop
   reads.
2. The settling run keeps the bias, DTC, PFD, pump and filter on transistors and the loop logic
   in Icarus through d_cosim. The ring and divider work in the phase domain
   (``strobe/phase_ring.py``, ``benches/models/phase_divider.v``): a B-source current
   integrates the band's measured tuning curve into 1 nF, so the node holds the ring's phase
   less 4.075 GHz times t in cycles, and a comparator starts div's 20 ps rise (a smooth step)
   where that phase crosses the divider's target less half a cycle, one clock-to-div delay
   later. A gate ends div's pulse 250 ps after its edge, about one ring cycle, and the target
   then moves on by the cycle's modulus. div then reaches the PFD and the sense flip-flop through
   200 Ω and a kit inverter pair, loaded by an inverter for the logic's clock input, and the
   comparator leads by the pair's delay, which the first short run measures. So no 4 GHz
   waveform or event enters the run.

   It starts from the preset band, icp = 8, trim = 16, K and vctrl, from the end of a power-up
   run that clocks the PFD for 16 cycles at the preset with div following refd, so that the
   pump's switch nodes start as in lock. The reference is placed by
   short runs until the second edge pair, the first on the MASH's grid, is 50 ps apart (within
   3 ps). The run goes on in pieces of four reference cycles (ngspice pipe mode) until it has
   settled: the last 24 phase errors lie within 2 ps rms of their fitted line, drift by under
   3 ps across the window (about 31 ppm), and the means of the last two 24-cycle windows agree
   within 3 ps. It stops at 200 cycles, 3.9 times R·C1 at ss, if that never happens, and then
   prints no lock_ppm, sign_err or step_err_pct, so those rows fail. lock_ppm is the frequency
   error from the phase drift over the last window, and the bench prints how many cycles it ran.

   The PFD's flip-flops need time steps of 2 ps or less at their edges, but ngspice takes one
   cap for a whole transient. The run's cap is 20 ps. Inside a window from 50 ps before each
   reference source edge to the DTC's longest delay plus 400 ps, and from 50 ps before to
   100 ps after the source's fall, a pair of 20 GHz sine waves of 3.2 mV on two 1 pF capacitors
   keeps the step that ngspice's truncation test allows under 1.9 ps, and a second pair at
   50 GHz keeps it near 0.9 ps from 40 ps before to 60 ps after each rising edge of div_src, whose time
   the ring's phase predicts. The bench fails if any step within 20 ps of a refd or div edge is
   over 2 ps, and prints the largest (``settle_edge_step_ps``). A run that ngspice stops on a
   tiny step runs again at the 2 ps cap throughout, with the finer step around div kept, and
   the bench prints how many did (``settle_repeats``), since ngspice takes its least step as
   1e-11 of the cap (``doc/failures/loop-settle-schedule.rst``).
3. Ten reference cycles then run with every block on transistors, started in lock from the
   settled filter voltages, with the power-up state taken eight ring cycles before a div edge so
   that the first div edge follows the first reference edge. The bias cell and the pump start
   as the settling run's clocked power-up left them, and the whole loop's power-up of 40 ns
   starts the ring and the divider and settles the nodes they drive (``doc/budget/loop.rst``). count_err counts the cycles whose
   VCO edge count differs from the modulus the logic set, and sign_err the cycles whose charge
   into the filter has the wrong sign for the phase error, judged against the settled error.
   power_mw is the mean supply power of the analog blocks over those cycles, with clk_out
   driving 250 fF. The logic is not in it.

step_err_pct compares the model with the settling run. ``model/step.py`` runs the sampled plant
with a Python copy of the loop logic from the same blocks and start, and the figure is the rms
difference of the per-cycle phase errors over pairs 1 to 16, each taken about its own settled
mean, as a percentage of the step.

The specification allows this two-run route when a closed loop on transistors would take over
30 minutes a corner. The bench measures it: the ten transistor cycles cost 5 to 9 minutes of
CPU, which puts a settling run of 50 to 60 cycles on transistors at 25 to 45 minutes, so the
bench takes the route with the behavioural ring and divider (``route = 2``). The route is fixed in
the bench, and every run prints the estimate again.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - lock_ppm, frequency error over the last 24 cycles
     - 18.4 ppm
     - 27.4 ppm
     - 8.5 ppm
     - settling run
   * - cycles run (all settled), spread and drift over the last window
     - 97, 0.63 ps, 1.70 ps
     - 105, 1.00 ps, 2.52 ps
     - 89, 0.36 ps, 0.78 ps
     - settling run
   * - settled phase error
     - -4.8 ps
     - -8.4 ps
     - -3.2 ps
     - settling run
   * - step_err_pct, model against the settling run
     - 7.0%
     - 6.6%
     - 6.8%
     - model and settling run
   * - largest step within 20 ps of a refd or div edge, runs repeated at 2 ps
     - 1.93 ps, 0
     - 1.92 ps, 0
     - 1.87 ps, 0
     - settling run
   * - inverter pair delay, div_src to div
     - 10.6 ps
     - 13.2 ps
     - 8.6 ps
     - settling run's probe
   * - count_err, cycles whose VCO count differs from the modulus
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - transistor cycles
   * - sign_err, corrections of the wrong sign
     - 0 of 10
     - 0 of 10
     - 0 of 7
     - transistor cycles
   * - power_mw, analog blocks with clk_out into 250 fF
     - 1.91 mW
     - 1.52 mW
     - 2.37 mW
     - transistor cycles
   * - band, vctrl preset, DTC step and K
     - 9, 0.368 V, 1.71 ps, 2339
     - 2, 0.247 V, 2.74 ps, 1460
     - 20, 0.353 V, 1.04 ps, 3856
     - block runs

These come from the ``signoff run`` of the clean-clone ``.ci/run`` of 8c6915f (schematic). The
settling run is sensitive to its start within a few ppm: the same bench at tt on the tree just
before it, whose probe ran without the finer step around div, started its second edge pair
47.0 ps apart against 50.6 ps and settled after 93 cycles at 22.6 ppm and 7.3%.

The phase-domain ring and divider moved the figures a little. Against the clean-clone run of
aaffb2b, lock_ppm went from 21.6, 23.1 (unsettled at its cap of 100) and 9.0 ppm to 18.4, 27.4
and 8.5 ppm, step_err_pct from 7.5, 4.7 and 8.2% to 7.0, 6.6 and 6.8%, and the settled error
from -5.4, -6.8 and -5.0 ps to -4.8, -8.4 and -3.2 ps. div now reaches the logic after its
clock-to-div delay instead of before it, and through the inverter pair. At ss the run now
settles after 105 cycles. A correction's sign is judged against the settled phase error, since
the pump and PFD settle the loop at that static offset before trim, and cycles within 5 ps of it
are not judged. The power row is held at tt only.

The cap outside the windows was checked once by halving it, on the settling run alone
(``python3 -m benches.loop --settle-only --blocks B``, in the environment that signoff gives the
bench at tt, with B the model bench's block record at tt from the clean-clone run of aaffb2b):
with a 10 ps cap (``--quiet-step 10e-12``) against 20 ps, lock_ppm went from 22.56 to 22.61 ppm
and step_err_pct from 7.31 to 7.34%, both under 0.5%, for 7% more CPU. That pair of runs was
made on the tree just before 8c6915f.

.. image:: img/lock_transient_tt.png

The lock transient above comes from the settling run at tt of ``signoff sim
signoff/vista_strobe.toml loop --corner tt`` on the tree just before 8c6915f, the run that
settled after 93 cycles (schematic, phase-domain ring and divider, generated by
``tools/plots.py``).

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings of the ranges: slow and
cold (ss process, 0.665 V, -40 °C), fast and hot at low supply (ff process, 0.665 V, 125 °C), and
the passives against the transistors (R and C at +20% on the ff process, at -20% on the ss
process). The table below is its output (schematic). The vco, dtc, div and pfd columns come from
the target's run at 74d8518, and the cp figures from the cp bench rerun at the same crossings
with the pump's units in parallel (755236e), which replaced the cp of that run.

.. include:: tables/crossings.rst

Every row that ran is met at every crossing. Three benches stopped, and those crossings are on the
pending list. At fast and hot the vco bench stopped in its -40 °C drift run, whose operating point
at 0.665 V on the ff process did not converge, so the tuning rows have no value there (the figures
shown came before the stop). At ss with the passives at -20% the pfd bench stopped on a time step
in its first pulse run. The cp bench stopped in its precharge or spread runs at slow and cold,
and its window error of 8.9% at ss with the passives at -20% is the largest, inside the 10% the
plan allows. The model and band search have not been run at the crossings.

Doubled wire loads
------------------

``make wireload`` runs every bench that carries a row at 0.15 fF and at 0.3 fF a local net, the
model bench on those runs included, and writes its table to ``doc/tables/wireload.rst``. It has
not been run yet, so the doubled-load margins are not known. The wire-load fault
(``doc/faults.rst``) shows that the TSPC divider misses 8 to 9 of its moduli at ten times the
estimate, so the divider at the ring's top is the first row to watch.

Logic flow
----------

The logic goes through the kit's stock OpenROAD flow for ASAP7 by ``make flow`` (the flow bench
in CI), with timing at the slow and fast Liberty corners and a 5% derate. The clocks, port
budgets and crossings of its SDC are described in ``doc/loop_logic.rst``. In the clean-clone
``.ci/run`` of fffb4b4 the flow bench gave 0 route violations, a worst setup slack of 99 ps
(slow corner) and a worst hold slack of 14 ps (fast corner) on the routed logic's extracted
parasitics, in 1,824 µm² of standard cells. The flow's first run found the DTC code 1.22 ns late at the slow corner, and
the code is now registered (``doc/failures/rtl-dtc-code-timing.rst``). The logic's power is not
yet estimated and is not part of the power row.

Faults
------

Five planted faults come with the parts they test (``doc/faults.rst``): the lock window cut to 110
cycles (logic bench), the filter's R1 drawn at half its value (phase margin in the model), bit 3
of the ring's band bank at bit 4's capacitor (band overlap), the wire load written ten times
too large (divider moduli) and detailed routing capped at its second pass (route violations in
the flow).

CI time
-------

A CI machine may have two cores, so the whole of ``.ci/run`` is budgeted at 200 CPU-minutes
(user and system time of the run and all its children) and aims at 30 minutes of wall time on
8 cores. Every bench prints its own CPU and wall minutes as its last line, pass or fail
(``strobe/bench.py``), and ``.ci/run`` ends with the table of them by bench, corner and fault
and the whole run's time from bash's ``times``. ``make budget`` writes that table from the
last run to ``doc/tables/budget.rst`` (``tools/budget.py``). The table below is from the
clean-clone ``.ci/run`` of a12eaaa on 8 cores that nothing else used, with an empty HOME. It was
green (SIGNOFF OPEN, random jitter the one pending row, faults 5 of 5).

.. include:: tables/budget.rst

That run took 84.4 minutes of wall time and 533.8 CPU-minutes, so neither the 200 CPU-minutes
nor the 30 minutes is met. Against the clean-clone run of 3810a57 (499.4 CPU-minutes, 92.3 wall
minutes, not green, two cores shared with lms runs), the lms bench went from between 36.0 and
37.5 CPU-minutes a corner to between 46.9 and 48.2, with the longer spur record, the LMS gear
and the four runs at the repeating words since then, and the loop bench from between 40.1 and
47.3 to between 44.2 and 45.9.

The run of 3810a57 was not green. At ff the pump bench and the model bench ran decks
again at a finer step after ngspice stopped them, and their output carried ngspice's error, so
sign-off took no figure from them, and the filter fault then had no phase margin to catch. The
benches now start ff at a step that goes through (the pump's decks at 1 ps, the model's PFD and
sense decks at 3 ps, and the ring estimate's held decks without a second nodeset on the bias
cell; ``doc/budget/pump.rst`` and ``doc/budget/model.rst``). The pump bench then takes about
24 CPU-minutes at ff.

Two later clean-clone runs, of f48266d (those repairs) and of fffb4b4 (with the logic repairs,
the tone criterion and the LMS fixed point as well), were started 20 minutes apart and shared
the 8 cores. Under that doubled load the flow of the first passed its 60-minute time-out in
routing, and the div benches of the second passed their 30 minutes, so neither run is green,
and the div bench now has 60 minutes and the flow 90. Every other row of the run of fffb4b4 gave
its figure: 25 of its 27 spec items passed, random jitter is the pending one, the flow routed
with no violation at 0.099 ns of setup slack at slow and 0.014 ns of hold slack at fast in 44.2
CPU-minutes, the lms bench took 40.7, 38.9 and 39.6 CPU-minutes at tt, ss and ff, and 676 tests
passed. The div rows were met at every corner in the run of f48266d, on the same divider and
cells.

This tree adds to the run in three places, each for calibration that no bench ran before. The
block runs of the model, loop and lms benches measure the precharge ladder's source resistance
(one DC deck, under a CPU-second) and whether the PFD stays idle under precharge (a four-cycle
deck, 19 to 27 CPU-seconds). The lms bench runs ten dies at N = 13 + 1/32 and 18 + 1/16 from
±30% through the LMS budget alone, four runs of 20,000 cycles beside its twelve of 52,768,
about 13% more of its logic time. The logic bench runs the rate switch at ss and ff as well as
at tt. The Kvco count on transistors takes about 90 CPU-minutes at one corner, so it stays out
of CI (``make kvco-count``).

The floors add to more than 200 CPU-minutes after the recorded attempts: the loop bench about
40 a corner (its transistor run), the lms bench about 37 to 40 with the longer spur record, the
flow 38.6 alone and 44 to 48 in CI, and the pump 24 at ff.

Each bench's attempts, the runs that measured them, the convergence runs of each cut that
changed a step and each figure before and after are in ``doc/budget/`` (loop, lms, model,
pump, vco, dtc, div, flow and logic). The cuts keep every limit, corner, die, word, start,
seed, cycle count and criterion. A block run measures only the points its bench reads (the
ring's bands that band search may visit, the DTC codes the loop or the dies reach), saves only
the vectors it writes, and runs at the largest step that its own convergence run allowed and that goes
through at the corner. Before these cuts, the clean-clone
``.ci/run`` of 8c6915f took 83.7 minutes of wall time and 578 CPU-minutes, with the loop bench
at 41.3, 40.4 and 42.3 CPU-minutes and the lms bench at 34.9, 34.2 and 33.2 at tt, ss and ff.

What is estimated and what is pending
-------------------------------------

Random jitter and phase noise are estimates from device noise (``strobe/noise.py`` through
``model/noise.py``), because ngspice has no periodic noise analysis and its devices are silent
in transient. The bandwidth, margin, lock, spur, gain-error, noise-bandwidth, MASH and rate
switch figures are model figures on schematic block runs. Every other figure comes from the
schematic. The pump and DTC offsets above are before trim. The lms bench's gain-error and spur runs
take the pump's trim from its own loop, so they are after trim. The rows in
``signoff/pending`` are listed there with their reasons and are printed by every sign-off run.
