UP to DN spread outran the trim
===============================

With 15 mV on every device, the pump's UP to DN ratio spread by 49% (1 sigma) over seeds 1 to 20
at tt, and 10 of the 20 seeds needed a trim code at or past an end of the range. The sources ran
in weak inversion as stacks of two, so gm/Id was about 20 /V, and the ratio went through four
such stacks (UP source, DN diode, DN source and the fixed trim leg). A sensitivity run that
shifted one device at a time gave 44% from those four alone.

Our mismatch model draws one offset for each device instance whatever its size, so a stack of
eight in series averages eight offsets, much as a longer channel does. The UP diode, the UP and
DN sources, the DN diode and the trim legs are now stacks of eight (four for the trim bits) with
the same fins per length as before, and each has an ideal source resistor that drops 30 mV. The
UP side has no headroom for more at ss. The linear estimate fell to 11.8%.

A first version dropped 50 mV on the DN side. It measured 17% over 20 seeds, because the
reference chain's own mismatch set one seed's current to 148 uA, and there the DN resistors ate
the source's headroom. Both sides now drop 30 mV, and the reference chain's internal mirrors
carry 56 to 60 mV of degeneration, which takes the linear estimate of the absolute current
spread from 51% to 32%. The copy of nbias cannot be degenerated, because it must match the bias
cell's unit device, and it alone gives about 26%.

The trim law was widened to (20 + trim) / 36, which steps 2.8% and reaches -44% and +42%. With
stacks of eight some operating points with offsets failed at 1 Tohm of rshunt, so the spread run
uses 1 Gohm.
