No operating point once the PFD held its state
==============================================

After the PFD's flip-flops got keepers that hold the state after the clock falls, ngspice found
no DC operating point for the loop decks: gmin and source stepping failed, with or without the
filter held by .ic, and a .nodeset of every latch did not help. Whether it converged at all
depended on the fifth digit of the preset. The loop decks now start from uic. A power-up
transient of 40 ns with the reference and div held low gives the state of every node, the
filter is moved to its preset, and the transistor run takes the PFD's idle state from the
settling run's power-up, because its own ring and divider leave DN set while the reference is
held.
