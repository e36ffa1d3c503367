Pump mirror gates kicked at the start of each loop run
======================================================

With the ratio-setting mirrors drawn as units in parallel and 16-fin steering switches, the loop
bench at tt (``signoff sim signoff/vista_strobe.toml loop --corner tt``) gave lock_ppm 21.1,
count_err 0 and step_err_pct 5.0, but sign_err 1. The first transistor cycle put -0.38 fC into the
filter against a phase error of +33.9 ps (from the settled offset), where every later cycle gave
0.053 fC/ps with the right sign. The filter charge was flat until that edge, so the pump was idle
and balanced, and it was its first pulse that came out wrong.

The cause is the start of the run. Every run of the loop bench starts from uic at a saved state,
and from uic the kit's compiled devices do not start with the charges of their .ic voltages. At the
first step each PMOS mirror gate jumped towards vdd: ref_p and up_gate from 0.365 V to 0.93 V,
which turned off the icp scaling legs, the UP source and the trim legs, so dn_gate fell from 0.33
to 0.21 V as well. up_gate then slewed back on the 5 uA of the reference copy and was still 0.11 V
high 1.4 ns later, when the run's first refd edge came, so UP was nearly off for that pulse. The
old cell has the same gates and the same kick. Rerun outside signoff from the same saved state,
with the old cell in place, the first cycle gave -0.29 fC. In the stage branch's own loop run at tt
its first edge came at 1.9 ns, after the gates had returned, and it gave +2.8 fC against +35.6 ps
(sign_err 0). The bench sets the time of the first edge from its power-up run, so the old cell
passed by its timing, not by a faster pump.

The pump bench's charge run now puts its first error in the first cycle after such a start, in gear
as the loop's runs are, and shows the same thing (tt, vctrl held at 0.325 V). Without decoupling
the first pulse (+30 ps) gave -0.58 fC against the +1.52 fC of the DC current. The kick moves each
gate by its devices' charge over the node's capacitance, so the fix is a capacitor that holds its
.ic voltage. With 1 pF from ref_p and from up_gate to vss the first pulse gave +1.22 fC (19% short)
and the later ones came within 5.3%. With 0.3 or 1 pF from up_gate alone to vdd it gave +0.70 or
+1.15 fC, because the kick on ref_p still turned the reference chain off and up_gate drifted 9 mV
while it was off. With 1 pF from both gates to vdd the gates stayed near vdd through the whole 40
ns power-up, since only the 5 uA reference copy pulls them down, and the pump delivered almost
nothing, so the capacitors go to vss.

With the capacitors in, the loop bench at tt stopped in its whole-loop power-up (no div edge with
the reference low before it). That run used the version of the bench whose whole-loop power-up
clocked the PFD with the filter held by its precharge, which has since gone back to holding the
reference low.
With the whole-loop power-up holding the reference low again, the loop bench at tt gave
lock_ppm 21.6, count_err 0, sign_err 0 and step_err_pct 7.5, and the first transistor cycle
put +2.51 fC into the filter against +35.0 ps.
