PFD hold that could not re-arm, and PFD decks without an operating point
========================================================================

The first hold put a 4-fin PMOS gated by hold in series with each flip-flop's arming stack and a
2-fin NMOS across x to ground. The arming stack then had three PMOS devices in series (2, 2 and
4 fins) against x's 40 nm keeper, which the reset leaves holding x low. After pre fell, x rose
only to 0.276 V at tt with the clock low, so neither flip-flop armed again and the PFD gave no
pulse at all (the hold deck's release cycles at tt and ff). The two-device stack had overpowered
the keeper with little to spare. The hold now acts on the reset instead: the last stage of the
reset delay line is a NAND of the line and idle, the NOR of pre0 and pre1, so the flip-flops are
simply held in reset and arm as after any reset.

With the NAND's two series NMOS at 6 fins each, the PFD timing deck at 2 ps stopped on a time
step at a reference edge at tt (6.99 ns, vdd's driver branch), and at 8 fins the same happened at
ss, while 4 fins went through the searches at 3 and 2 ps at tt, ss and ff and keeps the overlap
within about 1 ps of the old 3-fin device. The same deck also found no operating point at tt
with pre at 0 on every size, because the flip-flops and their reset loop have no unique DC
state. The PFD decks now hold pre at 2 until an eighth of a period before the first edge, as
the sequencer leaves band search with the PFD in reset. On the cell before the hold, the pfd
bench at ss stops on the same kind of step in its sweep, so that bench has no ss figures either
way.

The filter's DC deck took the ladder's source resistance first with 10 µA pushed into vctrl and
pulled out of it. With the 96-fin tap gates the operating point at ff with 10 µA pulled out of
the 0.3 vdd tap did not converge (gmin and source stepping both failed). At 5 µA every code at
every corner goes through and gives the same resistance (825 Ω at pre = 1 at ff either way), so
the deck pushes and pulls 5 µA.

These runs called ``strobe.pfd.timing_search``, ``strobe.pfd.pre_hold`` and
``strobe.pump.precharge_ladder`` from a script on the cells of 3d22c3e and its trial sizes.
