Lock testbench ran every offset ring on frequency
=================================================

The first lock detector testbench ran at a precision of 1 ps. A half period of
2 ns·(1 + 110 ppm) rounds to 2.000 ns there, so rings 50 to 110 ppm off ran exactly on frequency
and locked, and 500 ppm ran at 1,000 ppm. The testbench now has a precision of 1 fs, and the
90 and 110 ppm cases fall on the two sides of the 98 ppm bound. A bench that offsets a clock by
ppm needs the same care.
