Whole-column runs at the crossings, over mismatch and after a slow supply ramp
=============================================================================

These runs are too long for CI and are recorded here, failures too. Each is the whole column: power-up, calibration by ``column_ctrl`` in d_cosim with one vote a decision, three 10x reads, a 1x read and a 10x read after it, recorded until 76 us after ``cal_done``. The pixel, ``cg_amp`` and ``load`` are simulated from their extracted layouts (capacitance only), every other cell from its schematic. ``gain`` is the slope between the reads at a quarter and three quarters of the range (the row 9.8 to 10.2), ``read_gain`` the near full-scale read (9.7 to 10.3). Every run below is on the circuits, benches and operating-point seeds of commit b9cb61e (``gmin=1e-15``, VB_cal at 1.645 V, the stored reset 8 mV below it, the load with rppd in every unit, the ``bias_ok`` sense of ``vref``, the bias matched over four times the area). The ``column`` bench uses the controller with its ``bias_ok`` wait cut to 20 clocks, ``make column-slow-ramp`` the shipped 2200 clocks.

Crossings
---------

``make -j3 column-crossings`` ran the column at each corner of ``crossings/corners.toml`` (7 to 10 minutes a run, three side by side with other work):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``cal_fail``
     - Verifications
     - ``gain``
     - ``read_gain``
   * - ss, 3.6 V, -40 C, wcs (``ss_cold_high``)
     - 32
     - 0
     - 1
     - 10.012
     - 10.014
   * - ff, 3.0 V, 105 C, bcs (``ff_hot_low``)
     - 25
     - 0
     - 1
     - 10.097
     - 10.051
   * - ss, 3.0 V, -40 C, bcs (``ss_res_bcs``)
     - 28
     - 0
     - 1
     - 10.040
     - 10.031
   * - ff, 3.6 V, 105 C, wcs (``ff_res_wcs``)
     - 30
     - 0
     - 2
     - 10.059
     - 10.025
   * - tt, 3.0 V, 105 C (``tt_hot_low``)
     - 29
     - 0
     - 1
     - 10.058
     - 10.036
   * - ff, 3.0 V, -40 C, bcs (``ff_cold_low``)
     - 25
     - 0
     - 1
     - 10.048
     - 10.036

Every crossing calibrates within the rows. The case that the review found at 10.209 (ss, 3.6 V, -40 C, wcs) ends at 10.012, and the case whose verification contradicted the search (ff, 3.0 V, -40 C, bcs) verifies once. At ff, 3.6 V, 105 C with wcs passives the verification contradicted the first search once, as on the earlier commit, and the restarted search ended at code 30 and verified (``cal_done`` at 204.5 us against 108.5 us). The ``column`` bench's controller starts the search 10 us after ``bias_ok``, so the first decisions run while the bias's filtered nodes and the buffers still settle; the record follows ``cal_done``, so the reads are complete. Whether the shipped 1.1 ms wait removes the contradiction at that corner has not been run.

Slow supply ramp
----------------

``make column-slow-ramp`` ran the column at tt with ``vdda`` and ``vref`` ramping together over 1 ms and the shipped wait (32 minutes). ``bias_ok`` rose at 776 us, with ``vdda`` near 2.74 V and ``vref`` near 2.51 V, before both supplies were up. The controller waited 2200 clocks, and the calibration ended at code 32 at 1973 us with one verification and ``cal_fail`` low. The reads then gave ``gain`` 10.086 and ``read_gain`` 10.064, and the first 10x read after the 1x read differed by +0.16% from the 10x read of the same charge before it.

Mismatch
--------

``make column-mismatch`` ran the nominal column and 8 mismatch samples at tt and at slow_cold (two runs side by side at each corner):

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
     - 10.081
     - 10.065
   * - tt samples 1 to 8
     - 36, 33, 32, 35, 33, 32, 33, 35
     - 0
     - 1, 1, 1, 1, 1, 1, 1, 1
     - 10.053, 9.983, 10.057, 10.002, 10.028, 10.106, 10.022, 10.036
     - 9.966 to 10.088
   * - slow_cold nominal
     - 35
     - 0
     - 1
     - 10.038
     - 10.040
   * - slow_cold samples 1 to 8
     - 43, 39, 35, 39, 37, 33, 38, 41
     - 0
     - 1, 1, 1, 1, 1, 1, 1, 1
     - 10.048, 10.032, 10.044, 10.013, 10.081, 10.019, 10.026, 10.036
     - 10.022 to 10.088

Every run calibrates within 1.1% of 10, against the specification's 2%, and every search verified at once. The codes spread from 32 to 36 at tt and from 33 to 43 at slow_cold, which the trim reaches with room. On the earlier commit 44d707b, before the bias was matched over four times the area, tt sample 5 needed a second verification; with this bias no sample did.
