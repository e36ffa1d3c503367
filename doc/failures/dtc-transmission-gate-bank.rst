DTC transmission-gate bank trades the bow for mismatch steps
============================================================

The second cell switched every bank through a transmission gate (2^k slvt NMOS fins and 2^(k+1) sram PMOS fins), with the fast sense stage and the 6-fin driver of the present cell. The banks followed the ramp down from vdd, and their lag behind it cancelled what the sense stage left, so the nominal bow over the used span fell to 0.48, 1.22 and 0.90 ps at tt, ss and ff. On a tt block record made with it the logic bench's rate-switch case moved K by 0.38% and 0.24%, where the first cell had moved it by 1.15% and 1.18%.

Under mismatch it did worse than the first cell. The dtc bench gave these figures over its three seeds.

==================  ========  ========  ========
Figure              tt        ss        ff
==================  ========  ========  ========
range_ps            1810      2864      1126
dnl_major_ps        5.2       6.0       5.5
inl_major_ps        5.2       8.3       4.6
inl_used_ps         2.2       3.1       5.5
==================  ========  ========  ========

The major steps grew from about 1 ps to 5 to 6 ps because the PMOS switches add their channel charge to every bit (dtc-strong-switch-mismatch.rst). The model bench at tt, with the worst DTC seed, gave frac_spur_dbc = -24.8 dBc against -26.6 dBc with the first cell in the same record, so the flatter nominal curve did not pay for the larger steps.

The present cell goes back to the first cell's NMOS-only bank and keeps the fast sense stage and the 6-fin driver. A fixed bank of 32 units takes out the low-code bend that the NMOS switches cause (dtc-fast-sense-low-codes.rst).
