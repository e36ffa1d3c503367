500 ppm case blind to the lock window
=====================================

The case that holds the ring 500 ppm off first ran from K_RESET, about twice the DTC's gain at
tt. The uncancelled MASH error then set wide on most cycles, whatever the drift, so the case
passed with the lock detector's cycle count cut by ten as well. The case now starts K at the
DTC's own gain, so the phase error walks through the 150 ps window cleanly (2 ps a cycle, 150
cycles inside). Only a clean run of 768 cycles keeps lock away there, and the cut detector is
caught.
