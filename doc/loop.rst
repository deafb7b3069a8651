Closed loop
===========

Rudil's loop is a type-II charge-pump loop with a division ratio of 30. The tristate detector drives the current-steering pump, the pump charges the second-order rppd and cap_cmim filter, and the filter's output is vtune, which tunes both the VCO and the divider's replica tank. The logic sets the band code and the pump code. Preset holds the loop open. It ties vtune and the filter's C1 node to the middle tap of the filter's divider and holds the detector in reset. The pump and its replica servo run from Start with en, so the servo has settled long before the loop closes. Closing the loop is the release of preset alone. The detector then starts on the next falling reference edge, and the next rising reference edge is the first comparison.

The filter values and the pump code are given in Bias, charge pump, loop filter and window comparators, Loop filter. The bandwidth and peaking rows belong to the model bench, which takes them over every band and control voltage that the logic accepts (Loop model, Closed-loop response).

Lock on transistors
-------------------

The whole transistor loop takes well over an hour of CPU a corner to settle from preset (Full transistor runs), so the loop rows follow the specification's two-run method. The ``loop`` bench (``python3 bench/loop.py loop``) first measures the blocks at its own corner and fits the model's parameters to them (Loop model, Block measurements). It then makes the two runs below, compares the model with the first, and prints the figures. ``locked`` is 1 only when both runs pass.

Band
~~~~

The band is the code whose measured tuning curve is nearest 6.0 GHz at the preset level, which is where the logic's band search leaves it. The preset level is taken as half the supply. Both runs use that band and pump code 1.

Settling run
~~~~~~~~~~~~

The settling run has the transistor bias, detector, pump, filter and window comparators. The oscillator and dividers are behavioural and are fitted to the block runs of the same corner. A phase node integrates the measured frequency of the band at the present vtune, divided by 30, and the dividers' measured delay is a fixed phase offset. The two banks belong to the oscillator, so they are represented by their capacitance on vtune. It is measured by a small-signal run of both banks (tanks at the supply, band code tied) at 10 MHz, at five levels from the preset level to the level where the fitted curve meets 6.0 GHz, and the mean is placed on vtune. The window comparators, the pump and 30 fF of wire load vtune as transistors. The logic clock dividers hang on the reference and feedback nodes, as in the loop.

The reference comes from a 30 ps edge source through a ``sg13g2_buf_2``, and the feedback from a pulse source through a ``sg13g2_buf_1``. The loop starts on preset. After three reference cycles the run stops, reads the delays of both buffers and moves the reference so that its first compared edge leads a feedback edge by 200 ps. Preset falls two cycles later, and the first comparison after the release carries the 200 ps step.

A feedback edge computed from the phase node alone would fall between two time steps, and the detector would see it late by up to 150 ps. Each feedback edge is therefore the corner of a pulse that the run's control loop places. The run stops 2 ns before the next edge, computes the edge from the phase node and the present frequency, and moves the pulse there. A pulse corner is a breakpoint, so the solver takes small steps across it. The run uses a relative tolerance of 3e-4, because the default tolerance leaves an error of about 5 fC a cycle in the pump's net charge, worth about 15 ps of static phase error.

At each stop the control loop also measures the comparison before, from the mid-supply crossings of ref and fb as the bench does afterwards. The run stops two cycles after these errors meet the lock rule below with a margin of 1 ps (the last 20 comparisons within 9 ps of their mean, and that mean within 39 ps), provided that mean is no farther from zero than the mean of the 20 comparisons before. The error is then inside the rule and still approaching zero, so running on would only lower it. The run stops after 400 reference cycles in any case, and the rule is judged again on the whole run afterwards.

Ten transistor cycles
~~~~~~~~~~~~~~~~~~~~~

The second run is the whole transistor deck (``analog/rudil.spice`` with every block from the netlist), started in lock. It is made twice. vtune and the filter's C1 node start at a given level, preset falls 20 ps into the run, and the VCO starts from a 20 mV offset on one tank node. The reference stays flat meanwhile, so the detector stays held, because its release waits for a falling reference edge.

The first start runs for 7.5 ns from the settling run's final vtune (``vtune_end_v``). The VCO frequency is read from its zero crossings over the last 2 ns, and vtune is moved by the frequency error divided by the fitted gain of the band at that level. The second start begins at the corrected vtune. After 7.5 ns it stops, reads the feedback period and phase, and places the reference so that the first comparison sees the settling run's static error plus 60 ps (feedback late). Ten comparisons follow. Without the correction the whole deck's VCO is not at 6.0 GHz at the settling run's vtune, because the fitted curve comes from block runs with their own load and time step (Results). The feedback then drifts through the ten cycles and the period check fails, although nothing has slipped.

When ngspice cannot take the first time step of a start, the start is repeated with a kick of -20, 5 and -5 mV, and the second start uses the kick that worked.

The added 60 ps must be larger than the difference between the settling run's balance point and the whole deck's, so that the sign of the answer is decided by the offset and not by that difference. The phase offset read from the ten cycles was 44 to 68 ps at the three corners (Results).

Lock rule
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - Condition
   * - settling
     - the first comparison after the release carries 200 ps within 20%
   * - settling
     - the last 20 comparisons lie within 10 ps (5% of the step) of their mean
   * - settling
     - that mean, the static phase error, is within the specification's 40 ps
   * - settling
     - the divide-by-3 stays inside its measured lock range over the whole vtune trajectory
   * - ten cycles
     - every feedback cycle holds exactly 30 VCO cycles and every divider cycle exactly 3, counted by phase
   * - ten cycles
     - the mean feedback period is within 0.1% of the reference period
   * - ten cycles
     - the correction has the sign of the added offset in both the pulse widths and the charge of the filter

Cycles are counted by phase. The VCO's cycle count at each feedback or divider edge is interpolated between the VCO edges around it, and the difference between two edges must round to 30 (or 3) and lie within a quarter cycle of it. Counting VCO edges inside a reference cycle would give 29 or 31 whenever a VCO edge lies within a few picoseconds of a reference edge. A slip of one VCO cycle in ten feedback cycles moves the mean period by 0.33%, which the 0.1% bound catches.

The correction is read against the settling run's balance point. The phase offset is the mean phase error of the ten comparisons less the settling run's static error. The width offset is the mean of up width less down width, less its value over the settling run's last 20 cycles. The charge is read as the slope of the C1 node from just before the first comparison to just before the last. vtune itself is not used there, because the oscillator's start kicks vtune by about 5 mV through the varactors, and that kick decays into C1 during the ten cycles. All three must have the same sign, and the phase offset must be at least 10 ps.

Model comparison
~~~~~~~~~~~~~~~~

``model_error_pct`` is the largest difference, over all comparisons of the settling run, between the settling run's phase error and the model's, as a share of the 200 ps step. The model starts from the same state: band, pump code, both filter capacitors at the vtune measured one period before the first comparison, and the first comparison carrying the step (``Loop.step_response`` with ``start="preset"``).

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Meaning
   * - ``locked``
     - both
     - 1 when both runs pass the lock rule
   * - ``model_error_pct``
     - settling and model
     - largest difference of the model's response from the settling run's, % of the step
   * - ``power_mw``
     - ten cycles
     - mean power from the IP's supply over the ten comparisons
   * - ``band_code``
     - both
     - band used by both runs
   * - ``initial_error_ps``
     - settling
     - phase error at the first comparison (feedback late is positive)
   * - ``static_error_ps``
     - settling
     - mean phase error of the last 20 comparisons
   * - ``peak_error_ps``
     - settling
     - largest phase error after the first comparison, which a plateau would raise above the step
   * - ``settling_ns``
     - settling
     - time from the first comparison to the last comparison outside 5% of the step around the final value
   * - ``settling_cycles``
     - settling
     - comparisons made before the run stopped
   * - ``vtune_end_v``
     - settling
     - vtune half a period before each of the last 20 comparisons, averaged
   * - ``divider_held``
     - settling
     - 1 when the divide-by-3 stays in its lock range
   * - ``bank_load_ff``, ``bank_load_spread_ff``
     - settling
     - mean capacitance of both banks on vtune, and its spread over the five levels
   * - ``cycles_vtune_v``
     - ten cycles
     - corrected starting vtune
   * - ``cycles_start_error_ppm``
     - ten cycles
     - frequency error of the whole deck's VCO at ``vtune_end_v``, from the first start
   * - ``cycles_first_error_ps``
     - ten cycles
     - phase error at the first comparison
   * - ``cycles_period_error_ppm``
     - ten cycles
     - mean feedback period against the reference period
   * - ``cycles_phase_offset_ps``, ``cycles_width_offset_ps``, ``cycles_vtune_slope_mv_per_us``
     - ten cycles
     - the three readings of the correction (the slope is that of the C1 node)
   * - ``cycles_correction_sign``
     - ten cycles
     - 1 or -1 when all three agree, 0 otherwise
   * - ``settling_cpu_s``, ``cycles_cpu_s``, ``blocks_cpu_s``, ``cpu_s``
     - both
     - CPU seconds of the settling run, of both starts of the whole deck, of the block measurements, and of the whole bench

The measurement code is in ``bench/measure.py`` with its tests in ``tests/test_measure.py``, and the runs are in ``bench/loop_runs.py`` with their tests in ``tests/test_loop_runs.py``.

Results
-------

The runs below are ``signoff sim signoff/rudil.toml loop --corner X -j 1`` at each corner, on the schematic netlists. Each figure names its run (settling run, ten cycles on the whole deck, or the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Typical
     - Slow
     - Fast
   * - locked
     - both
     - 1
     - 1
     - 1
   * - model_error_pct
     - settling and model
     - 19.9
     - 48.1
     - 15.9
   * - power_mw
     - ten cycles
     - 15.0
     - 10.5
     - 21.9
   * - band_code
     - both
     - 6
     - 2
     - 10
   * - initial_error_ps
     - settling
     - 197.5
     - 196.1
     - 199.3
   * - static_error_ps
     - settling
     - -38.2
     - -38.7
     - -35.4
   * - peak_error_ps
     - settling
     - 194.4
     - 273.2
     - 195.9
   * - settling_ns
     - settling
     - 160
     - 1360
     - 90
   * - settling_cycles
     - settling
     - 55
     - 363
     - 42
   * - vtune_end_v
     - settling
     - 0.594
     - 0.464
     - 0.640
   * - cycles_start_error_ppm
     - ten cycles
     - -50
     - 2488
     - -2665
   * - cycles_vtune_v
     - ten cycles
     - 0.596
     - 0.394
     - 0.729
   * - cycles_period_error_ppm
     - ten cycles
     - 245
     - 278
     - 332
   * - cycles_phase_offset_ps
     - ten cycles
     - 58.4
     - 67.8
     - 44.0
   * - cycles_width_offset_ps
     - ten cycles
     - 25.8
     - 23.1
     - 21.3
   * - cycles_vtune_slope_mv_per_us
     - ten cycles
     - 14.4
     - 14.5
     - 6.0
   * - cycles_correction_sign
     - ten cycles
     - 1
     - 1
     - 1

Every ten-cycle run counted exactly 30 VCO cycles in each feedback cycle and 3 in each divider cycle. At typical and fast the settling run met the lock rule within 55 comparisons, because the band's fitted frequency at the preset level lies within 0.1% of 6.0 GHz and the step alone has to be answered. At slow the band nearest 6.0 GHz is 0.4% away at the preset level, so vtune must travel 0.11 V. The error undershoots to -273 ps while the loop pulls in, rings once more near the 45th comparison and then creeps towards its balance point for 300 cycles.

The static phase error of the settling run lies between -35 and -39 ps at the three corners, inside the specification's 40 ps with little margin. The detector and pump runs of the same benches put the charge at zero phase near +5.5 fC, worth about -17 ps, so about half of the static error is not explained by the pump's measured mismatch.

The whole deck's VCO at the settling run's vtune was 50 ppm slow at typical, 0.27% slow at fast and 0.24% fast at slow. Part of this is numerical. Trapezoidal integration lowers an LC oscillator's frequency by about (2 pi / N)^2 / 12 at N steps a cycle, which is 0.21% at the 40 steps a cycle of the whole deck. The first start at fast read 5.98862 GHz at 50 steps a cycle and 5.98423 GHz at 40 (0.073% apart, against 0.074% from that expression). The rest is the difference between the oscillator bench's load and the whole deck's.

Full transistor runs
--------------------

``make loop-full`` runs the ``loop_full`` bench (``bench/loop_full.toml``, ``python3 bench/loop_full.py``) at each corner. It searches the band on the oscillator, divider and buffer alone at the preset level, then runs the whole transistor deck on preset, closes the loop by the release of preset with the 200 ps step in the first comparison, and runs 0.9 us after closing at 50 steps a VCO cycle. It is judged by the same lock rule, and the model is compared with it as with the settling run.

The full runs were started at the three corners on the pump's final circuit and did not give a result. The reference is placed after the start-up from two measurements on the waveform (the reference buffer's delay and the feedback period), and neither could be made. The deck did not save the reference source's node, and the window before the stop held only two of the three feedback rises that the period needs. The reference therefore stayed where the start-up left it, and the slow run ended after nearly two CPU-hours with the bench's failure on those measurements. The typical and fast runs had the same deck and were stopped after about 118 CPU-minutes. The deck now saves the node and looks back 3.1 reference periods, and ``tests/test_loop_full.py`` checks that every measured vector is saved and that the window holds the rises it needs. A development run of the corrected deck at typical, stopped five reference periods after the hold, placed the reference (buffer delay 80 ps) and gave 203.0 ps at the first comparison (whole deck, schematic, 489 CPU-seconds). The full runs have not been repeated since, so no full-run figure or model comparison for the present circuits is recorded.

The last full runs that finished were made before the pump's final change and before the loop was closed by preset alone. They locked at typical and fast (static phase error -28.8 and -17.5 ps, 62 and 65 CPU-minutes) and missed the lock rule at slow, where the error settled only 862 ns after closing (full run, schematic).

Bench cost
----------

.. list-table:: CPU seconds of the loop bench runs above
   :header-rows: 1

   * - Part
     - Typical
     - Slow
     - Fast
   * - block measurements (``blocks_cpu_s``)
     - 315
     - 257
     - 335
   * - settling run (``settling_cpu_s``)
     - 175
     - 1057
     - 153
   * - both starts of the whole deck (``cycles_cpu_s``)
     - 536
     - 455
     - 548
   * - whole bench (``cpu_s``)
     - 1028
     - 1771
     - 1037

The runs shared the machine with other work (load near 8 on 8 cores), so the figures are upper bounds for an idle core. At typical and fast the two runs take under 12 CPU-minutes and the whole bench about 17. At slow the settling run needs 363 comparisons, which brings the bench to 30 CPU-minutes. The bench's time-out is set to 70 minutes, so that no corner uses more than half of it.

The settling run costs about 3 CPU-seconds a reference cycle at every corner. The first start costs about 90 s and the second about 450 s, because the whole deck runs 64 ns at 40 steps a VCO cycle.

Checks of the shortcuts
-----------------------

Three changes made the bench cheaper, and each was checked against the finer run it replaces.

The banks' load on vtune is 424 fF at typical, 439 fF at slow and 427 fF at fast (mean of the five levels), and it varies by at most 26 fF (slow) over the span, against C2 and the pump's own load. A development settling run at typical with both banks as transistors, on the same netlist and fitted parameters, stayed within 3.5 ps of the bench's settling run over their 55 common comparisons. Its mean over comparisons 36 to 55 was -39.2 ps against -38.2 ps, and it took 195 CPU-seconds against 175 (schematic).

The ten cycles run at 40 steps a VCO cycle instead of 50. Development runs of the whole deck at fast, started from the same settled state, gave the following (schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - 50 steps
     - 40 steps
   * - ten phase errors
     - 1.3 to 16.4 ps
     - 1.5 to 15.9 ps
   * - mean period error
     - 352 ppm
     - 337 ppm
   * - width offset
     - 21.5 ps
     - 21.4 ps
   * - power
     - 21.89 mW
     - 21.92 mW
   * - CPU of both starts
     - 668 s
     - 614 s

Every phase error moved by less than 0.5 ps. The settling run stops on the lock rule instead of the earlier test (20 comparisons within 8 ps of their middle and their mean within 4 ps of the mean of the 20 before). The earlier test waited for the slow tail to stop moving, which took over 200 comparisons at fast and slow before the pump's final change.

Failures
--------

Ten cycles drifting at slow
  The ten cycles started at the settling run's vtune failed at slow. The phase error fell from 2.0 to -142.7 ps over the ten comparisons, so the feedback period was 0.32% short, although every count held. The whole deck's VCO is not at the fitted frequency at that vtune (Results). The first start now measures the deck's own frequency and corrects vtune by the fitted gain before the reference is placed.

Start at fast
  The whole deck at fast once stopped at its first time step (time step too small near 10 fs at the VCO bank's varactor bias), after the operating point was found only by source stepping. The cause was not isolated. The failure no longer appeared after the pump's final change and the vtune correction, and a start that fails before 7.5 ns is repeated with another kick.

Settling run stopped early at slow
  A development settling run at slow stopped on its own rule at 336 comparisons, while the measured static error was -41.8 ps. The control loop then estimated each comparison from the edges it placed and buffer delays read while the detector was held, and that estimate was at least 3.8 ps away from the measured error. The control loop now measures the ref and fb crossings of each comparison itself.

Model agreement at slow
  The model's response at slow differs from the settling run's by 48% of the step. Both start from the same vtune and band and carry the same step, and the run's oscillator is the model's own fitted tuning curve. The transistor detector, pump and filter undershoot to -273 ps where the model reaches -215 ps, and they ring once more near the 45th comparison while vtune swings between 0.40 and 0.50 V. At typical and fast, where vtune moves by less than 10 mV, the difference is 20% and 16%. The model's pump and detector therefore do not follow the transistors over a pull-in of 0.11 V at slow. This is not fixed.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Row
     - Change
     - Run
     - Figure
   * - model_agreement (slow)
     - settling run stopped by the lock rule, banks as their measured load (bench as committed)
     - loop bench, slow, schematic
     - 48.1%
   * - model_agreement (slow)
     - development settling run before the change of stop rule, with the pump's final circuit
     - development run of the settling run, slow, schematic
     - 48.1%
