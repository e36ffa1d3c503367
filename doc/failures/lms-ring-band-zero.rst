lms dies stopped on a band missing from the ring record
=======================================================

The lms block runs first measured only the bands that band search may visit for the dies' eight
words, bands 4 to 16 at tt. Every logic run then stopped at its first div edge with "band 0 is
not in the block record", because a plant starts in band 0 and integrates its first edges there
before the logic's band from reset, 16, reaches it through the reference side. The band is read,
so it stays measured: ``strobe.blocks.margin_ring`` runs band 0 after the searched bands, planned
from the two nearest, for about 6 s of CPU at tt. With it the dies' runs go through and their
logs show no band outside the record.
