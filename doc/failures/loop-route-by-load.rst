Loop route followed the machine's load
=====================================

The loop bench first chose its route on every run from the CPU time of its ten transistor
cycles. On a quiet machine that time fell to where a transistor settling run was estimated just
under 30 minutes, and a clean-clone CI run switched to the whole transistor settling run, which
had never been checked and ran far past the bench's budget. The route is now fixed at the
two-run route that the measurement at tt chose (34 to 38 minutes estimated), and each run still
prints the estimate.
