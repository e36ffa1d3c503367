Diode voltage was not CTAT
==========================

The first CTAT branch put a resistor across a 4 fin rvt diode fed from the
PTAT core. At 6 uA the diode sits close to its zero temperature coefficient
point, and the PTAT feed made its voltage rise with temperature, so the
unit current still rose 35% from -40 to 125 C.

A gate-source voltage in ASAP7 only falls usefully with temperature in deep
subthreshold. The CTAT voltage now comes from a 20 fin rvt device at about
1.5 uA (-0.55 mV/K), held across R2 by an slvt follower loop, and mirrored
into the output diode beside the PTAT share.
