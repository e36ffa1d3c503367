DTC precharge too slow at ss
============================

At ss the longest delay ends about 2.8 ns after the edge of in, which leaves about 1 ns to recharge the ramp and the banks. With 48 fins on the ramp and one fin per 32 units on the banks, a full-code cycle that followed another full-code cycle started from a lower voltage and came out 140 ps shorter than one that followed code 0.

The ramp precharge device was doubled to 96 fins and the bank devices were raised to one fin per 8 units. The same pair of cycles now differs by about 1 ps at ss.
