Control pair crushed its tail
=============================

A source-degenerated nmos pair compared vctrl against a vdd/2 divider, with
its tail mirrored from nbias. With 5 to 20 kohm of degeneration the common
source sat at 20 to 70 mV, the tail left saturation and the pair steered
almost nothing, so Kvco stayed near 0.1 f/V.

There is no room for a degenerated pair and an rvt tail under a 0.35 V
reference. The pair was replaced by one slvt nmos with 15 kohm in its source,
in parallel with the fixed nbias path. It is nearly off at 0.15 V and
linear above about 0.25 V.
