Precharge levels pulled towards mid-supply
==========================================

The first ladder was gated by a 16-fin PMOS header and a 16-fin NMOS footer. Together they
dropped about 70 mV at the ladder current, so every tap moved towards vdd/2 and the 0.3 vdd
level came out 4.7% high (cp bench, tt). Gating one end is enough to stop the current, so the
footer was removed, the header grew to 128 fins, and R2 was shortened by the header's own
80 ohm. The levels are now within 0.5%.

The same run showed that 1% settling took 830 ns, because the tap and output switches had more
resistance than the ladder itself. The ladder is now 4k in total, the tap gates have 24 fins
and the output gates 64, which brings settling to about 340 ns.
The tap gates later grew to 96 fins, which brought settling to about 200 ns at tt
(``doc/failures/kvco-count-pump-against-ladder.rst``).
