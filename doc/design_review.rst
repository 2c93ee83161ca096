Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand. A second review of the plan added four cases (C1 to C4). The table gives each failing case, its severity, the fix, and the test or run that covers it. "Pending" means that the part which would cover it is not built yet; each such line has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - rd falls 30 mV while the reference rose 300 mV, so the preamplifier saw about -600 mV at every code and the search ended at 0 or 63.
     - serious
     - The reference falls ten units, so the preamplifier sees 300 mV - G x 30 mV; ``comp`` high means G above 10 and clears the trial bit.
     - ``logic`` bench (calibration around the model from -18%, 0 and +18%, each code checked against the model's gain); ``column`` bench prints ``code`` and ``cal_fail``: codes 33, 32 and 41 at tt, slow_cold and fast_hot, ``cal_fail`` low.
   * - R2
     - The read did not run where the gain was calibrated: the RST pedestal and MCS's Vt moved the output 0.3 to 1.6 V and the slope 3 to 13%.
     - serious
     - The pair is balanced at every reset; ``gain`` is the slope between two real reads.
     - ``column`` bench prints ``fd_after_reset``, ``out_cg_balanced``, ``out_cs_balanced``, ``gain`` and ``read_gain``.
   * - R3
     - ``vlr`` was a ladder tap carrying the loads' DC error current; 3% moved the output common mode 0.55 V.
     - serious
     - A common-mode loop sets the PMOS currents so that no DC current enters ``vlr``; its tap drives only a gate.
     - ``cm_loop`` bench (phase margin row ``cm_stability``) at every corner; ``cm_dc`` bench with 3% of the tail planted on one load over 16 samples (project row ``cm_dc_vlr``, within 50 mV): 65 to 203 mV, listed as unmet.
   * - R4
     - A SAR deciding against one threshold truncates, leaving up to one step of residual.
     - serious
     - A half-step segment closes after the search.
     - ``logic`` bench: sweep from -18% to +18% in 0.1% steps around the model prints the worst residual (0.37%, within half a step at every code).
   * - R5
     - Each decision carries about 1% of temporal noise, which ngspice transients cannot show.
     - serious
     - Majority on every bit, the vote count a strapped input of ``column_ctrl``.
     - Pending: model calibration with seeded noise, 100 seeds per corner.
   * - R6
     - A 10:1 reference of small rhigh units had 1.3% sigma.
     - serious
     - Step and reference units of 625 um2 or more, interleaved.
     - ``ladder_mismatch`` bench over 16 samples (``make ladder-mismatch``): sigma of the ratio error 0.13% at the taps and after the buffers.
   * - R7
     - Noise on ``vg`` enters one to one; a replica would add as much 1/f noise as the pixel.
     - serious
     - ``vg`` is set by the balance and held.
     - ``noise`` bench prints each group's share (``share_mcs_uv`` and others, from ``analysis/noise_shares.py``). The AC check of a source in series with ``vg`` is pending.
   * - R8
     - The 1x range at slow_cold is short of 0.8 V.
     - serious
     - The 1x tail works down to 0.1 V; the model takes the clipping level measured at each corner.
     - ``range1x`` bench prints ``clip_1x_v`` at every corner (project row ``range_1x``). The model is pending.
   * - R9
     - Nothing tied calibration to the analog supply.
     - serious
     - ``bias_ok``, the wait of 20 clocks, restart when it falls, ``cal_fail`` at 0 or 63.
     - ``logic`` bench (``bias_ok`` late, falling during a calibration and during a read, reset during a calibration, ``cal_fail`` at code 0 and 63 in the sweep). The whole column after a 1 ms ramp is pending.
   * - R10
     - Cancellation of MCS mismatch needs a ratio near that of the devices' d(ln gm)/d(ln I).
     - minor
     - Claim corrected; the balance removes most of the Vt term.
     - ``mismatch`` bench (row ``pixel_gain_sigma``, 16 samples at tt).
   * - R11
     - Settling was planned from a full-scale row.
     - minor
     - The ``settling`` bench starts from a saturated 10x row and from a 1x row.
     - ``settling`` bench at slow_cold.
   * - R12
     - 3.6 V across hv gates at fast_hot; a shifter with 1.08 V logic against 3.6 V analog.
     - minor
     - The datasheet states the stress; the shifter is run at that crossing.
     - ``make crossings`` (ss, -40 C, 3.6 V with 1.08 V logic) records every bench; ``doc/crossings.rst``.
   * - C1
     - A majority of five on two bits leaves decision noise of 0.54% rms, and a wrong decision on an upper bit cannot be recovered; about 3% of power-ups end 2.2% low at tt.
     - serious
     - Votes on all six bits, the count derived from the noise budget; a shorter count for the transistor run.
     - ``make calibration-noise`` (``doc/calibration.rst``, model): 100 noise seeds on 64 mismatch draws per corner for 1, 3, 5 votes and up; 19 votes hold the 0.3% decision-noise line (rms of the noise's change of the calibrated chord gain) at every corner. ``logic`` bench: one decision flipped on each bit. ``column_ctrl`` takes the vote count as a strapped input.
   * - C2
     - With a 1 ms supply ramp, ``bias_ok`` came up at 2.4 V and calibration ended before ``vdda`` could pass the reset level.
     - serious
     - ``bias_ok`` also requires ``vdda`` above 2.9 V, compared against a ladder tap of ``vref``.
     - ``startup`` bench prints ``t_ok_us`` (threshold 2.91 V rising at every corner). The whole column after a 1 ms ramp is pending.
   * - C3
     - 1x mode cannot reach 0.8 V on FD, and the dynamic-range formula accepts less.
     - serious
     - 1x resets from the ladder's top code (soft reset, no gate above ``vdda``) and has its own tail at low density.
     - ``range1x`` bench (project row ``range_1x``, at least 0.8 V) at every corner: 1.52, 1.21 and 1.79 V at tt, slow_cold and fast_hot.
   * - C4
     - The balance followed the FD level, so calibration and reads ran at different operating points.
     - serious
     - The cg-side resistor opens during the balance; MCG has a drain cascode whose gate follows the source line; the calibration balances at VB_cal, the reads' level (T5, V2).
     - ``balance_level`` bench (project row ``balance_level``, within 0.3% for 45 mV either side of VB_cal) at every corner: -0.31%, +0.26% and -1.17% at tt, slow_cold and fast_hot; listed as unmet.


Review of the first transistor cut
----------------------------------

The first transistor cut was read by three reviewers, one on the circuit, one on the benches and measurements, one on the logic and flow, with extra runs at the crossings and a whole-column mismatch run. The core was redesigned on their findings. Figures in this table are schematic unless the extracted core is named, and come from ``signoff run signoff/column.toml`` on the revision that this file belongs to, or from the bench named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The uncalibrated gain followed rhigh as R^0.4: fast_hot needed code 79 and ended at 63 with ``cal_fail`` (9.11).
     - serious
     - Constant-gm bias whose reference is stacked from 1 um units like MCS, RB of 60 rhigh units of 10 um, a fifth of each load in rppd against the temperature slope.
     - ``column`` rows ``gain`` and ``function`` at every corner; project row ``uncalibrated_gain`` (``mismatch`` bench, within 8% of 10) at every corner; ``make crossings``.
   * - T2
     - Column-to-column gain sigma at mid code 4.6% (tt) and 6.9% (slow_cold) from a 2u/2u tail reference.
     - serious
     - Reference of 44 um2 at MCS's current per W/L and K partner of 176 um2; PMOS mirrors of 64 um2; tail of eight 40 um2 units mirrored from one.
     - Project row ``uncalibrated_gain_spread`` (sigma over mean of the mid-code gain, 16 samples, tt and slow_cold, at most 3%).
   * - T3
     - 240.8 uV at tt, 221 uV of it from the bias core, against about 80 uV for a plain follower of the pixel device.
     - serious
     - MCG as a stack of 1 um units at MCS's W/L and current in 36 times its area, so the tail and bias noise cancel; the CM amplifier drives both loads from one gate.
     - ``noise`` bench: ``vn_uv`` with each group's share and ``follower_uv`` of a plain follower of the same device on half the tail, with their ratio. The tail gate filter of the plan was not built: the bias share is printed instead.
   * - T4
     - Comparator offset about 3.5 mV at the column.
     - serious
     - Two autozeroed stages (gain 200 or more), the second with output storage released 200 ns later, and a larger latch.
     - Project rows ``comparator_decision``, ``comparator_decision_low``, ``comparator_calibration_high``, ``comparator_calibration_low`` over 16 samples at every corner.
   * - T5
     - The calibrated gain followed the FD level of the balance (1 to 2% for 140 mV).
     - serious
     - NMOS drain cascode on the MCG stack, its gate a replica Vgs plus I R above line_s.
     - Project row ``balance_level`` at every corner (45 mV either side of VB_cal).
   * - T6
     - ``vlr`` missed its tap by 122 to 241 mV with 3% of the tail planted.
     - serious
     - Cascoded diode in the CM amplifier (the loads' Vds), pair tails from the tail's own units. A slow integrating trim met the row but latched the whole column at power-up and was taken out.
     - Project row ``cm_dc_vlr`` over 16 samples at every corner; ``cm_stability``. Listed as unmet.
   * - T7
     - 1x range 0.36 to 0.69 V.
     - serious
     - 1x reset from the ladder's top code, a separate 1x tail at low density, the 10x tail steered to ``vdda``.
     - Project row ``range_1x`` at every corner; ``make crossings``.
   * - T8
     - One flipped upper decision ends the search 5 to 7% off; the shipped vote counts are too short.
     - serious
     - Votes on every bit, their count a strapped input with counter widths from ``MAX_VOTES``; after the search a verification two codes above and two below, which restarts the search once and then raises ``cal_fail``.
     - ``logic`` bench: one decision flipped on each bit and on the verification, outvoted with three votes; with one vote the verification restarts the search on bits 5 to 2, and a flip on bit 1 or 0 leaves the code one step off. ``column`` bench at tt with one vote: code 33, one verification, the check above high and the check below low, ``cal_fail`` low, ``gain`` 10.12, ``read_gain`` 10.06. The vote count from the model over noise seeds is pending (``calibration_noise``).
   * - T9
     - Measurements that could pass a miss.
     - serious
     - Settling band at 0.5% of each measured step from the transfer; linearity record started after the ramp's start; ``.noise`` in the signal phase with noiseless pins and the sampled kT/C beside it; start-up against the operating point with the injection off.
     - ``tests/test_analysis.py`` (a 0.4% and a 0.6% tail against a 0.5% band, the band following the step, no step, a band in volts); ``tests/test_noise_shares.py``.
   * - T10
     - FD's reset level differed by 74 mV between reads.
     - serious
     - rd driven by a unity buffer; the balance starts in hard reset, so the source line settles while FD is still on rd.
     - Project row ``fd_reset_spread`` (at most 10 mV) in the ``column`` bench.
   * - T11
     - A 1x read started with a mode change 2.5 us before its reset sample.
     - minor
     - The logic holds the last read's mode and waits 16 clocks in hard reset, balancing, before a read in the other mode.
     - ``logic`` bench (reads in both modes, the mode held between reads, the 16-clock wait before a read in the other mode, also after a read abandoned by ``bias_ok``); project row ``gain_after_1x`` in the ``column`` bench, -0.02% at tt.
   * - T12
     - The flow timed both corners on one parasitic file and did not count slew, capacitance or fanout.
     - minor
     - Slow corner with the extraction's R and C 15% up, fast corner 15% down, both with the 5% derate; ``rst_n`` and ``bias_ok`` false paths for hold under a 10 ns maximum delay; a hold margin of 0.3 ns; slew, capacitance and fanout violations counted with DRC and antenna ones.
     - ``flow`` bench: 0 violations, setup slack 9.63 ns (the maximum delay of the asynchronous inputs), hold slack 0.29 ns, 9649 um2 of cells and 12.6 uW at the typical corner.
   * - T13
     - No bench watched the safe-operating-area warnings at 3.6 V; the 1.08 V against 3.6 V shifter was not run.
     - minor
     - The shifter runs at ss, -40 C, 3.6 V and 1.08 V in ``make crossings``. ``make soa`` runs the ``power`` bench (a 10x read cycle) at fast_hot with the kit's SWSOA switch set and lists the warnings. Every hv device exceeds the limits that the kit's model lists (3.0 V for Vgs, Vgd, Vgb and Vds, 1.6 V for Vdb and Vsb) at 3.6 V, so the datasheet states the stress.
     - ``doc/crossings.rst``; ``doc/soa.rst`` (``make soa``, run once, schematic).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A 1 um2 replica reference spreads the gain 9.5% sigma between columns.
     - serious
     - Reference of 44 um2 (11 in series of 4u/1u; deeper stacks stalled the operating point), K partner 176 um2.
     - Project row ``uncalibrated_gain_spread``.
   * - V2
     - Calibration at VB while reads balance lower.
     - serious
     - The calibration balances and stores at VB_cal, the reads' level, and steps 30 mV below it.
     - Project row ``balance_level``; ``column`` rows ``gain`` and ``function``.
   * - V3
     - A filtered tail gate recovers for milliseconds after a mode change.
     - serious
     - No filter on the tail gate; the 10x tail's current is steered to ``vdda`` in 1x, and the logic balances before the first 10x read after 1x.
     - Project row ``gain_after_1x``.
   * - V4
     - Votes on every bit make the transistor run too long.
     - serious
     - The vote count is a strapped input of ``column_ctrl``; the transistor run uses one vote a bit, and the model's calibration over noise seeds sets the shipped count.
     - ``logic`` bench with flipped decisions on every bit and on the verification; ``make calibration-noise`` sets the shipped count (19), and the datasheet states the calibration time (1.68 ms). The ``column`` bench straps one vote and says so.
   * - V5
     - A tail at MCS's density is in triode at fast_hot.
     - serious
     - Tail at a sixteenth of MCS's density in 320 um2.
     - ``column``, ``linearity`` and ``balance_level`` at fast_hot; ``make crossings`` (ff, 105 C, 3.0 V).
   * - V6
     - Constant-gm alone leaves plus or minus 9 to 17%, mostly a temperature slope.
     - serious
     - The 1 um stacked reference took it to plus or minus 5%; a fifth of each load in rppd cancels the rest.
     - Project row ``uncalibrated_gain`` at every corner; ``make crossings``.

Review of the complete column
-----------------------------

Three reviewers read the complete column (drawn core extracted, model, logic, flow and datasheet), one on the circuit, one on the benches and measurements, one on the logic, model, flow and documents, with a clean-clone CI run, the whole column at seven crossings and over 8 mismatch draws, the gain at a fixed code over temperature, and a plain follower of the pixel device on a quiet sink. W3, W4, W6, W11 and W12 concern the noise measurement, the noise itself, the settling measurement, the power at fast_hot and the stress record; they are left to the next piece of work, which measures both readouts with FD floating, and are listed as such.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The calibration trimmed a chord from the balance to 30 mV below it, while ``gain`` is the slope between the quarter and three-quarter reads; every calibrated run read 1.0 to 1.7% above 10.
     - serious
     - ngspice's default gmin drained FD and the held gate (``doc/failures.rst``); with it at 1e-15 the path from rd to the decision adds under 0.05%. VB_cal moved to the reads' balance level (VB - 65 mV), and the stored reset 8 mV below it, so the 30 mV chord is centred on the reads' midpoint, 23 mV below the balance; ``rd_sel`` is three bits.
     - Project row ``chord_error`` (``chord`` bench) at every corner; ``rd_step_error``; ``column`` at every corner and at the crossings (``make column-crossings``, ``doc/column_runs.rst``).
   * - W2
     - At a fixed code the gain fell 0.031%/K, 4.5% from -40 to 105 C.
     - serious
     - Every load unit, fixed and trimmed, is rhigh in series with 37% rppd; the ``recal`` tracking step holds the code while the die warms.
     - Project row ``gain_over_temperature`` (``temperature`` bench, -40, 27 and 105 C in one run); ``logic`` bench warm-up from -40 to 105 C with periodic requests.
   * - W3
     - The column does not beat a plain follower of the same pixel on a quiet sink.
     - serious
     - Left to the next piece of work (quiet common-mode loop and load sources, the split chosen with FD floating).
     - ``tail_filter``, ``comparator_bias`` and ``power_fast_hot`` in ``signoff/pending``; the next piece of work adds the ratio row.
   * - W4
     - ``.noise`` holds FD with an ideal source.
     - serious
     - Left to the next piece of work.
     - As W3.
   * - W5
     - The default gmin drained held nodes at slow_cold (0.36 mV/us at the output).
     - moderate
     - ``gmin=1e-15`` beside ``rshunt=1e14`` in every configuration; the operating-point seeds were rewritten (``make nodeset``).
     - Every bench; ``settling`` and ``column`` at slow_cold in sign-off.
   * - W6
     - The settling window cannot see a slow tail.
     - moderate
     - Left to the next piece of work.
     - ``settling`` as now.
   * - W7
     - The rd and reference buffers had no stability row; the rd buffer had 51 deg with its wiring alone.
     - serious
     - 0.5 pF on the rd buffer's output; ``buffer_loop`` judges each buffer at both ends of its load range.
     - Locked rows ``rd_buffer_stability`` and ``ref_buffer_stability``; project row ``rd_step_error`` (``rd_drive``).
   * - W8
     - The model assumed its comparator offset, noise and spread, drew kT/C twice, ran 1/f sections above the pole, left out the chord's placement and gave ``dr_db`` on the ``.noise`` figure; the vote count held its line by 0.0002%.
     - moderate
     - The ``model`` bench measures the comparator's offset (Pelgrom coefficients through simulated sensitivities) and noise, takes each corner's spread from the ``mismatch`` bench, draws kT/C once, stops the 1/f sections at the pole, carries the chord about the balance and gives ``dr_db`` on its own two-sample read noise; the vote sweep prints bootstrap standard errors and ships the first count that holds the line by two of them.
     - ``model`` bench at every corner; ``make calibration-noise`` (``doc/calibration.rst``).
   * - W9
     - At ff, 3.0 V, -40 C, bcs a noiseless verification contradicted the search, and the fixed record lost three reads.
     - moderate
     - The record now ends 76 us after ``cal_done``, so a restarted calibration still reads; the controller's decisions match the model's chord at every code in a one-vote sweep.
     - ``column`` at ``ff_cold_low`` (``make column-crossings``); ``logic`` bench's one-vote sweep.
   * - W10
     - With ``vdda`` and ``vref`` ramping together, ``bias_ok`` rose near 1.1 V and the calibration ended at code 63.
     - serious
     - ``bias_ok`` also needs ``vtap`` above two stacked Vgs of the bias core; the controller starts the search only after ``bias_ok`` has stayed high for 2200 clocks (1.1 ms).
     - Project row ``bias_ok_waits_for_vref`` (``startup`` with ``vref`` 20 us late); ``make column-slow-ramp``.
   * - W11
     - Power at fast_hot is 471 uW, because every branch follows the constant-gm bias.
     - minor
     - Left to the next piece of work.
     - ``power_fast_hot`` in ``signoff/pending``.
   * - W12
     - ``doc/soa.rst`` judges against the model's VDS_MAX and counts solver iterates.
     - minor
     - Left to the next piece of work.
     - ``make soa`` as now.
   * - W13
     - A flipped bit-1 decision with one vote ends two steps off without ``cal_fail``; the README said one step.
     - minor
     - Documents corrected: the verification's margin is 1.5 steps.
     - ``logic`` bench case with an explicit limit on the code.
   * - W14
     - The schematics are grids of devices joined by labels.
     - minor
     - Left to later work; the leaves are unchanged in form.
     - Read at review.

Review of the plan's revision after the complete column
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A bias-core level tells that ``vref`` is high, not that it has stopped rising; the search could start 140 us before a 1 ms ramp ends.
     - serious
     - ``BIAS_WAIT_CLOCKS`` = 2200 (1.1 ms); any fall of ``bias_ok`` restarts the count. The CI benches use the ``ctrl_short_wait`` image (20 clocks) and say so.
     - ``make column-slow-ramp``; ``logic`` bench with ``bias_ok`` chattering during a ramp.
   * - X2
     - A temperature-flat common-mode amplifier cannot feed the load sources.
     - serious
     - Left to the next piece of work, with W11.
     - ``cm_dc``, ``power`` and ``cm_loop`` as now.
   * - X3
     - With FD floating the tail's noise cancels near 0.6 gm_cs.
     - serious
     - Left to the next piece of work, with W3 and W4.
     - As W3.
   * - X4
     - The reads' midpoint lies off the chord's, the 5 mV grid cannot place it, and the two comparator inputs' attenuations set the decided gain.
     - serious
     - A tap 8 mV below VB_cal and a three-bit ``rd_sel``; the ``chord`` bench interpolates the decision's threshold and prints the path's part (the inputs' attenuation and offsets), under 0.05% at every corner.
     - Project rows ``chord_error`` and ``rd_step_error``.
   * - X5
     - The tracking step needs 10x while the column may hold 1x.
     - moderate
     - The step leaves 1x with the 16-clock wait and restores it with another before ``busy`` falls.
     - ``logic`` bench: a request after a 1x read.
