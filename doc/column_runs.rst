Whole-column runs over mismatch and a slow supply ramp
======================================================

These runs are too long for CI and are recorded here, failures too. Each is the ``column`` bench: power-up, calibration by ``column_ctrl`` in d_cosim with one vote a decision, three 10x reads, a 1x read and a 10x read after it. The pixel, ``cg_amp`` and ``load`` are simulated from their extracted layouts (capacitance only), every other cell from its schematic. ``gain`` is the slope between the reads at a quarter and three quarters of the range, ``read_gain`` the near full-scale read.

Mismatch
--------

``make column-mismatch`` on commit 338ea02 (the wider trim step, ``rshunt=1e14`` and the operating-point seed; the analog circuits and benches of c395d37), at tt:

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - ``cal_fail``
     - ``gain``
     - ``read_gain``
   * - tt nominal
     - 33
     - 0
     - 10.142
     - 10.079
   * - tt samples 1 to 8
     - 28 to 34
     - 0
     - 10.002 to 10.160
     - 9.988 to 10.101

Every tt sample calibrates within 2%, the highest 1.6% above 10. The slow_cold half of the target ran after it; when this record was written, the nominal run and samples 1, 2, 3, 5, 6 and 7 had ended and samples 4 and 8 were still running, so their figures are not recorded:

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - ``cal_fail``
     - ``gain``
     - ``read_gain``
   * - slow_cold nominal
     - 32
     - 0
     - 10.169
     - 10.136
   * - slow_cold samples 1, 2, 3, 5, 6, 7
     - 32, 32, 29, 23, 33, 33
     - 0
     - 10.188, 10.131, 10.086, 10.062, 10.092, 10.149
     - 10.164, 10.097, 10.048, 10.020, 10.060, 10.120

Sample 1, which ended at 10.294 in the earlier run, now ends at 10.188, inside the row; sample 4 (10.257 before) has no figure yet.

The earlier run below was made before those changes.

``make column-mismatch`` ran the nominal column and 8 mismatch samples at tt and at slow_cold, on commit 2920401 (the controller with one decision a bit and a one-sided verification; the analog circuits are those of this revision).

.. list-table::
   :header-rows: 1

   * - Run
     - Code
     - ``cal_fail``
     - ``gain``
     - ``read_gain``
   * - tt nominal
     - 33
     - 0
     - 10.114
     - 10.060
   * - tt samples 1 to 8
     - 29 to 34
     - 0
     - 10.110 to 10.150
     - 10.058 to 10.096
   * - slow_cold nominal
     - 32
     - 0
     - 10.147
     - 10.088
   * - slow_cold sample 1
     - 32
     - 0
     - 10.294
     - 10.231
   * - slow_cold sample 2
     - 32
     - 0
     - 10.161
     - 10.103
   * - slow_cold sample 3
     - 29
     - 0
     - 10.099
     - 10.036
   * - slow_cold sample 4
     - 32
     - 0
     - 10.257
     - 10.199
   * - slow_cold sample 5
     - 24
     - 0
     - 10.176
     - 10.111
   * - slow_cold sample 6
     - 34
     - 0
     - 10.171
     - 10.113
   * - slow_cold sample 7
     - 32
     - 0
     - 10.142
     - 10.090
   * - slow_cold sample 8
     - 29
     - 0
     - 10.178
     - 10.111

Every tt sample calibrates within the specification's 2%. At slow_cold samples 1 and 4 end 2.9% and 2.6% high in ``gain`` (2.3% and 2.0% in ``read_gain``), outside the 9.8 to 10.2 of the ``gain`` row.

Every run, nominal ones included, reads 1.1 to 1.9% above 10 at its calibrated code, and samples 1 and 4 at slow_cold end at the nominal code with 1.4% and 1.1% more gain than the nominal column. The calibration's own measurement agrees with 10 at that code: the ``model`` bench's 30 mV FD step through 10 kOhm gives 10.03 at tt at code 34 with the half step open, which the model's step sizes put at about 10.00 for code 33 with the half step closed, and an ``rd_drive`` run with the step measured on FD in hard reset gives exactly 30.0 mV for the 30 mV code step and 299.99 mV for the reference's ten units. The offset therefore lies between the reads and the calibration's step, not in the ladder or the rd drive. The reads themselves are consistent: in the tt run of ``bash .ci/run`` on commit a6cb34d the three 10x reads move FD by 15.8, 38.5 and 48.3 mV and the output by 156.1, 386.6 and 485.2 mV, ratios of 9.88, 10.04 and 10.05. The slope between the first two is 10.15 and leaves an output offset of about -4 mV. The incremental gain of a read is therefore about 1.5% above that of the forced 30 mV FD step of the ``mismatch`` and ``model`` benches at the same code, and its cause is not traced (``calibration_read_offset`` in ``signoff/pending``). A floating FD is not the cause: the ``mismatch`` deck of that run at tt, with FD's 10 kOhm drive opened by a bench switch after the balance and the step made by a 0.15 nA current for 1 us, gives 9.885 against 9.907 with FD driven (deck edited outside the project, one run each).

These runs used ``rshunt=1e12``, which drained about 60 pA from the held gate ``vg`` and made the output drift by 0.38 mV/us after each balance; a calibration decision lost about 0.7% of its step to it (``doc/failures.rst``). The benches now run with ``rshunt=1e14``. The ``column`` bench at tt on the wider trim step then calibrates to code 33, and its reads move FD by 15.7, 38.6 and 48.3 mV and the output by 156.2, 387.6 and 486.4 mV: ratios of 9.92, 10.05 and 10.08, a slope of 10.14 between the first two and an output offset near -3.4 mV, as before. The mismatch runs above have not been repeated since.

Slow supply ramp
----------------

``make column-slow-ramp`` ran the nominal column at tt with ``vdda`` and ``vref`` ramping together over 1 ms, on commit da5f21e. ``bias_ok`` rose 123 us into the ramp, with ``vdda`` near 1.1 V. The supply comparator compares a fixed fraction of ``vdda`` against ``vtap``, a tap of the ladder on ``vref``, so with ``vref`` ramping in proportion to ``vdda`` it cannot see the supply. The calibration then ran on the rising supply, ended at code 63 with ``cal_fail`` high and no verification at 200 us, and was not repeated, since ``bias_ok`` never fell. The bench's record then ended at 220 us, before the reads. The bench now records 220 us after the end of the ramp; it has not been run again. The ``startup`` bench, where ``vref`` steps up within 1 us, does not show this. Both items stay in ``signoff/pending`` (``column_slow_ramp``, ``bias_ok_vref``).
