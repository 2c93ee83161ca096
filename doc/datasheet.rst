vicoda column readout
=====================

The vicoda column readout is the column amplifier of an automotive image sensor on IHP SG13G2. It reads a 4T pixel at a gain of 10 that calibrates itself at power-up, or at a gain of 1 as a source follower, and decides each read against a reference with a clocked comparator. The IP is the ``column`` subcircuit (``netlist/column.spice``) with its controller ``column_ctrl`` (``rtl/column_ctrl.sv``), which runs from the 1.2 V logic supply at 2 MHz.

Design
------

Each column reads its pixel as a noise-coupled amplifier, the principle of "A 75.6 uVrms Read Noise CMOS Image Sensor with Pixel Noise Reduction Using Noise-Coupled Amplifier" (C. Park, I. Park, W. Jo, J. Cheon, Y. Chae), Section III. The pixel's sg13_hv NMOS (MCS) is a common-source stage into a composite load on the drain line. Its source, the source line, is shared with the common-gate device MCG in the column, and a tail current holds the source line up. Photo-charge lowers the floating diffusion (FD) and moves current from MCS to MCG, so the drain line rises and ``out_cg`` falls. The output is ``out_cg`` minus the drain line, and its gain is

.. math::

   G = \frac{2 R_L}{1/g_{m,cs} + 1/g_{m,cg}} = g_m R_L \quad \text{for } g_{m,cs} = g_{m,cg} = g_m

The noise of the tail and of the bias behind it splits between the two sides in the ratio of their transconductances and cancels in the difference where the two are equal. MCG is therefore a stack of 1 um units at MCS's W/L and current in 36 times its area, under an NMOS drain cascode whose gate follows the source line, so its transconductance matches MCS's while its own 1/f noise is small. A plain source-follower column sees the tail's noise in full.

Each load is a cascoded PMOS current source in parallel with a segmented resistor returned to ``vlr``, a node near 1.45 V. A common-mode loop sets the PMOS currents so that no DC current flows into ``vlr`` and ``vlr`` equals its ladder tap. A constant-gm bias whose reference is stacked from the same 1 um units as MCS sets gm RB, and RB is built of the load's own rhigh units, so the gain follows the ratio RL/RB. Every unit of each load, fixed and trimmed alike, is rhigh in series with rppd, 37% of the unit's resistance (+170 ppm/K against rhigh's -2300 ppm/K), which cancels most of the residual temperature slope of gm RB, and every trim step carries the same coefficient.

The pair is balanced at every reset. ``bal`` ties MCG's gate to the cascode's drain and opens the cg-side load resistor, so MCG takes exactly its own source's current. The gate voltage is then held on a 1.5 pF cap_cmim for the rest of the read, and its sampled noise is common to the reset and signal samples. ``sample_sub`` stores the reset levels of both outputs and of the reference on cap_cmim when ``az`` opens, and presents the difference of the changes to the comparator, which chains two autozeroed preamplifiers ahead of a StrongARM latch.

A 6-bit trim of both load resistors calibrates the gain at power-up. The pixel is held in hard reset, the pair is balanced at VB_cal, the reset levels are stored 8 mV below it, and rd, the pixel's reset drain, then steps a further 30 mV down while the reference falls by ten 30 mV units, so the comparator sees 300 mV - G x 30 mV over the chord whose midpoint is that of the reads. A successive-approximation search over the trim ends with a half-step segment closed, which centres the residual. The rd levels and the reference come from an rhigh ladder on ``vref`` through unity buffers. A tracking step on request moves the code by at most one step while the die warms.

Ports
-----

.. list-table:: Ports of ``column``
   :header-rows: 1
   :widths: 30 10 18 42

   * - Port
     - Direction
     - Level
     - Function
   * - ``vdda``, ``vddd``, ``vss``
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, 0
     - analog supply, logic supply, ground
   * - ``vref``
     - input
     - 3.0 V
     - top of the ladder (2 uA) and of its buffers' bias, and the supply sense of ``bias_ok``
   * - ``line_d``, ``line_s``
     - inout
     - analog
     - drain and source lines of the pixel array (``line_d`` is ``out_cs``)
   * - ``rd``
     - output
     - analog
     - reset drain of the pixel array
   * - ``rs_drv``, ``rst_drv``, ``tx_drv``
     - output
     - ``vdda`` logic
     - row select, reset and transfer of the selected row, each driving one row line of 5 kohm and 0.5 pF on its own. VB_cal assumes the reset edge that this load gives
   * - ``trim0`` to ``trim5``, ``half``
     - input
     - ``vddd`` logic
     - load trim and the half-step segment
   * - ``gain_hi``
     - input
     - ``vddd`` logic
     - 10x when high, 1x when low
   * - ``bal``, ``az``, ``latch``
     - input
     - ``vddd`` logic
     - balance, autozero and sampling, comparator clock
   * - ``rd_sel0`` to ``rd_sel2``, ``ref_step``
     - input
     - ``vddd`` logic
     - rd level and the reference step of the calibration
   * - ``rs``, ``rst``, ``tx``
     - input
     - ``vddd`` logic
     - row signals before their level shifters
   * - ``comp``
     - output
     - ``vddd`` logic
     - comparator decision
   * - ``bias_ok``
     - output
     - ``vddd`` logic
     - bias running, ``vdda`` above 2.9 V against a tap of ``vref``, and that tap above two stacked Vgs of the bias core (``vref`` above 2.1 to 2.9 V over the corners)
   * - ``out_cg``, ``inp``, ``inn``
     - output
     - analog
     - observation points

.. list-table:: Ports of ``column_ctrl``
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - 2 MHz clock
   * - ``rst_n``
     - input
     - reset, asserted asynchronously and released on the clock
   * - ``bias_ok``, ``comp``
     - input
     - from ``column``, with ``bias_ok`` synchronized in two flops
   * - ``start``, ``mode``
     - input
     - starts a read, 10x when ``mode`` is high
   * - ``recal``
     - input
     - a rising edge requests a tracking step
   * - ``votes[4:0]``
     - input
     - decisions a bit, strapped; odd, its width set by the parameter ``MAX_VOTES`` (31); an even strap counts one vote more
   * - ``trim[5:0]``, ``half``, ``gain_hi``, ``bal``, ``az``, ``latch``, ``rd_sel[2:0]``, ``ref_step``, ``rs``, ``rst``, ``tx``
     - output
     - to the inputs of ``column`` of the same names
   * - ``cal_done``, ``cal_fail``
     - output
     - calibration finished, and finished at code 0 or 63 or after a second contradiction of the verification
   * - ``busy``, ``verify``
     - output
     - a calibration, read or tracking step in progress, and the trim at a check's code (verification or tracking step)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Corner names
   * - analog supply ``vdda``
     - 3.0 to 3.6 V (3.3 V typical)
     - slow_cold at 3.0 V, tt at 3.3 V, fast_hot at 3.6 V
   * - logic supply ``vddd``
     - 1.08 to 1.32 V (1.2 V typical)
     - 1.08, 1.2 and 1.32 V at the same corners
   * - reference ``vref``
     - 3.0 V
     -
   * - temperature
     - -40 to 105 C
     - slow_cold at -40 C, tt at 27 C, fast_hot at 105 C
   * - clock
     - 2 MHz
     -
   * - floating diffusion
     - the drawn pixel with 1.2 x 1.2 um of cap_cmim on FD
     -

slow_cold is the ss process with resistors and capacitors at wcs, fast_hot the ff process with bcs. The kit rates its hv devices at 3.3 V. At a ``vdda`` of 3.6 V every device of the column can see the full supply across its gate or drain, which is 0.3 V above that rating. ``make soa`` runs a 10x read cycle at fast_hot with the kit's safe-operating-area warnings switched on (its ``SWSOA`` switch) and lists them in ``doc/soa.rst``: every hv device of the column exceeds one of the limits that the kit's model lists (3.0 V for Vgs, Vgd, Vgb and Vds, 1.6 V for Vdb and Vsb). The IP is therefore specified up to 3.6 V with that stress, which the kit's models warn about and do not rate.

VB_cal assumes the floating diffusion above and the row-line load given with the ports, the array that every bench of the project models (``benches/array.spice``). With a faster reset edge, as when the drivers of many columns share one row line, or with an FD that lacks the cap_cmim, the reset pedestal is larger and the reads balance below VB_cal. The calibrated gain then fails the specification's gain row at ff, 105 C. No bench of the project runs such an array, so no figure in this manual covers one.

Modes and timing
----------------

``column_ctrl`` counts every phase in clocks of its parameters. At 2 MHz a clock is 0.5 us.

.. list-table:: Parameters of ``column_ctrl``
   :header-rows: 1
   :widths: 30 10 60

   * - Parameter
     - Clocks
     - Use
   * - ``BIAS_WAIT_CLOCKS``
     - 2200
     - ``bias_ok`` high without a break before the calibration starts (1.1 ms, past the slowest supply ramp); the CI benches use an image built with 20
   * - ``RST_CLOCKS``
     - 2
     - reset pulse of a read
   * - ``BAL_CLOCKS``
     - 6
     - balance after the reset
   * - ``STORE_CLOCKS``
     - 7
     - calibration, rd at the stored-reset level before ``az`` opens
   * - ``AZ_CLOCKS``
     - 2
     - reset sample at the end of ``az``
   * - ``TX_CLOCKS``
     - 2
     - transfer pulse
   * - ``SETTLE_CLOCKS``
     - 8
     - from the end of the transfer to ``latch``
   * - ``MODE_CLOCKS``
     - 16
     - hard reset before a read in the other mode

rd takes five levels from the ladder, selected by ``rd_sel``.

.. list-table::
   :header-rows: 1
   :widths: 15 30 55

   * - ``rd_sel``
     - Level
     - Use
   * - 0
     - VB, 1.71 V
     - 10x reads
   * - 1
     - VB_cal, 1.645 V, where the reads balance after the reset pedestal, with the row lines and FD of Operating conditions
     - calibration balance
   * - 2
     - VB_cal - 8 mV
     - calibration's stored reset
   * - 3
     - code 2 - 30 mV, one matched step
     - calibration's second sample
   * - 4 (5 to 7 the same)
     - 2.55 V
     - 1x reads (soft reset)

10x read
~~~~~~~~

The row is selected (``rs`` high throughout) and FD is reset from rd at VB. The balance starts with the reset, so the source line settles while FD is still on rd. ``az`` holds the sampling plates from the start and stores the reset levels when it opens, ``tx`` transfers the charge, and the comparator decides 4 us after the transfer.

.. list-table:: 10x read, clocks from the start of ``rst``
   :header-rows: 1
   :widths: 25 25 50

   * - Signal
     - Clocks
     - Time
   * - ``rst``
     - 0 to 1
     - 0 to 1 us
   * - ``bal``
     - 0 to 8
     - 0 to 4.5 us
   * - ``az``
     - 0 to 11
     - 0 to 6 us
   * - ``tx``
     - 13 to 14
     - 6.5 to 7.5 us
   * - ``latch``
     - 23
     - 11.5 us, read ends after 12 us

1x read
~~~~~~~

rd takes the ladder's top code, both loads' bypass switches tie the outputs to ``vdda``, the 10x tail's current is steered to ``vdda``, MCG's gate is pulled low, and a separate 1x tail carries MCS as a source follower onto the source line.

.. list-table:: 1x read, clocks from the start of ``rst``
   :header-rows: 1
   :widths: 25 25 50

   * - Signal
     - Clocks
     - Time
   * - ``rst``
     - 0 to 1
     - 0 to 1 us
   * - ``az``
     - 0 to 4
     - 0 to 2.5 us
   * - ``tx``
     - 6 to 7
     - 3 to 4 us
   * - ``latch``
     - 16
     - 8 us, read ends after 8.5 us

Between reads the column holds the last read's mode. A read in the other mode first waits 16 clocks (8 us) in hard reset while rd moves, and a wait into 10x balances throughout.

Calibration
~~~~~~~~~~~

After reset release the controller waits until ``bias_ok`` has stayed high for 2200 clocks (1.1 ms), then holds the pixel in hard reset and searches the trim from code 32, one bit at a time from the top. ``bias_ok`` can rise while ``vref`` still climbs on a slow ramp, and the wait outlasts the slowest specified ramp of 1 ms. Every decision takes 24 clocks (12 us) from the rising edge of ``bal``, the last one for ``comp``'s flop:

.. list-table:: One calibration decision, clocks from the start of ``bal``
   :header-rows: 1
   :widths: 25 25 50

   * - Signal
     - Clocks
     - Time
   * - ``bal``, ``rd_sel`` = 1 (VB_cal)
     - 0 to 5
     - 0 to 3 us
   * - ``rd_sel`` = 2 (stored reset)
     - 6 to 13
     - 3 to 7 us
   * - ``az``
     - 0 to 12
     - 0 to 6.5 us
   * - ``rd_sel`` = 3, ``ref_step``
     - from 14
     - from 7 us
   * - ``latch``
     - 22
     - 11 us

The stored reset and the second sample lie 15 mV either side of the midpoint of the quarter and three-quarter reads, 23 mV below the balance at every corner (``chord`` bench), so the calibration trims the slope that the ``gain`` row measures. ``comp`` high means a gain above 10 and clears the trial bit. Each bit is the majority of N decisions (``votes``), and after the search the half-step segment closes and a two-sided verification decides the codes two steps above and two below the result with N decisions each: the code above must decide high and the code below low. Its margin is 1.5 steps, so with one vote a wrong decision on bit 1 or bit 0 can leave the code two steps off unseen. A contradiction restarts the search once, and a second one raises ``cal_fail``, as does a search that ends at code 0 or 63. The calibration therefore takes 8 N decisions, 8 N x 12 us = 96 N us after the wait. The shipped count is N = 29, the first count that holds the calibration budget's decision-noise line of 0.3% by two standard errors at every corner in the model's calibration over noise seeds (``doc/calibration.rst``), so a calibration takes 2.78 ms. A fall of ``bias_ok`` restarts the wait and the calibration.

Tracking step
~~~~~~~~~~~~~

A rising edge of ``recal`` while the column waits for a read, after a calibration without ``cal_fail``, runs a tracking step; a request during a read waits for its end. The step decides the codes one step above and one below the held code, with the half step closed and N decisions each, and moves the code one step toward a check that contradicts (up if the code above decides low, down if the code below decides high). Both contradicting leave the code, and ``cal_fail`` rises at code 0 or 63. The checks run in 10x; after a 1x read the step first waits 16 clocks into 10x and afterwards 16 clocks back in 1x, so the next 1x read starts without a mode change. A step takes 2 N decisions, 0.70 ms at N = 29 (0.75 ms from 1x).

The gain then stays within one step of 10 plus the drift between two requests. A camera must request a step every 0.046/|s| kelvin of die temperature to hold 1.1 steps, with s the gain's slope at a fixed code in %/K: once a kelvin at the slope of -0.031%/K of the earlier load (the ``logic`` bench's warm-up from -40 to 105 C around the model gives 1.07 steps), and every 2.6 K at the steepest slope of this column, -0.018%/K between 27 and 105 C at fast_hot (``temperature`` bench at code 32: 10.357 at 27 C and 10.212 at 105 C; at slow_cold +0.0085%/K). At a warming rate of 0.1 K/s that is one request every 26 s, about 770 frames at 30 frames a second.

Results
-------

The binding rows are held to the specification's limits in ``signoff/column.limits.toml``. The tables below are generated from one ``signoff run`` of every configuration and are regenerated by ``make results`` after a full run. Every figure of the column comes from a simulation of the schematic in which ``pixel``, ``cg_amp`` and ``load`` are simulated from their extracted layouts (capacitance only, from ``make layout``) and every other cell from its schematic with estimated wire loads. signoff prints such a figure as "on the schematic", since the column's configuration is of kind models. The Source column names the extracted cells of each bench. The figures of the drawn cells' own configurations are extracted. ``dr_db``, ``gain_error_pct`` and the calibration over noise seeds come from the real-number model, ``model/column_model.sv``, whose parameters the ``model`` bench derives at each corner from block runs of the same netlist.

Noise is an estimate from ``.noise`` in the signal phase, since ngspice has no periodic noise analysis. The sampled kT/C of the comparator's inputs is outside ``.noise`` and is printed beside it (``ktc_uv``). Nonlinearity is the largest distance from the least-squares line over the swing.

.. include:: results.rst

The input-referred noise of the column is printed beside that of a plain source follower of the same pixel device on half the tail, in the same ``noise`` run, with FD driven by an ideal source in both. The follower's sink is biased from the column's unfiltered ``vbt``, so its figure carries the bias's noise; a comparison of both readouts with FD floating and a quiet follower sink is not made here:

.. list-table:: Input-referred noise, 1 kHz to 1 MHz, schematic with the extracted core
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - column (``vn_uv``), uVrms
     - 109.1
     - 102.2
     - 121.0
   * - plain source follower of the same pixel device on half the tail (``follower_uv``), uVrms
     - 132.9
     - 109.2
     - 157.3
   * - ratio
     - 0.82
     - 0.94
     - 0.77
   * - sampled kT/C outside ``.noise``, referred to FD (``ktc_uv``), uVrms
     - 23.5
     - 19.8
     - 28.3
   * - MCS, the common-mode loop, the loads, MCG, the tail and the bias, uVrms
     - 66, 62, 50, 23, 17, 13
     - 58, 64, 45, 23, 16, 9
     - 77, 61, 61, 24, 18, 19
   * - calibrated code of the bench's own search
     - 37
     - 40
     - 35

Power
~~~~~

Power is taken from ``vdda``, ``vddd`` and ``vref`` over one 10x read cycle after start-up with the trim fixed, with the controls driven by the bench, so it does not include ``column_ctrl``. The flow reports 14.4 uW for the logic at its typical corner (12886 um2 of cells), which brings the tt total to 173.5 uW. It is 159.1 uW at tt, against the specification's 200 uW, 62.4 uW at slow_cold and 517.4 uW at fast_hot. The fast_hot figure misses the 200 uW of the stretch row, because the constant-gm bias raises the currents about three times at that corner.

Calibration over corners, mismatch and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the whole-column run of the tables (``column`` bench, one vote on every bit, since a transient is noiseless and every vote would repeat the same decision) the calibration ends at code 32 at tt, 35 at slow_cold and 28 at fast_hot, with ``cal_fail`` low and one verification. The reads then give ``gain`` 10.08, 10.04 and 10.02 and ``read_gain`` 10.06, 10.04 and 9.97. The ``chord`` bench runs the calibration's two decisions and two reads at code 32: the reads' midpoint lies 23.3, 23.4 and 22.5 mV below the balance at tt, slow_cold and fast_hot, the calibration's chord lies -0.05%, -0.22% and -0.18% from the reads' slope, nearly all of it the chord's placement on the transfer curve (-0.06, -0.23 and -0.19%), and the path from rd through the sampling plates and the comparator adds 0.006 to 0.013%. The uncalibrated gain at mid code is 10.02, 9.79 and 10.21, and its column-to-column sigma is 1.13% of the mean at tt and 1.77% at slow_cold over 16 mismatch samples (``mismatch`` bench; 1.93% at fast_hot in a separate run of the same bench on commit 16f4d8e, ``signoff sim ... mismatch --samples 16``).

The whole column calibrates at the six crossings of ``crossings/corners.toml`` to ``gain`` 10.012 to 10.097, and over 8 mismatch samples to 9.983 to 10.106 at tt and 10.013 to 10.081 at slow_cold (``make column-crossings`` and ``make column-mismatch`` on commit b9cb61e, ``doc/column_runs.rst``). Every search verified at once except at ff, 3.6 V, 105 C with wcs passives, where the verification contradicted the first search and the second verified. After a 1 ms ramp of ``vdda`` and ``vref`` together with the shipped wait (``make column-slow-ramp``), ``bias_ok`` rises at 776 us, before both supplies are up, the controller waits 2200 clocks, and the calibration ends at code 32 at 1.97 ms with ``gain`` 10.086.

The model's calibration over 100 noise seeds on 64 mismatch draws per corner (``make calibration-noise``) is recorded in ``doc/calibration.rst``. With the shipped 29 votes, the ``model`` bench's short set of 16 seeds on 4 draws gives a 99th-percentile calibrated gain error of 0.60%, 0.51% and 0.50% at tt, slow_cold and fast_hot, against the project's 2% row. The model carries the chord's placement about the balance (``chord_placement_pct``, -0.04% at tt).

Model
~~~~~

``column_model`` composes G(code) = 2 RL(code) / (1/gm_cs + 1/gm_cg) from block runs at each corner: the pair's transconductances and output conductance at the balanced point, the load's resistance at every code and the half step, a cubic fitted to the slow FD ramp of the linearity deck, a noise density fitted to ``.noise`` with the sampled kT/C, the comparator's offset and noise, and the 1x follower's gain and clipping level. The ``model`` bench derives these, runs the model in Icarus and compares its gain with a 30 mV FD step of the transistor column at the same code.

.. list-table:: ``model`` bench, schematic with the extracted core against the model
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - code of the step
     - 34
     - 36
     - 33
   * - model gain
     - 10.124
     - 10.066
     - 10.288
   * - transistor gain
     - 10.113
     - 10.011
     - 10.174
   * - ``gain_error_pct`` (row at tt, at most 1%)
     - 0.11
     - 0.55
     - 1.12
   * - ``dr_db`` (at least 66 dB), 0.8 V over the model's read noise through both samples
     - 74.73
     - 75.14
     - 74.09

The agreement away from tt is 0.55% at slow_cold and 1.1% at fast_hot. At fast_hot the small-signal gain that the model composes from the pair and the load is itself 1.1% from an AC run of the column (0.1% at tt and slow_cold), which accounts for that corner's difference (``doc/failures.rst``).

Crossings
~~~~~~~~~

Each block's short bench was run once at the six crossing corners of ``crossings/corners.toml`` (``make crossings`` on commit b9cb61e), and ``doc/crossings.rst`` records every figure. The bias starts at every crossing (1.06 to 3.19 us), the common-mode loop keeps 63.4 deg or more, the preamplifier 100.9 deg or more, the 1x range 1.09 V or more (ss with bcs passives), the uncalibrated gain lies between 9.95 and 10.47, and the comparator's four decisions are right wherever the run finds a latch edge. The following did not hold there and are listed in ``signoff/pending``:

- ``comparator_check`` at ss, -40 C, 3.6 V found no latch edge, with its bias stand-in at 3 uA.
- ``balance_level`` gave -1.77% at ff, 105 C, 3.0 V, -1.02% at tt, 105 C, 3.0 V and -0.80% at ff with resistors and capacitors at wcs, against the project's 0.3%.
- ``chord`` gave a chord error of -0.85% at ff, 105 C, 3.0 V, -0.43% at ff with wcs passives and -0.38% at tt, 105 C, 3.0 V, against the project's 0.3%; nearly all of it is the chord's placement, with the reads' midpoint 2 to 3 mV off the chord's and the gain's level dependence steep at those corners (``doc/failures.rst``). The whole column at the same crossings still calibrates to ``gain`` 10.097, 10.059 and 10.058 (``doc/column_runs.rst``).
- ``cm_dc`` with 3% of the tail planted gave 65 to 217 mV at every crossing, against the project's 50 mV, as at the corners.

Curves
------

Every curve below is drawn by ``make plots RUN=build/signoff`` (``python3 doc/plots.py build/signoff/column/spec``) from the run folders of the run of the tables (``bash .ci/run`` on commit 36237cb).

.. figure:: nonlinearity.png

   Distance from the least-squares line over the 0.4 V and 0.6 V swings, at each corner, from the ``linearity`` bench. Schematic with the extracted core.

.. figure:: noise_density.png

   Input-referred noise density of the column and of a plain source follower of the same pixel device on half the tail, at each corner, from the ``noise`` bench. Schematic with the extracted core.

.. figure:: range_1x.png

   Source line against FD in 1x mode as FD is discharged, with the measured top and clipping levels dotted, from the ``range1x`` bench. Schematic with the extracted core.

.. figure:: settling.png

   Settling of the differential output after the transfer step, following a saturated 10x row and a 1x row, as error from the final value in percent of the step, with the 0.5% band, from the ``settling`` bench. Schematic with the extracted core.

.. figure:: gain_code.png

   Gain against trim code at each corner with the half step open, from the model with the parameters that each corner's ``model`` bench derived. Model.

.. figure:: layout_core.png

   The drawn core: the pixel, ``cg_amp`` and ``load``, drawn by ``layout/core.tcl`` and pictured by ``doc/layout_plot.py``. The drawn cells pass the kit's KLayout DRC and LVS in their own configurations.
