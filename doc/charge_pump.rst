Charge pump and loop filter
===========================

The pump (``cells/cp.sch``) steers two always-on currents. The UP source feeds a pair of PMOS
switches and the DN sink a pair of NMOS switches. Each pair sends its current either to vctrl or to
a dump node, and a follower holds the dump node at vctrl, so the sources never see a step in drain
voltage and charge sharing stays small. The follower is two five-transistor OTAs in parallel, one
with an NMOS slvt pair and one with a PMOS slvt pair, since neither pair alone covers vctrl from
0.15 to 0.50 V at 0.665 V.

The sources have about 0.15 V of headroom at the window edges, so they run in weak inversion,
where a threshold offset moves the current most. Every mirror that sets the UP to DN ratio is
therefore a stack of devices in series with a resistor at its foot that drops 30 mV. Our
mismatch model draws one offset for each device, and a stack averages its devices' offsets much
as a longer channel would. The resistor cuts the effective gm/Id of each stack. The PMOS side
(UP diode, UP source and DN trim legs) uses stacks of eight and the NMOS side (DN diode and DN
source) stacks of sixteen, and every mirror device carries 0.16 uA a fin, half the density of
the old two-device stacks. The DN diode and source are slvt. With rvt the DN
diode sat high enough that the trim legs and their select switches lost their headroom once a
seed's current rose past about 1.5 times nominal, and the ratio compressed
(doc/failures/cp-dn-path-compression.rst).

The UP diode carries 12.5 uA, a quarter of the UP source rather than a tenth, to speed up the
large up_gate node. The steering switches are 24-fin lvt, which keeps
their drop near 25 mV at ss and leaves the sources their headroom at the window edges.

Currents are set in the reference chain, not at the outputs, so the output devices carry no
select switches. The chain copies nbias into a 5 uA PMOS diode, scales it by icp in a bank of
selectable PMOS legs, and copies the result, scaled up by 2.5, into the UP diode. A second bank
of legs from the UP diode, selected by trim, feeds the DN diode. Only the UP source, the trim
legs, the DN diode and the DN source set the UP to DN ratio. The UP diode's own offset moves UP
and DN together, and the reference chain's offsets move the pump current but not the ratio.

.. list-table:: Mirror devices
   :header-rows: 1

   * - Device
     - Stack
     - Fins a device
     - Current, uA
   * - UP diode (pmos_rvt)
     - 8
     - 80
     - 12.5
   * - UP source (pmos_rvt)
     - 8
     - 320
     - 50
   * - DN trim legs (pmos_rvt)
     - 8
     - 2 a unit, 24 units fixed plus 1, 2, 4, 8 and 16 units
     - 0.3125 a unit
   * - DN diode (nmos_slvt)
     - 16
     - 80
     - 12.5
   * - DN source (nmos_slvt)
     - 16
     - 320
     - 50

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

The logic's trim (``rtl/pump_trim.sv``) steps by whole codes until it settles and then tracks in
eighths of a code, and a first-order sigma-delta dithers the code between the two codes around
that level. A trim that stepped by whole codes in lock put a spur at fref/128 on the output
(doc/failures/cp-trim-limit-cycle.rst).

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

All figures come from the schematic with the cp bench (``signoff sim signoff/vista_strobe.toml
cp --corner tt``, and ``--corner ss``), with nbias from a diode-connected unit device fed by
5 uA in the testbench. At ff the cp bench does not finish (see Open items).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - icp at mid code, uA
     - 49.5
     - 49.5
   * - icp at codes 0 and 15, uA
     - 25.2, 70.3
     - 25.4, 69.3
   * - largest icp step, %
     - 12.2
     - 12.1
   * - worst deviation over 0.15 to 0.50 V at mid code, %
     - 4.1
     - 13.0
   * - worst deviation over 0.15 to 0.50 V at any code, %
     - 8.6
     - 21.2
   * - UP to DN at trim = 16, no mismatch, %
     - -0.2
     - -0.4
   * - trim range, %
     - -39.9 to +37.2
     - -39.7 to +36.7
   * - largest trim step, % of nominal
     - 2.5
     - 2.5
   * - follower offset over the window, mV
     - 16
     - 34
   * - pump leakage into vctrl, idle, nA
     - 0.04
     - 0.18
   * - pump power, mW
     - 0.078
     - 0.074
   * - UP to DN spread with 15 mV mismatch, seeds 1 to 20, 1 sigma, %
     - 9.2
     - 6.8
   * - mean UP to DN over the seeds, %
     - +1.0
     - +0.7
   * - worst seed's UP to DN, %
     - 25.8
     - 18.9
   * - trim code of the worst seed
     - 26
     - 23
   * - seeds outside the trim range
     - 0
     - 0
   * - seeds whose DN current steps back at a carry
     - 5
     - 2

The spread run sets the operating point of the cp alone at vctrl = 0.325 V for each seed, UP at
trim = 16 and then DN at every trim code, and takes the code whose DN current comes closest to UP.
The worst of the 20 seeds needs 10 codes from the middle at tt, so every seed has five codes or
more to spare at the ends of the range. At ss the UP current falls 13.0% from its centre value at
vctrl = 0.50 V and DN 11.2% at 0.15 V (the old two-device cell lost 15.7% and 10.3% there).

The pump bench (``signoff sim signoff/vista_strobe.toml pump``) closes the PFD, pump and filter
with 15 mV mismatch on the PFD and pump devices, seeds 1 to 3, before trim. For each seed it
finds the div offset at which the net charge per cycle is zero and takes the reference spur from
the vctrl ripple there, with Kvco from band 16.

.. list-table:: Pump bench, seeds 1 to 3
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - worst reference spur, dBc
     - -95.2
     - -91.1
     - -91.9
   * - balance offsets, ps
     - 4.0, 7.0, 10.9
     - 7.4, 10.1, 21.3
     - 2.9, 6.5, 7.1
   * - charge slope at the balance, fC/ps
     - 0.095, 0.055, 0.091
     - 0.070, 0.045, 0.063
     - 0.127, 0.072, 0.128
   * - Kvco in band 16, GHz/V
     - 1.79
     - 0.92
     - 3.08
   * - wall time, min
     - 11.2
     - 11.6
     - 12.8

Each seed first runs a 40 ns power-up from zero with both clocks held (gear, see
doc/failures/pump-power-up-trap.rst). It then runs 10 reference cycles with both clocks running
at zero offset and vctrl held at vdd/2, so the mirror gates, the dump node and the switch nodes
reach their periodic state. From uic the large gates start up to 0.55 V away, and for seed 1 they
settle to within 0.1 mV by the fifth cycle at tt, the seventh at ss and the fourth at ff. Every
offset run starts from the state at the end of those 10 cycles, with the .ic lines clamping an
operating point rather than from uic (doc/failures/cp-pump-run-start.rst). It runs one cycle to
settle and three to measure, and the charge of the settling cycle already matches the measured
ones within 0.01 fC. The slope is the UP current of that seed, which the reference chain's
mismatch moves between about 20 and 130 uA. The wall times were taken on this machine with two
benches running at once, where the old bench took 12.6 minutes at tt.

Before the clocked power-up the runs started from a state the devices did not hold, and the
spur figures included that start transient (-77.7 dBc at tt with the old cell).

With this cell the model bench (``signoff sim signoff/vista_strobe.toml model``, the worst of 20
pump seeds, dithered trim) gives the figures below.

.. list-table:: Model bench
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - gain_err_pct, %
     - 0.54
     - 0.60
     - 0.27
   * - frac_spur_dbc, dBc
     - -38.4
     - -36.7
     - -40.4
   * - switch_gain_err_pct, %
     - 1.59
     - 1.74
     - 0.80
   * - relock_us, us
     - 6.22
     - 5.47
     - 5.69
   * - bw_mhz, MHz
     - 3.88
     - 4.03
     - 4.02
   * - pm_deg, degrees
     - 59.9
     - 57.9
     - 57.2
   * - lock_us, us
     - 6.73
     - 6.08
     - 6.21

The model's block runs measure UP and DN at trim = 16 for the same 20 seeds with the PFD's
devices drawn too, with nbias from the bias cell. Their UP to DN spread is 8.5% at tt, 7.2% at ss
and 9.5% at ff (1 sigma), and every seed's balance lies between codes 9 and 22, so the worst seed
(ratio 0.83 to 0.86) still has about nine codes to spare.

Open items
----------

The reference chain still has single and two-device mirrors in weak inversion, so with 15 mV
mismatch the pump current at icp = 8 ranges from 21 to 132 uA over seeds 1 to 20 (cp bench at
tt, 66% at 1 sigma), much as with the old cell. The trim does not see this, and the loop
bandwidth moves with it. A shift of 15 mV on the copy of nbias alone (N1, two fins) moves the
current by 26% at tt.

The cp bench fails at ff (``signoff sim signoff/vista_strobe.toml cp --corner ff``). Of its 65
DC sweeps, the DN sweep at icp = 3 finds no operating point at vctrl = 0.10 V (timestep too small
at nbias), while the same deck with the old cell runs through. The spread at ff is known only
from the model's block runs above. The dithered trim switches trim legs from one cycle to the
next, which kicks dn_gate through the select switches. The model takes the DN current of each
code as it stands, and no transistor run has clocked the trim yet.

doc/failures/cp-stacked-mirrors.rst records an earlier stacked cell with four times the fins,
whose gates were too slow for the pump bench of that time.
