Device-noise estimate
=====================

strobe/noise.py gives the loop model one figure for each device-noise source at one corner:
the free-running ring's phase noise, the white jitter of the reference buffer, the DTC and the
PFD on each reference edge, and the pump's output current noise. It runs inside a command
bench as ``estimate(corner, folder, blocks, lock=None)`` and prints its CPU time, about a
minute at tt. ASAP7's model cards carry no noise parameters, so BSIM-CMG's default thermal
and flicker coefficients stand, and every figure it gives is an estimate.

Ring oscillator
---------------

We take the ring's impulse sensitivity function (ISF) from one transient of the ring with its
bias cell and its real loads (the divider's input buffer and the output buffer into 250 fF),
at the lock band and vctrl. Without a lock point we use the middle band of the curves at
0.3 V. The stage nodes are found from the netlist, not by name, so the estimate follows a
redrawn ring with the same ports. The loop is the longest cycle of gate-to-drain links between
the cell's internal nodes. We kick its first node, and a supply node is any non-rail source
of the devices that drive it (vring in the present ring).

The transient carries 20 charge kicks of 0.5 fC on the stage node and 6 on each supply node,
from one seeded PWL current source a node. Each kick sits at its own phase in a window of 6
periods (9 on a supply node, whose charge takes longer to leave). Two periods are left to
settle, and a line through the settled edges before and after the kick gives the phase step.
The run steps at most a hundredth of the period. At tt a two-hundredth moved the ring's
L(1 MHz) by 0.02 dB, Γ_rms by 0.5% and the ring's jitter by 0.3%.
Dividing by the kick charge gives the sensitivity Γ(x)/q_max in rad/C, and q_max is the node's
capacitance (from .ac at the bias points) times its swing. A Fourier fit to the fourth
harmonic gives Γ_rms (which includes the dc term) and Γ_dc.

The noise comes from .noise at six bias points over one period. At each point the kicked
node, its input and the supply node are held at their transient values, every other node
starts from a .nodeset, and a CCVS turns the current in each hold source into the noise
output, so .noise gives the short-circuit current noise into each held node. Each density is
split into a white level near dc, a flicker coefficient (density = white + K/f) and the level
at the carrier.

The white phase noise follows "A general theory of phase noise in electrical oscillators"::

    L(Δf) = Σ (Γ_rms / q_max)² · (i_n²/Δf) / (2 · (2πΔf)²)

with i_n²/Δf one-sided. The noise changes over the cycle, so Γ(x) is weighted by the density
at each phase, and the dc part of the ISF takes the density near dc while the harmonics take
the density at the carrier. The stage node counts once for every stage, and a supply node
shared by all stages counts once. The 1/f³ corner is the ratio of the flicker sum (Γ_dc·√K)²
to the white sum, which for a single source is the device's flicker corner times
(Γ_dc/Γ_rms)².

The ring's bias filter puts a pole near 245 kHz in the supply node's noise, which a white
level cannot describe. The estimate therefore also gives the ring's white L at 13 offsets
from 100 kHz to 100 MHz, where the dc part of the ISF takes each density at the offset itself,
less its flicker fit, and the harmonics still take the density at the carrier. The loop model
(``model/noise.py``) runs L·f² log-linearly between these points and holds its end values
outside them. Without them it falls as 1/f² from ``ring_white_dbc``.

The bias cell's share of the supply node's noise comes from a second run at the first bias
point with nbias held, and is given in ``bias_note``.

Edge blocks and pump
--------------------

One transient runs the reference path of the loop bench (a 200 ohm source and two kit
inverters), the DTC at the code whose delay is one carrier period above code 0, the PFD and
the pump with the bias cell. div reaches the PFD with refd, as in lock, and the second
reference edge is read. wide_clear is held high through the supply ramp and falls just before
the first reference edge, so the wide latch starts low and stays low in lock.

Each stage on the edge's path is read at its decision: its own vdd/2 crossing, or the next
stage's crossing while its output still moves then (the DTC ramp decides at the sharpening
inverter's threshold). There we take the slope s and the swing time T, from the rail to that
level at that slope. A small deck holds every node next to the stage's output at its
transient value and gives the output's white current noise W, its capacitance C and its
conductance g. Nodes that follow the output through a closed switch, such as the selected DTC
banks, are left free. The noise the output gathers during the swing is::

    σ_v² = W / (4 g C) · (1 − exp(−2 T g / C))

which is W·T/(2C²) for a short swing and the node's stationary noise for a long one, and the
stage's jitter is σ_v divided by the magnitude of s. Stages add in quadrature. The PFD's
figure takes the UP path to upb and the DN path to dn together, since the pump sees their
difference.

The pump runs with up and dn held on and vctrl held at the lock vctrl, and .noise gives the
current noise into vctrl. Its white level goes to ``pump_a2_per_hz``. In lock the DTC lines
refd up with div, so the pump conducts only for the reset overlap, and ``pump_on_fraction``
is the time upb is low while dn is high, times fref.

Stages
------

=========  ==========================================================================
Block      Stages (input, output)
=========  ==========================================================================
reference  ref_gate to ref_mid, ref_mid to ref_in
DTC        ref_in, set_b, run, run_b, gate, ramp, sharp, fire_b to refd
PFD UP     refd, ref_y, ref_qb to upb
PFD DN     div, div_y, div_yd to dn
=========  ==========================================================================

Record
------

The figures go to ``model.blocks.Noise``.

=========================  ========  ======================================================
Field                      Unit      Meaning
=========================  ========  ======================================================
ring_carrier_hz            Hz        free-running frequency at the lock point
ring_white_dbc             dBc/Hz    white L at 1 MHz, every source
ring_supply_dbc            dBc/Hz    the supply node's part of ring_white_dbc
ring_flicker_corner_hz     Hz        1/f³ corner of L
ring_gamma_rms             1         Γ_rms of a stage node, dc included
ring_gamma_dc              1         Γ_dc of a stage node
ring_device_corner_hz      Hz        flicker corner of the stage node's current noise
ring_offsets_hz            Hz        offsets of the table below, 100 kHz to 100 MHz
ring_offsets_dbc           dBc/Hz    white L at each offset, densities taken there
dtc_jitter_s               s         rms white jitter a reference edge, DTC at dtc_code
pfd_jitter_s               s         rms white jitter a reference edge, UP and DN paths
ref_jitter_s               s         rms white jitter a reference edge, reference buffer
pump_a2_per_hz             A²/Hz     pump output current noise, both sources on, white
pump_flicker_corner_hz     Hz        flicker corner of that noise
pump_on_fraction           1         share of the reference period the pump conducts
bias_note                  text      bias cell's share of the ring supply current noise
=========================  ========  ======================================================

Figures
-------

One run a corner inside a command bench outside the sign-off benches, at the band the loop
bench's band search picks for 4.078 GHz and vctrl = 0.3 V, gave these estimates (BSIM-CMG
default noise coefficients). The DTC curve came from codes 0 and 256 alone.

=========================================  =======  =======  ========
Figure                                     ss       tt       ff
=========================================  =======  =======  ========
band, carrier (GHz)                        4, 4.00  9, 3.90  19, 3.81
ring L(1 MHz), all sources (dBc/Hz)        -65.8    -65.6    -63.1
part from the three stage nodes            -76.3    -77.5    -79.0
part from the supply node vring            -66.3    -65.9    -63.2
ring 1/f³ corner (kHz)                     158      160      75
Γ_rms of a stage node                      1.51     1.55     1.48
Γ_dc of a stage node                       0.79     0.91     0.93
stage node flicker corner (kHz)            172      222      248
bias cell's share of vring noise at 1 MHz  79%      80%      9%
DTC jitter (fs rms)                        1451     849      565
DTC code                                   92       157      256
PFD jitter, UP and DN (fs rms)             662      406      256
reference buffer jitter (fs rms)           78       56       61
pump noise, both on (A²/Hz)                3.5e-23  4.6e-23  6.6e-23
pump flicker corner (kHz)                  48       41       31
pump on fraction                           2.8%     2.0%     1.5%
rough random jitter (ps rms)               14.2     15.0     20.4
the same, stage nodes alone                4.3      3.8      3.3
=========================================  =======  =======  ========

At ff the DTC code stopped at 256, the top of the two codes the bench measured, which is less
than one carrier period of delay there.

The rough random jitter adds the ring's L(f) from 4 MHz to 100 MHz (a brick-wall loop) to
the reference-side jitter inside 4 MHz, 2·B/fref of the white edge variance. The loop model
integrates the real transfer. Even so the figures say plainly that the ring as drawn cannot
meet 5 ps. Its stage nodes alone sit near the -80 dBc/Hz thermal floor expected of a 0.09 mW
ring. The current that sets its speed, though, is the nbias line mirrored
through N1 and doubled by N4, and its noise reaches vring unfiltered, 10 to 16 dB above the
stages' own. At ss and tt most of it comes from the bias cell, at ff from the mirror and the
vctrl path. With that path filtered the stage floor would still leave only 3.3 to 4.3 ps, so
the ring's current and capacitors must grow as well. The reference-side blocks add about
0.2 to 0.3 ps inside the loop.

Scaled ring
-----------

The table above is for the first-cut ring (0.09 mW). The ring scaled 16 times
(``doc/vco.rst``) was run through the ring part of the estimate alone, in a command bench
outside the sign-off benches, at its lock band at vdd/2 (band 9 at tt, 3 at ss) and at band 20
and 0.30 V at ff, where 0.35 V failed an operating point in the held decks. The edge blocks
were not rerun. Every figure is an estimate.

=========================================  =======  =======  ========
Figure                                     ss       tt       ff
=========================================  =======  =======  ========
carrier (GHz)                              3.96     4.04     3.93
ring L(1 MHz), all sources (dBc/Hz)        -69.8    -67.3    -67.8
part from the three stage nodes            -90.0    -91.4    -92.9
part from the supply node vring            -69.8    -67.4    -67.8
ring 1/f³ corner (kHz)                     158      145      136
Γ_rms, Γ_dc of a stage node                1.45,    1.42,    1.37,
                                           0.61     0.71     0.79
bias cell's share of vring noise at 1 MHz  95%      54%      92%
L(4 MHz), density at 4 MHz (dBc/Hz)        -81.6    -79.2    -79.7
ring jitter, 4 to 100 MHz (ps rms)         9.0      11.8     11.5
the same, stage nodes alone                0.9      0.7      0.6
=========================================  =======  =======  ========

The stage nodes gained about 14 dB, but the supply node moved by only 1.5 to 4.6 dB, so the
ring still misses 5 ps by about a factor of two. The jitter here takes the supply node's density
at each offset rather than its white fit, which matters once that density has a pole in the
band. An RC filter alone on the nbias mirror's gate that meets the bias settling does not
help enough (``doc/failures/vco-bias-filter.rst``), so the filter below is shorted while pre
is set.

At tt the held deck of one bias point, where the second stage switches, gives its supply
current noise at 1 MHz as 54% bias cell and 43% the switching stage's own nmos and pmos. That
stage's channel noise also reaches its output node, which the stage term counts, so the two
terms may count part of it twice.

Ring with the bias filter
-------------------------

The ring now takes N1's gate through a 50 kohm, 13 pF filter, shorted while pre is nonzero
(``doc/vco.rst``). The figures below come from
``signoff sim signoff/vista_strobe.toml model --corner CORNER`` (the block runs, this
estimate at the loop's lock point and the loop model), at the worst end of N (12.8). Every
figure is an estimate.

=========================================  =======  =======  ========
Figure                                     ss       tt       ff
=========================================  =======  =======  ========
carrier (GHz)                              4.09     4.08     4.08
ring L(1 MHz), white fit (dBc/Hz)          -82.9    -77.4    -80.8
part from the three stage nodes            -88.9    -91.2    -92.7
part from the supply node vring            -84.1    -77.6    -81.1
ring L at 1, 3.16, 10 MHz, density there   -86.2,   -74.8,   -71.7,
                                           -94.8,   -88.0,   -89.3,
                                           -102.4   -97.7    -101.5
ring 1/f³ corner (kHz)                     3517     1156     2075
bias cell's share of vring noise at 1 MHz  14%      3%       15%
random jitter, ring (ps rms)               4.68     6.86     7.45
random jitter, every source (ps rms)       4.72     6.89     7.47
=========================================  =======  =======  ========

The other sources add little: at tt the loop filter's resistor gives 0.47 ps, the pump
0.26 ps, the DTC 0.22 ps and the PFD 0.11 ps. Without the filter the same bench gave 17.5,
16.0 and 16.3 ps at tt, ss and ff. The ring at tt and ff is still above 5 ps, and what is
left on vring is no longer mainly the bias cell (``doc/failures/vco-supply-noise-floor.rst``).

The 1/f³ corners sit far above those of the unfiltered ring, because the white-plus-flicker
fit up to 30 MHz does not describe a density with a pole in it, so part of the filtered
density is taken as flicker. The offset table leaves that part out of its white level and
the loop model adds it back through the corner, so their product at each offset only
approximates the density there.
