# vicoda column readout

The vicoda column readout is the column amplifier of an automotive image sensor on IHP SG13G2. Each column reads its 4T pixel as a noise-coupled amplifier: the pixel's sg13_hv NMOS (MCS) works as a common-source stage into a composite load, its source sits on a common-gate amplifier (MCG, an array of units much larger than MCS), and the output is the common-gate output minus the common-source output. The tail current's noise splits between the two sides and largely cancels in the difference, and MCG's own 1/f noise is small. A 6-bit trim of the load resistors calibrates the 10x gain at power-up against a 30 mV step taken from an rhigh ladder, and a tracking step on request holds it while the die warms; a switch around the load gives a 1x source-follower mode.

The gain is set by ratios. A constant-gm bias whose reference is stacked from the same 1 um long units as MCS sets gm RB, RB is built of 1 um wide rhigh units like the load's, and every load unit, fixed and trimmed alike, is rhigh in series with rppd (37% of its resistance), whose +170 ppm/K against rhigh's -2300 ppm/K cancels most of the residual temperature slope of gm RB. MCG is a stack of 1 um units at MCS's W/L and current in 36 times its area, under an NMOS drain cascode whose gate follows the source line, so gm_cg equals gm_cs and the tail's noise cancels in the difference. The comparator chains two autozeroed stages ahead of a StrongARM latch. rd and the reference are driven by unity buffers from an rhigh ladder, with five rd levels on a three-bit select. The pixel, `cg_amp` and `load` are drawn in Magic (`layout/`) and the benches simulate them extracted.

The principle is taken from "A 75.6 uVrms Read Noise CMOS Image Sensor with Pixel Noise Reduction Using Noise-Coupled Amplifier" (C. Park, I. Park, W. Jo, J. Cheon, Y. Chae), Section III.

## Block diagram

```
 pixel array (bench models: FD, pinned photodiode, column lines, other rows, row lines)
    rs  rst  tx                line_d                       line_s                rd
     |   |    |                  |                            |                    |
 +---|---|----|------------------|----------------------------|--------------------|----+
 |  level_up x3 (row drivers)    |                            |        ladder, buffers  |
 |                         load (cs side)  vlr  load (cg side)|        vref -> rd, ref, |
 |                         PMOS || RL ------+------ RL || PMOS |        vlr_ref, vtap    |
 |                               |    cm_amp       |         |                         |
 |                            out_cs            out_cg ---- cg_amp: MCG stack, cascode,  |
 |  bias: constant gm, start-up, |                 |         tail, balance, vg hold;    |
 |  ok (vdda, vref in range)     +--- sample_sub --+         tail_1x                    |
 |                                    (cap_cmim)                                        |
 |                         inp, inn -> comparator (two preamps, latch) -> comp          |
 |  level_up x17 <- trim, half, gain_hi, bal, az, latch, rd_sel, ref_step               |
 +--------------------------------------------------------------------------------------+
                  column_ctrl (SystemVerilog, 1.2 V): calibration SAR, tracking step, read sequencer
```

## Results

Every figure below comes from `bash .ci/run` on a clean clone (`signoff run` of every configuration), on commit 36237cb (exit 0 in 18.4 min on 8 cores, 118 CPU-minutes; the whole column 8.2 to 8.7 minutes a corner); later commits change documents only. The pixel, `cg_amp` and `load` are simulated from their extracted layouts (capacitance only, `make layout`); every other cell is simulated from its schematic, with estimated wire loads. signoff prints such a figure as "on the schematic", since the column's configuration is of kind models. Figures marked model come from the real-number model, `model/column_model.sv`, with parameters from block runs at the same corner. Corners: tt is 3.3 V, 27 C; slow_cold is ss, 3.0 V, -40 C, resistors and capacitors wcs; fast_hot is ff, 3.6 V, 105 C, bcs. Noise is an estimate from `.noise`, since ngspice has no periodic noise analysis. Nonlinearity is the largest distance from the least-squares (best-fit) line over the swing. Rows that are not met stand in `signoff/pending` with their reason.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| function_tt, read gain near full scale after calibration | 9.7 to 10.3 | 10.06 (code 32) | | | `column` |
| function, the same at every corner | 9.7 to 10.3 | 10.06 | 10.04 (code 35) | 9.97 (code 28) | `column` |
| gain, slope between a quarter and three quarters of the range | 9.8 to 10.2 | 10.08 | 10.04 | 10.02 | `column` |
| nonlinearity, 0.4 V swing | at most 1.0% | 0.17% | 0.07% | 0.43% | `linearity` |
| nonlinearity, 0.6 V swing (stretch) | at most 1.0% | 0.19% | 0.18% | 0.52% | `linearity` |
| input-referred noise, 1 kHz to 1 MHz | at most 400 uVrms (stretch 250) | 109.1 | 102.2 | 121.0 | `noise` |
| settling to 0.5% of each step (tt and fast_hot as stretch rows) | at most 4 us | 1.85 us | 2.77 us | 1.11 us | `settling` |
| pixel-to-pixel gain sigma, 16 samples (slow_cold and fast_hot as stretch rows) | at most 1% | 0.15% | 0.15% | 0.18% | `mismatch` |
| power (slow_cold and fast_hot as stretch rows) | at most 200 uW | 159.1 uW | 62.4 uW | 517.4 uW, unmet stretch | `power` |
| dynamic range across both gains, 1x full scale 0.8 V on FD | at least 66 dB | 74.7 dB | 75.1 dB | 74.1 dB | `model` (model) |
| model against transistors on gain (judged at tt) | at most 1% | 0.11% | 0.55% | 1.12% | `model` |
| bias start-up, 1 us and 1 ms ramps | at most 10 us | 2.26, 0 us | 3.32, 0 us | 1.06, 0 us | `startup` |
| preamplifier phase margin in its autozero loop | at least 60 deg | 101.7 | 103.4 | 99.7 | `preamp_loop` |
| common-mode loop phase margin, balance closed and open | at least 60 deg | 63.7, 86.5 | 65.5, 87.8 | 65.1, 84.5 | `cm_loop` |
| rd buffer phase margin, wiring alone to the full array | at least 60 deg | 72.3 | 73.3 | 70.3 | `buffer_loop` |
| reference buffer phase margin | at least 60 deg | 84.4 | 84.8 | 83.5 | `buffer_loop` |
| self-checking logic bench around the model: failures | 0 | 0 | | | `logic` (Icarus) |
| logic outputs unknown after reset | 0 | 0 | | | `logic` (Icarus) |
| logic flow: violations, setup and hold slack, slow and fast corners, 5% derate | 0, at least 0, at least 0 | 0, 9.425 ns, 0.301 ns | | | `flow` (OpenROAD) |

The power row is the column's draw from `vdda`, `vddd` and `vref` over a 10x read cycle whose controls come from the bench, so it does not include `column_ctrl`. The flow reports 14.4 uW for the logic at its typical corner, which brings the tt total to 173.5 uW.

Project rows, from the design reviews:

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| 1x range on FD | at least 0.8 V | 1.53 V | 1.21 V | 1.79 V | `range1x` |
| gain change for a balance 45 mV either side of VB_cal | within 0.3% | -0.36%, unmet | +0.24% | -1.54%, unmet | `balance_level` |
| `vlr` against its tap, 3% of the tail planted, 16 samples | within 50 mV | -140.0 to 179.9 mV, balance closed and open, unmet | | | `cm_dc` |
| comparator decisions at +-0.5 mV and the G = 10.1 and 9.9 cases, 16 samples | 1, 0, 1, 0 | every sample right | | | `comparator_check` |
| uncalibrated gain at mid code | 9.2 to 10.8 | 10.02 | 9.79 | 10.21 | `mismatch` |
| its column-to-column sigma over mean, 16 samples | at most 3% | 1.13% | 1.77% | | `mismatch` |
| spread of FD's reset level over the 10x reads | at most 10 mV | 3.2 mV | 4.0 mV | 1.7 mV | `column` |
| first 10x read after a 1x read, against the 10x read of the same charge | within 1% | -0.02% | -0.01% | -0.04% | `column` |
| bias start-up with `vref` 20 us late | at most 10 us | 2.29 us | 3.33 us | 1.03 us | `startup` |
| `vref` less 2.7 V where `bias_ok` rises, `vref` 20 us late | at least 0 V | 0.300 V | 0.300 V | 0.300 V | `startup` |
| 99th percentile of the calibrated gain error, 16 noise seeds on 4 mismatch draws, shipped votes | at most 2% | 0.60% | 0.51% | 0.50% | `model` (model) |
| calibration's chord against the reads' slope at the same code | within 0.3% | -0.05% | -0.22% | -0.18% | `chord` |
| rd step as FD sees it against the ladder's 30 mV | within 0.2% | -0.01% | -0.01% | -0.02% | `rd_drive` |
| gain at code 32 from -40 to 105 C | within 1% | -0.16% | +0.67% | -1.40%, unmet | `temperature` |

The noise at tt is 109.1 uV against 132.9 uV for a plain source follower of the same pixel device on half the tail in the same run (a ratio of 0.82), both with FD driven by an ideal source and the follower's sink on the column's unfiltered `vbt`; MCS gives 66 uV of it, the common-mode loop 62 uV, the loads 50 uV, MCG 23 uV, the tail 17 uV and the bias 13 uV. The sampled kT/C of the comparator's inputs, outside `.noise`, adds 23.5 uV referred to FD at tt. The calibrated codes sit near mid range at every corner (32, 35 and 28), with the uncalibrated gain 2.1% low at most, because gm RB and RL/RB are both ratios of the kit's own devices.

The calibration decides on a 30 mV chord centred on the reads' midpoint, so the calibrated `gain` is 10.08, 10.04 and 10.02 at tt, slow_cold and fast_hot, and the calibration's own chord lies -0.05%, -0.22% and -0.18% from the reads' slope at the same code (`chord`). At the six crossings of `crossings/corners.toml` the whole column calibrates to `gain` 10.01 to 10.10, and over 8 mismatch samples at tt and at slow_cold to 9.98 to 10.11, every run verifying at once except the crossing at ff, 3.6 V, 105 C with wcs passives, whose second search verified (`make column-crossings`, `make column-mismatch`, `doc/column_runs.rst`, on b9cb61e; schematic with the extracted core). With `vdda` and `vref` ramping together over 1 ms and the shipped 1.1 ms wait, the calibration ends at code 32 and reads `gain` 10.09 (`make column-slow-ramp`). At three hot or low-supply crossings the calibration's chord lies 0.38 to 0.85% below the reads' slope, beyond the project's 0.3% (`crossings_chord` in `signoff/pending`).

The model calibrates over 100 noise seeds on 64 mismatch draws per corner (`make calibration-noise`, `doc/calibration.rst`, on the model parameters of that record's commit); 29 votes a bit is the first count whose decision noise holds the calibration budget's 0.3% line by two standard errors at every corner, and a calibration then takes 2.78 ms at 2 MHz after the 1.1 ms wait. The whole-column transistor run straps one vote.

The drawn cells pass the kit's KLayout DRC and LVS in their analog configurations (`signoff/pixel.toml`, `signoff/load.toml`, `signoff/cg_amp.toml`, `signoff/load_pair.toml`); `load`'s trim span is 44.3%, 44.3% and 44.2% of code 32 at tt, slow_cold and fast_hot (extracted), against the specification's plus or minus 20%. `layout/README.md` gives their floorplans and areas, and `doc/layout_core.png` shows them.

![The drawn core](doc/layout_core.png)

The datasheet, `doc/datasheet.rst`, is the reference manual of the IP: its ports, modes and timing, operating conditions, the results table of a full sign-off run and the curves.

## Ports of `column`

| Port | Direction | Level | Function |
|---|---|---|---|
| `vdda`, `vddd`, `vss` | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 | analog and logic supplies |
| `vref` | input | 3.0 V | top of the ladder (2 uA) and of its buffers' bias, and through it the bias's supply sense |
| `line_d`, `line_s` | inout | analog | drain and source lines of the pixel array |
| `rd` | output | analog | reset drain of the pixel array |
| `rs_drv`, `rst_drv`, `tx_drv` | output | `vdda` logic | row signals for the selected row, each driving one row line of 5 kohm and 0.5 pF on its own. VB_cal assumes the reset edge that this load gives |
| `trim0` to `trim5`, `half`, `gain_hi`, `bal`, `az`, `latch`, `rd_sel0` to `rd_sel2`, `ref_step`, `rs`, `rst`, `tx` | input | `vddd` logic | from `column_ctrl` |
| `comp`, `bias_ok` | output | `vddd` logic | comparator decision; bias up, `vdda` above 2.9 V against a tap of `vref`, and that tap above two stacked Vgs of the bias core (`vref` above 2.1 to 2.9 V over the corners) |
| `out_cg`, `inp`, `inn` | output | analog | observation points (`out_cs` is `line_d`) |

## Operation

In a 10x read the row is selected and FD is reset from rd at VB. The balance starts during the reset: `bal` ties MCG's gate to the cascode's drain and opens the cg-side load resistor, so MCG takes exactly its own source's current and the common-mode loop sets the cs side to the same; the source line settles while FD is still on rd. After the release the balance goes on for 6 clocks and the gate is held on a 1.5 pF cap_cmim. `az`, high from the start, holds the sampling plates and stores the reset levels when it opens; `tx` transfers the charge, and 4 us later the comparator decides against the reference. In a 1x read rd takes the ladder's top code, both loads' bypass switches tie the outputs to `vdda`, the 10x tail's current is steered to `vdda`, MCG's gate is pulled low, a separate 1x tail at low density carries the follower, and MCS follows FD onto the source line. Between reads the column holds the last read's mode; a read in the other mode first waits 16 clocks in hard reset while rd moves, and a wait into 10x balances throughout.

| rd code | Level | Use |
|---|---|---|
| 0 | VB, 1.71 V | 10x reads |
| 1 | VB_cal, 1.645 V, where the reads balance after the reset pedestal, with the row lines and FD below | calibration balance |
| 2 | VB_cal - 8 mV | calibration's stored reset |
| 3 | code 2 - 30 mV, one matched step | calibration's second sample |
| 4 | 2.55 V | 1x reads (soft reset); codes 5 to 7 give the same |

VB_cal assumes the row-line load given with the ports and an FD of the drawn pixel with 1.2 x 1.2 um of cap_cmim on it, the array that every bench of the project models (`benches/array.spice`). With a faster reset edge, as when the drivers of many columns share one row line, or with an FD that lacks the cap_cmim, the reset pedestal is larger and the reads balance below VB_cal. The calibrated gain then fails the specification's gain row at ff, 105 C. No bench of the project runs such an array, so no figure here covers one.

At power-up `column_ctrl` waits until `bias_ok` has stayed high for 2200 clocks (1.1 ms, longer than the slowest specified supply ramp, since `bias_ok` can rise while `vref` still climbs), holds the pixel in hard reset, and runs a successive-approximation search over the trim. For each bit it balances at VB_cal, moves rd 8 mV lower and stores the reset levels there 3.5 us later, then moves rd a further 30 mV lower while the reference falls by ten 30 mV units; `comp` high means a gain above 10. The two samples lie 15 mV either side of the midpoint of the quarter and three-quarter reads, 23 mV below the balance at every corner, so the chord is the slope that the `gain` row measures. A decision takes 24 clocks (12 us). Every bit takes the majority of `votes` decisions, and a majority high clears the bit. After the search the half step closes and the verification checks the code two steps above the result, which must decide high, and the code two steps below, which must decide low, with the same votes. A contradiction restarts the search once, and a second one raises `cal_fail`. A search that ends at code 0 or 63 raises `cal_fail` at once, since no code lies beyond it. At codes 1 and 62 the check on the open side is made at the end code, one step away. If `bias_ok` falls, the wait and the calibration start again.

A rising edge of `recal`, taken while the column waits for a read after a successful calibration (a request during a read waits for its end), runs a tracking step: the checks one step above and one step below the held code, with the half step closed and the strapped votes. The code moves one step toward a check that contradicts, at most one step a request, and both contradicting leave it; `cal_fail` rises if the code reaches 0 or 63. The checks run in 10x, so after a 1x read the step waits 16 clocks into 10x and 16 clocks back before `busy` falls. A step takes 2 N decisions, 0.70 ms at the shipped 29 votes. The gain then stays within one step plus the drift between two requests: at the landed column's former slope of -0.031%/K and the smallest step of 0.46%, one request a kelvin keeps it within 1.07 steps (the `logic` bench's warm-up from -40 to 105 C), and in general a request every 0.046/|s| kelvin, with s the gain's slope in %/K, holds 1.1 steps: every 2.6 K for this column, whose steepest slope at a fixed code is -0.018%/K between 27 and 105 C at fast_hot (`temperature` bench).

| Port | Direction | Function |
|---|---|---|
| `votes` | input | decisions a bit, strapped; odd, its width set by the parameter `MAX_VOTES` (31, five bits); an even strap counts one vote more |
| `recal` | input | a rising edge requests a tracking step |
| `verify` | output | high while the trim shows a check's code, in the verification and in a tracking step |
| `busy` | output | low only while the column waits for a read |
| `cal_done` | output | the calibration has ended, with `trim` and `half` at its result |
| `cal_fail` | output | the gain is beyond the trim, or the verification contradicted the search twice |

The verification's margin is 1.5 steps: with one vote, a wrong decision on bit 1 or bit 0 leaves the code one or two steps off, which the verification's checks two steps away cannot see, so only the majority removes it. A calibration takes 8 N decisions of 12 us after the 1.1 ms wait, where N is the vote count: 2.78 ms at the shipped N = 29, the first count that holds the calibration budget's decision-noise line (0.3%) by two standard errors at every corner in the model's calibration over noise seeds (`doc/calibration.rst`). The whole-column transistor run straps one vote, because an ngspice transient is noiseless and every vote there repeats the same decision.

## Use

Two commands do all the set-up on a fresh machine of this kind and run the work:

| Command | What it does |
|---|---|
| `make column` | netlists the schematics, builds the logic, draws the core, and runs the whole column at tt: power-up, calibration, three 10x reads, a 1x read and a 10x read after it; it prints the final code, `gain` and `read_gain` |
| `bash .ci/run` | what CI runs: builds everything from source, runs the Python tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`make bench BENCH=noise CORNER=slow_cold` runs one bench at one corner. `make crossings` runs each block's short bench at the six crossing corners of `crossings/corners.toml` and rewrites `doc/crossings.rst` from what the benches print.

The longer records are make targets, each written up in `doc/`, failures too:

| Target | Runs | Record |
|---|---|---|
| `make calibration-noise` | calibration in the model over 100 noise seeds on 64 mismatch draws at each corner, for 1, 3, 5 votes and up to the first count that holds the decision-noise line (`make -j3` runs the corners side by side) | `doc/calibration.rst` |
| `make column-mismatch` | the whole column over 8 mismatch samples at tt and at slow_cold | `doc/column_runs.rst` |
| `make -j6 column-crossings` | the whole column at each crossing corner of `crossings/corners.toml` | `doc/column_runs.rst` |
| `make column-slow-ramp` | the whole column after a 1 ms ramp of `vdda` and `vref` together, with the controller's shipped 1.1 ms wait (the `column` bench and the other CI benches use a 20-clock wait) | `doc/column_runs.rst` |
| `make soa` | a 10x read cycle at fast_hot with the kit's safe-operating-area warnings on | `doc/soa.rst` |
| `make nodeset` | the mismatch bench's operating-point seed at slow_cold | `benches/nodeset.spice` |

`make plots` draws the datasheet's curves into `doc/` from the run folders of a sign-off run (`RUN=build/signoff` by default), and fails on any curve whose bench output is missing. `make results` rewrites `doc/results.rst`, the datasheet's results table, from the same run. `make symbols` rewrites the xschem symbols from the leaf schematics' ports.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45, xschem, Magic, Icarus Verilog, OpenROAD-flow-scripts and the IHP SG13G2 kit under `$PDK_ROOT`, with Python 3.11, pytest and matplotlib (`.ci/run` installs the last two from PyPI when they are missing). Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, one block a file, and their symbols from `symbols.py` |
| `netlist/` | SPICE levels above the leaves: `column`, `comparator`, and `ctrl` (the logic in d_cosim) |
| `benches/` | ngspice decks, bench models of the pixel array, and the command benches `model.tcl`, `logic.tcl` and `calibration_noise.tcl` |
| `rtl/`, `model/`, `tb/` | `column_ctrl` and its d_cosim wrapper, the real-number `column_model`, and the Icarus benches (the logic bench around the model, the reset test, the calibration bench) |
| `flow/` | OpenROAD-flow-scripts configuration and the flow bench |
| `layout/` | `core.tcl`, the Magic script that draws the pixel, `cg_amp`, `load` and `load_pair`, and its notes |
| `crossings/` | the crossing corners and the scripts of `make crossings` |
| `analysis/`, `tests/` | Python measurements with their pytest tests; planted faults in `tests/faults/` |
| `signoff/` | the column's configuration of kind models, one of kind analog for each drawn cell, the copy of the locked limits, and `pending` |
| `doc/` | datasheet (`datasheet.rst`, with `results.rst` from `results.py` and its curves from `plots.py`), design review, design failure notes, records of the crossings, of the model's calibration, of the long whole-column runs and of the safe-operating-area warnings, layout picture |
