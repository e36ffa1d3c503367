Model record without the plant's first band
===========================================

The model bench's ring record was cut to the bands that the band searches can visit. The
first run with it failed in the lock run at N = 12.8 with "band 0 is not in the block record".
The plant starts in band 0, its default, and runs there until the logic's first band output
reaches it one reference cycle in, so band 0 sets the phase of the first div edges although
no search visits it. The record now also holds band 0, which runs after the searched bands
and is planned from them.
