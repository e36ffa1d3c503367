vco bench stopped on a band bank far from its usual law
=======================================================

The vco bench plans each deck's time step from the periods it expects, taken from a straight
line through the bands measured before it. With the band fault of ``doc/faults.rst`` (bit 3 of
the bank at bit 4's capacitor) band 16 runs far faster than that line at ff, and the deck
stopped with "bands2_16: 5.11 GHz gets under 50 steps a cycle". The bench then gave no band
overlap at ff, so a fault that tt catches could have counted as a crash at ff.

A deck with a case under 50 steps a cycle now runs once more, with its step set to the fastest
case's period over 62.5 (50 steps and a 25% margin). A deck that is still too fast fails as before.
With the fault the ff run then gives a least overlap of 2.2%, and a clean bank never takes the
second run.
