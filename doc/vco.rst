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
with temperature. The two parts are mirrored into the 32 fin diode N13, which
carries 80 uA at tt, and N14 copies 10 uA of it into the pbias diode. The
nbias branch is eight times its first size, at the same density, because it
must charge the ring's 13 pF bias filter within the sequencer's 0.5 us bias
wait. nbias and
pbias each carry a 200 fF decoupling cap. The cell carries its tt operating
point as a .nodeset, because with the larger branch some decks no longer found
their operating point on the core.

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

The ring is three slvt inverters (160 fins each, l=40n) that take their supply
from one current-fed node, vring, so the current into vring sets the speed.
That current is eight times the current of the pmos diode N3, which is the sum
of a fixed 130 uA from nbias (N1, 26 units) and a vctrl path. The vctrl path is
one 256 fin slvt nmos with 5.25 kohm in its source. The device is wide enough
to stay linear down to about 0.2 V, and the resistor sets the slope, so the
fixed path carries most of the current and Kvco/f sits near 0.6 per volt at
tt.

N1's gate takes nbias through R5 (50 kohm) and C23 (13 pF), a 650 ns pole
at 245 kHz, well inside the 4 MHz loop. Without it the bias cell's noise
reaches vring unfiltered and sets the ring's phase noise (``doc/noise.rst``).
Above the pole the resistor's own noise falls as 1/(R·(ωC)²), so a larger R
is quieter there. Two 8 fin lvt switches in parallel, N34 on pre0 and N35 on
pre1, short R5 whenever the filter precharge code pre is nonzero. The
sequencer keeps pre nonzero through the bias wait, band search and the Kvco
counts, so the cap charges straight from nbias, and the filter only acts once
the loop is closed with pre = 0.
With the bias cell's 80 uA output, N1's current is within 1% of its final
value 236 ns after a 1 ns supply ramp at tt and 394 ns at ss. Opening the
switches moves it by under 0.01%, and it then holds within 0.01% for 1.5 us
(``doc/failures/vco-bias-filter.rst``). The loop bench drives pre as the
sequencer does, set through its power-up and zero once the loop runs, and at
tt it still locks to 17 ppm with no count or sign errors.

The inverters run at about 7 uA a fin. At that density the inverter pair sits
close to its zero-temperature-coefficient point, so vring no longer falls much
as the die warms and the ring barely speeds up at a fixed current. This
cancels most of the drift that the vctrl path adds, because that path's gate
voltage does fall with temperature. We use slvt rather than lvt to keep vring
near 0.49 V at ss, where the source N4 still needs about 0.16 V
(``doc/failures/vco-dense-ring-headroom.rst``). N3 and N4 run at about
1 uA a fin for the same reason.

Every ring node carries 94 fF, five band caps through rvt switches to vss, and
the input of an AC-coupled restoring inverter. The third stage's restorer
drives the output inverter. The restorers on the other two stages are dummies
that keep the three loads equal. Band code 0 is the fastest and 31 the
slowest. The band caps are 1.15, 2.2, 4.2, 8.2 and 16 units of 10.9 fF rather
than plain binary values, because an off switch holds back a larger share of a
small cap.

Every ring device and cap, the restorers and the ring current are 16 times
the first cut's, and the fixed cap and band unit were then retuned for the
band plan below. The ring draws about 1.1 mW at tt, 12 times the first cut,
so its thermal phase-noise floor is about 11 dB lower. Scaling the 0.09 mW
ring's -80 dBc/Hz at 1 MHz from 4 GHz gives an estimate of about -91 dBc/Hz,
and a Hajimiri white-noise estimate with the ring's power, a 0.47 V swing
and a characteristic voltage of 0.1 to 0.2 V gives -91 to -94 dBc/Hz. Both
are hand estimates that leave out flicker noise. The
output inverter keeps its 4 fins, so the divider and obuf see the same drive
and load as before.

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
vco    nbias  input    from bias, through the filter to 52 fins of gate
vco    band0  input    band bit 0 (LSB), high adds cap and slows the ring
vco    band1  input    band bit 1
vco    band2  input    band bit 2
vco    band3  input    band bit 3
vco    band4  input    band bit 4 (MSB)
vco    pre0   input    precharge bit 0, high shorts the bias filter
vco    pre1   input    precharge bit 1, high shorts the bias filter
vco    out    output   rail-to-rail clock from a 4 fin inverter
=====  =====  =======  ==================================================

Testbench
---------

The vco bench (``benches/vco.py``, decks from ``strobe/vco.py``) gives every
oscillator its own bias cell and loads out as the top level does. Out drives
the divider's input inverter, and obuf into the PHY's 250 fF, and carries
{cwire}. The rest of the chain is left out because out only sees the
inverter's 2-fin gate. With the whole chain at modulus 16, a deck ran 14 times
slower and the frequencies moved by under 1 MHz, and dropping the first 2/3
cell as well halved the time of a deck and moved band 9 by 6 ppm
(``doc/budget/vco.rst``). Out is held low until the
start, because the restorer holds it at mid-rail in the operating point and
the 2/3 cell has no operating point there. The rings run with pre = 0, as in
lock. Every deck carries a .nodeset of the bias cell's operating point at its
corner and temperature, without which the transient's operating point failed
at ff and in the 15 C run at tt.

Every band is run at vctrl 0.15 V, vdd/2 and 0.50 V, with one oscillator per
deck. The first two bands of each sweep run for 4 ns at a step of at most
1.5 ps. After that, each band is planned from a straight line through the
periods of the three bands just below it. It runs for 12 predicted periods at
1/60 of a period per step, and never at more than 4 ps. The frequency is taken
from the rising edges after the first six, by which the fastest bands are
within 0.05% of their settled period. A run with fewer than four edges left
runs once more for twice as long. A run that gets fewer than 50 steps per cycle
runs again at a step from its measured frequency. The bench's CPU time is
recorded in ``doc/budget/vco.rst``.

Results
-------

The figures below come from the schematic, from
``signoff sim signoff/vista_strobe.toml vco --corner CORNER`` with out loaded
as described above, before the decks were made lean and the runs shorter. At tt
the present bench moves no frequency figure by more than 0.1%
(``doc/budget/vco.rst``). Kvco, power and drift are taken in the lock band, the
band whose vdd/2 frequency is nearest the loop's design point of 4.075 GHz
(N = 16.3). Kvco is the slope between vdd/2 ± 50 mV, and the drift is the
difference between runs 10 K either side of the corner temperature at
vctrl = vdd/2. The tuning margin is the room left in the window after one band
step plus 1.6% either way, over every band. The lock margin takes only the
bands that serve 3.2 to 4.8 GHz and also counts the drift over the rest of
-40 to 125 C on the side it uses. The bias ratios are taken at each corner's
process and supply.

=================  ======  ======  ======  ==========================================
Figure             tt      ss      ff      Meaning
=================  ======  ======  ======  ==========================================
fmin_ghz           1.710   1.197   2.616   lowest frequency in the window (band 31)
fmax_ghz           7.513   5.237   10.86   highest frequency in the window (band 0)
overlap_min_pct    12.7    5.0     17.9    least overlap of neighbours, 3.2 to 4.8 GHz
fmid_fastest_ghz   6.988   4.962   10.09   band 0 at vdd/2
fmid_slowest_ghz   1.940   1.309   3.040   band 31 at vdd/2
tuning_margin_pct  -2.3    -4.5    -1.5    room after one band step plus 1.6% each way
lock_band          9       3       20      band nearest 4.075 GHz at vdd/2
kvco_ghz_per_v     2.33    1.65    2.74    Kvco in the lock band at vdd/2
kvco_ratio         0.58    0.42    0.67    Kvco/f in the lock band, per volt
drift_pct_per_k    0.018   0.016   0.006   lock band at vdd/2
lock_margin_pct    -1.5    -7.1    2.8     as tuning margin, lock bands, drift added
power_mw           1.124   0.892   1.491   ring and restorers, lock band
bias_unit_ua       5.01    4.18    6.31    nmos unit current
bias_ir_m40        0.998   0.986   0.997   unit current times R, -40 C over 25 C
bias_ir_125        1.013   1.010   1.018   unit current times R, 125 C over 25 C
bias_power_uw      74.8    60.2    97.8    bias cell alone
bias_settle_ns     13.7    20.8    8.5     nbias, pbias within 1% after a 1 ns ramp
=================  ======  ======  ======  ==========================================

With R = 4 kohm, C1/C2 = 36/2.8 and Icp·R held by the bias, the measured
Kvco puts the 4 MHz crossover at icp = 7.0 at tt, 12.7 at ss and 5.0 at ff.
The first cut needed icp = 0 at tt.

The tt span is much wider than the 3.2 to 4.8 GHz the loop needs because the
ring's frequency follows 1/(rscale·cscale). The fixed current scales with
1/rscale and the band caps with cscale, so band 0 at ss runs at 0.71 of tt
and band 31 at ff at 1.57 of tt at vdd/2. The R6 targets hold with 1.7% to
spare at ss (4.96 GHz against 4.88) and 3.4% at ff (3.04 GHz against 3.15).

Open points
-----------

The band step is too coarse at the fast end for a locked band to keep a band
step, 1.6% and its drift inside the window at ss and tt
(``doc/failures/vco-band-step.rst``). The bank needs finer steps there, which
takes a sixth band bit or a different bank.

The phase-noise figures above are hand estimates for the stages alone. The
device-noise estimate (``doc/noise.rst``) puts the stage nodes at -89 to
-93 dBc/Hz at 1 MHz, close to the hand figure. With the bias filter in, the
bias cell gives only 3% of vring's current noise at 1 MHz at tt, but vring
still sits about 14 dB above the stages there. The model bench's random
jitter is 6.9 ps at tt, 4.7 ps at ss and 7.5 ps at ff against the 5 ps limit
(``doc/failures/vco-supply-noise-floor.rst``).

The bench's time is set out in ``doc/budget/vco.rst``.
