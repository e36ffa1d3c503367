Whole loop's first div edge came before any reference edge at ss
================================================================

The transistor run started from the last point of the whole loop's 40 ns power-up. The ring and
divider run through that power-up, so the run began wherever the chain happened to be in its
count. At ss the divider's last edge in the power-up fell at 35.7 ns with a div period of
4.69 ns, so the transistor run gave its first div edge at 0.26 ns. The reference path (the source
resistor, two inverters and the DTC) needs more than that to give a refd edge, so no reference
placement could put refd ahead of that div edge, and the bench stopped. At tt the chain's phase
at 40 ns happened to leave room.

The transistor run now starts from the power-up's state at a chosen point of the count: midway
between the ring edges that lie 8 and 9 ring cycles before the power-up's last div edge, where div
is low. Every node comes from that one instant, so the ring and the chain stay consistent, and
the first div edge comes about 8 ring cycles (2 ns) into the run at every corner. The power-up
starts the filter at its settled level so that the ring runs near its locked frequency, and the
PFD still takes the idle state of the settling run's power-up.
