PFD timing deck at a 2 ns reference stops at ss
===============================================

The lms bench's block runs take the PFD's reset overlap and wide threshold from the timing deck
at a 2 ns reference period instead of 4 ns, since neither figure depends on the period. At tt
the shorter deck gave the same wide threshold and an overlap 0.03 ps shorter for 124 CPU-seconds
against 218, and at ff 0.01 ps shorter for 105 against 183. At ss it stopped with "timestep too
small" on the inverters' supply (vdrv) at the reference edge of cycle 8, at 2 ns and again at
3 ns. The lms block runs now try 2 ns first and run the deck again at 4 ns where ngspice stops,
which costs about 24 CPU-seconds at ss.

The per-seed overlap runs start from uic, as the sense runs do, and a run from uic writes its
first point after time zero. The first cycle's window started before that point and the
crossing search raised on it, so each cycle's window now starts no earlier than the waveform.
