Bias cell and ring oscillator
=============================

Bias cell
---------

The bias cell sums a PTAT current and a CTAT current so that the unit current
times the cell's own resistor stays flat from -40 to 125 C. Since the loop
filter's resistor scales with rscale as R1 and R2 do, Icp·R then holds the
loop bandwidth over temperature and passive spread.

The PTAT part comes from a 1:8 lvt beta multiplier in weak inversion (N1 to
N4), which drops nVT·ln 8 across R1 (26 kohm, about 3 uA). We use lvt devices
there so the diode stack fits under 0.665 V. A 500 kohm pull-up and N5, N6
start it: while the core is off, kick is high and N6 pulls current out of the
pmos gate line. Once the core runs, N5 pulls kick low and N6 turns off.

The CTAT part is the gate voltage of N8, a 20 fin rvt device at about 1.5 uA,
held across R2 (35.8 kohm) by the slvt follower N9. N8 has to sit in deep
subthreshold, since at moderate density an ASAP7 gate voltage hardly moves
with temperature. The two parts are mirrored into the 4 fin diode N13, which
carries 10 uA at tt. nbias and pbias each carry a 200 fF decoupling cap.

A mirror device with the published size and its gate on the bias line gives
the unit current:

=====  ============================================  ==============
Line   Unit device                                   Current at tt
=====  ============================================  ==============
nbias  nmos_rvt l=40n nfin=2, drain above 0.15 V     5.0 uA sunk
pbias  pmos_rvt l=40n nfin=2, drain below vdd-0.15   4.8 uA sourced
=====  ============================================  ==============

Oscillator
----------

The ring is three inverters (24 fin lvt, l=40n) that take their supply from
one current-fed node, vring, so the current into vring sets the speed. That
current is twice the current of the diode N3, which is the sum of a fixed
30 uA from nbias (N1, six units) and a vctrl path. The vctrl path is one slvt
nmos with 15 kohm in its source. It is nearly off at 0.15 V and adds current
almost linearly above 0.25 V, so frequency rises with vctrl.

Every ring node carries 4 fF, five band caps through rvt switches to vss, and
the input of an AC-coupled restoring inverter. The third stage's restorer
drives the output inverter. The restorers on the other two stages are
dummies that keep the three loads equal. Band code 0 is the fastest and 31
the slowest. The band caps are 1.15, 2.2, 4.2, 8.2 and 16 units of 0.7 fF
rather than plain binary values, because an off switch holds back a larger
share of a small cap.

Ports
-----

=====  =====  =======  ==================================================
Cell   Port   Dir      Function
=====  =====  =======  ==================================================
bias   vdd    supply   0.7 V
bias   vss    supply   ground
bias   nbias  output   gate line of the nmos unit (5 uA a nfin=2 device)
bias   pbias  output   gate line of the pmos unit
vco    vdd    supply   0.7 V
vco    vss    supply   ground
vco    vctrl  input    control voltage, window 0.15 to 0.50 V
vco    nbias  input    from bias, loads it with 12 fins of gate
vco    band0  input    band bit 0 (LSB), high adds cap and slows the ring
vco    band1  input    band bit 1
vco    band2  input    band bit 2
vco    band3  input    band bit 3
vco    band4  input    band bit 4 (MSB)
vco    out    output   rail-to-rail clock from a 4 fin inverter
=====  =====  =======  ==================================================

Testbench
---------

The vco bench (``benches/vco.py``, decks from ``strobe/vco.py``) gives every
oscillator its own bias cell and loads out as the top level does. Out drives
the divider's two-inverter input buffer and its first 2/3 cell, which divides
by 2 with p low. It also drives obuf into the PHY's 250 fF and carries
{cwire}. The rest of the chain is left out because out only sees the
buffer's 2-fin gate. With the whole chain at modulus 16, a deck ran 14 times
slower and the frequencies moved by under 1 MHz. Out is held low until the
start, because the restorer holds it at mid-rail in the operating point and
the 2/3 cell has no operating point there.

Every band is run at vctrl 0.15 V, vdd/2 and 0.50 V, with one oscillator per
deck. The first two bands of each sweep run for 4 ns at a step of at most
1.5 ps. After that, each band is planned from a straight line through the
periods of the three bands just below it. It runs for 20 predicted periods at
1/60 of a period per step, and never at more than 4 ps. The frequency is taken
from the rising edges after the first quarter of the run. A run fails if it
gets fewer than 50 steps per cycle, so a band that runs more than 20% faster
than predicted fails too. The whole bench takes about 7.5 minutes at tt, 9 at
ss and 8 at ff.

Results
-------

The figures below come from the schematic, from
``signoff sim signoff/vista_strobe.toml vco --corner CORNER`` with out loaded
as described above. Kvco is the slope between vdd/2 ± 50 mV in band 16, and
the drift is the difference between runs 10 K either side of the corner
temperature at vctrl = vdd/2. The bias ratios are taken at each corner's
process and supply. The real load moves no frequency by more than 0.1% from
the earlier 2 fF stand-in, and the ring power drops by about 2%.

=================  ======  ======  ======  ==========================================
Figure             tt      ss      ff      Meaning
=================  ======  ======  ======  ==========================================
fmin_ghz           1.661   1.264   2.415   lowest frequency in the window (band 31)
fmax_ghz           7.604   5.934   9.981   highest frequency in the window (band 0)
overlap_min_pct    22.4    14.7    27.9    least overlap of neighbours, 3.2 to 4.8 GHz
fmid_fastest_ghz   6.801   5.419   8.928   band 0 at vdd/2
fmid_slowest_ghz   2.006   1.462   3.005   band 31 at vdd/2
tuning_margin_pct  3.59    0.62    4.66    room after one band step plus 1.6% each way
kvco_ratio         0.93    0.75    1.01    Kvco/f at vdd/2 in band 16, per volt
drift_pct_per_k    0.073   0.093   0.047   band 16 at vdd/2
power_mw           0.090   0.071   0.121   ring and restorers, band 16
bias_unit_ua       5.01    4.18    6.31    nmos unit current
bias_ir_m40        0.998   0.986   0.997   unit current times R, -40 C over 25 C
bias_ir_125        1.013   1.010   1.018   unit current times R, 125 C over 25 C
bias_power_uw      25.1    20.7    32.3    bias cell alone
bias_settle_ns     20.1    29.7    12.7    nbias, pbias within 1% after a 1 ns ramp
=================  ======  ======  ======  ==========================================

The tt span is much wider than the 3.2 to 4.8 GHz the loop needs because the
ring's frequency follows 1/(rscale·cscale). The fixed current scales with
1/rscale and the band caps with cscale, so at vdd/2 band 0 at ss runs at 0.80
of tt and band 31 at ff at 1.50 of tt. The targets at vdd/2 hold with some
margin (5.42 GHz against 4.88 at ss, 3.01 GHz against 3.15 at ff).

Open points
-----------

The drift is 0.073 %/K at tt and 0.093 %/K at ss against a goal of
0.05 %/K. It has not been split into its causes yet. The likely ones are the
ring's supply voltage, which falls with temperature at a fixed current, and
the gate voltage of the vctrl device, which falls too. Both raise the
frequency as the die warms.

The ring draws under 0.1 mW of its 2 mW budget. Its noise has not been
simulated yet. Scaling the current and every cap up together keeps the
frequencies and lowers the jitter.

The bench runs longer than the 5 minutes per corner we aim for. Most of the
time goes to the slow bands, whose step is capped at 4 ps, so fewer cycles
per run are the next thing to try.
