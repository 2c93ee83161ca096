Calibration in the model
========================

The calibration is run in Icarus with ``column_ctrl`` from ``rtl/`` driving ``column_model``, whose parameters come from the ``model`` bench at the same corner. Each mismatch draw is one column (its uncalibrated gain drawn with a sigma of 1.41%, the ``mismatch`` bench's figure at tt, its comparator offset with 0.5 mV referred to the amplifier output), calibrated once without noise and then again from reset for every noise seed. The calibrated gain is the model's slope between reads at a quarter and three quarters of the 40 mV read range, at the final code with the half step closed.

For every vote count ``make calibration-noise`` prints the worst and the 99th-percentile calibrated gain error against 10, the rms and the 99th percentile of the noise's effect, the number of ``cal_fail`` results and the number beyond 2%. The noise's effect on a column is the change of its calibrated chord gain (the gain over the calibration's own 30 mV step) against the same column's noiseless calibration, and its 99th percentile is taken of the change in the magnitude of the error. The calibration budget adds its lines in quadrature, so a vote count holds the decision-noise line (0.3%) when the rms of that change over every seed and draw is at most 0.3%. The sweep stops at each corner at the first count that holds, and the shipped count is the largest of these.

Results
-------

``make -j3 calibration-noise`` on the files of commit 9e14f16 (model parameters from the ``model`` bench at each corner, 100 noise seeds on each of 64 mismatch draws, 6400 calibrations a line):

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
     - 2.314
     - 1.443
     - 0.535
     - 1.249
     - 41
     - 4
     - no
   * - tt
     - 3
     - 1.839
     - 1.263
     - 0.450
     - 0.851
     - 2
     - 0
     - no
   * - tt
     - 5
     - 1.630
     - 1.193
     - 0.398
     - 0.840
     - 0
     - 0
     - no
   * - tt
     - 7
     - 1.660
     - 1.149
     - 0.365
     - 0.840
     - 0
     - 0
     - no
   * - tt
     - 9
     - 1.514
     - 1.042
     - 0.347
     - 0.668
     - 0
     - 0
     - no
   * - tt
     - 11
     - 1.514
     - 1.026
     - 0.329
     - 0.662
     - 0
     - 0
     - no
   * - tt
     - 13
     - 1.514
     - 1.016
     - 0.319
     - 0.657
     - 0
     - 0
     - no
   * - tt
     - 15
     - 1.514
     - 0.916
     - 0.314
     - 0.656
     - 0
     - 0
     - no
   * - tt
     - 17
     - 1.514
     - 0.793
     - 0.301
     - 0.654
     - 0
     - 0
     - no
   * - tt
     - 19
     - 1.514
     - 0.793
     - 0.298
     - 0.655
     - 0
     - 0
     - yes
   * - slow_cold
     - 1
     - 2.041
     - 1.326
     - 0.534
     - 1.003
     - 9
     - 2
     - no
   * - slow_cold
     - 3
     - 1.591
     - 1.156
     - 0.436
     - 0.879
     - 1
     - 0
     - no
   * - slow_cold
     - 5
     - 1.330
     - 1.070
     - 0.390
     - 0.716
     - 0
     - 0
     - no
   * - slow_cold
     - 7
     - 1.330
     - 1.065
     - 0.367
     - 0.715
     - 0
     - 0
     - no
   * - slow_cold
     - 9
     - 1.330
     - 0.958
     - 0.338
     - 0.714
     - 0
     - 0
     - no
   * - slow_cold
     - 11
     - 1.330
     - 0.958
     - 0.321
     - 0.711
     - 0
     - 0
     - no
   * - slow_cold
     - 13
     - 1.330
     - 0.921
     - 0.317
     - 0.709
     - 0
     - 0
     - no
   * - slow_cold
     - 15
     - 1.330
     - 0.892
     - 0.302
     - 0.701
     - 0
     - 0
     - no
   * - slow_cold
     - 17
     - 1.330
     - 0.794
     - 0.287
     - 0.701
     - 0
     - 0
     - yes
   * - fast_hot
     - 1
     - 2.492
     - 1.800
     - 0.511
     - 1.116
     - 193
     - 13
     - no
   * - fast_hot
     - 3
     - 2.406
     - 1.536
     - 0.404
     - 0.919
     - 17
     - 1
     - no
   * - fast_hot
     - 5
     - 1.924
     - 1.485
     - 0.367
     - 0.590
     - 3
     - 0
     - no
   * - fast_hot
     - 7
     - 1.924
     - 1.420
     - 0.342
     - 0.584
     - 0
     - 0
     - no
   * - fast_hot
     - 9
     - 1.860
     - 1.420
     - 0.320
     - 0.565
     - 0
     - 0
     - no
   * - fast_hot
     - 11
     - 1.597
     - 1.371
     - 0.309
     - 0.565
     - 0
     - 0
     - no
   * - fast_hot
     - 13
     - 1.630
     - 1.396
     - 0.300
     - 0.560
     - 0
     - 0
     - no
   * - fast_hot
     - 15
     - 1.597
     - 1.336
     - 0.294
     - 0.560
     - 0
     - 0
     - yes

The first count that holds is 19 at tt, 17 at slow_cold and 15 at fast_hot, so the shipped count is 19. A calibration with 19 votes takes 8 x 19 decisions of 11 us after the 10 us wait, 1.68 ms at 2 MHz.

The rms falls slowly with the count, because a column whose chord lies within the decision noise of a threshold takes either of two codes one step (0.73% at tt) apart whatever the count. For the same reason the 99th percentile of the noise's effect stays between 0.56 and 0.71% from 9 votes up. A first form of the sweep judged the count on that 99th percentile, and no count run held it (``doc/failures.rst``). With 19 votes no calibration ended with ``cal_fail`` or beyond 2%. With 1 vote, 41, 9 and 193 of the 6400 calibrations at tt, slow_cold and fast_hot ended with ``cal_fail``, and 4, 2 and 13 beyond 2%.

The load's trim step was 0.63% of the load at tt until the trim span was widened to meet the specification's plus or minus 20% at fast_hot (``doc/failures.rst``). On commit efc6337, with that smaller step, the same sweep held the line at 13 votes at tt and slow_cold and at 9 at fast_hot.

The ``model`` bench runs a short set of 16 seeds on each of 4 draws with the shipped count at every corner and prints its 99th percentile (project row ``calibration_noise_seeds``, at most 2%).
