vista-strobe datasheet
======================

vista-strobe multiplies a 250 MHz reference to 3.2 to 4.8 GHz for the write clock of a mobile
DRAM PHY. It is a charge-pump PLL with a three-stage current-starved ring, a 2/3-cell divider
chain dithered by a 20-bit MASH 1-1, and a 10-bit DTC in the reference path that removes the
MASH error before the phase detector. A sense flip-flop beside the detector gives the sign of the
residual error, which sign-LMS correlates with the MASH residue to hold the DTC gain, and a trim
loop centres the pump's UP/DN balance.

This is the first cut of the whole loop. Every analog block is a transistor schematic on the
ASAP7 predictive models with 0.15 fF on every local net. Nothing is drawn, so every figure below
comes from the schematic unless it says model. The loop model, band search, lock detection, the
sequencer and the register block are not built yet, and their rows are pending.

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
     - divider output, sign of the residual phase error (1: div led), long-pulse flag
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
     - Kvco/f at vdd/2, band 16
     - 0.93 /V
     - 0.75 /V
     - 1.01 /V
     - vco
   * - vco
     - drift at fixed vctrl, band 16 (corner ±10 K)
     - 0.073 %/K
     - 0.093 %/K
     - 0.047 %/K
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
   * - div
     - clock from the ring's band 0 with vctrl at vdd; moduli 11 to 21 failed
     - 7.90 GHz, 0
     - 6.04 GHz, 0
     - 10.64 GHz, 0
     - div
   * - div
     - VCO edge to div edge
     - 43.6 ps
     - 62.8 ps
     - 31.2 ps
     - div
   * - pump
     - reference spur, worst of seeds 1 to 3, before trim, with the bench's own Kvco
     - -83.9 dBc
     - -85.4 dBc
     - -78.8 dBc
     - pump
   * - obuf
     - rise and fall into 250 fF at 4.8 GHz, duty cycle
     - 36.6/37.7 ps, 50.2%
     - 67.7/65.1 ps, 49.6%
     - 20.0/21.8 ps, 50.1%
     - div

The pump's UP-to-DN spread under 15 mV of threshold mismatch is about 47% (1σ, 20 seeds of the
cp alone at tt), beyond the ±40% of the trim, so the gain-error rows of the model are not yet
in reach. The DTC's end-point INL of 12 ps at tt is far above the 1.5 ps goal and will show in
the fractional spur; the model is to use the measured bit weights.

Closed loop
-----------

The loop bench (``benches/loop.py``, ``signoff sim signoff/vista_strobe.toml loop --corner tt``)
runs N = 16.3 (4.075 GHz) in three steps.

1. Block runs at the corner fit the behavioural parts and the presets. A binary search over the
   bands at vdd/2 picks the band, seven points of that band's tuning curve (0.05 to 0.65 V)
   become the behavioural ring's table and give the vctrl preset, nine DTC codes give the DTC
   step and so K, and a short run of the divider chain at the target frequency gives the delay
   from a VCO edge to div.
2. The settling run keeps the bias, DTC, PFD, pump and filter on transistors and the loop logic
   in Icarus through d_cosim, with the ring as an XSPICE d_osc on the fitted table and the
   divider as a counter in the co-simulated Verilog, delayed by the fitted clock-to-div time. It
   starts from the preset band, icp = 8, trim = 16, K and vctrl. The logic's reset state runs the
   first divider cycles at nint, off the MASH's grid, so the reference is placed by short runs
   until the second edge pair, the first on that grid, is 50 ps apart (within 3 ps). The run lasts 60
   reference cycles, and lock_ppm is the oscillator's frequency error from the drift of the
   phase error over the last 30.
3. Ten reference cycles then run with every block on transistors, started in lock from the
   settled filter voltages with div 30 ps behind refd on the first pair. count_err counts the
   cycles whose VCO edge count differs from the modulus the logic set, and sign_err the cycles
   whose charge into the filter has the wrong sign for the phase error. power_mw is the mean
   supply power of the analog blocks over those cycles, with clk_out driving 250 fF. The logic
   is not in it.

The specification allows this two-run route when a closed loop on transistors would take over
30 minutes a corner. The bench measures it: the ten transistor cycles cost about 8 minutes of
CPU, which puts a 60-cycle settling run on transistors at about 34 to 38 minutes, so the bench
takes the route with the behavioural ring and divider (``route = 2``). The route is fixed in
the bench from that measurement, and every run prints the estimate again.

.. list-table::
   :header-rows: 1
   :widths: 40 22 38

   * - Figure
     - tt
     - Run
   * - lock_ppm, frequency error over the last 30 cycles
     - 28.8 ppm
     - settling run
   * - phase error at the second edge pair (start), and at the first
     - 47.8 ps, 127.5 ps
     - settling run
   * - settled phase error, mean and spread over the last 30 cycles
     - -8.2 ps, 1.4 ps rms
     - settling run
   * - count_err, cycles whose VCO count differs from the modulus
     - 0 of 8
     - transistor cycles
   * - sign_err, corrections of the wrong sign
     - 0 of 9 judged
     - transistor cycles
   * - power_mw, analog blocks with clk_out into 250 fF
     - 0.81 mW
     - transistor cycles
   * - band, vctrl preset, DTC step and K
     - 9, 0.347 V, 1.62 ps, 2476
     - block runs
   * - bench time, wall and CPU (other runs sharing the machine)
     - 24.9 min, 23.5 min
     - whole bench
   * - CPU of the ten transistor cycles, and of a transistor settling run
     - 8.0 min, 38.3 min (estimate)
     - transistor cycles

These come from ``signoff sim signoff/vista_strobe.toml loop --corner tt`` on this release. A
correction's sign is judged against the settled phase error of the settling run, since the
pump and PFD settle the loop at that static offset before trim, and cycles within 5 ps of it
are not judged. The transistor cycles start from the logic's reset state, so their second pair
is 0.3 VCO periods off the first as in the settling run.

At ss and ff the settling runs of the sign-off run lock too (8.4 and 4.3 ppm over the last 30
cycles, with the reference placed on the first edge pair, before the second-pair placement was
added). The bench then stops in its transistor phase. At ss the whole loop's divider gives its
first edge at 0.26 ns, before any reference edge can, and at ff the power-up run of the whole
loop stops on a time step too small. lock_corners, lock_count and lock_sign stay on the pending
list until those two are mended.

.. image:: img/lock_transient_tt.png

The lock transient above comes from the settling run at tt (schematic, behavioural ring and
divider, generated by ``tools/plots.py``).

What is estimated and what is pending
-------------------------------------

No random jitter or phase noise figure is given yet. ngspice has no periodic noise analysis and
its devices are silent in transient, so jitter will be an estimate from device noise through the
model, and the model is not built. The rows in ``signoff/pending`` are listed there with their
reasons and are printed by every sign-off run.
