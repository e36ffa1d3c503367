Frozen pump trim held the LMS gain error near 1%
=================================================

The first trim stopped stepping once it had reversed three times. Up to one trim step of offset
(1.8 ps in the loop testbench) was then left at the PFD, and sign-LMS finished at up to 0.9% gain
error from a +30% start instead of 0.05%. The trim now keeps tracking after it asserts
trim_settled. The LMS converges to within 0.05% with 10 and 25 ps of starting offset.
