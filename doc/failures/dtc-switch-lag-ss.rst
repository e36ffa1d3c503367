DTC banks lag the ramp too far at ss
====================================

With one rvt PMOS fin and one slvt NMOS fin per unit the off-bank leakage was gone, but the weak PMOS let each bank trail the ramp further at the top of its swing. The charge a lagging bank still holds when out fires shortens the delay by an amount that saturates as the bank grows, so the lag bends the transfer the opposite way to the sense stage. Here it bent it too far. In the short deck of the nominal cell code 32 came out 3.55 ps under the line through code 0 and the top of the used span at ss, and 1.69 ps under it at tt.

The transmission-gate bank then took two sram PMOS fins per unit with one slvt NMOS fin. The lag was smaller, the off PMOS leaks less than an rvt one, and the same deck gave 0.47 ps at tt, 1.22 ps at ss and 0.90 ps at ff over the used span.
