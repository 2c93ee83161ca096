Calibration in the model
========================

The calibration is run in Icarus with ``column_ctrl`` from ``rtl/`` driving ``column_model``, whose parameters come from the ``model`` bench at the same corner. Each mismatch draw is one column (its uncalibrated gain drawn with a sigma of 1.27%, its comparator offset with 0.5 mV referred to the amplifier output), calibrated once without noise and then again from reset for every noise seed. The calibrated gain is the model's slope between reads at a quarter and three quarters of the 40 mV read range, at the final code with the half step closed.

For every vote count the following are printed: the worst and the 99th-percentile calibrated gain error against 10, the number of ``cal_fail`` results, and the number beyond 2%. A vote count holds the calibration budget's decision-noise line when the 99th percentile, over all seeds and draws, of the error that noise adds to a column (its absolute calibrated error less that of its own noiseless calibration) is at most 0.3%. The first count that holds becomes the shipped count.

Results
-------

The sweep of ``make calibration-noise`` (100 noise seeds on each of 64 mismatch draws, at tt, slow_cold and fast_hot) has not been run to completion, so no vote count has been chosen from it. The ``model`` bench runs a short set of 16 seeds on each of 4 draws with 9 votes at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Votes
     - Calibrations
     - Worst error (%)
     - 99th percentile (%)
     - cal_fail
   * - tt
     - 9
     - 64
     - 1.009
     - 1.009
     - 0
   * - slow_cold
     - 9
     - 64
     - 1.032
     - 1.032
     - 0
   * - fast_hot
     - 9
     - 64
     - 1.403
     - 1.403
     - 0

The slow_cold and fast_hot lines come from a bench run before the last change of the noise fit, which lowered the model's noise by 8%, and before the controller took its vote count as an input.

At 2 MHz one calibration with 9 votes took 805 us of simulated time in the model, the 10 us wait after reset included.
