cal_fail at ss once the Kvco counts were halved
===============================================

The lock flag's 10 µs budget took the Kvco counts from 256 to 128 cycles (CAL_NUMERATOR 544 to
272). The first logic bench run on the ss block record then never locked at 4.8 GHz: in band 0
the ring's gain asks for 8 + icp of about 23, the top of the pump code, and with half the count a
difference one count low asked for 24. kvco_cal clipped icp to 15 and, by its rule of the time,
raised cal_fail whenever it clipped, and a held cal_fail keeps locked low until reset. At 256
cycles the same start-up had asked for exactly 23, so the margin had been a rounding.

A clipped icp is not a failed calibration: the bandwidth is then 4 MHz·23/24, 4% low. cal_fail
now follows the specification's bandwidth row instead. The logic clips icp to 0 to 15 as before
and raises cal_fail only when the bandwidth that the clipped code gives, 4 MHz·(8 + icp) over
the asked value, leaves 2.5 to 6 MHz (asked value under 6 or over 36), or when the count does
not rise. The ss start-up at 4.8 GHz now locks with icp 15, the flag at 8.56 µs
(``python3 -m benches.logic``, case ``startup_ss_b``), and the Kvco cases of
``tests/test_control_logic.py`` (a twentieth of the gain, 1.2 times it, a falling curve) still
raise cal_fail.
