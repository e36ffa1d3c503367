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
     - 1635 ps
     - 2724 ps
     - 984 ps
     - dtc
   * - dtc
     - step (LSB), and end-point INL at the major transitions
     - 1.62 ps, 12.3 ps
     - 2.71 ps, 20.3 ps
     - 0.97 ps, 6.7 ps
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
     - 49.6 µA, 5.8%
     -
     -
     - cp
   * - cp
     - DN trim range and largest step
     - -39.5 to +36.5%, 2.5%
     -
     -
     - cp
   * - cp
     - UP-to-DN spread before trim, 1σ and worst of seeds 1 to 20 (15 mV σ)
     - 48.8%, +136%
     -
     -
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

The pump's UP-to-DN spread under 15 mV of threshold mismatch is 48.8% (1σ, 20 seeds of the cp
alone at tt), and 8 of the 20 seeds lie outside the ±40% trim. The worst seed's static offset
stalls sign-LMS, so the model's gain-error, fractional-spur and rate-switch rows are missed with
it (see Model). The DTC's end-point INL of 12 ps at tt is far above the 1.5 ps goal, and the
model takes the measured curve with its bow.

Model
-----

The model bench (``benches/model.py``, ``signoff sim signoff/vista_strobe.toml model --corner
C``) measures every block at the corner (``strobe/blocks.py``: ring curves of all 32 bands,
DTC codes with three mismatch seeds, pump currents for 20 seeds, sense offset, filter and divider
delay) and the device noise (``strobe/noise.py``), then runs the model. The bandwidth and
margin come from the loop gain with icp from the RTL's count law on integer counts, at N = 12.8
and 19.2. The rows that need the logic (lock, gain error, spur, rate switch) run vista_logic in
Icarus under cocotb, closed around the sampled plant, with the worst of the 20 pump seeds and
the worst DTC seed. Every figure below is a model figure on schematic block runs, and the jitter
is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - bw_mhz, worst of N = 12.8 and 19.2
     - 3.88
     - 4.04
     - 3.74
     - 2.5 to 6
   * - icp from the count calibration, N = 12.8 and 19.2
     - 6, 7
     - 12, 15
     - 3, 5
     -
   * - pm_deg
     - 59.9
     - 57.9
     - 56.3
     - ≥ 50
   * - lock_us, reset to 100 ppm, band search included
     - 6.32
     - 6.14
     - 6.26
     - ≤ 10
   * - rj_ps, 10 kHz to 100 MHz (estimate)
     - 6.9
     - 4.7
     - 7.5
     - ≤ 5
   * - frac_spur_dbc, worst word after LMS
     - -26.9
     - -41.8
     - -4.2
     - ≤ -32
   * - gain_err_pct, worst of +30% and -30% starts
     - 30.0
     - 30.0
     - 30.0
     - ≤ 2
   * - bl_err_pct, noise bandwidth against the closed form
     - 4.4
     - 1.9
     - 6.2
     - ≤ 10
   * - mash_err_pct, MASH spectrum against the closed form
     - 1.6
     - 1.6
     - 1.6
     - ≤ 10
   * - relock_us, 3.2 to 4.8 GHz and back
     - 6.79
     - 6.00
     - none
     - ≤ 10
   * - switch_gain_err_pct
     - 11.2
     - 11.3
     - 10.5
     - ≤ 2

These come from the ``signoff run`` of the clean-clone ``.ci/run`` described under Closed loop.
relock_us at tt and ss is read from the model bench's own log in that run, since sign-off does
not print a row's values while one corner has none. The bandwidth, margin, lock time, noise
bandwidth and MASH rows are met at every corner. The gain error stays at its start because the
worst pump seed (UP about 5 times DN at tt) lies outside the trim, so its static offset holds
the sense bit on one side and sign-LMS cannot move K. The fractional spur and the rate switch
follow from that, and at ff the loop does not return to 100 ppm after the switch, so no
relock time is printed. At ss the same seed stays inside the trim and the spur is met.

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

1. The block runs of the model bench (``strobe/blocks.py``) give the band (binary search at
   vdd/2, then the nearer neighbour), that band's tuning curve and the vctrl preset, the DTC
   step and so K, and the delay from a VCO edge to div.
2. The settling run keeps the bias, DTC, PFD, pump and filter on transistors and the loop logic
   in Icarus through d_cosim, with the ring as an XSPICE d_osc on the measured curve and the
   divider as a counter in the co-simulated Verilog, delayed by the measured clock-to-div time.
   It starts from the preset band, icp = 8, trim = 16, K and vctrl. The reference is placed by
   short runs until the second edge pair, the first on the MASH's grid, is 50 ps apart (within
   3 ps). The run goes on in pieces of four reference cycles (ngspice pipe mode) until it has
   settled: the last 24 phase errors lie within 2 ps rms of their fitted line, drift by under
   3 ps across the window (about 31 ppm), and the means of the last two 24-cycle windows agree
   within 3 ps. It stops at 100 cycles if that never happens. lock_ppm is the frequency error
   from the phase drift over the last window, and the bench prints how many cycles it ran.
3. Ten reference cycles then run with every block on transistors, started in lock from the
   settled filter voltages, with the power-up state taken eight ring cycles before a div edge so
   that the first div edge follows the first reference edge. count_err counts the cycles whose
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
     - 17.3 ppm
     - 23.0 ppm
     - 6.7 ppm
     - settling run
   * - cycles run, settled, spread and drift over the last window
     - 93, yes, 1.43 ps, 1.59 ps
     - 100, no (cap), 1.13 ps, 2.12 ps
     - 89, yes, 0.79 ps, 0.61 ps
     - settling run
   * - settled phase error
     - -6.3 ps
     - -7.1 ps
     - -5.7 ps
     - settling run
   * - count_err, cycles whose VCO count differs from the modulus
     - 0 of 8
     - 0 of 8
     - 0 of 8
     - transistor cycles
   * - sign_err, corrections of the wrong sign
     - 0 of 10
     - 0 of 10
     - 0 of 9
     - transistor cycles
   * - step_err_pct, model against the settling run
     - 6.9%
     - 6.2%
     - 6.2%
     - model and settling run
   * - power_mw, analog blocks with clk_out into 250 fF
     - 1.91 mW
     - 1.51 mW
     - 2.38 mW
     - transistor cycles
   * - band, vctrl preset, DTC step and K
     - 9, 0.367 V, 1.63 ps, 2457
     - 2, 0.247 V, 2.71 ps, 1475
     - 20, 0.352 V, 0.965 ps, 4146
     - block runs
   * - bench wall time (CI, other benches sharing the 8 cores)
     - 17.2 min
     - 16.8 min
     - 15.6 min
     - whole bench

These come from the ``signoff run`` of a clean-clone ``.ci/run`` of this release (1,988 s, or
33.1 minutes, of wall time on 8 cores, of which the spec check took 1,886 s; SIGNOFF OPEN, with
every failing item listed in ``signoff/pending``). The loop bench now runs its transistor
cycles beside the settling run, so its wall time is about half its CPU time. At ss the settling run reached its cap of 100 cycles without meeting the
two-window test, so it prints settled = 0 and lock_ppm is taken over its last 24 cycles. A
correction's sign is judged against the settled phase error, since the pump and PFD settle the
loop at that static offset before trim, and cycles within 5 ps of it are not judged. The power
row is held at tt only. The lock transient plot below is from the first loop's settling run at
tt and has not been regenerated for the rescaled ring.

.. image:: img/lock_transient_tt.png

The lock transient above comes from the settling run at tt (schematic, behavioural ring and
divider, generated by ``tools/plots.py``).

What is estimated and what is pending
-------------------------------------

Random jitter and phase noise are estimates from device noise (``strobe/noise.py`` through
``model/noise.py``), because ngspice has no periodic noise analysis and its devices are silent
in transient. The bandwidth, margin, lock, spur, gain-error, noise-bandwidth, MASH and rate
switch figures are model figures on schematic block runs. Every other figure comes from the
schematic. The pump and DTC offsets above are before trim. The model's gain-error and spur runs
take the pump's trim from its own loop, so they are after trim. The rows in
``signoff/pending`` are listed there with their reasons and are printed by every sign-off run.
