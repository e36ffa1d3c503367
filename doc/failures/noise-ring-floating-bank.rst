Ring bias point failed at ff
============================

At ff, in band 4, the operating point of the third ring bias point failed in the bias cell
after gmin and source stepping. Band 4 leaves some band switches off, and each off switch
leaves its bank node floating at DC between the bank cap and the switch. The held decks now
set rshunt to 1 Tohm, whose noise current (about 1.6e-32 A²/Hz) is far below any device's.
