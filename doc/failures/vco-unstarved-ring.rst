Ring ignored its bias current
=============================

The first ring had a pmos header and an nmos footer on every stage, biased
from a pmos diode at about 10 uA a fin, with 4 to 8 fin rvt inverters. The
headers sat in triode and the inverters, not the headers, set the speed. The
ring ran at 12.6 GHz in band 0 and moved only 2.5% from vctrl 0.15 to 0.50 V.

The ring now runs from one current-fed supply node (``vring``) with 24 fin lvt
inverters and a fixed 4 fF per stage, so the supply current sets the speed.
The source and its diode are lvt and run at about 2 uA a fin, which keeps the
source in saturation up to vctrl = 0.50 V at ss. Band 0 now tunes from 5.8 to
7.6 GHz across the window at tt.
