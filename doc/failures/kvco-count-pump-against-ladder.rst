Kvco count pulled off its taps by the pump
==========================================

The PFD and the pump were not gated while pre was set, so through band search and both Kvco
counts the detector compared refd with div and the pump drove vctrl against the precharge
ladder. In the low window the ring runs slow and UP pulls vctrl above its tap; in the high
window it runs fast and DN pulls it below. Both shrink the count difference, and a larger icp
shrinks it more. The ladder's source resistance at vctrl was 1.8 to 3.3 kΩ at ss, so the pull
reached tens of millivolts.

At ss for N = 19.2 the count difference in band 0 came out at 8 with icp 8 and 6 with the icp
that a 3.2 GHz calibration leaves (13), against 12 at the taps. round(272/6) = 45 is past the
limit of 36, so cal_fail rose and held locked low until reset, although the ring reached
100 ppm 6.0 µs after reset. The model had held vctrl at the tap and ignored the pump under
precharge, and no transistor bench ran a Kvco count with the detector live, so neither saw it.
With the plant given the measured source resistance and a live PFD, the model bench at ss gave
no lock or relock figure (cal_fail at N = 19.2) and the logic bench failed 36 checks, among
them band search one band off at tt and ff.

The PFD's reset driver is now a NAND of the reset delay line and idle, the NOR of pre0 and
pre1, so both flip-flops stay in reset while pre is set and the pump carries no current. The
ladder's tap-select gates grew from 24 to 96 fins, since two of them in series near mid-rail
added about 2 kΩ at ss, and with that source resistance the ladder settled too slowly for the
25-cycle wait (the count difference at ss came out 2 counts short with the PFD held). The
source resistance is now 1.35 to 1.94 kΩ at ss, the model's counts at ss are 12 and 13 at N = 19.2 and
12.8, equal to those at the taps, and the model and logic benches lock at every corner with
cal_fail low.

The block runs measure the ladder's source resistance and whether the PFD stays idle under
precharge, and the plant runs the ladder and the pump from them. The kvco bench (``make
kvco-count``) runs the count's two windows on transistors for N = 19.2 at icp 8 and at the icp of
the 3.2 GHz calibration. At ss it counted 127 and 134 (icp 8) and 128 and 134 (icp 13) on the cells
before, and 126 and 137 at both codes with the PFD held, vctrl ending on its taps
(``doc/loop_logic.rst``).
