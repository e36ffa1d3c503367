Whole loop's power-up stopped on a tiny time step at ff
=======================================================

At ff (-40 C) the power-up run of the whole loop stopped at 5.68 ns with "timestep too small",
naming the reference gate node. That node only sits behind 200 ohm on a held source. The real
event was in the divider: the internal nodes of the second 2/3 cell swung from 0 to 0.5 V within
a few steps while the ring had not yet started. The power-up allowed steps up to 5 ps, as the
settling run's power-up does. With the 2 ps cap of the transistor cycles the same run finishes
(3.7 minutes of CPU), so the whole loop's power-up now uses that cap. The settling run's
power-up has no chain on transistors and kept 5 ps until the DTC gained its fixed bank and
mid-supply sense stage. Then it stopped at ff after 33 ps, again naming the reference gate, and
the same deck with the DTC cell before that change ran through. With the 2 ps cap it finishes,
so the settling run's power-up now takes the settling run's own 2 ps cap.
