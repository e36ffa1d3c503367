Ring still misses 5 ps at tt and ff with its bias filter in
============================================================

With the 50 kohm, 13 pF filter on N1's gate (``doc/failures/vco-bias-filter.rst``) the
model bench's random jitter fell from 17.5 to 6.9 ps at tt, from 16.0 to 4.7 ps at ss and
from 16.3 to 7.5 ps at ff. Every figure is an estimate.

The bias cell is no longer the main cause. Its share of vring's current noise at 1 MHz fell
from 54% to 3% at tt and from 92% to 15% at ff. What is left on vring at tt is about
1e-19 A²/Hz at 1 MHz and 5e-20 A²/Hz at 100 MHz, from the mirror (N1 to N4) and from the
channel noise of the stage that switches at that bias point, which the stage term may
already count in part (``doc/noise.rst``). It still gives L about 14 dB above the three
stage nodes at 1 MHz.

The loop passes a fair share of the ring's noise below its 4 MHz bandwidth. At tt the ring's
6.86 ps spreads over the whole band:

=================  ========
Offsets            Jitter
=================  ========
10 to 300 kHz      1.7 ps
0.3 to 1 MHz       2.8 ps
1 to 2 MHz         2.8 ps
2 to 4 MHz         3.3 ps
4 to 10 MHz        3.4 ps
10 to 100 MHz      2.5 ps
=================  ========

A lower pole on one source therefore does not fix it. The 1/f³ corner of 1.2 MHz at tt raises
the figure from 5.5 ps, which is what the white part gives alone.

A larger resistor would not help much, since the bias share is already small. The next
steps are the mirror's own noise (N3 and N4 carry about 200 uA and 1.6 mA, 1.6 uA a fin)
and a check of the double count between the stage node and vring, for example with one held
deck that holds both.
