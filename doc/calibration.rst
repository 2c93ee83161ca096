Calibration in the model
========================

The calibration is run in Icarus with ``column_ctrl`` from ``rtl/`` driving ``column_model``, whose parameters come from the ``model`` bench at the same corner. Each mismatch draw is one column, with its uncalibrated gain and its comparator offset drawn from the corner's own sigmas, calibrated once without noise and then again from reset for every noise seed. The calibration runs at the temperature of the corner's block runs. The calibrated gain is the model's slope between the reads at the gain row's quarter and three-quarter points, at the final code with the half step closed.

The model
---------

The gain at a code is the series transconductance of the two sides times the load, both from the block runs at the pair's balanced point. Every 10x sample goes through the fitted transfer about the level at which the pair was balanced: a read takes its reset sample at the balance, while a calibration decision stores its reset ``rd_store`` below the balance and takes its second sample 30 mV lower. The decided chord therefore carries the curvature between those two samples against the reads' quarter and three-quarter points, as the transistors' chord does (the ``chord`` bench's placement).

The noise is a sum of first-order sections advanced to each sample: one white section at the noise pole and equal-variance 1/f sections two a decade from 10 Hz up to that pole. The kT/C of the comparator's sampling capacitors is drawn once a read, when ``az`` opens. The read noise is the rms of the difference between the reset sample and the latch 5.5 us later (11 clocks), and the dynamic range is the smaller of 0.8 V and the 1x clipping level against that read noise. A decision adds the comparator's noise and its drawn offset, both referred to the differential output ahead of ``sample_sub``.

The ``model`` bench measures every parameter at its corner:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
     - tt
     - slow_cold
     - fast_hot
   * - ``gm_cs``, ``gm_cg`` (uS)
     - short-circuit current of each side per volt on FD, split by the source line's share (``pair`` deck)
     - 31.0, 47.6
     - 23.0, 33.7
     - 42.2, 78.5
   * - ``g_out`` (uS)
     - impedance of each side beside the load
     - 0.366
     - 0.225
     - 0.763
   * - ``rl_base`` (kOhm), ``rl_bit5`` (kOhm), ``rl_half`` (Ohm)
     - load at every code (``load`` deck), split into segments
     - 223.5, 68.4, 1068
     - 303.3, 99.3, 1552
     - 157.4, 42.8, 669
   * - ``nl_a2`` (1/V), ``nl_a3`` (1/V2)
     - cubic fit of a slow FD ramp after the balance (``ramp`` deck)
     - 0.339, -2.03
     - 0.290, -4.08
     - 0.766, -3.63
   * - ``noise_white`` (V2/Hz), ``noise_flicker`` (V2), ``noise_pole`` (MHz)
     - ``.noise`` of the balanced pair, fitted below 200 kHz, the pole set to give the integral from 1 kHz to 1 MHz
     - 3.45e-15, 7.16e-10, 1.36
     - 3.63e-15, 4.84e-10, 1.36
     - 2.68e-15, 1.23e-9, 1.48
   * - ``ktc_v`` (uV)
     - kT/C of the ``sample_sub`` capacitors on both inputs, referred to FD
     - 24.3
     - 20.2
     - 30.3
   * - ``attenuation``
     - AC ratio of the comparator's inputs to the differential output
     - 0.424
     - 0.441
     - 0.401
   * - ``comp_offset_sigma`` (uV)
     - sensitivities of the comparator's pairs to Vt and mobility, times the kit's coefficients (see below)
     - 73
     - 123
     - 33
   * - ``comp_noise`` (uV)
     - the comparator's own noise at the latch from 35 kHz to 1 GHz, counted twice, with the kT/C frozen on the second stage's coupling capacitors
     - 137
     - 133
     - 146
   * - ``gain_sigma`` (%)
     - sigma over mean of ``gain_a`` over the ``mismatch`` bench's 16 samples at the corner
     - 1.41
     - 2.15
     - 2.22
   * - ``gain_tc`` (%/K), ``temp_ref`` (C)
     - least-squares slope of the gain at code 32 at -40, 27 and 105 C in one run (``temperature`` deck), per kelvin of the gain at 27 C; the block runs' temperature
     - -0.0325, 27
     - -0.0238, -40
     - -0.0448, 105
   * - ``vb_cal`` (V), ``rd_store`` (mV)
     - the ladder's levels, constants at the top of ``benches/model.tcl``
     - 1.615, 12
     - 1.615, 12
     - 1.615, 12
   * - ``read_low``, ``read_high`` (mV)
     - FD's drops at the quarter and three-quarter reads (``chord`` bench at tt), constants
     - 11.9, 34.8
     - 11.9, 34.8
     - 11.9, 34.8
   * - ``follower_gain``, ``clip_1x_v`` (V)
     - the ``range1x`` bench's deck
     - 0.807, 1.527
     - 0.771, 1.216
     - 0.734, 1.793

Mismatch is drawn by signoff only as samples, one draw a run with the kit's mismatch models in the run's header, and a command bench's nominal run has none. The comparator's offset is therefore derived from the kit's Pelgrom coefficients (``sg13g2_moshv_mismatch.lib``: 7 and 4.5 mV um for the NMOS and PMOS Vt, 0.5 and 0.4% um for their mobility). The bench raises the Vt of one device of each pair by 10 mV (and the mobility of the latch's three pairs by 1%) with ``alter`` on the nominal models, and reads the change at the latch's inputs: of the level held 4.5 us after the release in the column's decision for the preamplifiers' input pairs and switches, and of the threshold, found by bisection, for the latch alone at its inputs' level. Each device then adds twice the square of its change per step times coefficient over the square root of its area. The latch's cross-coupled NMOS (2 um2) and input pair set the offset at every corner, and the preamplifiers' devices add 1 to 3 uV. The pairs left out are the preamplifiers' loads, tails and capacitors, which the autozero stores. The ``comparator_check`` bench's held offset, which carries those too but not the latch, spreads 8.8 uV (sigma over its 16 samples at tt, referred to the same output), well below the latch's part. The uncalibrated gain's spread cannot be derived the same way with any confidence, so each corner's ``mismatch`` run stands in.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - noise from 1 kHz to 1 MHz, as ``.noise`` integrates it (uV)
     - 111.0
     - 105.2
     - 121.4
   * - read noise through both samples, kT/C once (uV)
     - 148.5
     - 142.9
     - 158.0
   * - ``dr_db``
     - 74.63
     - 74.96
     - 74.09
   * - calibrated chord against the reads' slope, ``rd_store`` 12 mV (%)
     - +0.12
     - -0.05
     - +0.32
   * - ``gain_error_pct``, model against transistors (code)
     - 0.11 (33)
     - 0.55 (31)
     - 1.11 (41)

The read noise exceeds the ``.noise`` figure because the white part is sampled twice. The ``model_gain`` row is judged at tt only.

Judging a vote count
--------------------

For every vote count ``make calibration-noise`` prints the worst and the 99th-percentile calibrated gain error against 10, the rms and the 99th percentile of the noise's effect, the number of ``cal_fail`` results and the number beyond 2%. The noise's effect on a column is the change of its calibrated chord gain (the gain that its decisions compare with 10) against the same column's noiseless calibration, and its 99th percentile is taken of the change in the magnitude of the error. The calibration budget adds its lines in quadrature, so the rms of that change over every seed and draw is the decision-noise figure.

Both the 99th percentile and the rms come with a standard error from a bootstrap over the 64 draws: each of 1000 resamples takes 64 draws with replacement, each with all of its seeds (the seeds of one column share its distance from a threshold, so they are not independent), and the standard error is the standard deviation of the figure over the resamples. The random generator is seeded, so a sweep prints the same errors every time. A count holds the decision-noise line (0.3%) when its rms lies below the line by at least two standard errors. The sweep stops at each corner at the first count that holds, and the shipped count is the largest of these.

Results
-------

``make -j3 calibration-noise`` on the files of commit d5c86fe (model parameters from the ``model`` bench at each corner, 100 noise seeds on each of 64 mismatch draws, 6400 calibrations a line):

.. list-table::
   :header-rows: 1

   * - Corner
     - Votes
     - Worst error (%)
     - 99th percentile (%)
     - Its standard error (%)
     - Noise rms (%)
     - Its standard error (%)
     - Margin to 0.3% (%)
     - Noise 99th percentile (%)
     - ``cal_fail``
     - Beyond 2%
     - Holds
   * - tt
     - 1
     - 1.629
     - 1.200
     - 0.031
     - 0.491
     - 0.007
     - -0.191
     - 0.927
     - 15
     - 0
     - no
   * - tt
     - 3
     - 1.497
     - 1.041
     - 0.040
     - 0.397
     - 0.009
     - -0.097
     - 0.850
     - 0
     - 0
     - no
   * - tt
     - 5
     - 1.629
     - 0.916
     - 0.062
     - 0.355
     - 0.009
     - -0.055
     - 0.751
     - 0
     - 0
     - no
   * - tt
     - 7
     - 1.200
     - 0.834
     - 0.052
     - 0.327
     - 0.012
     - -0.027
     - 0.678
     - 0
     - 0
     - no
   * - tt
     - 9
     - 1.104
     - 0.787
     - 0.041
     - 0.301
     - 0.013
     - -0.001
     - 0.661
     - 0
     - 0
     - no
   * - tt
     - 11
     - 1.104
     - 0.762
     - 0.038
     - 0.278
     - 0.014
     - 0.022
     - 0.638
     - 0
     - 0
     - no
   * - tt
     - 13
     - 1.108
     - 0.710
     - 0.048
     - 0.271
     - 0.015
     - 0.029
     - 0.580
     - 0
     - 0
     - no
   * - tt
     - 15
     - 1.048
     - 0.683
     - 0.048
     - 0.253
     - 0.015
     - 0.047
     - 0.504
     - 0
     - 0
     - yes
   * - slow_cold
     - 1
     - 1.847
     - 1.158
     - 0.015
     - 0.509
     - 0.008
     - -0.209
     - 0.882
     - 4
     - 0
     - no
   * - slow_cold
     - 3
     - 1.488
     - 0.942
     - 0.024
     - 0.419
     - 0.008
     - -0.119
     - 0.790
     - 0
     - 0
     - no
   * - slow_cold
     - 5
     - 1.293
     - 0.809
     - 0.017
     - 0.389
     - 0.011
     - -0.089
     - 0.727
     - 0
     - 0
     - no
   * - slow_cold
     - 7
     - 1.228
     - 0.777
     - 0.025
     - 0.357
     - 0.013
     - -0.057
     - 0.705
     - 0
     - 0
     - no
   * - slow_cold
     - 9
     - 0.979
     - 0.707
     - 0.035
     - 0.341
     - 0.015
     - -0.041
     - 0.582
     - 0
     - 0
     - no
   * - slow_cold
     - 11
     - 0.930
     - 0.683
     - 0.029
     - 0.324
     - 0.015
     - -0.024
     - 0.566
     - 0
     - 0
     - no
   * - slow_cold
     - 13
     - 0.883
     - 0.657
     - 0.013
     - 0.311
     - 0.017
     - -0.011
     - 0.539
     - 0
     - 0
     - no
   * - slow_cold
     - 15
     - 0.809
     - 0.652
     - 0.019
     - 0.303
     - 0.018
     - -0.003
     - 0.502
     - 0
     - 0
     - no
   * - slow_cold
     - 17
     - 0.904
     - 0.657
     - 0.022
     - 0.301
     - 0.019
     - -0.001
     - 0.502
     - 0
     - 0
     - no
   * - slow_cold
     - 19
     - 0.904
     - 0.639
     - 0.026
     - 0.285
     - 0.019
     - 0.015
     - 0.480
     - 0
     - 0
     - no
   * - slow_cold
     - 21
     - 0.898
     - 0.604
     - 0.028
     - 0.281
     - 0.020
     - 0.019
     - 0.432
     - 0
     - 0
     - no
   * - slow_cold
     - 23
     - 0.787
     - 0.586
     - 0.020
     - 0.269
     - 0.019
     - 0.031
     - 0.380
     - 0
     - 0
     - no
   * - slow_cold
     - 25
     - 0.786
     - 0.565
     - 0.019
     - 0.263
     - 0.019
     - 0.037
     - 0.364
     - 0
     - 0
     - no
   * - slow_cold
     - 27
     - 0.829
     - 0.564
     - 0.022
     - 0.263
     - 0.020
     - 0.037
     - 0.336
     - 0
     - 0
     - no
   * - slow_cold
     - 29
     - 0.797
     - 0.565
     - 0.022
     - 0.258
     - 0.020
     - 0.042
     - 0.336
     - 0
     - 0
     - yes
   * - fast_hot
     - 1
     - 1.876
     - 1.314
     - 0.039
     - 0.480
     - 0.009
     - -0.180
     - 1.012
     - 87
     - 0
     - no
   * - fast_hot
     - 3
     - 1.691
     - 1.151
     - 0.039
     - 0.396
     - 0.009
     - -0.096
     - 0.686
     - 3
     - 0
     - no
   * - fast_hot
     - 5
     - 1.493
     - 1.033
     - 0.034
     - 0.366
     - 0.010
     - -0.066
     - 0.608
     - 0
     - 0
     - no
   * - fast_hot
     - 7
     - 1.325
     - 0.995
     - 0.035
     - 0.345
     - 0.011
     - -0.045
     - 0.572
     - 0
     - 0
     - no
   * - fast_hot
     - 9
     - 1.244
     - 0.994
     - 0.045
     - 0.325
     - 0.012
     - -0.025
     - 0.567
     - 0
     - 0
     - no
   * - fast_hot
     - 11
     - 1.160
     - 0.946
     - 0.046
     - 0.315
     - 0.012
     - -0.015
     - 0.553
     - 0
     - 0
     - no
   * - fast_hot
     - 13
     - 1.160
     - 0.925
     - 0.047
     - 0.306
     - 0.013
     - -0.006
     - 0.549
     - 0
     - 0
     - no
   * - fast_hot
     - 15
     - 1.160
     - 0.924
     - 0.050
     - 0.290
     - 0.013
     - 0.010
     - 0.535
     - 0
     - 0
     - no
   * - fast_hot
     - 17
     - 1.160
     - 0.924
     - 0.053
     - 0.289
     - 0.014
     - 0.011
     - 0.535
     - 0
     - 0
     - no
   * - fast_hot
     - 19
     - 1.160
     - 0.924
     - 0.054
     - 0.279
     - 0.015
     - 0.021
     - 0.528
     - 0
     - 0
     - no
   * - fast_hot
     - 21
     - 1.160
     - 0.924
     - 0.055
     - 0.274
     - 0.015
     - 0.026
     - 0.526
     - 0
     - 0
     - no
   * - fast_hot
     - 23
     - 1.160
     - 0.924
     - 0.053
     - 0.264
     - 0.015
     - 0.036
     - 0.469
     - 0
     - 0
     - yes

The first count that holds by two standard errors is 15 at tt, 29 at slow_cold and 23 at fast_hot, so the shipped count is 29. A decision takes 24 clocks (12 us at 2 MHz), and a calibration takes 8 N of them after the start-up wait of 2200 clocks (1.1 ms): 2.78 ms with 29 votes. A tracking step takes 2 N decisions, 0.70 ms.

The rms falls slowly with the count, because a column whose chord lies within the decision noise of a threshold takes either of two codes one step apart whatever the count, and its standard error grows from 0.007 to 0.020% as the few such columns carry more of it. At slow_cold, 23 and 25 votes lie below the line by 0.031 and 0.037% against two standard errors of 0.038%, and 29 is the first with the margin (0.042 against 0.040%). The 99th percentile of the calibrated error stays between 0.56 and 0.93% from 15 votes up, well inside the 2% row, and with 5 votes it is already 0.81 to 1.03%. With 1 vote, 15, 4 and 87 of the 6400 calibrations at tt, slow_cold and fast_hot ended with ``cal_fail``; no calibration ended beyond 2% at any count.

On commit 02f432b, with kT/C drawn at both samples, 1/f sections far above the noise pole, the comparator's offset and noise assumed (0.5 and 0.1 mV) and the chord taken from the stored reset, the same sweep held the line at 19, 17 and 15 votes without a margin (0.300% at 19 votes at tt).

The ``model`` bench runs a short set of 16 seeds on each of 4 draws with the shipped count at every corner and prints its 99th percentile (project row ``calibration_noise_seeds``, at most 2%).
