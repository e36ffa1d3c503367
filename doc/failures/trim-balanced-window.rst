Pump trim that never settled where the residue repeats
=======================================================

pump_trim stepped only after a 64-cycle window whose sense sum was not zero, and asserted
settled only after three reversals or three steps blocked at a rail. loop_logic holds LMS until
the trim has settled. At N = 13 + 1/32 the MASH residue repeats every 64 cycles and at
18 + 1/16 every 32, so every window holds the same sense pattern. Once the trim had walked to
the level where that pattern holds as many 1s as 0s, each window summed to exactly zero, the
trim neither stepped nor reversed, and settled never rose.

On the noiseless loop model at tt (the model bench's block record), with K written 30% high or
low, the trim stepped from 16 to 13 or 14 and held, LMS never ran, and 20,000 cycles after TRACK
began K was still 30.0% off, against the 2% of the gain-error row. The same runs at N = 12.8
landed within 0.04%. The ±30% starts ran only at 12.8 and 19.2, whose residues do not repeat
within a window, and the runs at the small-fraction spur words start from the preset and did
not check K, so no bench had seen it. With device noise in the plant the tie broke by chance.

A window that sums to exactly zero now counts as a settling event, as a reversal does: the
trim is balanced there. The same model runs settle the trim and bring K within 0.02% at
13 + 1/32 and 0.07% at 18 + 1/16 from both starts. The lms bench runs both words from the ±30%
starts on its ten dies at every corner, and their gain errors join the gain row. The RTL unit
bench's cases at both words (``tests/test_rtl.py``, tb_dtc_lms with 10 ps of pump offset) gave
trim_settled = 0 and no LMS start on the trim of 3d22c3e, and settle with LMS started after 448
to 704 cycles on this one. Its runs at
both words from +30% on the ten dies of its tt record left K 30.0% off on the trim before the
change; the lms bench at tt, ss and ff now gives 0.11%, 0.08% and 0.23% at 13 + 1/32 and 0.19%,
0.36% and 0.16% at 18 + 1/16, worst of dies and starts.
