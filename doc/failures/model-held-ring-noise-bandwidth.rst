Noise bandwidth off by 18% once the ring was held at its ends
=============================================================

For the loss-of-lock case of the logic bench the plant now holds each band's curve at its
measured ends (0.15 and 0.50 V), so a ring stepped out of its band cannot be pulled back by
driving vctrl past what the band makes. The first model bench run after the change
(``signoff sim signoff/vista_strobe.toml model --corner ss``) read the noise bandwidth 17.8%
under its closed form at ss, against 1.9% before. That check removes C2, so every pump pulse
kicks vctrl by Icp·R, up to 0.3 V at ss with icp 15, from a lock point of 0.38 V: the kicks ran
off the held curve and lost part of the proportional gain.

The closed form takes the ring's gain as constant, so the comparison now asks the plant to
continue the end slopes (``linear_ends``), as it did everywhere before; every other run keeps
the held ends. Run on the three corners' records with 300,000 cycles, the check reads 4.4, 1.9
and 7.5% at tt, ss and ff, and the clean-clone run of ce592dc printed the same.
