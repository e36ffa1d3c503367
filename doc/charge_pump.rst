Charge pump and loop filter
===========================

The pump (``cells/cp.sch``) steers two always-on currents. The UP source feeds a pair of PMOS
switches and the DN sink a pair of NMOS switches. Each pair sends its current either to vctrl or to
a dump node, and a follower holds the dump node at vctrl, so the sources never see a step in drain
voltage and charge sharing stays small. The follower is two five-transistor OTAs in parallel, one
with an NMOS slvt pair and one with a PMOS slvt pair, since neither pair alone covers vctrl from
0.15 to 0.50 V at 0.665 V.

The sources have about 0.15 V of headroom at the window edges, so they run in weak inversion,
where a threshold offset moves the current most. We run them at about 0.3 uA per fin as stacks
of two 40 nm devices, which keeps the current flat to within 5% over the window at tt.

Every mirror that sets the UP to DN ratio is drawn as units in parallel, each unit a stack of
two, with the middle node shared by all units of a mirror. Our mismatch model draws one
threshold offset for each device instance whatever its size, so a 160-fin source drawn as one
device carries the offset of a single small device, while in silicon the offset falls with the
area. Drawn as 16 units of 10 fins, the source averages 32 offsets. The total fins, the current
density and the nodes are those of the single devices, so the pump answers as fast as one built
from them. Stacks of eight or sixteen in series averaged as well but put up to 16 times the gate
area on the mirror gates (doc/failures/cp-stacked-loop-response.rst).

.. list-table:: Mirror devices (each unit a stack of two, l = 40 nm)
   :header-rows: 1

   * - Mirror
     - Units
     - Fins a device
     - Current, uA
   * - UP diode (pmos_rvt)
     - 8
     - 2
     - 5
   * - UP source (pmos_rvt)
     - 16
     - 10
     - 50
   * - DN trim, fixed (pmos_rvt)
     - 12
     - 2
     - 7.5
   * - DN trim, bits 0 to 4 (pmos_rvt)
     - 1, 1, 2, 4, 8
     - 1, 2, 2, 2, 2
     - 0.3125 a fin
   * - DN diode (nmos_rvt)
     - 20
     - 2
     - 12.5
   * - DN source (nmos_rvt)
     - 16
     - 10
     - 50

The steering switches are 16-fin lvt. At ss (0.665 V, 125 C) the UP current at vctrl = 0.50 V
fell 15.7% from its centre value with 8 fins, 10.9% with 12 and 8.9% with 16 (DC sweeps of the
cp alone), so 16 is the narrowest width that holds the window.

ref_p and up_gate each carry 1 pF to vss. They hold the PMOS mirror gates when a simulation
starts from uic at a saved state, as every run of the loop bench does. From uic the kit's
compiled devices do not start with the charges of their .ic voltages, so at the first step each
PMOS gate jumps towards vdd (from 0.365 to 0.93 V without the capacitors) and the pump is off for
a nanosecond or more (doc/failures/cp-restart-kick.rst). The capacitors go to vss, not vdd,
because in a cold power-up from 0 V a gate capacitor to vdd starts at vdd, and only the 5 uA
reference copy would pull it down, which took longer than the 40 ns power-up. To vss, the diodes
pull the gates up in a few nanoseconds, and they settle to within 5 mV in 40 ns.

Currents are set in the reference chain, not at the outputs, so the output devices carry no
select switches. The chain copies nbias into a 5 uA PMOS diode, scales it by icp in a bank of
selectable PMOS legs, and copies the result into the UP diode. A second bank of legs from the UP
diode, selected by trim, feeds the DN diode. Only the UP source, the trim legs, the DN diode
and the DN source set the UP to DN ratio. The UP diode's offset moves UP and DN together, and the
reference chain's offsets move the pump current but not the ratio, so the chain keeps its single
stacks.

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
header is off and the ladder draws only the header's leakage. The tree's gates have 96 fins,
because its switch pairs sit near mid-rail, where both devices are weak: with 24 fins they added
about 2 kohm at ss, and the ladder's source resistance at vctrl was up to 3.3 kohm, too slow for
the Kvco count's 25-cycle wait. With 96 fins it is 1.35, 1.94 and 1.90 kohm at ss for pre = 1,
2 and 3 (block runs). The tree's nodes never reach vctrl while pre = 0, so the larger gates add
no leakage there.

Results
-------

The cp figures come from the schematic (``signoff sim signoff/vista_strobe.toml cp --corner tt``
and ``--corner ss``, run again on 3d22c3e with the 96-fin tap gates, which moved only the two
precharge rows), with nbias from a diode-connected unit device fed by 5 uA in the testbench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - icp at mid code, uA
     - 49.9
     - 50.1
   * - icp at codes 0 and 15, uA
     - 25.5, 70.7
     - 25.9, 70.5
   * - largest icp step, %
     - 12.1
     - 12.0
   * - worst deviation over 0.15 to 0.50 V at mid code, %
     - 4.8
     - 8.9
   * - the same at every icp code, %
     - 5.5
     - 13.5
   * - UP to DN at trim = 16, no mismatch, %
     - 0.0
     - -0.6
   * - trim range, %
     - -39.6 to +36.8
     - -39.4 to +36.4
   * - largest trim step, % of nominal
     - 2.5
     - 2.5
   * - follower offset over the window, mV
     - 22
     - 33
   * - precharge error, %
     - 0.4
     - 0.1
   * - precharge settling to 1%, ns
     - 204
     - 304
   * - vctrl hold leakage with the pump idle, nA
     - 1.1
     - 32.9
   * - pump power, mW
     - 0.073
     - 0.070
   * - UP to DN spread with 15 mV mismatch, seeds 1 to 20, 1 sigma, %
     - 10.6
     - 8.0
   * - worst seed's UP to DN, %
     - 22.9
     - 17.0
   * - trim code of the worst seed
     - 26
     - 9
   * - seeds outside the trim range
     - 0
     - 0
   * - seeds whose DN current steps back at a carry
     - 9
     - 5

The spread run sets the operating point of the cp alone at vctrl = 0.325 V for each seed, UP at
trim = 16 and then DN at every trim code, and takes the code whose DN current comes closest to UP.
The cell before this one spread by 48.8% at tt, with 8 seeds outside the trim and the worst at
136%.

The pump bench (``signoff sim signoff/vista_strobe.toml pump --corner tt``) balances seeds 1 to 3
before trim at -2.5, +24.5 and -14.1 ps, and their worst reference spur is -87.0 dBc (Kvco
1.79 GHz/V in band 16). Each seed starts from uic at the end of a 40 ns power-up run with both
clocks held, because ngspice finds no DC operating point once the PFD's flip-flops hold their
state. The power-up run uses gear (see doc/failures/pump-power-up-trap.rst) and steps at most
20 ps. The balancing runs step at most 4 ps, and a seed whose run stops or does not settle runs
again at 1 ps (doc/failures/pump-bench-step.rst). At 1 ps the offsets were -2.3, +23.7 and
-14.3 ps and the spur -87.5 dBc. Each seed runs in a worker of its own, and the bench's CPU
time is in doc/budget/pump.rst. The pump bench has
not been run at ss or ff with this cell.

Charge per pulse
----------------

The charge bench (``benches/charge.py``, ``signoff sim signoff/vista_strobe.toml charge --corner tt``)
measures the charge of single pulses against the DC current. It has no row, so CI does not run it.
A warm run clocks the PFD for 16 cycles at zero error from the held power-up, with vctrl held at
0.325 V by a source whose current is integrated. A second run starts from the warm run's end
state, as the loop bench's runs do, and gives each error for one cycle, followed by a cycle at
zero error. Each cycle's charge, less the warm run's last cycle, is set against the DC UP or DN
current times the error.

.. list-table:: Charge per pulse at tt, in the order of the run (fC)
   :header-rows: 1

   * - Error, ps
     - DC current x error
     - This cell
     - Without the gate capacitors
   * - +30
     - +1.515
     - +1.222 (-19.4%)
     - -0.577 (-138.0%)
   * - -30
     - -1.516
     - -1.435 (-5.3%)
     - -1.526 (+0.7%)
   * - +60
     - +3.031
     - +2.880 (-5.0%)
     - +2.978 (-1.7%)
   * - -60
     - -3.031
     - -2.983 (-1.6%)
     - -3.041 (+0.3%)
   * - +10
     - +0.505
     - +0.505 (-0.1%)
     - +0.519 (+2.8%)
   * - -10
     - -0.505
     - -0.518 (+2.5%)
     - -0.520 (+3.0%)

The first pulse is still 19% short, because the mirror gates still move a little at the start
and return over a few nanoseconds. From the second pulse on every charge lies within 5.3% of its
DC value, and the least-squares slope within 5.0% (charge_gain_err_pct 19.4, the worst single
cycle). Measured within one clocked run, after 16 warm cycles and with no start in between, the
cell without the capacitors came within 3.0% on every pulse.

Open items
----------

The averaging rests on our mismatch model, which draws one offset for each device instance.
Units in parallel average their offsets as units in series do, which is what the area of a wide
device does in silicon, but the 15 mV figure has not been tied to a device size.

The loop bench at tt (``signoff sim signoff/vista_strobe.toml loop --corner tt``) with the units
in parallel and no gate capacitors gave lock_ppm 21.1, count_err 0, step_err_pct 5.0 and
sign_err 1, the one wrong sign being its first cycle (doc/failures/cp-restart-kick.rst). With
the capacitors and the bench's whole-loop power-up holding the reference low, the loop bench
gave the figures below, and the model bench met the gain-error, fractional-spur and rate-switch
rows at every corner with the worst of the 20 pump seeds.

.. list-table:: Loop and model with the units in parallel (schematic, model on schematic block runs)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - loop: lock_ppm, count_err, sign_err, step_err_pct
     - 21.6, 0, 0, 7.5%
     - 23.1, 0, 0, 4.7%
     - 9.0, 0, 0, 8.2%
   * - pump: ref_spur_dbc, worst of seeds 1 to 3
     - -87.5
     - -88.5
     - -83.0
   * - model: gain_err_pct
     - 0.07%
     - 0.20%
     - 0.16%
   * - model: frac_spur_dbc
     - -42.2
     - -45.8
     - -45.9
   * - model: switch_gain_err_pct, relock_us
     - 0.40%, 6.28 us
     - 0.42%, 6.79 us
     - 0.35%, 6.16 us

Each comes from ``signoff sim signoff/vista_strobe.toml BENCH --corner C`` on the tree with this
cell, the DTC's fixed bank and the band search's long window, before the clean-clone sign-off
run of the release, whose figures are in the datasheet.

At ff the cp bench's DC sweeps all converged (icp_mid 50.4 uA, window 4.1%, spread 13.1% over
seeds 1 to 20 with the worst at 27.8% and code 28, no seed outside the trim), but its precharge
transient found no operating point (timestep too small at nbias), so the bench printed no
figures at ff (``signoff sim signoff/vista_strobe.toml cp --corner ff``).

The first pulse after a start from a saved state is still 19% short in the charge bench. A
larger capacitor would hold the gates better but slows the power-up, since up_gate settles on
the 5 uA diode.
