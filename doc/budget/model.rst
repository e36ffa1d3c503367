Model bench budget
==================

The model bench (``python3 -m benches.model``) makes its block runs, the device-noise
estimate and the logic's lock and rate-switch runs at one corner, then the model's closed
forms. Its share is 6 CPU-minutes a corner. Every figure here is the model's, from schematic
block runs, made with ``taskset -c 4,5 signoff sim signoff/vista_strobe.toml model --corner tt
--out FOLDER`` at tt only. The CPU and wall minutes are the bench's own accounting line.
CPU time on this machine moves by about 10% from run to run with the load on other cores,
and more when a second bench shares the two cores.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 58

   * - Run
     - Tree
     - CPU, wall (min)
     - What changed
   * - run1
     - 5dc2f68
     - 11.26, 6.81
     - Nothing. Block runs 538.7 s of CPU (PFD timing 205.7, ring 194.6, DTC 59.5,
       sense 30.6, divider 23.6, pump 19.7, compliance 4.9), noise estimate 71 s, the
       rest about 65 s.
   * - run4, run6
     - 5dc2f68 and changes
     - 7.27, 6.05
     - Block runs only where the model reads them: the bands that band search can visit
       for N = 12.8, 19.2, 16.3 and 16, the loop bench's DTC codes and its PFD search, and
       ``.save`` of the written vectors in the block decks. Block runs 281.7 s. Run4 failed
       in the lock run for want of band 0 (doc/failures/model-ring-start-band.rst), and
       run6, with band 0, shared the cores with a pump run.
   * - run7
     - 5dc2f68 and changes
     - 6.38, 4.15
     - The plant's second-order form on floats, which took the noise-bandwidth run from
       about 55 s to 15 s, the kick run at 100 steps a period, and the PFD timing decks at
       4 ps.
   * - run9
     - 477a766
     - 5.89, 3.96
     - The sense decks at 4 ps too. Block runs 244.0 s (ring 78.2 for 13 bands, PFD 56.6,
       DTC 46.4, pump 20.3, divider 19.6, sense 18.1, compliance 4.7), noise estimate 68 s.
   * - run11
     - the commit of this line
     - 5.98, 4.08
     - A PFD timing or sense run at 4 ps that stops or reads no threshold or flip runs again
       at 2 ps. Every figure came out as in run9, and the two runs differ by the machine's
       spread alone.

   * - ffix
     - the commit of this line
     - 7.04, 6.41, 8.76
     - The PFD decks at 3 ps, and the ring estimate's held decks leave the bias cell's nodes to
       the cell's own nodeset. In the clean-clone run of 3810a57 the model bench at ff printed
       no figure. Its 4 ps timing search stopped at the first reference edge and ran again at
       2 ps, and then the operating point of the fifth held deck failed on the bias cell's
       core node, where the transient's nodeset and the cell's own set the same nodes. Without
       the transient's values for the bias cell, the held decks at tt and ff wrote the same
       noise files to the byte, and the fifth one at ff went through. Runs at tt, ss and ff
       (CPU-minutes in that order) beside five other benches on four cores, with no deck
       run again.

The bench now sits at its share at tt, within the run to
run spread. The ring, the PFD timing and the DTC are most of what is left, and the noise
estimate's chain run (about 30 s) is the largest single deck.

Filter fault
------------

With tests/faults/filter_resistor_half.patch applied to a copy of 477a766 (R1 at 2k), the
model bench at tt read pm_deg 44.36 deg (44.36 at N = 12.8, 45.01 at
19.2) against the limit of at least 50, so tt alone catches the fault, with bw_mhz 2.555. It
took 5.57 CPU-minutes and 3.86 wall minutes. The other corners were not run here.

Convergence
-----------

Each coarser step was run against half of it at tt, with the same block record.

- PFD timing at 4 ps against 2 ps (the coarse search deck): overlap 86.86 against 86.36 ps
  (0.6%), every wide decision the same. At 3 ps the overlap read 86.67 ps. Sense runs at 4 ps against 2 ps: both decks flip at
  -7.0 ps, every decision the same.
- Kick run at 100 against 200 steps a period: ring L(1 MHz) -77.40 against -77.42 dBc/Hz,
  Γ_rms 1.457 against 1.450 (0.5%), flicker corner 0.3%, ring jitter 6.824 against
  6.802 ps (0.3%).
- ``.save`` changes no number: the sense, divider, ring and DTC decks wrote the same files to
  the byte with and without it.
- The plant's float path gives the noise-bandwidth run's figures to the bit
  (tests/test_model_plant.py checks it against the array form).

Tried and left out
------------------

- The noise estimate's chain run at 2 ps against 1 ps moved the reference buffer's jitter by
  67% (its stages swing in 2 to 3 ps) and the PFD's by 1.6%, so it stays at 1 ps.
- The divider's delay run at 4 ps read 43.51 ps against 42.42 ps at 2 ps (2.6%), so it stays
  at 2 ps.

Figures
-------

Before is run1 (5dc2f68), after is run9 (477a766), both at tt. The ring record moved by up to
4e-4 with the search's plans for each staircase, which moves Kvco at N = 19.2 by 0.3%, and
the logic's runs move with it. The jitter is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - before
     - after
   * - band_12p8
     - 14
     - 14
   * - icp_12p8
     - 6
     - 6
   * - delta_count_12p8
     - 20
     - 20
   * - vctrl_12p8
     - 0.331519
     - 0.331425
   * - kvco_ghz_per_v_12p8
     - 1.90221
     - 1.90092
   * - bw_mhz_12p8
     - 3.90702
     - 3.90467
   * - pm_deg_12p8
     - 59.8935
     - 59.8927
   * - band_19p2
     - 6
     - 6
   * - icp_19p2
     - 8
     - 8
   * - delta_count_19p2
     - 17
     - 17
   * - vctrl_19p2
     - 0.397672
     - 0.397387
   * - kvco_ghz_per_v_19p2
     - 2.60304
     - 2.5943
   * - bw_mhz_19p2
     - 4.05334
     - 4.04134
   * - pm_deg_19p2
     - 59.9239
     - 59.9227
   * - bw_low_mhz
     - 3.90702
     - 3.90467
   * - bw_high_mhz
     - 4.05334
     - 4.04134
   * - bw_mhz
     - 3.90702
     - 3.90467
   * - pm_deg
     - 59.8935
     - 59.8927
   * - rj_reference_ps_12p8
     - 0.0145918
     - 0.014588
   * - rj_dtc_ps_12p8
     - 0.212975
     - 0.212918
   * - rj_pfd_ps_12p8
     - 0.0995255
     - 0.0994988
   * - rj_pump_ps_12p8
     - 0.284097
     - 0.284016
   * - rj_resistor_ps_12p8
     - 0.47054
     - 0.470379
   * - rj_ring_ps_12p8
     - 6.80306
     - 6.82419
   * - rj_reference_ps_19p2
     - 0.014832
     - 0.0148124
   * - rj_dtc_ps_19p2
     - 0.216481
     - 0.216195
   * - rj_pfd_ps_19p2
     - 0.101164
     - 0.10103
   * - rj_pump_ps_19p2
     - 0.252574
     - 0.252242
   * - rj_resistor_ps_19p2
     - 0.420401
     - 0.419695
   * - rj_ring_ps_19p2
     - 6.62961
     - 6.66105
   * - rj_ps
     - 6.82929
     - 6.85032
   * - bl_closed_mhz
     - 8.61635
     - 8.62515
   * - bl_model_mhz
     - 8.99575
     - 8.99924
   * - bl_zeta
     - 0.995367
     - 0.996003
   * - bl_err_pct
     - 4.40323
     - 4.33717
   * - mash_span_err_pct
     - 0.547267
     - 0.547267
   * - mash_err_pct
     - 1.5759
     - 1.5759
   * - mash_octave_err_pct_12
     - 56.453
     - 56.453
   * - mash_octave_err_pct_16
     - 1.34899
     - 1.34899
   * - mash_octave_err_pct_19
     - 56.453
     - 56.453
   * - lock_us
     - 5.71236
     - 5.72445
   * - relock_us
     - 5.21632
     - 5.15648
   * - switch_gain_err_pct
     - 0.298852
     - 0.335164
