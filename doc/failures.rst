Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are from schematic simulation at tt unless a corner is named.

Core and column
---------------

Tail, MCG and load currents 16 times too small
   The first sizing run of the core gave 0.5 uA in MCS instead of 8 uA. The devices were written with ``w`` per finger (``w=2u ng=16``), but the kit's MOS subcircuit takes ``w`` as the total width. Fixed by giving the total width (``w=32u ng=16``) everywhere a device has fingers.

Gain 8% low at mid code
   With a fixed unit of 8.6 kOhm the transient gain at code 32 was 9.15 instead of 10 (schematic, a transient of the core alone with an ideal 1 uA bias, outside the benches). The DC estimate had used ideal resistors and left out the body effect of MCS and MCG. Fixed by lengthening the load unit from 5.7 um to 6.3 um (9.5 kOhm), which gave 9.94 at code 32 in the same run.

Operating point did not converge
   Every bench of the whole column failed its operating point (gmin and source stepping both failed, then "timestep too small"). The held gate ``vg`` sees only the leakage of its open switches, and ``inp``/``inn`` only the sampling capacitors while ``az`` is low, so gmin stepping pulled them to ground and the core collapsed. Fixed in the benches: every transient starts balanced and sampling (``bal`` and ``az`` high), which ties both nodes to driven ones, and the ``.noise`` bench pins ``vg`` through 1 GOhm to the level that a transient balance left, which holds it above 1 kHz.

Mismatch samples without an operating point at slow_cold
   At slow_cold 4 of 16 samples of the ``mismatch`` bench had no operating point (gmin and source stepping failed, then the transient fallback stopped with "timestep too small"), and the rest reached it only through the fallback. The three nodes of the bias in ``hookup.spice`` were not enough. ``make nodeset`` now writes ``benches/nodeset.spice``, every named node of the column at the bench's nominal slow_cold operating point, and the ``mismatch`` bench includes it. All 16 samples then solve directly (uncalibrated gain spread 2.03% sigma over mean), and tt and fast_hot give the same figures as before to the printed digit. Included in ``hookup.spice`` for every bench, the same seed cost the ``settling`` bench its operating point in the third trial of its trim search at slow_cold, so it stays with the mismatch bench alone.

Calibrated gain depended on the FD level of the balance
   Tying MCG's gate to its drain let the split between the two sides follow the source line, through the resistor current into ``vlr``. Balanced at 1.71 V and at 1.57 V on FD, the gain differed by -1.04% (``balance_level`` bench with the tie forced). Fixed by opening the cg-side resistor during the balance, so MCG takes exactly its own source's current and the common-mode loop sets the cs side to the same. The residual, from the operating point of MCS and MCG, is +1.17% over the same 140 mV and stays listed.

Whole column run stalled below 0.8 V of supply
   With the logic's d_cosim instance in the deck, ngspice advanced about 10 ns a minute while ``vdda`` was between 0 and 0.8 V, so the whole-column run did not finish in 20 minutes. The same deck without the d_cosim instance, or with the instance alone and its ports unconnected, passed that region in seconds. The column bench therefore steps ``vdda`` to 0.8 V in 10 ns and ramps it from there.

Floating diffusion junction stalled the time step
   The column bench did not pass 0.2 us of its supply ramp: ngspice kept the time at 202.48 ns. Removing instances one at a time showed the kit's ``dantenna`` diode on FD as the cause. The FD bench model is now its wiring capacitance (cap_cmim); the junction is the one of the reset and transfer devices.

Photodiode drained FD at the first transfer
   The first 10x read moved FD by 1.18 V for a quarter-scale charge. The photodiode model was a plain junction, which leaked to ground during the 180 us of calibration, so the transfer shared FD with an empty node. The bench model is now a pinned photodiode: a charge delivered only while the transfer gate is open, and nothing back.

Noise bench measured the gain with the balance closed
   ``.noise`` gave 1153 uVrms with a gain of 1.02 at 10 kHz. The balance source started high for the transient, and its value at time zero is also its DC value, so the AC analysis saw MCG diode-connected. The source now has ``dc 0`` beside its transient waveform (250.7 uVrms, gain 9.99).

Common-mode loop ringing during the balance
   With 400 kOhm of degeneration in the common-mode pair the phase margin was 14.8 deg with the balance closed and 50.5 deg after it (``cm_loop``, tt). With the balance closed, MCG is a diode and the cg output no longer carries the common mode. Fixed with 2.7 MOhm of degeneration: 70.2 and 85.2 deg at tt, 72.6 and 86.6 at slow_cold, 69.1 and 83.9 at fast_hot.

1x mode left nodes floating
   In 1x both load resistors were disconnected and the cg side had neither current source nor MCG, so ``vlr`` and ``out_cg`` floated and the operating point failed. Both bypass switches now tie the outputs to ``vdda`` in 1x, and the cs-side resistor stays connected, so ``vlr`` is tied there too and no current flows.

Calibration ended at code 31 instead of about 43
   The whole column at tt calibrated to code 31 with the half step, and its reads gave a gain of 9.3; the linearity bench's own trim search reaches a gain of 10 at code 44. A fixed-code run of one calibration cycle gave the right comparator input (-10.6 mV for a gain of 9.33), so the later decisions were right and the first one wrong. At the start of a balance the outputs step by up to 1 V while ``az`` was low, so the floating sampling plates carried the step through the reference capacitor into the ``ref`` tap (up to 2.79 V at 13.1 us). The 2 MOhm ladder spread it to every tap, ``bias_ok`` fell through ``vtap`` and restarted the search, and the ladder was still 55 mV high at the first reset sample, where the preamplifier saw +163 mV and cleared bit 5. Longer presample and settle phases alone (12 and 14 clocks) did not change the code. Fixed in two places: ``column_ctrl`` now holds ``az`` from the start of each balance to the end of the reset sample, so the preamplifier holds the plates while the outputs step, and the ladder runs at 15 uA with a tenth of its resistance (units of the same area, 636 um2). The whole column then calibrated to code 45 at tt (``gain`` 9.97) and code 20 at slow_cold (``gain`` 10.07).

Third read of the column bench ten times too large
   The third read moved FD by 0.53 V. The bench's charge table was a B-source ``pwl()``, which extends its last segment beyond the last point instead of holding it. The table now ends on a flat segment.

Operating points lost after the ladder change
   With the ladder at a tenth of its resistance, the operating points of ``noise`` and ``cm_loop`` at slow_cold and of one ``mismatch`` sample at tt failed in gmin and source stepping. Every simulation now runs with ``rshunt=1e12``, a 1 TOhm path from each node to ground, which settles the nodes that only junction leakage defines. It moved the phase margin of ``cm_loop`` at slow_cold by 0.01 deg.

Trim span short of plus or minus 20% at fast_hot
   With nine fixed rhigh units of 10 um, the trim's 63 steps spanned 39.9%, 42.1% and 36.4% of the resistance at code 32 at tt, slow_cold and fast_hot (``trim`` bench of the load configuration, extracted load). The three rppd segments, a fifth of the load, take no part in the trim, and at fast_hot rhigh shrinks more than rppd, so the trim's share of the load falls there. Fixed by lengthening the rhigh unit of the load to 11.5 um and cutting the fixed units from nine to seven, which keeps code 32 at 292 kohm at tt (291.7 before, 291.9 after): 45.9%, 48.4% and 41.8%. The step grows by the same 15%, to 0.73% of the load at tt, and a decision that noise flips moves the calibrated gain by that much more: the shipped vote count rose from 13 to 19 (``doc/calibration.rst``), and a calibration from 1.16 to 1.68 ms.

Operating points lost at slow_cold after the load change
   With the new load, ``noise``, ``linearity``, ``cm_loop``, ``settling`` and the ``model`` bench's pair and ramp runs had no operating point at slow_cold, and one ``cm_dc`` sample lost its own (single runs of each bench at slow_cold). Gmin and source stepping had missed it there before as well, and ngspice's transient fallback had found it: a 10 us transient from zero with the supplies on. That fallback now stopped with "timestep too small" in the bias (``xbias.g1``) or a level shifter. Its result is in any case the state at the end of a short transient, not a solved operating point. Fixed with the operating-point seed of ``make nodeset`` in ``hookup.spice``, so every column bench starts from it, and in ``cm_core.spice`` with the same nodes under the core's names (``benches/nodeset_core.spice``). Those benches then solve by Newton iteration at slow_cold, and ``cm_loop`` gives the same operating point as a fallback with a 10 ns step to 0.1 mV. The settling bench's trials still reach theirs through the fallback, which its deck now runs with 10 ns steps over 20 us, since the default 100 ns steps over 10 us stopped on its last run.

Held gate drained by the simulator's shunt
   With the wider trim step of 0.73%, the reads at tt and fast_hot ended at 10.23 and 10.21 (codes 34 and 40), outside the ``gain`` row (``signoff run`` of commit 9e14f16). After the balance the output drifted by 0.38 mV/us with FD held (the ``model`` bench's step deck at tt, run for 30 us outside the bench), because the held gate ``vg`` fell by 36 uV/us: about 60 pA out of its 1.5 pF. Doubling the hold capacitance halved the drift. Removing the balance switches, the 1x switch or the gate current of the models did not change it. The current was the simulator's: ``rshunt=1e12`` puts 1 TOhm from every node to ground, internal nodes of the devices included, and the 34 extracted fingers of MCG hang about 1.6 pA each on ``vg``. A calibration decision comes 5.5 us after its reset sample, so the drift took about 2 mV from the 300 mV it compares, while the slope between two reads cancels it. With ``rshunt=1e14`` the gate falls by 0.36 uV/us, and the output moves by 0.02 mV over a decision, under 0.01% of the step (same deck). The ``column`` bench at tt then calibrates to code 33 and reads 10.14 again. The rest of the offset between the reads and the calibration is not traced (``calibration_read_offset`` in ``signoff/pending``). The operating points that the shunt was added for now start from the ``make nodeset`` seed, and three ``cm_dc`` samples at slow_cold take the transient fallback with 10 ns steps.

Reads offset by the simulator's gmin
   Each 10x read of the ``column`` bench left an output offset near -3.4 mV, and every calibrated run read 1.0 to 1.7% above 10 (``calibration_read_offset``). ngspice's default ``gmin`` of 1e-12 S sits across every junction, so it drained the floating FD during each read: the quarter and three-quarter steps measured 15.7 and 38.6 mV at tt, and 11.9 and 34.8 mV with ``gmin=1e-15`` beside ``rshunt=1e14`` (``signoff sim ... column --corner tt``, before and after). The same leak pulled the held gate during each decision. Every configuration now sets ``gmin=1e-15``; the calibrated gain at tt went from 10.14 at code 33 to 10.05 at code 32 in the same bench. The reads' midpoint then lies 23 mV below the balance at every corner (``chord`` bench), not the 27 mV measured with the leak.

Calibration chord below the reads' slope
   With the leak gone, the ``chord`` bench split the calibration's error at code 32 into its parts: the chord from the balance to 30 mV below it lay 0.33%, 0.40% and 0.52% below the slope of the quarter and three-quarter reads at tt, slow_cold and fast_hot, while the decision path (the reference's ten units against the rd step, the comparator after its autozero, the two inputs' attenuation) added -0.003%, -0.05% and +0.006%. The whole error is the chord's placement: the reads' curvature about their midpoint 23 mV below the balance, and the reads balancing near 1.645 V while the calibration balanced at VB_cal = 1.615 V. A first version of the bench referred the decision's input to the output through the attenuation measured in the reads, where the preamplifier saturates; at fast_hot, 12 mV from the threshold, it showed a false path error of +0.25% (+0.05% at a code near the threshold). The bench now interpolates the threshold between decisions at two codes.

Whole-column record that did not stop
   The ``column`` bench stops 76 us after ``cal_done`` on a condition on ``v(since)``, a node that its ``save`` line left out. ngspice reported the missing node at every time point and ran to its 500 us ceiling (20 minutes at slow_cold, and every figure void). The node is now saved; the run ends about 190 us into the record.

Gain over temperature held by the rppd share at one process only
   With rppd in every load unit the gain at code 32 moves from -40 to 105 C by -0.71% at tt, +1.12% at slow_cold and -1.12% at fast_hot (``temperature`` bench, extracted load), against the project's plus or minus 1% and -2.84%, -1.89% and -4.27% before. Three shares of rppd were tried on a schematic copy of the load: 34.6% gave +0.73% and -1.51% at slow_cold and fast_hot, 36.2% gave +1.01% and -1.23%, 36.8% gave +1.12% and -1.13%. Each 1.5 points of share raise the hot gain by about 0.28% at every corner, while the hot gain at fast_hot stays 2.24% below slow_cold's: at ff MCS's current doubles from 27 to 105 C (11.7 to 23.3 uA), its drain resistance falls from 926 to 638 kOhm, and the drift grows with the code (-0.83% at code 0, -1.61% at 63), about 2 MOhm in parallel with the load. The share of 37% centres the two corners; the row stays in ``signoff/pending``, and the tracking step on ``recal`` holds the calibrated code in operation.

Trim step at the carry above the calibration budget
   The largest trim step is 0.92% of code 32 at tt (0.98% at fast_hot, 1.09% at ff, 3.0 V, bcs), at the carry from 31 to 32, where the switch resistance counts twice; the budget's trim line assumes 0.63 to 0.79%. It was there with the earlier load as well (0.93 to 0.96%). The trim stays monotonic at every corner (project rows ``trim_monotonic`` and ``trim_switch`` of the load).

Start-up bench without its reference currents at slow_cold
   With ``rshunt=1e14`` the operating point of the ``startup`` bench at slow_cold, which gives the running currents that the start-up is judged against, settled in the bias's state without current (8.7e-7 uA in the tail), so ``bias_startup`` read the whole record (140 us and 60 us; ``signoff run`` of commit 02f432b). The transient start-up itself was unchanged. The bench now starts that operating point from the column's seed (``benches/nodeset_core.spice``): 1.08, 1.67 and 0.61 us at tt, slow_cold and fast_hot, as before.

Bench control scripts
---------------------

Trim search lost its code
   ``let`` inside the search loop wrote the code into the plot of the last analysis, which the next ``reset`` replaced. Fixed by keeping the code and the trial bit in ngspice variables (``set``).

Comparisons redirected to files
   ``>`` and ``<`` in a ``.control`` line are redirections, so ``if gain < 10`` read a file named ``10``. Fixed with ``lt`` and ``gt``.

Settling bench stalled at slow_cold
   With the ladder at 1.645 V and the simulator's gmin at 1e-15, the trim trials' operating point at slow_cold missed gmin and source stepping, and the default solver's transient fallback had not finished after 30 minutes (sign-off of 3b1049a). Under ``.option klu`` the same fallback ends in seconds: 2.775 us at slow_cold, 1.845 us at tt and 1.113 us at fast_hot, as before (``signoff sim ... settling``).

Noise operating point in the balance phase
   At tt the operating points that pin the held gate missed Newton, and ngspice's transient fallback took every source's time-zero value, at which the pwl drives of ``az`` and ``bal`` are high: the column sat in its balance phase with ``out_cg`` on the gate, the gain at 10 kHz was 1.12, and the bench printed 659.7 uV (sign-off of 3b1049a, 22 minutes). ``.option klu`` solved the operating point directly but ngspice has no ``.noise`` under it. The bench now sets both pwl drives to their dc level before the first operating point, prints the noise only when the gain at 10 kHz lies between 5 and 20 and the gate within 0.5 mV of its held level, and starts from seeds taken on the current bias; its operating points then solve directly (109.05 uV at tt in 7.5 minutes). In the working tree's sign-off run on 0eea61a no bench needed the transient fallback for an operating point any more, at any corner.

Sign-off's CPU time
   With the chord, temperature and rd benches added, a whole ``signoff run`` of the column took 35 minutes on 8 cores (2092 s of spec), past the 25 minutes that CI is allowed; ``rd_drive`` alone ran 10 minutes a corner under the default solver. Every transient-only bench and the model bench's transient decks now run under ``.option klu``, and the ``noise`` bench's trim search too, returning to the default solver for its operating points and ``.noise``. The figures are the same to four digits or more (``power``, ``range1x``, ``balance_level``, ``temperature``, ``linearity``, ``rd_drive``, ``model`` and ``noise`` at the three corners), and the runs take a third to a quarter of the time. Under klu the ``linearity`` bench's final ramp had stopped at tt with "timestep too small" on the operating-point seeds of the older bias; on the seeds of the current bias it runs at every corner.

Crossing record's cut figures
   signoff's summary line of a bench ends in "and N more" once it grows long, and ``crossings/run.py`` read the figures from that line only: every ``chord`` crossing read "not printed", and the last figure of a cut line carried the words "and 3 more". The generator now strips that tail and reads the names that the line left out from the deck's own log (``tests/test_crossings.py``).

Planted supply-sense fault off the redrawn bias
   The bias schematic matched over four times the area moved the supply-sense divider, and ``tests/faults/supply_sense_tap.patch`` no longer applied, so CI failed on the fault check (clean clone of 63918c9). The patch is now made against the current schematic; its comment also said that the divider then gives 0.43 of ``vdda`` and needs 4 V, while RS2 is left open at its lower end and the divider gives 0.50, so ``bias_ok`` needs about 3.46 V and stays low at 3.0 and 3.3 V. The startup bench catches it at tt and slow_cold.

Bias and ladder
---------------

Diode level of bias_ok on the kit's npn13G2
   The ``vref`` sense of ``bias_ok`` first compared ``vtap`` with two HBT diodes and resistors, the tightest level tried (plus or minus 7.7% over corners). Their model stopped with "timestep too small" during the 1 ms ramps of the ``startup`` bench at ff, -40 C and at ss with bcs passives, with self-heating off and with shunt resistors or capacitors across the diodes alike. The level is now two stacked NMOS diodes on a copy of the core current (1.45 V at tt, 1.23 to 1.66 V over the corners simulated).

Hysteresis that lost the operating point
   A switch under ``ok`` that shifted the level of the ``vref`` comparator lost the operating point at ss, -40 C, 3.0 V with bcs passives (the zero-current state, then "timestep too small"); removing any one part of that loop fixed it. The comparator has no hysteresis of its own; the controller's wait after ``bias_ok`` covers its chatter.

ok edge read as a bias error
   With ``vref`` 20 us late at ss, -40 C, 3.6 V, the edge of ``ok`` made ``vdda`` dip 1.8 mV through the bench's 10 Ohm supply, the source current read 2.2% off, and ``t_start_us`` was 21.4 us. The crowbar current of the ok inverter and of the bench's stand-in for ``level_down``, which ran from ``vdda``, caused it. The stand-in now runs from ``vddd`` and the inverter's devices are 1.5 um long (at 2 um a 1 us ramp failed at ff, -40 C, 3.6 V, bcs; at 1 um the 1 ms ramp failed at ff, 105 C, 3.0 V).

Ladder ratio at slow_cold from an unsettled operating point
   ``ladder_mismatch`` with rd at code 2 reached its operating point at slow_cold only through the transient fallback and gave a step of -377 mV. Starting values for the decoder's series nodes and the buffers fixed it.

Uncalibrated gain spread at slow_cold
   With the load of mixed rhigh and rppd and the ladder at 1.645 V, the ``mismatch`` bench's 16 samples at slow_cold gave a sigma of 3.13% of the mean (limit 3%), against 2.15% before; the first 20 samples of a 48-sample draw gave 3.1%, and returning either the load or the bias alone to its earlier drawing left it above 3%. Runs with a Vt and a beta step on each device of the bias and the pair put most of it in the bias: the pmos mirror MP2 and its tail copy MPT, the ``vbt`` diode MNT and the tail units. The bias now matches over four times the area: the ``vbt`` diode is two in series of two tail units in parallel, the pmos mirror and its copy are two-deep stacks of their units, and MR runs on twice MK's current in units twice as wide. The spread is 1.13%, 1.77% and 1.93% at tt, slow_cold and fast_hot over 16 samples (1.55% over 32 at slow_cold), for 8.5 uW more at tt (159.1 uW).

Chord placement at the hot crossings (open)
   ``make crossings`` on b9cb61e gave a chord error of -0.85% at ff, 105 C, 3.0 V, -0.43% at ff with wcs passives and -0.38% at tt, 105 C, 3.0 V, against the project's 0.3%, while the configured corners give -0.05 to -0.22%. Nearly all of it is the chord's placement (``placement_pct``). The reads' midpoint there lies 20.2 to 21.0 mV below the balance, 2 to 3 mV off the chord's 23 mV, which a cubic of the fitted size accounts for only to about 0.06%; the steep level dependence of the gain at these corners (``balance_level``, -1.77% for 45 mV at ff, 105 C, 3.0 V) points at the reads balancing at another level than VB_cal once the reset pedestal changes, but the reads' balance level at the crossings was not measured. The whole column at the same crossings still calibrates to ``gain`` 10.097, 10.059 and 10.058. It stays in ``signoff/pending`` beside ``balance_level``.

Reference current 15 uA instead of 1 uA
   RB was first sized from the square law, but the devices run in moderate inversion. RB was sized by simulation instead (2 um by 108 um, 76.6 kOhm at tt).

Start-up device never turned off at slow_cold
   The pull-up MS1 (0.75 uA) beat the one sink unit MS2, so the start-up node stayed at 1.67 V. Fixed with MS1 at 0.3 um by 100 um (0.28 uA) and MS2 as two units.

Core current followed vdda
   The drain of MN2 tracked ``vdda``, so the currents moved 1.85% between 0.9 vdd and vdd at slow_cold, close to the 2% of the start-up row with the 1 ms ramp. Fixed with the cascode MNC, its gate on ``vtap``; the sensitivity is now 0.01%.

Comparator edges on the bias lines
   The ``ok`` comparator's sink coupled its output edge into ``vbn``, a 4.3% glitch on every unit, which gave 77 us of start-up at slow_cold with the 1 ms ramp. Fixed with an rhigh load on the comparator's second stage and 0.49 pF of cap_cmim on ``vbn`` and ``vbp``; the glitch is now 0.2%.

Start-up slowed by the decoupling capacitors
   Injecting from ``vdda`` into ``vbn`` left the ``vbp`` capacitor to be discharged by the core current alone, 8.8 us at slow_cold. Fixed by injecting from ``vbp`` into ``vbn`` and reducing the capacitors from 1 pF to 0.49 pF.

Ladder 4% high
   The string came out at 2.08 MOhm with a 0.39% ratio error, because the effective width of rhigh is w - 0.08 um, not w - 0.04 um. Fixed by sizing from R = 160/w + 1360 l/(w - 0.08) (um, ohm).

``bias_ok`` rises before a late ``vref`` (open)
   With ``vref`` 20 us late, ``bias_ok`` rises 0.3 us after ``vdda``, because the supply comparator sees ``vtap`` at 0 V as a supply above threshold. Three attempts put a third input on the ``ok`` gate, an inverter on ``vtap`` that holds ``ok`` low while ``vref`` is absent (``startup`` bench, schematic). A 0.3 um by 100 um pull-up from ``vdda`` gave ``bias_ok`` 19.9 us after ``vdda`` at tt, but the operating point at slow_cold was no longer solved (gmin and source stepping failed, zero current). A 2 um by 4 um pull-up on ``vbp`` solved it, and the detector's edge then kept the bias currents out of their 2% band until ``vref`` arrived, 20.0 us at slow_cold against the row's 10 us. A cascoded pull-up on ``vbp`` and ``vbpc`` lost the operating point again. The ``ok`` gate is left as it was, and the item stays open.

Comparator path
---------------

Latch decided 0.5 mV with the wrong sign
   A NAND SR stage sat directly on the regenerative nodes, and its load changed with the stored state. Fixed with inverters between those nodes and a NOR SR stage.

Held inputs re-autozeroed during repeated decisions
   At fast_hot, latch kickback drove the preamplifier outputs to 4.1 V, above the 3.6 V supply, which turned on the off PMOS of the autozero switches; the held input decayed with a time constant of about 0.7 us. Fixed with 0.1 pF of cap_cmim on each output; the peak is now 3.23 V and the phase margin stays above 96 deg.

Dummy switches in sample_sub
   Half-size dummy switches for charge injection made the residual worse (-52 uV against -32 uV without them), so they were removed.

Logic and flow
--------------

Flow placement over the core
   The first flow run of the controller with the tracking step and the 12-bit ``bias_ok`` wait stopped at global placement at 107% utilization (12.4k um2 of cells in the 110 um core). The core is now 130 um wide.

Tracking request lost at a clock edge
   In a deck of the controller alone, a ``recal`` edge at the instant of a clock edge was lost, because its edge detector read the pin directly. A two-flop synchroniser ahead of the edge detector fixed it.

Warm-up bench at its limit
   With one request every 1.5 K the warm-up from -40 to 105 C around the model reached 1.100 steps from 10 against the bench's 1.1, because the bench's temperature also rises during each step. The bench requests once a kelvin (1.070 steps).

Vote count that no sweep could reach
   The calibration sweep first judged a vote count on the 99th percentile of the error that noise adds to a column, against the budget's 0.3%. It stayed near 0.6% from 5 to 15 votes at tt (0.52% at fast_hot), because a column whose chord sits within the decision noise of a threshold takes either of two codes one step apart at any count, so the sweep would have run to its limit of 31 without a count. The budget adds its lines in quadrature, so the line is now judged on the rms of the noise's change of the calibrated chord gain, which 13 votes held at every corner with the trim step of that time (0.291% at tt, 0.294% at slow_cold, 0.299% at fast_hot with 9, on efc6337); since the step was widened, 19 votes hold it. The 99th percentile is still printed.

Logic bench expected the linear gain
   With the model's parameters from the tt bench run, whose transfer has the fitted curvature, the logic bench reported 707 failures: its reference search decided on ``gain_at``, while the model's comparator decides on the 30 mV chord, so near the ends of the trim the two searches parted and the expected ``cal_fail`` did not come. The reference now decides on the model's chord gain, and the read check takes the model's transfer; the bench gives 0 failures, and the vote-counter fault 1639.

Wait after bias_ok shorter than intended
   An 18-clock wait passed a check of at least 20 clocks because of the two clocks of the synchroniser. The bench now checks exactly 22 to 23 clocks.

Hold misses at the clock tree
   With zero minimum input delay against the ideal clock, the inputs missed hold by up to 0.365 ns after the tree was built. Fixed by skipping the flow's repair at the tree, reading the constraints again after it, and repairing with a 0.1 ns hold margin.

Power figure a million times too large
   The first flow run printed 7000000 uW. The expression that read the power table mixed greedy and non-greedy quantifiers, which Tcl applies with one greediness to the whole expression. The table is now read line by line.

Clock root beyond the fanout limit
   Once the flow counted fanout, it found one violation at both corners: the root buffer of the clock tree drove 16 leaf buffers against the Liberty limit of 8. With 100 um between buffers on a 110 um core, the tree builder placed no buffer at the branch points. With ``CTS_BUF_DISTANCE`` at 50 it adds a level, and the flow bench counts no violation.

Redesign of the core
--------------------

Uncalibrated gain 41% apart between the corners
   With the bias current set by a small reference, the gain at one code followed rhigh as R^0.4 and fast_hot needed 16 codes more than the trim has. Fixed with a constant-gm bias whose reference is built of the same 1 um long units as MCS, with RB of 16 load units, and a fifth of each load in rppd: its +170 ppm/K against rhigh's -2300 ppm/K cancels the remaining temperature slope of gm RB. A transient of the core alone (scratch run, not a bench) then gave 9.85 to 10.08 at mid code at the three corners and five crossings.

Reference of one long device tracked MCS badly
   A 4u/4u reference at MCS's current per W/L gave gm_cs RB from 0.89 to 1.23 over the corners (ideal mirrors, scratch run): the ratio gm_cs/gm_ref itself moved 1.05 to 1.39 between the 1u/1u pixel device and the long one. Stacks of 1u/1u units brought it to plus or minus 5%.

Deep reference stacks stalled the operating point
   A reference of 23 units in series made the operating point fail in 5 to 15 of 16 mismatch samples and pass only through ngspice's transient fallback in the nominal run. Stacks of 11 converged in every sample, so the reference is 11 in series of 4u/1u (44 um2) and its K partner 11 of 16u/1u.

Bias locked at zero current behind its cascodes
   Six of 15 mismatch samples read a gain of 0.01: the start-up pulled vbp down, but vbpc, made from vbn, held every cascode shut. Fixed by a second start-up device that pulls vbpc down while kick is high, and by injecting into the core's gate rather than into vbn, so that kick falls only when the core's own copy reaches vbn. The first fix alone (injection into vbn) let ``ok`` rise 7 us before the tail current did.

Gain fell with the FD level of the balance
   MCG's drain followed the source line without a cascode, and at slow_cold the stack sat at 0.16 V from triode. A cascode whose gate sits a replica Vgs plus I R above line_s (I from the constant-gm bias, R of rhigh, so I R tracks MCG's Vdsat) made the gain move 0.6% over 170 mV in the core alone; the ``balance_level`` bench gives 0.33% for 45 mV at tt and stays listed.

Common-mode loop at 26 degrees with the balance closed
   With MCG diode-connected, the cg load's share of the loop went through line_s, which carries the array's capacitance and puts a pole near 1 MHz. A slow integrator trimming both drain lines removed the static error (``cm_dc`` under 2.5 mV at the three corners) at 70 degrees, but in the whole column it started 1.3 V from its level and took hundreds of microseconds to arrive, and the column latched with both outputs near ground. The loop went back to a proportional one with 1 MOhm of degeneration: 64 degrees and more, with the static error of ``cm_dc_vlr`` listed.

Common-mode amplifier's reference noise in the output
   A version that drove the cg load from a fixed mirror put its reference noise into one side only: 131 uV input-referred from each of two devices. Both loads are driven from the same gate again, where that noise is common mode.

Linearity peak at the first point of the record
   The 0.4 V figure was 1.23% at tt because the record started at the ramp's start, where the output lags. Started 2 us into the ramp, the same run gives 0.15%.

Comparator
----------

Second stage stored only part of the first stage's release step
   The feedback switches put a 13 mV common-mode step on the sampling plates, whose bottom networks differ, so it became differential and relaxed through RL long after the second stage released (530 uV held at the column at tt). Fixed with half-size dummy switches and switches half as wide.

Second stage released before the chain settled
   With the loads raised for gain, the held offset grew to -249 uV at tt. Fixed with 37.5 fF and 0.1 pF on the stages and a release 210 ns after the first.

Storage discharged through the reset switch's junction
   Resetting the latch inputs to ``vdda`` let one rise 0.45 V above it at the calibration step and forward-bias the reset PMOS. Fixed by resetting to ``level``, the stage's own output common mode.

Bias block in the comparator benches
   With the real bias block and ladder in ``comparator_check``, 11 of 16 samples at tt failed their operating point. The benches stand in for the bias with a current source into its 4u/4u diode, chosen from the supply, and this stays listed.

Ladder and rd drive
-------------------

Ladder taps kicked through ref
   At 2 uA the taps are 300 to 400 kOhm, and sample_sub pushed the ``ref`` tap 127 mV at each reset, which moved rd and ``vlr_ref`` too. Fixed by buffering ``ref`` like rd.

Mux inner node held the top level
   A two-level select tree switched a node that had been at 2.55 V onto VB_cal - 30 mV at every calibration step. Fixed with one switch per tap from a one-hot decoder.

Reads after 1x started from a collapsed core
   1x pulls MCG's gate low, and the first 10x read after it started with the source line near ground; its own balance then pulled the floating FD up 0.5 V through MCS's gate (read gain 6.99 at tt). Fixed in the logic: a wait into 10x balances in hard reset, and every 10x balance starts during the reset.

Layout
------

Coupling from out_cg into the held gate
   The first drawn ``cg_amp`` had 24 fF between the ``out_cg`` and ``vg`` tracks, and the trim search at tt ended at code 62 instead of 45. The two nets are never on neighbouring tracks now (2.5 fF).

rppd and rhigh under one EXTBlock
   The kit's deck counted the contacts of every resistor under an EXTBlock over an rppd as rppd contacts (Rppd.c, Rhi.d). Each group of one resistor kind now has its own EXTBlock, and only the rhigh groups get nSD.

Noise bench at slow_cold
   The ``.noise`` operating point, in the signal phase with ``az`` low, failed at slow_cold: the latch inputs float behind the second stage's open reset switches. They are pinned through noiseless 1 GOhm to the stage's reset level, as ``inp``, ``inn`` and ``vg`` are; slow_cold then gives 110.9 uV, and tt and fast_hot read as before.

Held gate off its level in the noise bench
   The 1 GOhm pin on ``vg`` was set to the level that the transient left, but the open balance switches leak against it, so the operating point of ``.noise`` had ``vg`` 59 mV low at tt and a gain at 10 kHz of 9.33 instead of about 10.2. The pin is now set by secant steps until the gate sits at its held level (within 0.005 mV at the three corners), as in the model bench. The noise reads 110.3, 103.8 and 121.4 uV at tt, slow_cold and fast_hot (``signoff sim ... noise``, extracted core), against 113.0, 110.9 and 143.9 uV before.

Model
-----

Held gate off its level in the small-signal runs
   The model bench pinned ``vg`` through noiseless 1 GOhm to the level that the transient balance left, as the ``noise`` bench does. In the operating point of the AC runs the gate then sat at 1.549 V instead of its held 1.608 V at tt, because the open balance and 1x switches leak against the pin, and the AC gain at code 32 read 9.07 against about 9.9 in a transient. The model bench now sets the pin's level by two secant steps, so that the operating point has the gate within 1 mV of its held value, and fails when it does not. The ``noise`` bench still pins at the held level itself and is listed in pending.

Noise density rising above the output pole
   Input-referred, the .noise density falls as 1/f to about 88 nV/rtHz near 250 kHz and rises again to 102 nV/rtHz at 1 MHz, where the gain falls faster than the output noise. A white plus 1/f fit over the whole band gave 101.6 uV against the 111.0 uV that .noise integrates at tt. The fit now takes the band below 200 kHz, and the pole of the model's white section is set so that the model's noise integrates to the .noise figure.

Comparator offset runs that measured a gain
   The first deck for the comparator's offset released ``az`` together with the balance, so the column's output fell 150 mV and pushed the first stage 0.95 V off balance, and the Vt steps read a change of gain. The deck now stores the reset 3.5 us after the balance, as the controller does.

Noise of the latch by device
   ngspice's integrated noise by device at the latch summed to 1.68 V against a total of 94 mV. The comparator's own noise is taken as the latch's density less the input's density through the measured preamplifier response.

Logic bench's bit-1 flip case with the new chord
   With the model's chord moved 12 mV below the balance, the logic bench's case of a flipped bit-1 decision ended at code 31 instead of 34. The model's default ``rd_store`` is 0, which keeps that case's chord, and the ``model`` bench always sets the ladder's value.

Model gain above the transistor step at the outer corners
   The model's 30 mV step gain was 0.62% above the transistors at tt, 1.54% at slow_cold and 1.69% at fast_hot, with the simulator's shunt at 1e12 ohm, which also drained the held gate during the transistor step (0.11%, 0.55% and 1.11% since it is at 1e14). The small-signal gain that the model composes from the pair and the load is within 0.11% (tt), 0.06% (slow_cold) and 1.1% (fast_hot) of an AC run of the same column. The rest is the curvature of the cubic fitted to the slow ramp, which adds 0.8% between the balanced level and the end of the 30 mV step, while the 3 us step after the balance shows less. The specification holds the model to the transistors at typical only, so the outer corners are printed and not judged.
