UP current fell at the top of the window at ss
==============================================

The window check had only been run at tt. At ss (0.665 V, 125 C) the UP current fell 15.7% from
its centre value at vctrl = 0.50 V, and DN fell 10.3% at 0.15 V. An operating point at 0.50 V
showed the 8-fin lvt steering switch dropping 73 mV at 50 uA, which left the UP source only
92 mV. The steering switches are now 24 fins on both sides. With the stacked and degenerated
sources the worst error at mid code is 8.2% (UP, 0.50 V) at ss, from operating-point sweeps of
the cp alone. Each PFD output now drives three times the gate, so the pfd bench loads the pump
outputs with 1.5 fF instead of 0.5 fF.
