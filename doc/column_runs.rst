Whole-column runs at the crossings, over mismatch and after a slow supply ramp
=============================================================================

These runs are too long for CI and are recorded here, failures too. Each is the whole column: power-up, calibration by ``column_ctrl`` in d_cosim with one vote a decision, three 10x reads, a 1x read and a 10x read after it, recorded until 76 us after ``cal_done``. The pixel, ``cg_amp`` and ``load`` are simulated from their extracted layouts (capacitance only), every other cell from its schematic. ``gain`` is the slope between the reads at a quarter and three quarters of the range (the row 9.8 to 10.2), ``read_gain`` the near full-scale read (9.7 to 10.3). Every run below is on the circuits and benches of commit 44d707b (``gmin=1e-15``, VB_cal at 1.645 V, the stored reset 8 mV below it, the load with rppd in every unit, the ``bias_ok`` sense of ``vref``); the crossings also had the operating-point seeds of a5e23f8. The ``column`` bench uses the controller with its ``bias_ok`` wait cut to 20 clocks, ``make column-slow-ramp`` the shipped 2200 clocks.

Crossings
---------

``make -j3 column-crossings`` ran the column at each corner of ``crossings/corners.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``cal_fail``
     - Verifications
     - ``gain``
     - ``read_gain``
   * - ss, 3.6 V, -40 C, wcs (``ss_cold_high``)
     - 34
     - 0
     - 1
     - 10.036
     - 10.039
   * - ff, 3.0 V, 105 C, bcs (``ff_hot_low``)
     - 25
     - 0
     - 1
     - 10.124
     - 10.078
   * - ss, 3.0 V, -40 C, bcs (``ss_res_bcs``)
     - 28
     - 0
     - 1
     - 9.981
     - 9.971
   * - ff, 3.6 V, 105 C, wcs (``ff_res_wcs``)
     - 30
     - 0
     - 2
     - 10.065
     - 10.032
   * - tt, 3.0 V, 105 C (``tt_hot_low``)
     - 29
     - 0
     - 1
     - 10.072
     - 10.050
   * - ff, 3.0 V, -40 C, bcs (``ff_cold_low``)
     - 25
     - 0
     - 1
     - 9.994
     - 9.983

Every crossing calibrates within the rows. The case that the review found at 10.209 (ss, 3.6 V, -40 C, wcs) ends at 10.036, and the case whose verification contradicted the search (ff, 3.0 V, -40 C, bcs) verifies once. At ff, 3.6 V, 105 C with wcs passives the verification contradicted the first search once: that search ended two codes above the final one, since the check two steps below it decided high, and the restarted search ended at code 30 and verified. The ``column`` bench's controller starts the search 10 us after ``bias_ok``, so the first decisions run while the bias's filtered nodes and the buffers still settle; the record follows ``cal_done``, so the reads are complete. Whether the shipped 1.1 ms wait removes the contradiction at that corner has not been run.

Slow supply ramp
----------------

``make column-slow-ramp`` ran the column at tt with ``vdda`` and ``vref`` ramping together over 1 ms and the shipped wait (32 minutes). ``bias_ok`` rose at 777 us, with ``vdda`` near 2.74 V and ``vref`` near 2.51 V, before both supplies were up. The controller waited 2200 clocks, and the calibration ended at code 32 at 1974 us with one verification and ``cal_fail`` low. The reads then gave ``gain`` 10.086 and ``read_gain`` 10.038, and the first 10x read after the 1x read differed by -0.22% from the 10x read of the same charge before it.

Mismatch
--------

``make column-mismatch`` ran the nominal column and 8 mismatch samples at tt and at slow_cold, on the circuits of commit 44d707b with the seeds of a5e23f8:

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - ``cal_fail``
     - Verifications
     - ``gain``
     - ``read_gain``
   * - tt nominal
     - 32
     - 0
     - 1
     - 10.054
     - 10.038
   * - tt samples 1 to 8
     - 33, 37, 32, 33, 30, 32, 33, 34
     - 0
     - 1 (2 in sample 5)
     - 10.022, 9.983, 10.055, 10.016, 10.025, 10.074, 10.003, 10.003
     - 9.968 to 10.060
   * - slow_cold nominal
     - 37
     - 0
     - 1
     - 10.055
     - 10.057
   * - slow_cold samples 1 to 8
     - 39, 47, 36, 39, 33, 36, 39, 42
     - 0
     - 1
     - 10.022, 10.030, 10.046, 10.023, 10.034, 10.011, 9.989, 10.050
     - 9.992 to 10.057

Every run calibrates within 0.8% of 10, against the specification's 2% and the review's runs of 10.002 to 10.294 before the chord was placed on the reads. The codes spread from 30 to 37 at tt and from 33 to 47 at slow_cold, which the trim reaches with room. In tt sample 5 the verification contradicted the first search once, as at the ``ff_res_wcs`` crossing, and the restarted search verified.
