Settling run ended on the bottom of its undershoot at ff
========================================================

The settling run first ended once the last 24 phase errors had an rms spread under 2 ps about
their fitted line and that line drifted less than 3 ps across them. At ff the error falls from
the 50 ps start to -16 ps by the 14th cycle and then creeps back towards -6 ps over the next 40.
The window of cycles 9 to 32 sat on the flat bottom of that undershoot, its line drifted 2.99 ps,
and the run ended after 33 cycles with a settled error of -13.6 ps, about 7 ps from where the
loop settles. The transistor cycles judge a correction's sign against that error, and one of the
eight judged cycles came out wrong. The run now also needs the mean of the last 24 errors within
3 ps of the mean of the 24 before them, so it checks from the 48th cycle on.
