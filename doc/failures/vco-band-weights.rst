Binary band caps gave uneven steps
==================================

With band caps of exactly 1, 2, 4, 8 and 16 units the step from band 15 to
band 16 was 6%, twice its neighbours, and the steps at 7 to 8 were also
large. An off switch and its wire load hold back a larger share of a small
cap than of a large one, so the low bits weighed less than their binary
value. Extracted from band 0, 1, 2, 4, 8 and 16 at tt, the bits weighed 1,
2.22, 4.74, 9.94 and 20.6 of bit 0.

The caps are now 1.15, 2.2, 4.2, 8.2 and 16 units of 0.7 fF, which brings
the 15 to 16 step to 3.1%, level with the bands around it. The switches stay
binary in fin count.
