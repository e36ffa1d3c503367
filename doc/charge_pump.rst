Charge pump and loop filter
===========================

The pump (``cells/cp.sch``) steers two always-on currents. The UP source feeds a pair of PMOS
switches and the DN sink a pair of NMOS switches. Each pair sends its current either to vctrl or to
a dump node, and a follower holds the dump node at vctrl, so the sources never see a step in drain
voltage and charge sharing stays small. The follower is two five-transistor OTAs in parallel, one
with an NMOS slvt pair and one with a PMOS slvt pair, since neither pair alone covers vctrl from
0.15 to 0.50 V at 0.665 V.

The sources have about 0.15 V of headroom at the window edges. We run them at about 0.3 uA per fin
as stacks of two 40 nm devices, which keeps the current flat to within 6% over the window at tt.

Currents are set in the reference chain, not at the outputs, so the output devices carry no
select switches. The chain copies nbias into a 5 uA PMOS diode, scales it by icp in a bank of
selectable PMOS legs, and copies the result into the UP diode. A second bank of legs from the UP
diode, selected by trim, feeds the DN diode.

.. list-table:: Current laws (nominal devices)
   :header-rows: 1

   * - Quantity
     - Law
   * - UP current
     - Iu (8 + icp), Iu = 3.125 uA, so 50 uA at icp = 8
   * - DN current
     - Iu (8 + icp) (24 + trim) / 40
   * - DN trim range
     - -40% at trim = 0, +37.5% at trim = 31, 2.5% of nominal a step

Raising trim raises the DN current. The first icp step is 12.5% by the law, and every later step
is smaller.

Ports
-----

.. list-table:: cp
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdd, vss
     - supply
     -
   * - up, upb, dn, dnb
     - in
     - PFD outputs, full swing
   * - vctrl
     - inout
     - filter node
   * - nbias
     - in
     - gate of the bias cell's unit (nmos_rvt, l = 40 nm, 2 fins, 5 uA)
   * - icp0 to icp3
     - in
     - pump current code, static
   * - trim0 to trim4
     - in
     - DN trim code, static, 16 at reset

.. list-table:: lf
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vctrl
     - inout
     - filter node
   * - vss, vdd
     - supply
     -
   * - pre0, pre1
     - in
     - precharge select (0 off, 1 for 0.3 vdd, 2 for 0.5 vdd, 3 for 0.65 vdd)

Loop filter
-----------

R1 = 4 kohm in series with C1 = 36 pF, and C2 = 2.8 pF, all from vctrl to vss. For precharge a
4 kohm ladder, gated by a PMOS header, drives a tap through a two-level transmission-gate tree to
a bus, and 64-fin switches connect the bus to both vctrl and the top of C1. With pre = 0 the
header is off and the ladder draws only the header's leakage.

Results
-------

All figures come from the schematic (``signoff sim signoff/vista_strobe.toml cp --corner tt`` and
``pump`` at tt), with nbias from a diode-connected unit device fed by 5 uA in the testbench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - icp at mid code, uA
     - 49.6
   * - icp at codes 0 and 15, uA
     - 25.4, 70.1
   * - largest icp step, %
     - 12.1
   * - worst deviation over 0.15 to 0.50 V at mid code, %
     - 5.8
   * - UP to DN at trim = 16, no mismatch, %
     - -0.3
   * - trim range, %
     - -39.5 to +36.5
   * - largest trim step, % of nominal
     - 2.5
   * - follower offset over the window, mV
     - 22
   * - precharge error, %
     - 0.4
   * - precharge settling to 1%, ns
     - 340
   * - vctrl hold leakage with the pump idle, nA
     - 1.1
   * - pump power, mW
     - 0.073
   * - UP to DN spread with 15 mV mismatch, seeds 1 to 20, 1 sigma, %
     - 48.8
   * - worst seed's UP to DN, %
     - 136
   * - seeds outside the trim range
     - 8
   * - seeds whose DN current steps back at a carry
     - 13

The spread run sets the operating point of the cp alone at vctrl = 0.325 V for each seed, UP at
trim = 16 and then DN at every trim code, and takes the code whose DN current comes closest to UP.
With the held wide latch in the PFD and the scaled ring (Kvco 1.79 GHz/V in band 16), the pump
bench finds, over seeds 1 to 3 before trim, a worst reference spur of -77.7 dBc at tt (``signoff
sim signoff/vista_strobe.toml pump --corner tt``, schematic), and the seeds balance between -38
and +45 ps. With the earlier ring it gave -73.8 dBc at tt, -79.9 dBc at ss and -68.3 dBc at ff.
The ss and ff corners have not been run with the scaled ring. Each seed starts from uic at the end
of a 40 ns power-up run with both clocks held, because ngspice finds no DC operating point once
the PFD's flip-flops hold their state. The power-up run uses gear (see
doc/failures/pump-power-up-trap.rst).

Open items
----------

Threshold mismatch of 15 mV on every pump device gives a UP to DN spread of 48.8% (1 sigma over
seeds 1 to 20, cp bench at tt), and the pump current itself moves by about as much. The trim
covers only -40 to +37.5%, so 8 of the 20 seeds need a code past an end of the range, and the
worst seed's UP current is 136% above its DN current. The
reference chain has five mirror hops in weak inversion, and each device adds its own offset.

At ss the UP current falls 15.7% from its centre value at vctrl = 0.50 V and DN 10.3% at 0.15 V
(operating-point sweeps of the cp alone), because the 8-fin steering switch drops 73 mV there.
The cp bench has not been run at ss or ff.

doc/failures/cp-stacked-mirrors.rst records a redesign that cut the spread to 13.6% and fixed
the ss window, and why the pump bench has not accepted it yet.
