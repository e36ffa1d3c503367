Charge kick added a false ring edge
===================================

The first ISF run at tt in band 9 gave Γ_rms near 12. One kick landed on the falling edge of
the kicked node and pushed it back over mid-swing for a moment, which added a rising crossing.
Every later edge of that kick's window was then counted one period off, so its phase step
came out as several radians. Rising edges are now counted only after the node has fallen
below a quarter of its swing, and an edge that falls within the kick pulse is taken as kicked
rather than as the reference edge before it.
