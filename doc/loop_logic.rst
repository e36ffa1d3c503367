Loop logic
==========

The logic top ``vista_logic`` has two clock domains. The loop logic (``loop_logic``) runs on the
divider output (div) and holds the MASH, the DTC code with sign-LMS and the pump trim. The control
logic runs on the 250 MHz reference clock and holds the start-up sequencer, band search, the Kvco
count that sets the pump current, lock detection and the register block. Everything that passes
between the two domains goes through one of the crossings listed at the end of this page.

Every rising div edge loads a modulus from the MASH and the residue φ at the end of the divider
cycle that modulus sets. The divider takes a new p one cycle after it is written, so the DTC code
follows φ through one more register and comes out for the reference edge that meets that cycle's
end. The sense flip-flop at the PFD changes on the reference edge, close to the rising div edge,
so we sample it on the falling edge of div. Sign-LMS and the pump trim read it half a cycle later.

The RTL is in ``rtl/``, one module a file. ``make rtl`` lints every module with Verilator
(``-Wall``) and synthesises both ``loop_logic``, which the loop bench uses alone, and
``vista_logic`` with Yosys (``read_slang``), failing on any latch. Three lint waivers stand, each
with its reason on the line: bits 31:30 of the write data and the top bits of the 1/N quotient are
unused, and ``trim_settled`` is used inside ``loop_logic`` only.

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
   * - mu_fast[3:0], mu_slow[3:0], mu_track[3:0]
     - in
     - μ = 4·2^-mu in steps of K per unit of φ, mu_slow after MU_CYCLES (2,000) cycles, then
       one step smaller every GEAR_CYCLES (1,024) cycles down to mu_track
   * - p[4:0]
     - out
     - nint + y, from 11 to 21, for the divider cycle that begins at the next div edge
   * - code[9:0]
     - out
     - round(K·(φ+1)/N) clipped to 1,023, for the next reference edge, rounded at a
       pseudo-random point while LMS runs
   * - trim[4:0]
     - out
     - pump trim, 16 at mid-code, a higher code must give more DN current
   * - k[29:0]
     - out
     - K for readback
   * - trim_settled, cal_fail
     - out
     - trim has seen three settling events (a reversal, a step blocked at a rail, or a window
       whose sense bits sum to exactly zero), and the code clipped after μ
       stepped down or while hold froze K

The parameters K_RESET and TRIM_RESET set the reset values of K and trim. A testbench that starts
in lock sets them to its presets so that code and trim are right from the first reference edge.

Pipeline and signs
------------------

Div edge n is late by φ[n]·Tvco against an ideal grid of N·Tvco, and the DTC delays reference
edge n by (φ[n]+1)·Tvco, which puts refd on the same grid. The p that sets the cycle ending at
edge n is written at edge n-2, since the divider chain samples p near the end of the cycle before
the one it sets (see ``spice/divider.sp``). φ[n] is registered with it and copied to ``phi_dtc``
at edge n-1, which is when the code for reference edge n appears. The code itself is a register
loaded at edge n-1 from the MASH's φ[n], through a registered K/N, so that each path has one
multiply and a whole div cycle (``doc/failures/rtl-dtc-code-timing.rst``). The sense bit for edge n is sampled at the falling edge after edge n, and the LMS
update at edge n+1 pairs it with φ[n] from the register ``phi_judged``. The residue register
holds φ[n+1] by then, and pairing with it drives K the wrong way (R1 in the design review). The
diagram is in the header of ``rtl/dtc_lms.sv``.

The LMS step is K += μ·s·φ with s = +1 when refd led (sense = 0). A DTC that is too short leaves
refd early whenever φ > 0, so K rises.

Step size and rounding
----------------------

μ starts large so that K comes in from 30% off within the gain row's 20,000 cycles, and ends
small so that K holds still in TRACK. It is mu_fast for the first MU_CYCLES (2,000) cycles that
LMS adapts, then mu_slow, and then one binary step smaller every GEAR_CYCLES (1,024) cycles until
it reaches mu_track. With the reset values (1, 4 and 15) μ goes from 2 to 0.25 and then to 1/8,192
of a K step per unit of φ, and it settles about 13,300 adapting cycles after LMS starts. The
count stops while K is frozen and starts again from mu_fast whenever LMS is disabled, so every
new sequence (a rate change or a rerun) converges afresh. A mu_track below mu_slow leaves μ at
mu_slow, and μ is registered, so the gear adds nothing to the path that updates K.

While LMS runs the code is not rounded at one half but at a point set by eight bits of a PRBS
(x^23 + x^18 + 1, stepped eight times a div edge), so the code is floor(K·(φ+1)/N + r) with r
uniform over a code. The sense bit only tells on which side of its target a whole code fell.
At words whose residue sits in a few narrow clusters (N = 12.8, 16.3 and 19.2) plain rounding
makes the mean LMS update a staircase in K, whose steps move as the clusters drift, so K crept
and then jumped by up to 0.8% (``doc/failures/lms-code-lattice.rst``). With the dither a
cluster between two codes takes the upper one on a share of cycles that follows K, the mean
update is a ramp through one zero, and the small mu_track holds K at the average of that zero.
The dither costs a sixth of a code squared of quantisation error against a twelfth, white
instead of tied to the residue's pattern. While LMS is off (the loop bench's cycles on
transistors and the model's phase step) the code is rounded at one half as before.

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
     - +0.24%
   * - K starts 30% low
     - -3.4%
     - -0.22%
   * - K starts 30% high, φ of the next cycle
     - +40%
     - +51%

The testbench's DTC has K = 5,000, above any corner's gain. The gear of μ leaves it 0.24% short
after 20,000 cycles, since the last binary steps can move K only about 170 steps in all and the
fast phase leaves 3.4% (170 steps). With K = 3,900 (the ff gain) and 2,400 (tt) the same starts
end within 0.03%. Before the gear, with μ held at mu_slow, both ended within 0.03% at K = 5,000.


Control logic
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - sequencer
     - start-up and rate-change sequence, drives pre, the MASH, trim and LMS enables
   * - band_search
     - binary search over band[4:0] at vdd/2, then a choice within the pair that brackets the
       target, by one long window when the short counts are too close to tell, run only while
       the sequencer is in BAND
   * - kvco_cal
     - counts at 0.3 and 0.65 vdd, sets icp, raises cal_fail when icp cannot reach
   * - lock_detect
     - samples and clears the PFD's held wide, counts clean cycles, flags slips and clipped codes
   * - lock_monitor
     - loss of lock: arms once locked has risen, freezes trim and LMS after a loss, reruns the
       sequence when the loss persists or the hold outlasts LOCK_CYCLES + RECOVERY_CYCLES
   * - k_estimate
     - the K preset from the band that search found at N
   * - regs
     - register map and round(2^21/N) of the active profile
   * - count_window
     - a settling wait, then a div edge count over 64, 128 or 256 cycles, shared by band search
       and kvco_cal since they never run together, with a flag over the middle half of the
       count; a start aborts the window in flight
   * - divider
     - serial divider for round(544/Δ) and 1/N
   * - div_counter, bus_sync, synchroniser, reset_sync
     - the crossings

Sequence
~~~~~~~~

The sequencer leaves IDLE one cycle after reset while ``ctrl.enable`` is set. Its state reads
back in status[20:18].

.. list-table::
   :header-rows: 1
   :widths: 10 8 16 8 10 48

   * - State
     - Code
     - pre
     - MASH
     - Trim, LMS
     - Time
   * - IDLE
     - 0
     - 2 (vdd/2)
     - off
     - off
     - while ``ctrl.enable`` is low
   * - BIAS
     - 1
     - 2
     - off
     - off
     - BIAS_CYCLES, 125 cycles (0.5 µs), bias settles and the filter precharges
   * - BAND
     - 2
     - 2
     - off
     - off
     - five counts of about 90 cycles, and one of 281 cycles when the pair is close, 742
       cycles at both rates on the tt record (3.0 µs), fewer from a stored band near the target
   * - KVCO
     - 3
     - 1, then 3
     - off
     - off
     - two windows of 25 + 128 cycles and the division, 329 cycles (1.3 µs)
   * - CLOSE
     - 4
     - 0
     - on
     - off
     - CALIBRATE_DELAY, 500 cycles (2 µs) of acquisition with the preset K
   * - TRACK
     - 5
     - 0
     - on
     - on
     - until a rate change, a write to the active profile, a rerun after a lost lock, or
       ``ctrl.enable`` falls

Wherever pre is not 0 (IDLE to KVCO) the PFD holds its reset, so the pump carries no current and
the filter follows the ladder alone. Lock detection runs in CLOSE and TRACK, so the flag can rise
LOCK_CYCLES (1,100) cycles after the loop closes at the earliest. The lock time of the specification is taken from the model's
frequency, not from this flag, but a user waits for the flag, so the sequence is budgeted to
raise it within 10 µs of reset at every corner.

Start-up budget
^^^^^^^^^^^^^^^

The figures are cycles of the 250 MHz reference from the logic bench (``python3 -m
benches.logic`` on 3d22c3e, the RTL closed around the model on the block records of tt, ss and ff, each
with its own PFD threshold, reset overlap and precharge ladder), starting at reset. Acquisition
is the time from the close to the first of the 1,100 clean cycles. The loop closes from where
the ladder has brought vctrl in the 20 or so cycles at pre = 2 after the second count, 15 to
45 mV above the mid tap on its way down from the 0.65 vdd tap, so acquisition takes up to 120
cycles.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Step
     - tt, 12.8
     - tt, 19.2
     - ss, 12.8
     - ss, 19.2
     - ff, 12.8
     - ff, 19.2
   * - reset synchronisers and IDLE
     - 7
     - 7
     - 7
     - 7
     - 7
     - 7
   * - BIAS
     - 125
     - 125
     - 125
     - 125
     - 125
     - 125
   * - BAND (full search)
     - 742
     - 742
     - 742
     - 550
     - 742
     - 742
   * - KVCO
     - 329
     - 329
     - 329
     - 329
     - 329
     - 329
   * - acquisition
     - 77
     - 28
     - 99
     - 120
     - 66
     - 67
   * - lock count
     - 1,100
     - 1,100
     - 1,100
     - 1,100
     - 1,100
     - 1,100
   * - flag from reset
     - 9.50 µs
     - 9.31 µs
     - 9.59 µs
     - 8.91 µs
     - 9.46 µs
     - 9.46 µs

The widest threshold is ss's 210 ps, and with it the lock count alone takes 4.4 µs. Two changes
made room for it: the Kvco counts are 128 cycles, not 256 (258 cycles saved, and the bandwidth
still known to about 6% at 4.8 GHz), and K is preset from the band found, so that at ff and ss
the loop closes with the DTC's error already cancelled and acquisition is tens of cycles. With K
at the typical gain (K_RESET, 36% below ff's gain and 69% above ss's) the residual error at ff
is near the 90 ps threshold, and the flag waited for LMS (V18 of the design review).

K preset
^^^^^^^^

The ring and the DTC are chains of the same kit inverters, so the DTC's gain follows the ring's
speed, and band search measures that speed: it picks the band whose curve brings the ring to
N·fref at vdd/2, so N·fref/F(band), with F the typical ring's frequency of that band, is the
ring's speed against typical. 1/F(band) is close to a straight line in the band, and the DTC's
gain over the codes in use follows the speed s as K = Kt·(1 − g + g·s) with g about 1.19 at ss
and ff. Together these give ``k_estimate``:

.. math::

   K = K_{BASE} + N \cdot (K_{PER\_N} + K_{PER\_N\_BAND} \cdot band)/256

with K_BASE = −431, K_PER_N = 24,914 and K_PER_N_BAND = 2,104, fitted by least squares to the
gain over the codes in use against the nearest band at vdd/2 for N = 12.8, 14, 16.3, 18 and 19.2
on the block records of tt, ss and ff (``tests/cases/blocks_*.json``). The fit holds every point
within 3.3%. The logic bench's start-up cases print the preset against each record's gain: −2.3
and +2.1% at tt, −0.9 and −1.2% at ss, +0.1 and −1.2% at ff.

The estimate is the preset until software writes ``k_init``, after which the written value is.
Once LMS has run, the preset is the last K read back, as before, since K (the reference period
in DTC steps) does not depend on N. The passives are not in the estimate: the DTC's capacitors
follow cscale and the ring's do not, so at the crossings of the passives against the transistors
the estimate is off by more. From the crossing runs of the dtc and vco benches
(``doc/tables/crossings.rst``), taking the ring's speed from its top frequency and the DTC's gain
from its range, the estimate is about 22% low at ff with passives +20%, 22% high at ss with
passives −20%, and within 6% at slow-cold and fast-hot, inside the ±30% from which LMS is shown
to converge. This is worked from the table, not run: the logic has not been run on records of
the crossings.

Trim, LMS and the sequence after lock
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The pump trim and LMS start when TRACK begins whatever the lock flag says, because with K 30% off
at the fast corner the uncancelled error can hold wide high on every cycle, and lock would wait
for LMS while LMS waited for lock. ``loop_logic`` still holds LMS until the trim has settled.
They stop only after a held lock is lost (below).

The trim sums the sense bit as ±1 over 64 div cycles and steps a whole code toward balance after
each window. It settles after three events: a reversal of its step, a step blocked at a rail,
or a window that sums to exactly zero. The last is needed at words whose MASH residue repeats
within the window (N = 13 + 1/32 repeats every 64 cycles, 18 + 1/16 every 32). There every
window at the balanced trim holds the same sense pattern with as many 1s as 0s, so no step and
no reversal ever comes, and before zero sums counted the trim stayed unsettled and LMS never
started (``doc/failures/trim-balanced-window.rst``). After settling the trim keeps tracking in
eighths of a code.

A change of ``ctrl.rate`` in BAND or later goes back to BAND for the new profile. Band search
starts from the band stored for that profile if it has one, and otherwise searches in full.
While LMS is off ``dtc_lms`` loads its preset, so once TRACK has run the preset handed to
``loop_logic`` is the last K read back from the div domain. K therefore survives the rerun.
``ctrl.enable`` going low ends that, and so does a write to ``k_init``, which takes effect at the
next close:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - k_init written in
     - Effect
   * - IDLE, BIAS, BAND, KVCO
     - the written K is the preset when this sequence closes the loop
   * - CLOSE
     - the preset at once, so LMS starts from it when TRACK begins
   * - TRACK
     - LMS goes on from its own K, and the running K is no longer kept. The next sequence
       start (rate change, profile write, rerun or enable) closes on the written K

In TRACK the write stops the capture of the running K until LMS next stops, since otherwise the
capture in the following cycle would overwrite it. The logic bench's ``k_write_track`` case
writes 6% above B's gain in TRACK at A and switches to B 400 cycles later. In the bench run that
``doc/logic_bench.rst`` names, K moved 0.06% in those cycles and was the written value at B's
close.

A failed calibration does not stop the sequence, but cal_fail is held and keeps ``locked`` low
until reset.

An accepted write to the active profile (``rate_a`` while ctrl.rate is 0, ``rate_b`` while it
is 1) starts the same rate-change sequence at once, from BAND or later. It is not refused: a user
retunes a running synthesiser with one write, as with a switch of profile, and the relock costs
the same (the logic bench's ``active_write`` case writes 4.8 GHz into the running 3.2 GHz
profile and has the flag 8.96 µs after the write). Refusing would make software write the other
profile and switch, and poll a status bit to learn that a write had been ignored. A write in
IDLE or BIAS needs no restart, since the search has not begun. Any accepted write to a profile
drops that profile's stored band, so its next search is a full binary search and not a walk of
one band a count from a band stored for another N.

Loss of lock
^^^^^^^^^^^^

``lock_monitor`` arms once locked has risen in the current sequence. It is disarmed whenever the
sequence is outside CLOSE and TRACK (so at every start and rerun) and while cal_fail or band_fail
is held, so the wide cycles and slips of a loop that has just closed, after div ran free through
band search and the Kvco count, are never taken for a loss. When an armed lock falls:

- ``status.lock_lost`` is set. It is sticky: only a write of 1 to its bit clears it, and a loss
  in the same cycle as the clear leaves it set, so no other register write can lose it.
- Trim and LMS hold their values (``hold``, through the enable synchroniser to ``loop_logic``)
  until locked rises again, so they do not adapt on a loop that has let go. The DTC code goes on
  following φ with the held K.
- A cycle with wide or a slip is evidence. Evidence that stops for QUIET_CYCLES (32) cycles in a
  row ends an episode: the loop has pulled back in, as after a phase hit, and the flag returns
  after its 1,100 clean cycles with no rerun. Evidence still arriving RECOVERY_CYCLES (256
  cycles, about seven R·C1 of the filter) after its episode began means the loop cannot pull in
  (the ring has left its band), and the sequence reruns from band search, starting from the
  band stored for the profile, with K kept.
- A hold that has not ended in lock LOCK_CYCLES + RECOVERY_CYCLES (1,356) cycles after the loss
  reruns the sequence as well, with or without evidence. Lock cannot return sooner than
  LOCK_CYCLES after a loss, and the phase hit of the logic bench spends 4.58 µs (1,145 cycles)
  out of lock, 211 cycles inside the limit. Without this rule a loss with no evidence, such
  as a clipped code, held trim and LMS for good.
- A clipped code while K is frozen raises cal_fail, as one after μ has stepped down does. A
  frozen K cannot move away from the clip, and a rerun keeps the same K, so the loop would rerun
  for ever. In the logic bench's ``clip_freeze`` case (the short DTC with K preset at 0.86 of its
  gain, in the run that ``doc/logic_bench.rst`` names) lock rises at cycle 2,111, LMS carries K
  into the clip at 3,213 before μ steps down, and cal_fail follows at 3,454 with no rerun.

The reruns are on unless ``ctrl.relock_off`` (bit 4) is 1. It resets to 0, so the CTRL words
that software writes today, with bit 4 clear, leave them on. With relock off, trim and LMS stay
held until the lock returns or software restarts the sequence, and neither rule reruns. A clip
while frozen still raises cal_fail. Writing relock_off back to 0 during a hold that has passed
the 1,356 cycles reruns at once.

Band search
~~~~~~~~~~~

With the MASH off the divider divides by nint, so COUNT_CYCLES (64) reference cycles hold
64·N/nint div edges when the ring runs at N·fref. A step sets the band, waits SETTLE_CYCLES (25,
100 ns) and counts. The count error is kept as count·nint − 64·N in units of 2^-20, which avoids a
division. The binary search keeps a trial bit when the count reaches the target, since a higher
code is slower, and ends on the slowest band that is still fast enough. The last trial that
failed is always the band just slower than that one, so the search ends with the counts of a pair
of bands on either side of the target and needs no further short count.

A window's count is only known to within one count, because the ring's phase at the two edges of
the window is unknown, and one count is 1.5 to 1.6% of frequency at these N. The pair's distances
from the target are therefore compared directly only when they differ by CLOSE_COUNTS (2) counts
or more. Otherwise one long window of 256 cycles settles it. The faster band runs for the first
and last quarter of the window and the slower band for its middle half (count_window's
``middle``), so the count measures the mean of the two frequencies against the target with a
single pair of window edges. If the mean lies above the target, the slower band is nearer. The
mean is known to one count in about 260, 0.4% of frequency, so a pick can only go wrong when the
two distances differ by less than 0.8%. Two separate 256-cycle windows, one a band, would give
the same resolution in twice the time.

For example, on the tt block record band 5 runs 3.19% above 4.8 GHz at vdd/2 and band 6 2.59%
below it. The target is 64.67 counts, band 5 reads 66 or 67 and band 6 reads 63, so the short
counts cannot tell the two apart. The pair's mean lies 0.30% above the target, which is 0.78
counts of the long window's 259, and band 6 is picked.

The band changes inside the window are late by the same amount at both switches, so the slower
band still runs for exactly half the window. The ring's settling after the two switches errs in
opposite directions, so to first order it cancels as well.

Band search runs only while the sequencer is in BAND. When the sequencer leaves BAND for IDLE
(``ctrl.enable`` written 0) the search drops its window and stores nothing, as kvco_cal does.
Before this, a write of enable 0 together with rate 1 early in the first search left it
counting against B's N and storing the result as A's band. In the logic bench's ``disable_140``
case run on the RTL of e8d3216, A's next search walked from band 6 to 14 in 1,205 cycles and the
flag rose 10.64 µs after the switch back.

A profile that has been searched before starts from its stored band instead. That band is counted
and the search walks one band at a time toward the target until it holds a bracketing pair, which
is then settled in the same way. The chosen band is stored for the profile.

band_fail is set when the choice is band 0 and its count is more than FAIL_MARGIN (1) count below
the target, or band 31 and more than one count above. One count is 1.5 to 1.6% at these N, about
the tuning margin that each band has beyond its step.

Kvco and pump current
~~~~~~~~~~~~~~~~~~~~~

kvco_cal counts 128 cycles at pre = 1 (0.3 vdd) and at pre = 3 (0.65 vdd), each after the
settling wait. The PFD holds its reset while pre is not 0, so the pump carries no current and
each count sees the ring at its tap once the ladder has settled (``doc/pfd.rst``). The ladder's
source resistance at vctrl is 1.1 to 1.6 kΩ at tt and 1.3 to 1.9 kΩ at ss, a time constant of
at most 90 ns on C1 and C2, and the counts at ss come out as they would at the taps. With the
divider at nint the difference Δ gives

.. math::

   K_{vco} = \frac{\Delta \cdot n_{int} \cdot f_{ref}}{128 \cdot 0.35\,v_{dd}}

and the crossover is fc = Icp·R·Kvco/(2πN)·(b−1)/b with Icp = Iu·(8 + icp) and b = 1 + C1/C2.
Taking nint = N, the pump code for fc = 4 MHz is

.. math::

   8 + icp = \frac{2\pi f_c \cdot 128 \cdot 0.35\,v_{dd} \cdot b}{I_u R \, f_{ref} (b-1)}
             \cdot \frac{1}{\Delta} = \frac{\mathrm{CAL\_NUMERATOR}}{\Delta}

With Iu = 3.125 µA, R = 4 kΩ, C1 = 36 pF, C2 = 2.8 pF (b = 13.86), fref = 250 MHz,
vdd = 0.7 V and the 128-cycle window this is 2π·4 MHz·128·0.245 V·13.86 / (12.5 mV·250 MHz·12.86) = 271.8, so
CAL_NUMERATOR = 272. At the plan's Δ of about 16 counts, 8 + icp = 17. The logic computes
round(272/Δ) as floor((544 + Δ)/(2Δ)) with the serial divider.

Note that nint/N is 0.94 at N = 12.8, so the bandwidth set this way sits up to 6% below 4 MHz
there and within 1% at N = 19.2. A count of 16 is known to ±1 count (6%), and icp moves Icp in
steps of 4 to 12%, well inside the bandwidth row's 2.5 to 6 MHz. The counts were 256 cycles until
the lock flag's budget needed the time (Start-up budget above).

An icp outside 0 to 15 is clipped, and the bandwidth is then 4 MHz·(8 + icp)/round(272/Δ).
cal_fail is raised when that leaves the specification's 2.5 to 6 MHz, that is when round(272/Δ)
is below 6 or above 36, or when Δ is not positive. At ss and N = 19.2 the ring's gain in band 0
asks for 8 + icp of about 23, so a count one low asks for 24 and is clipped to 23 at a bandwidth
4% low; the earlier rule, cal_fail whenever icp clipped, failed that start-up
(``doc/failures/logic-kvco-clip-at-ss.rst``). A cal_fail from ``dtc_lms`` (the code clips after μ
stepped down, or while K is frozen) is synchronised and held the same way.

``make kvco-count`` runs both count windows on transistors for N = 19.2 (the kvco bench, not in
CI): the bias cell, DTC, PFD, pump and filter with its ladder as in the top level, and the ring
and divider in the phase domain on band 0's curve, at icp 8 and at the icp that the 3.2 GHz
calibration leaves. Each window's div edges are counted between the reference edges at which
count_window takes them. At ss it gives the figures below, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Cells, pump code
     - counts, Δ, round(272/Δ)
     - vctrl at the window ends (taps 0.199 and 0.432 V)
   * - PFD live under precharge (26eab9b), icp 8
     - 127 and 134, 7, 39 (cal_fail)
     - 0.239 and 0.368 V
   * - PFD live under precharge (26eab9b), icp 13
     - 128 and 134, 6, 45 (cal_fail)
     - 0.242 and 0.334 V
   * - PFD held, 96-fin tap gates, icp 8 and icp 13
     - 126 and 137, 11, 25
     - 0.199 and 0.432 V

With the PFD held both codes count alike and vctrl ends on its taps. The model's count on the
same band is one higher (12), which is within the count's own ±1. The two decks took 45 CPU-
minutes each (``signoff sim signoff/vista_strobe.toml kvco --corner ss`` on 27f0513, schematic),
and 63 and 64 on the cells before, whose pump pulses needed more fine steps.

Lock detection and wide
~~~~~~~~~~~~~~~~~~~~~~~

The PFD sets ``wide`` when UP or DN outlasts its threshold W and holds it. W is an RC of the
passives: the pfd bench gives 150, 210 and 90 ps at tt, ss and ff (``wide_threshold_ps``, known to
10 ps). lock_detect samples wide on the falling edge of ref_clk, half a period after the PFD
decision, when a locked PFD is idle. If it was high, ``wide_clear`` goes high at that falling edge
and low at the next rising edge. The clear is the XOR of a flip-flop that toggles on the falling
edge and a copy of it taken on the rising edge, so it has no glitch.

Lock is declared after LOCK_CYCLES (1,100) consecutive reference cycles with wide low, exactly one
div edge each and no clipped DTC code. A ring off by δ moves the edges 4 ns·δ a cycle, and on its
first pass it can cross the whole window from −W to +W, so the count bounds δ to
2W/(LOCK_CYCLES·4 ns) = 100 ppm at W = 220 ps, ss's threshold with its 10 ps of resolution. After
the first pass the tri-state PFD pairs the drifting edges so that the window runs only from the
reset overlap on one side to W on the other, and a ring near the bound no longer locks at all.
Lock is lost after WIDE_RUN (4) cycles of wide in a row, on one cycle slip, or on a clipped code.

A clipped code reaches the reference domain from ``dtc_lms`` held for four div edges and through
a two-flop synchroniser, so locked falls four to six reference cycles after it and cannot rise
while the code clips. cal_fail keeps its own rule: the code clips once μ has stepped down, or
while a lost lock holds K.

The div edges of each reference cycle come from the Gray count below, which in lock gives exactly
one because the div edge falls within the DTC range (under 1 ns) of the rising reference edge,
far from the falling edge at which the count is sampled.

Registers
~~~~~~~~~

Words are 32 bits in the reference domain, and ``reg_rdata`` is a combinational read of
``reg_addr``. Unused bits and addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 6 10 58 26

   * - Addr
     - Name
     - Bits
     - Reset
   * - 0
     - ctrl
     - [0] enable, [1] rate (0 profile A, 1 profile B), [2] lms_en, [3] trim_en,
       [4] relock_off (1: no rerun after a lost lock)
     - enable 1, rate 0, lms_en 1, trim_en 1, relock_off 0
   * - 1
     - rate_a
     - [24:20] nint, [19:0] frac, N = nint + frac/2^20
     - nint 12, frac 838,861 (3.2 GHz)
   * - 2
     - rate_b
     - as rate_a
     - nint 19, frac 209,715 (4.8 GHz)
   * - 3
     - mu
     - [3:0] mu_fast, [7:4] mu_slow, [11:8] mu_track; a write reaches the div domain within a
       few cycles and applies from the next div edge, a smaller mu_track ending the gear there
     - 1, 4, 15
   * - 4
     - k_init
     - [29:0] K preset, Q14.16 DTC steps per reference period; once written it replaces the
       estimate from the band until reset, and it takes effect at the next close (Trim, LMS and the
       sequence after lock)
     - 2,470·2^16 (not the preset until written)
   * - 8
     - status
     - [0] locked, [1] cal_fail, [2] band_fail, [3] write_refused, [8:4] band, [12:9] icp,
       [17:13] trim, [20:18] sequencer state, [21] lock_lost (sticky, write 1 to clear); the
       other bits are read only
     - lock_lost 0
   * - 9
     - k (read only)
     - [29:0] K
     -

A rate word with N outside 12.8 to 19.2 (below 13,421,773 or above 20,132,659 in units of
2^-20) changes nothing and sets write_refused. The next accepted write to addresses 0 to 4 clears
it, while writes to status, k and the unused addresses leave it alone. An accepted rate word
drops its profile's stored band and, for the active profile, restarts the sequence. recip_n = round(2^21/N)
is computed as floor((2^42 + N')/(2N')), with N' = N·2^20, by a 43-cycle serial divider whenever
the active profile's N changes, so software cannot load a 1/N that disagrees with N.

Clock-domain crossings
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Signal
     - Direction
     - Crossing
   * - rst_n
     - to both
     - ``reset_sync`` in each domain, asserted at once and released on the second edge of
       that domain's clock
   * - div edge count, 12 bits
     - div to ref
     - Gray counter in ``div_counter``, two flip-flops on the falling ref edge, decoded on the
       rising edge
   * - wide
     - PFD to ref
     - held by the PFD, sampled on the falling ref edge, then two flip-flops
   * - wide_clear
     - ref to PFD
     - toggle pair, set on the falling ref edge and cleared on the next rising edge
   * - mash_en, trim_en, lms_en, hold
     - ref to div
     - two-flop ``synchroniser`` on div
   * - nint, frac, recip_n, K preset, mu_fast, mu_slow, mu_track (85 bits)
     - ref to div
     - toggle handshake ``bus_sync``, so the div domain always loads a stable word
   * - K and trim for readback (35 bits)
     - div to ref
     - toggle handshake ``bus_sync``
   * - cal_fail of ``dtc_lms``
     - div to ref
     - two-flop ``synchroniser``, then held
   * - clipped code of ``dtc_lms``
     - div to ref
     - held for four div edges, then a two-flop ``synchroniser``
   * - sense
     - PFD to div
     - sampled on the falling div edge inside ``loop_logic``

A new profile reaches the div domain within a few cycles of each clock, well inside the 100 ns
wait before the first band search count. The K preset must not change in the few cycles before
LMS is enabled, which the sequencer ensures and which a software write to ``k_init`` during CLOSE
could break for one edge.

Timing and the flow
~~~~~~~~~~~~~~~~~~~

``make flow`` runs ``flow/flow.sh``, which takes ``vista_logic`` through the kit's stock
OpenROAD flow for ASAP7 (``flow/config.mk``: synthesis at the slow corner, repair at the slow and
fast Liberty corners, 45% utilisation) and then times the routed design on its extracted
parasitics with one corner loaded at a time (``flow/sta.tcl``). The flow bench prints the route
violations (detailed-route DRC after the last iteration plus antenna nets) and the worst setup
and hold slack of the two corners. It fails when a log or report is missing or unread, and when
a timed path crosses between div and ref_clk anywhere but at the crossings below.

The SDC (``flow/constraint.sdc``) gives div 2 ns, the shortest cycle of any sequencer state. The
worst is a switch from 4.8 to 3.2 GHz, where modulus 11 can meet the ring still in its 4.8 GHz
band for a cycle (at most 5.3 GHz once the filter is back at vdd/2, 2.08 ns). Band search at ff
runs at most 4.71 GHz over 12 (band 16 at vdd/2, 2.55 ns). The ring frequencies are from the vco
bench at ff. Div is a pulse of two ring periods, which the SDC takes as 380 ps. The reference is
4 ns. Every constraint has a 5% derate on cell and net delays and 20 ps of setup uncertainty.

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Ports
     - Clock
     - Budget
   * - p
     - div
     - settled 900 ps after div (N − 8 ring periods at 3.2 GHz), not before 100 ps
   * - code, trim
     - div
     - settled 1.86 ns after div, 0.7 ns before the reference edge in lock at 3.2 GHz
       and modulus 11, not before 100 ps
   * - sense
     - div, falling
     - arrives up to 250 ps after div (the widest wide threshold and the sense flip-flop)
   * - wide
     - ref_clk, falling
     - arrives up to 1.2 ns after ref_clk (code-0 delay, the DTC's used span, the threshold)
   * - reg_we, reg_addr, reg_wdata, reg_rdata
     - ref_clk
     - 40% of the reference period outside the block
   * - band, icp, pre, wide_clear, locked, cal_fail, band_fail
     - ref_clk
     - within one reference period
   * - rst_n
     - none
     - asynchronous into each reset synchroniser

The Gray count and the two handshake buses carry a maximum delay of one div period from register
to register, without clock latency and with hold not checked, and the first stages of the
two-flop synchronisers are false paths. The 100 ps floor on p and code is the delay at which the
loop bench runs the logic.

The figures below are the flow bench's, timed on the routed logic's extracted parasitics, in the
clean-clone ``.ci/run`` of fffb4b4. That RTL holds band search under the sequencer's BAND
state, the monitor's rerun after a long hold, k_init's hold-off of the K capture, the rounding
dither and the gear of μ. The dither and the gear add 51 flip-flops and 169 cells after Yosys's
optimisation, 13,008 in all (1.3% more): the PRBS (23 bits, with its XOR network), the
registered rounding point (8), the gear and the registered μ (8), and mu_track in the register
block and on the profile crossing. The rounding point is a register that takes the place of the
constant half in the code multiplier's sum, so the code path gains one 8-bit row in that adder
tree and nothing else. μ is registered from the gear, so the K update path from μ through the
shifter and the adder is as before. The standard cells took 1,824 µm² at 49% utilisation
(1,783 µm² before these changes). The bench prints setup slack at slow and hold slack at fast,
and the other two corners' figures were not read from this run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - limit
   * - setup slack
     - 99 ps
     - not read
     - ≥ 0
   * - hold slack
     - not read
     - 14 ps
     - ≥ 0
   * - route violations
     - 0
     -
     - 0
   * - crossing endpoints timed, unlisted, from ``make flow`` before these changes
     - 128, 0
     - 128, 0
     - 0 unlisted

Parameters of vista_logic
~~~~~~~~~~~~~~~~~~~~~~~~~

Counts are reference cycles (4 ns) unless the table says div cycles. A testbench may shorten
them. The defaults are those of ``rtl/vista_logic.sv``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Parameter
     - Default
     - Meaning
   * - BIAS_CYCLES
     - 125
     - bias settling with the filter at vdd/2
   * - SETTLE_CYCLES
     - 25
     - wait before each band or Kvco count
   * - BAND_COUNT_CYCLES
     - 64
     - band search count window
   * - KVCO_COUNT_CYCLES
     - 128
     - Kvco count window
   * - COMPARE_CYCLES
     - 256
     - band search's long window for a close pair
   * - CAL_NUMERATOR
     - 272
     - 8 + icp = round(CAL_NUMERATOR/Δ)
   * - CALIBRATE_DELAY
     - 500
     - from loop closed to trim and LMS on
   * - LOCK_CYCLES
     - 1,100
     - clean cycles for lock, and with RECOVERY_CYCLES the longest hold before a rerun
   * - WIDE_RUN
     - 4
     - wide cycles in a row that lose lock
   * - RECOVERY_CYCLES
     - 256
     - evidence this long after an episode began reruns the sequence
   * - QUIET_CYCLES
     - 32
     - cycles without evidence that end an episode
   * - K_BASE, K_PER_N, K_PER_N_BAND
     - −431, 24,914, 2,104
     - the K preset from the band (K preset above)
   * - MU_CYCLES
     - 2,000
     - div cycles of LMS at mu_fast, passed to ``loop_logic``; ``dtc_lms`` gears μ down one
       step every GEAR_CYCLES (1,024) div cycles after it
   * - K_RESET
     - 2,470·2^16
     - K and k_init at reset, passed to ``loop_logic``, whose own default is 5,000·2^16
   * - TRIM_WINDOW, REVERSALS, TRIM_RESET
     - 64, 3, 16
     - trim window in div cycles, settling events before trim settles, trim at reset, passed to
       ``loop_logic``

Control logic tests
~~~~~~~~~~~~~~~~~~~

``pytest tests/test_control_logic.py tests/test_reset_test.py`` runs Icarus on each block with a
behavioural ring or PFD in the testbench (no corner).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Case
     - Result
   * - band search, ring 5.2 GHz·0.984^band, 3.2 and 4.8 GHz
     - bands 30 and 5, the nearest, 0.16% and 0.06% off, no band_fail
   * - band search again at 3.2 GHz from the stored band
     - band 30 in 470 cycles against 742
   * - a search for 3.2 GHz left 140 or 200 cycles in, with 4.8 GHz's N live, as a write of
       enable 0 with rate 1 leaves it, then 3.2 and 4.8 GHz searched
     - nothing stored: band 30 in 742 cycles, a full search, as without the abandoned one
   * - bands 5.8% apart, 4.8 GHz 3.19% below band 5 and 2.59% above band 6, and the mirror
       image, eight ring phases each
     - the nearer band at every phase, and the long window adds 284 cycles
   * - the same without the long window (CLOSE_COUNTS = 0)
     - band 5 at some phases and band 6 at others
   * - 4.8 GHz on band 5, neighbours 5.8% off
     - band 5 with no long window
   * - fastest band 3.0 GHz, slowest band above 5 GHz
     - band 0 or 31 with band_fail at both rates
   * - Kvco with 34% tuning at nint = 16, Δ of 16 counts
     - icp 9, round(272/16) − 8, bandwidth within 10% of 4 MHz
   * - Kvco gain too low, too high, negative
     - icp 15, 0, 15 with cal_fail
   * - lock with no wide
     - after 1,100 clean cycles
   * - a wide every 300 cycles
     - never locks
   * - ring 90 ppm off, and 110 and 500 ppm off
     - locks, and never locks
   * - a cycle slip with wide masked, 3 and 4 wide in a row
     - lock lost, and lost on 4 only
   * - loss monitor: evidence on four cycles in five after a loss, a phase hit, bursts with
       quiet gaps, relock off, a calibration failure
     - one rerun 256 to 262 cycles after the loss, no rerun with the hold released when lock
       returns, no rerun, no rerun, never armed
   * - loss monitor: no evidence and no lock for 1,600 cycles after a loss, relock on, off,
       and off then turned on
     - one rerun 1,356 to 1,362 cycles after the loss, with relock off no rerun and hold still
       high, and once turned on a rerun within four cycles
   * - rate words outside 12.8 to 19.2
     - refused, nothing changes, flag held over a read-only write and cleared by the next
       accepted write
   * - recip_n at N = 12.8, 19.2, 16.3, 15 and just above 13
     - equal to round(2^21/N)
   * - ``vista_logic`` from reset, ring 5.2 GHz·0.984^band, 34% tuning, ideal closed loop
     - band 30, loop closed at cycle 1,463, trim and LMS 500 cycles later, locked at 2,234
   * - then a switch to 4.8 GHz
     - band 5, loop closed 1,336 cycles after the write, K 1.6 DTC steps from its value
       before the switch (the preset is 27 steps away)
   * - the same with k_init written in TRACK 100 cycles before the switch
     - K within three steps of LMS's own value until the switch, and the written K at B's close
   * - ``vista_logic`` with wide on every cycle
     - trim and LMS start 500 cycles after the loop closes, never locks
   * - ``vista_logic`` with 10% tuning (cal_fail)
     - icp 15, cal_fail, never locks at either rate
   * - reset test of ``vista_logic``, 200 and 500 cycles
     - 0 unknown output bits; with ``wide_clear`` left undriven, one at every sample

``strobe.reset_test.unknown_outputs(folder)`` compiles ``vista_logic`` with
``tests/rtl/tb_vista_logic_reset.sv``, holds reset for 10 cycles, then runs 500 reference cycles
with div free-running at 5.43 ns and every address read in turn. It samples the outputs on each
falling ref edge and each falling div edge and returns the number of output bits that are X or Z,
summed over the samples. A compile or run failure or a missing line raises.
