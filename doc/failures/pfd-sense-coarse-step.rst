Sense decks on a coarser step stop or move the flip
===================================================

The sense decks step at 2 ps on trap, and nearly every point they write is set by that limit,
so a coarser step would have cut their CPU almost in proportion. On trap at 4 ps and on gear at
8 ps ngspice stopped at the first reference edge with a time step too small on the gate of the
refd driver. On gear at 4 ps the decks went through in 52 to 74% of the CPU, but five of the ten
pump seeds at tt flipped 0.5 ps away from their trap flips, and a pump seed's reset overlap on
the same decks read 88.69 ps on gear at 4 ps, 87.27 ps on gear at 2 ps and 86.77 ps on trap at
2 ps. Gear at 4 ps is therefore not converged, and the decks stay on trap at 2 ps.
