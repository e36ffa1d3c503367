DTC fast sense fires before the small banks join
================================================

The first cell's NMOS-only bank with the fast sense stage (8 fins slvt each side, firing near 0.31 V at tt) and the 6-fin driver bent the low codes instead of straightening them. In the short deck of the nominal cell at tt, codes 1 to 8 came out up to 1.6 ps under the line through code 0 and the top of the used span and code 24 1.3 ps over it, 2.4 ps in all. The dtc bench gave inl_used_ps = 4.5 at tt.

The ramp probed at low codes shows why. An NMOS switch only conducts once the ramp is a threshold below vdd, and at a low code it has few fins, so its bank catches up slowly. At codes 4 and 8 the ramp fell straight through the threshold while the bank was still being pulled down, and the charge left on the bank shortened the delay. At code 32 the ramp first held a plateau near 0.38 V and at code 64 near 0.44 V, so the bank had caught up with the ramp before the sense fired.

The fix is a fixed bank of 32 units with a 64-fin switch whose gate is at vdd. Code 0 then behaves as code 32 did, the used-span bow falls to 1.29 ps at tt, 1.33 ps at ss and 1.05 ps at ff, and the range is unchanged. It adds 59 ps to the delay at code 0 at tt.
