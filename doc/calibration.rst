Calibration in the model
========================

The calibration is run in Icarus with ``column_ctrl`` from ``rtl/`` driving ``column_model``, whose parameters come from the ``model`` bench at the same corner. Each mismatch draw is one column (its uncalibrated gain drawn with a sigma of 1.41%, the ``mismatch`` bench's figure at tt, its comparator offset with 0.5 mV referred to the amplifier output), calibrated once without noise and then again from reset for every noise seed. The calibrated gain is the model's slope between reads at a quarter and three quarters of the 40 mV read range, at the final code with the half step closed.

For every vote count ``make calibration-noise`` prints the worst and the 99th-percentile calibrated gain error against 10, the rms and the 99th percentile of the noise's effect, the number of ``cal_fail`` results and the number beyond 2%. The noise's effect on a column is the change of its calibrated chord gain (the gain over the calibration's own 30 mV step) against the same column's noiseless calibration, and its 99th percentile is taken of the change in the magnitude of the error. The calibration budget adds its lines in quadrature, so a vote count holds the decision-noise line (0.3%) when the rms of that change over every seed and draw is at most 0.3%. The sweep stops at each corner at the first count that holds, and the shipped count is the largest of these.

Results
-------

``make -j3 calibration-noise`` on the files of commit 02f432b (model parameters from the ``model`` bench at each corner, 100 noise seeds on each of 64 mismatch draws, 6400 calibrations a line):

.. list-table::
   :header-rows: 1

   * - Corner
     - Votes
     - Worst error (%)
     - 99th percentile (%)
     - Noise rms (%)
     - Noise 99th percentile (%)
     - ``cal_fail``
     - Beyond 2%
     - Holds
   * - tt
     - 1
     - 2.330
     - 1.442
     - 0.537
     - 1.249
     - 40
     - 3
     - no
   * - tt
     - 3
     - 1.855
     - 1.275
     - 0.452
     - 0.851
     - 2
     - 0
     - no
   * - tt
     - 5
     - 1.646
     - 1.193
     - 0.399
     - 0.812
     - 0
     - 0
     - no
   * - tt
     - 7
     - 1.676
     - 1.166
     - 0.364
     - 0.812
     - 0
     - 0
     - no
   * - tt
     - 9
     - 1.530
     - 1.042
     - 0.349
     - 0.812
     - 0
     - 0
     - no
   * - tt
     - 11
     - 1.530
     - 1.038
     - 0.332
     - 0.668
     - 0
     - 0
     - no
   * - tt
     - 13
     - 1.530
     - 1.032
     - 0.325
     - 0.668
     - 0
     - 0
     - no
   * - tt
     - 15
     - 1.530
     - 0.930
     - 0.314
     - 0.657
     - 0
     - 0
     - no
   * - tt
     - 17
     - 1.530
     - 0.799
     - 0.307
     - 0.655
     - 0
     - 0
     - no
   * - tt
     - 19
     - 1.530
     - 0.799
     - 0.300
     - 0.655
     - 0
     - 0
     - yes
   * - slow_cold
     - 1
     - 2.037
     - 1.322
     - 0.534
     - 1.002
     - 9
     - 2
     - no
   * - slow_cold
     - 3
     - 1.587
     - 1.152
     - 0.435
     - 0.880
     - 1
     - 0
     - no
   * - slow_cold
     - 5
     - 1.327
     - 1.068
     - 0.390
     - 0.716
     - 0
     - 0
     - no
   * - slow_cold
     - 7
     - 1.327
     - 1.067
     - 0.367
     - 0.716
     - 0
     - 0
     - no
   * - slow_cold
     - 9
     - 1.327
     - 0.954
     - 0.338
     - 0.715
     - 0
     - 0
     - no
   * - slow_cold
     - 11
     - 1.327
     - 0.954
     - 0.320
     - 0.711
     - 0
     - 0
     - no
   * - slow_cold
     - 13
     - 1.327
     - 0.918
     - 0.318
     - 0.709
     - 0
     - 0
     - no
   * - slow_cold
     - 15
     - 1.327
     - 0.890
     - 0.302
     - 0.702
     - 0
     - 0
     - no
   * - slow_cold
     - 17
     - 1.327
     - 0.790
     - 0.286
     - 0.702
     - 0
     - 0
     - yes
   * - fast_hot
     - 1
     - 2.531
     - 1.839
     - 0.507
     - 1.100
     - 193
     - 19
     - no
   * - fast_hot
     - 3
     - 2.446
     - 1.555
     - 0.405
     - 0.916
     - 20
     - 1
     - no
   * - fast_hot
     - 5
     - 1.964
     - 1.463
     - 0.371
     - 0.590
     - 3
     - 0
     - no
   * - fast_hot
     - 7
     - 1.964
     - 1.435
     - 0.344
     - 0.584
     - 0
     - 0
     - no
   * - fast_hot
     - 9
     - 1.899
     - 1.435
     - 0.327
     - 0.565
     - 0
     - 0
     - no
   * - fast_hot
     - 11
     - 1.637
     - 1.369
     - 0.313
     - 0.561
     - 0
     - 0
     - no
   * - fast_hot
     - 13
     - 1.669
     - 1.369
     - 0.301
     - 0.561
     - 0
     - 0
     - no
   * - fast_hot
     - 15
     - 1.637
     - 1.335
     - 0.296
     - 0.553
     - 0
     - 0
     - yes

The first count that holds is 19 at tt, 17 at slow_cold and 15 at fast_hot, so the shipped count is 19; at tt it holds with no margin at the printed digit (0.300%). The same sweep on the files of commit 9e14f16, with the simulator's shunt at 1e12 ohm, chose the same counts. A calibration with 19 votes takes 8 x 19 decisions of 11 us after the 10 us wait, 1.68 ms at 2 MHz.

The rms falls slowly with the count, because a column whose chord lies within the decision noise of a threshold takes either of two codes one step (0.73% at tt) apart whatever the count. For the same reason the 99th percentile of the noise's effect stays between 0.55 and 0.81% from 9 votes up. A first form of the sweep judged the count on that 99th percentile, and no count run held it (``doc/failures.rst``). With 19 votes no calibration ended with ``cal_fail`` or beyond 2%. With 1 vote, 40, 9 and 193 of the 6400 calibrations at tt, slow_cold and fast_hot ended with ``cal_fail``, and 3, 2 and 19 beyond 2%.

The load's trim step was 0.63% of the load at tt until the trim span was widened to meet the specification's plus or minus 20% at fast_hot (``doc/failures.rst``). On commit efc6337, with that smaller step, the same sweep held the line at 13 votes at tt and slow_cold and at 9 at fast_hot.

The ``model`` bench runs a short set of 16 seeds on each of 4 draws with the shipped count at every corner and prints its 99th percentile (project row ``calibration_noise_seeds``, at most 2%).
