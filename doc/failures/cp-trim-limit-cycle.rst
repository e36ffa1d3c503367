Pump trim limit cycle set the fractional spur
=============================================

With the stacked pump of doc/failures/cp-stacked-loop-response.rst, whose seeds all lay inside the
trim range, the model bench at tt met the gain-error rows but missed the fractional spur at -30.0
dBc (worst of the eight rates, worst of 20 pump seeds). Every rate's worst spur sat at exactly
fref/128. In lock the trim, which kept tracking after it settled, stepped by one code at the end of
every 64-cycle window, between the two codes either side of the seed's balance (7 and 8 for the
worst seed). Each step moves the static phase offset by about 2 ps (2.5% of the 86 ps overlap), so
the output phase carried a square wave of period 128 cycles inside the loop bandwidth. Freezing the
trim at settling is not an answer, because one step of offset held the LMS gain error near 1%
(doc/failures/rtl-trim-frozen-offset.rst).

The trim now keeps a level in eighths of a code. It steps by whole codes until it settles and by
an eighth after that, and the output code is the level's whole part plus the carry of a
first-order sigma-delta on its fraction. The limit cycle is an eighth of its old size, and the
dither repeats every eight cycles or less, far above the loop bandwidth. The model bench at tt
then gave -38.4 dBc for the fractional spur, with the gain error at 0.54%.
