Divider bench lost a modulus to a slipped warm-up
=================================================

With the 16 times larger ring, the div bench at ff reported modulus 11 as
failed with one cycle checked and no wrong count. The ring now takes about
0.8 ns to give its second edge, and the modulus sequence, which steps on
div, had moved on by two states before the ring ran. Only eight warm-up
cycles of 16 came before the first 11, so the scored window, which began at
a fixed tenth cycle, skipped two of the three cycles of 11.

Scoring now begins at the first cycle that expects modulus 11, and at least
seven warm-up cycles must come before it. Rescored from the same run, every
modulus divided correctly at 11.3 GHz, with 49 cycles checked.
