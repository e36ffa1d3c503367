DTC off banks leak into the ramp at ss
======================================

The first transmission-gate bank paired one slvt NMOS fin with one slvt PMOS fin per unit, with the fast sense stage and the 6-fin driver. In a short deck of the nominal cell (11 codes from 0 to 1023, no mismatch) the INL over the used span came out at 0.99 ps at tt and 1.29 ps at ff, but at ss it was 5.15 ps, and 68.9 ps over the whole range.

An off bit holds its PMOS gate at vdd while its bank also sits at vdd, so the PMOS switch is at zero gate-source voltage. At 125 °C an slvt PMOS leaks enough there to feed every off bank into the falling ramp. The leakage grows with the number of off units, so it slows the low codes most and bends the transfer far down at the top.

With rvt PMOS switches the whole-range INL at ss fell to 6.2 ps, which shows the leakage was the cause. The transmission-gate bank then took sram PMOS switches, which leak less again.
