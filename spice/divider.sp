* vista-strobe divider chain, moduli 8 to 31, for .include above the div23 leaf
*
* Modulus timing
* The modulus is the binary value of p4..p0. The p bits may change from 100 ps
* after a div rising edge, and the value present before div edge k+1 sets the
* length of the cycle from div edge k+1 to div edge k+2. In other words, logic
* clocked by div that writes p after edge k gives the cycle after the one that
* is running. The cells sample p from about eight input periods (moduli 16 and
* up) or four input periods (moduli 15 and below) before the next div edge up
* to one input period before it, so p must settle within N - 8 input periods of
* the edge that launched it and hold until the next div edge.
*
* Range extension
* p4 = 0 bypasses the fourth cell and gives 8 to 15. The bypass flop samples
* p4 on the rising edge of m0, one input period before the div edge that
* begins the cycle p4 belongs to, and holds the fourth cell with out low while
* it is bypassed. A cell released that way first pulses modout after its
* second input edge, which falls where the chain expects it. A step from 15 or
* below straight to 24 or above misses the swallow of the fourth cell in the
* first cycle (8 periods short), because that cell is still held when it would
* sample p3. Moduli 11 to 21 never need that swallow.
*
* Every local net of this file, inside the glue subcircuits too, carries {cwire}.

.subckt divider_inv a z vdd vss
N1 z a vdd vdd pmos_rvt l=20n nfin=2
N2 z a vss vss nmos_rvt l=20n nfin=2
.ends

.subckt divider_inv_wide a z vdd vss
N1 z a vdd vdd pmos_rvt l=20n nfin=4
N2 z a vss vss nmos_rvt l=20n nfin=4
.ends

.subckt divider_nand2 a b z vdd vss
N1 z a vdd vdd pmos_rvt l=20n nfin=3
N2 z b vdd vdd pmos_rvt l=20n nfin=3
N3 z a stack vss nmos_rvt l=20n nfin=4
N4 stack b vss vss nmos_rvt l=20n nfin=4
Cwire_stack stack vss {cwire}
.ends

.subckt divider_nor2 a b z vdd vss
N1 stack a vdd vdd pmos_rvt l=20n nfin=3
N2 z b stack vdd pmos_rvt l=20n nfin=3
N3 z a vss vss nmos_rvt l=20n nfin=2
N4 z b vss vss nmos_rvt l=20n nfin=2
Cwire_stack stack vss {cwire}
.ends

* TSPC flop, zb is the inverse of d at the rising clock edge
.subckt divider_tspc d clk zb vdd vss
N1 pullup d vdd vdd pmos_rvt l=20n nfin=2
N2 x clk pullup vdd pmos_rvt l=20n nfin=3
N3 x d vss vss nmos_rvt l=20n nfin=2
N4 y clk vdd vdd pmos_rvt l=20n nfin=2
N5 y x eval vss nmos_rvt l=20n nfin=2
N6 eval clk vss vss nmos_rvt l=20n nfin=2
N7 zb y vdd vdd pmos_rvt l=20n nfin=2
N8 zb clk foot vss nmos_rvt l=20n nfin=2
N9 foot y vss vss nmos_rvt l=20n nfin=2
Cwire_pullup pullup vss {cwire}
Cwire_x x vss {cwire}
Cwire_y y vss {cwire}
Cwire_eval eval vss {cwire}
Cwire_foot foot vss {cwire}
.ends

* Static master-slave flop, rising edge. The bypass flop may hold its state
* for many cycles while m0 is low, so it must not be dynamic.
.subckt divider_dff d clk q vdd vss
N1 clkb clk vdd vdd pmos_rvt l=20n nfin=1
N2 clkb clk vss vss nmos_rvt l=20n nfin=1

* master, open while clk is low
N3 master clkb d vss nmos_rvt l=20n nfin=1
N4 master clk d vdd pmos_rvt l=20n nfin=1
N5 masterb master vdd vdd pmos_rvt l=20n nfin=1
N6 masterb master vss vss nmos_rvt l=20n nfin=1
N7 masterfb masterb vdd vdd pmos_rvt l=20n nfin=1
N8 masterfb masterb vss vss nmos_rvt l=20n nfin=1
N9 master clk masterfb vss nmos_rvt l=20n nfin=1
N10 master clkb masterfb vdd pmos_rvt l=20n nfin=1

* slave, open while clk is high
N11 slave clk masterb vss nmos_rvt l=20n nfin=1
N12 slave clkb masterb vdd pmos_rvt l=20n nfin=1
N13 q slave vdd vdd pmos_rvt l=20n nfin=2
N14 q slave vss vss nmos_rvt l=20n nfin=2
N15 slavefb q vdd vdd pmos_rvt l=20n nfin=1
N16 slavefb q vss vss nmos_rvt l=20n nfin=1
N17 slave clkb slavefb vss nmos_rvt l=20n nfin=1
N18 slave clk slavefb vdd pmos_rvt l=20n nfin=1

Cwire_clkb clkb vss {cwire}
Cwire_master master vss {cwire}
Cwire_masterb masterb vss {cwire}
Cwire_masterfb masterfb vss {cwire}
Cwire_slave slave vss {cwire}
Cwire_slavefb slavefb vss {cwire}
.ends

.subckt divider vdd vss in p0 p1 p2 p3 p4 div

* input buffer
Xin0 in inb vdd vss divider_inv
Xin1 inb clock vdd vss divider_inv_wide

* 2/3 cells
Xcell0 vdd vss clock q0 m1 m0 p0 vss div23
Xcell1 vdd vss q0 q1 m2 m1 p1 vss div23
Xcell2 vdd vss q1 q2 modin2 m2 p2 vss div23
Xcell3 vdd vss q2 q3 vdd m3 p3 bypass div23

* range extension
Xp4 p4 p4b vdd vss divider_inv
Xbypass p4b m0 bypass vdd vss divider_dff
Xext0 m3 bypass modin2b vdd vss divider_nor2
Xext1 modin2b modin2 vdd vss divider_inv

* retiming, div is m0 delayed by one and two input periods
Xretime0 m0 clock earlyb vdd vss divider_tspc
Xretime1 earlyb early vdd vss divider_inv
Xretime2 early clock lateb vdd vss divider_tspc
Xretime3 earlyb lateb div vdd vss divider_nand2

Cwire_inb inb vss {cwire}
Cwire_clock clock vss {cwire}
Cwire_q0 q0 vss {cwire}
Cwire_q1 q1 vss {cwire}
Cwire_q2 q2 vss {cwire}
Cwire_q3 q3 vss {cwire}
Cwire_m0 m0 vss {cwire}
Cwire_m1 m1 vss {cwire}
Cwire_m2 m2 vss {cwire}
Cwire_m3 m3 vss {cwire}
Cwire_modin2 modin2 vss {cwire}
Cwire_modin2b modin2b vss {cwire}
Cwire_p4b p4b vss {cwire}
Cwire_bypass bypass vss {cwire}
Cwire_earlyb earlyb vss {cwire}
Cwire_early early vss {cwire}
Cwire_lateb lateb vss {cwire}
.ends
