DN current saturated above icp = 8
==================================

The DN reference legs first had two-fin rvt select switches between each PMOS leg and the
DN diode. The diode sits near 0.38 V, so a switch gate at vdd had only about 0.3 V of drive, and
the 24-fin fixed leg lost its headroom once it carried more than about 10 uA. The DN current
stopped near 44 uA from icp = 10 upwards while UP kept rising, which left 16% of UP to DN
error at mid code (cp bench, tt). The select switches are now slvt with a quarter of their
leg's fins, and DN follows UP within 0.5% over every icp code.
