PFD bench lost its operating point with the wide latch
======================================================

The first pfd run with the held wide flag stopped at the operating point ("timestep too small",
trouble with node refd_gate). The bench's wide_clear source started low, so at DC the two
cross-coupled NOR gates of the wide latch had two stable states and nothing to choose between
them. The clear source now starts high and stays high until shortly before the first reference
edge. The latch then has one state at DC and the run completes. The pump and loop decks start from a power-up transient instead of an operating
point, so they were not affected.
