DTC off-bit banks discharge and glitch out
==========================================

The first bank used transmission gates with nothing else on the bank node. An off bit left its bank node floating, and junction and gate leakage pulled it to vss. When the code then turned the bit on, the bank shared its charge with the precharged ramp, which dropped from 0.7 V to 0.27 V. That fired a false rising edge on out (a false refd edge at the detector), and the next delay came out 16% short at full code because the ramp had not recovered.

Every bank node now has its own PMOS to vdd, driven by the ramp driver's gate, so all banks are precharged whether their bit is on or off. A bit that turns on during the precharge sees equal voltages on both sides of its switch and moves no charge. The switches are now single NMOS devices, because the bank no longer needs a PMOS path to reach vdd.
