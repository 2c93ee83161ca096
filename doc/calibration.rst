Calibration in the model
========================

The calibration is run in Icarus with ``column_ctrl`` from ``rtl/`` driving ``column_model``, whose parameters come from the ``model`` bench at the same corner. Each mismatch draw is one column (its uncalibrated gain drawn with a sigma of 1.27%, its comparator offset with 0.5 mV referred to the amplifier output), calibrated once without noise and then again from reset for every noise seed. The calibrated gain is the model's slope between reads at a quarter and three quarters of the 40 mV read range, at the final code with the half step closed.

For every vote count ``make calibration-noise`` prints the worst and the 99th-percentile calibrated gain error against 10, the rms and the 99th percentile of the noise's effect, the number of ``cal_fail`` results and the number beyond 2%. The noise's effect on a column is the change of its calibrated chord gain (the gain over the calibration's own 30 mV step) against the same column's noiseless calibration, and its 99th percentile is taken of the change in the magnitude of the error. The calibration budget adds its lines in quadrature, so a vote count holds the decision-noise line (0.3%) when the rms of that change over every seed and draw is at most 0.3%. The sweep stops at each corner at the first count that holds, and the shipped count is the largest of these.

Results
-------

``make -j3 calibration-noise`` on commit efc6337 (model parameters from the ``model`` bench at each corner, 100 noise seeds on each of 64 mismatch draws, 6400 calibrations a line):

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
     - 1.885
     - 1.399
     - 0.503
     - 1.130
     - 78
     - 0
     - no
   * - tt
     - 3
     - 1.565
     - 1.177
     - 0.412
     - 0.774
     - 4
     - 0
     - no
   * - tt
     - 5
     - 1.665
     - 1.104
     - 0.367
     - 0.765
     - 0
     - 0
     - no
   * - tt
     - 7
     - 1.560
     - 1.088
     - 0.338
     - 0.765
     - 0
     - 0
     - no
   * - tt
     - 9
     - 1.308
     - 1.048
     - 0.318
     - 0.716
     - 0
     - 0
     - no
   * - tt
     - 11
     - 1.308
     - 1.000
     - 0.305
     - 0.598
     - 0
     - 0
     - no
   * - tt
     - 13
     - 1.308
     - 1.000
     - 0.291
     - 0.598
     - 0
     - 0
     - yes
   * - slow_cold
     - 1
     - 1.901
     - 1.275
     - 0.496
     - 1.018
     - 25
     - 0
     - no
   * - slow_cold
     - 3
     - 1.386
     - 1.121
     - 0.407
     - 0.787
     - 1
     - 0
     - no
   * - slow_cold
     - 5
     - 1.508
     - 1.036
     - 0.362
     - 0.680
     - 0
     - 0
     - no
   * - slow_cold
     - 7
     - 1.288
     - 0.976
     - 0.342
     - 0.625
     - 0
     - 0
     - no
   * - slow_cold
     - 9
     - 1.288
     - 0.907
     - 0.317
     - 0.624
     - 0
     - 0
     - no
   * - slow_cold
     - 11
     - 1.288
     - 0.872
     - 0.309
     - 0.622
     - 0
     - 0
     - no
   * - slow_cold
     - 13
     - 1.288
     - 0.872
     - 0.294
     - 0.621
     - 0
     - 0
     - yes
   * - fast_hot
     - 1
     - 3.286
     - 1.811
     - 0.478
     - 1.052
     - 321
     - 24
     - no
   * - fast_hot
     - 3
     - 2.219
     - 1.465
     - 0.373
     - 0.888
     - 43
     - 1
     - no
   * - fast_hot
     - 5
     - 1.932
     - 1.403
     - 0.331
     - 0.547
     - 6
     - 0
     - no
   * - fast_hot
     - 7
     - 1.803
     - 1.403
     - 0.316
     - 0.522
     - 2
     - 0
     - no
   * - fast_hot
     - 9
     - 1.803
     - 1.330
     - 0.299
     - 0.522
     - 1
     - 0
     - yes

The first count that holds is 13 at tt and slow_cold and 9 at fast_hot, so the shipped count is 13. A calibration with 13 votes takes 8 x 13 decisions of 11 us after the 10 us wait, 1.16 ms at 2 MHz.

The rms falls slowly with the count, because a column whose chord lies within the decision noise of a threshold takes either of two codes one step (0.7%) apart whatever the count. For the same reason the 99th percentile of the noise's effect stays near 0.6% at every count run. A first form of the sweep judged the count on that 99th percentile, and no count run (up to 15 at tt) held it. At fast_hot one calibration of the 6400 with 9 votes ended with ``cal_fail``, after two contradictions of the verification, and none beyond 2%. With 1 and 3 votes fast_hot gave 24 and 1 calibrations beyond 2%.

The ``model`` bench runs a short set of 16 seeds on each of 4 draws with the shipped count at every corner and prints its 99th percentile (project row ``calibration_noise_seeds``, at most 2%).
