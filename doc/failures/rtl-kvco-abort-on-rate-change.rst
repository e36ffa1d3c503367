Kvco count left running over a rate change
==========================================

The first sequencer returned to band search on a rate change but let ``kvco_cal`` finish its
count. The sequencer had already set pre back to vdd/2, so the 0.65 vdd count was taken at the
wrong voltage, and a small or negative difference raised a cal_fail that is held until reset.
This was seen in reading the sequencer before the block testbenches ran. ``kvco_cal`` now has an
enable that the sequencer drives only in the KVCO state, and dropping it abandons the count.
