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

The reference and the feedback come from 30 ps edge sources through a ``sg13g2_buf_2`` each and carry 10 fF of wire, as in rudil, because the detector's balance follows the edge rate at its inputs (Static phase error). The loop starts on preset. After three reference cycles the run stops, reads the delays of both buffers and moves the reference so that its first compared edge leads a feedback edge by 200 ps. Preset falls two cycles later, and the first comparison after the release carries the 200 ps step.

A feedback edge computed from the phase node alone would fall between two time steps, and the detector would see it late by up to 150 ps. Each feedback edge is therefore the corner of a pulse that the run's control loop places. The run stops 2 ns before the next edge, computes the edge from the phase node and the present frequency, and moves the pulse there. A pulse corner is a breakpoint, so the solver takes small steps across it. The run uses a relative tolerance of 3e-4, because the default tolerance leaves an error of about 5 fC a cycle in the pump's net charge, worth about 15 ps of static phase error.

At each stop the control loop also measures the comparison before, from the mid-supply crossings of ref and fb as the bench does afterwards. The run stops two cycles after these errors meet the lock rule below with a margin of 1 ps (the last 20 comparisons within 9 ps of their mean, and that mean within 39 ps), provided that mean is no farther from zero than the mean of the 20 comparisons before. The error is then inside the rule and still approaching zero, so running on would only lower it. The run stops after 400 reference cycles in any case, and the rule is judged again on the whole run afterwards.

Ten transistor cycles
~~~~~~~~~~~~~~~~~~~~~

The second run is the whole transistor deck (``analog/rudil.spice`` with every block from the netlist), started in lock. vtune and the filter's C1 node start at the settling run's final vtune (``vtune_end_v``), preset falls 20 ps into the run, and the VCO starts from a 20 mV offset on one tank node. The reference stays high meanwhile, so the detector stays held, because its release waits for a falling reference edge.

After 7.5 ns the run stops and reads the VCO period from ten cycles of its zero crossings in the last 2 ns. The reference then runs at a thirtieth of that frequency, which puts the loop in lock at the settled vtune, and it is placed so that the first comparison sees the settling run's static error plus 60 ps (feedback late). Its first edge is the fall that releases the detector, at least 0.4 ns after the stop, and the rise half a period later is the first comparison. Ten comparisons follow, and the run ends 1.2 ns after the start of the tenth compared reference edge, which covers its feedback edge, the detector's reset and the oscillator edges around them. A 200 MHz reference would not do, because the whole deck's VCO is not exactly at 6.0 GHz at the settling run's vtune. The fitted curve comes from block runs with their own load and time step (Results), and the feedback would drift through the ten cycles and fail the period check although nothing slips. The reference must lie within 0.5% of 200 MHz, inside the accepted reference range, or the bench fails.

When ngspice cannot take the first time step, the run is repeated with a kick of -20, 5 and -5 mV.

The added 60 ps must be larger than the difference between the settling run's balance point and the whole deck's, so that the sign of the answer is decided by the offset and not by that difference. The phase offset read from the ten cycles was 55 to 63 ps at the three corners (Results).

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
   * - ``cycles_reference_error_ppm``
     - ten cycles
     - reference frequency against 200 MHz, which is the whole deck's frequency error at ``vtune_end_v``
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
     - CPU seconds of the settling run, of the whole deck, of the block measurements, and of the whole bench

The measurement code is in ``bench/measure.py`` with its tests in ``tests/test_measure.py``, and the runs are in ``bench/loop_runs.py`` with their tests in ``tests/test_loop_runs.py``.

Results
-------

The runs below are ``signoff sim signoff/rudil.toml loop --corner typical,slow -j 2`` and then ``--corner fast -j 1`` on commit d2c9fad, on the schematic netlists. Each figure names its run (settling run, ten cycles on the whole deck, or the model).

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
     - 9.0
     - 40.7
     - 6.1
   * - power_mw
     - ten cycles
     - 15.0
     - 10.5
     - 21.8
   * - band_code
     - both
     - 6
     - 2
     - 10
   * - initial_error_ps
     - settling
     - 197.6
     - 198.6
     - 199.5
   * - static_error_ps
     - settling
     - -4.2
     - -37.7
     - -9.3
   * - peak_error_ps
     - settling
     - 196.0
     - 220.9
     - 197.7
   * - settling_ns
     - settling
     - 160
     - 580
     - 95
   * - settling_cycles
     - settling
     - 55
     - 142
     - 42
   * - vtune_end_v
     - settling
     - 0.598
     - 0.459
     - 0.645
   * - cycles_reference_error_ppm
     - ten cycles
     - 131
     - 2392
     - -2481
   * - cycles_first_error_ps
     - ten cycles
     - 58.4
     - 18.4
     - 52.0
   * - cycles_period_error_ppm
     - ten cycles
     - -333
     - 357
     - -353
   * - cycles_phase_offset_ps
     - ten cycles
     - 57.0
     - 63.1
     - 55.2
   * - cycles_width_offset_ps
     - ten cycles
     - 57.4
     - 64.8
     - 56.0
   * - cycles_vtune_slope_mv_per_us
     - ten cycles
     - 49.1
     - 11.5
     - 71.0
   * - cycles_correction_sign
     - ten cycles
     - 1
     - 1
     - 1

The same bench on commit ad1a949, whose only change is the servo's fit in the block measurements, gave model_error_pct = 5.5 at typical, 10.0 at slow and 7.4 at fast (``signoff sim signoff/rudil.toml loop --corner slow``, then typical and fast, schematic), and every other figure of the settling runs and ten cycles above came out the same (Loop model, Agreement with the settling run).

Every ten-cycle run counted exactly 30 VCO cycles in each feedback cycle and 3 in each divider cycle, and read a correction of the right sign in the pulse widths and in the slope of C1. At typical and fast the settling run met the lock rule at 55 and 42 comparisons, because the band's fitted frequency at the preset level lies within 0.1% of 6.0 GHz and the step alone has to be answered. At slow the band nearest 6.0 GHz is 0.4% away at the preset level, so vtune must travel 0.11 V. The error undershoots to -221 ps at the 23rd comparison while the loop pulls in, comes back to -56 ps at the 48th, dips to -94 ps at the 65th and then approaches its balance point. The run stops at 142 comparisons, once the mean of the last 20 is inside the rule.

The ten cycles' reference lay +131, +2392 and -2481 ppm from 200 MHz at typical, slow and fast, which is the whole deck's frequency error at the settling run's vtune. Part of this is numerical. Trapezoidal integration lowers an LC oscillator's frequency by about (2 pi / N)^2 / 12 at N steps a cycle, which is 0.21% at the 40 steps a cycle of the whole deck. An earlier start at fast read 5.98862 GHz at 50 steps a cycle and 5.98423 GHz at 40 (0.073% apart, against 0.074% from that expression). The rest is the difference between the oscillator bench's load and the whole deck's.

Static phase error
~~~~~~~~~~~~~~~~~~

``static_error_ps`` is the mean of the last 20 comparisons when the settling run stops. The run stops in the tail of the step response, where the error still approaches the detector's balance point, so the figure lies below that point. At typical the settling run on the deck described in Failures (Feedback drive of the settling run) gave -38.2 ps after 55 comparisons, and the same deck run to 301 comparisons with its stop disabled gave -26.4 ps over the last 20 (settling run, typical, schematic, 906 CPU-seconds). The model has the same tail. Its mean over comparisons 36 to 55 is -45.9 ps, and its final value is -17.6 ps.

The balance point is read on an open-loop form of the settling deck. The feedback source runs at exactly 200 MHz with a fixed offset from the reference, vtune and C1 start at 0.596 V with preset low, and the pump's charge is integrated over each cycle through a 0 V source in its output. The charge at a fixed offset settles about eight cycles after the release, so each offset runs 30 cycles and the last 10 are averaged. Two offsets give the balance by interpolation.

.. list-table:: Open-loop balance of the settling deck (typical, schematic, about 90 CPU-seconds a run)
   :header-rows: 1

   * - Drive of ref and fb
     - First offset and charge
     - Second offset and charge
     - Balance
     - Gain
   * - ``sg13g2_buf_2`` on ref without wire, ``sg13g2_buf_1`` on fb with 10 fF
     - +58.5 ps, +35.7 fC
     - +6.7 ps, +14.4 fC
     - -28.2 ps
     - 0.41 fC/ps
   * - ``sg13g2_buf_2`` and 10 fF on both, as in rudil
     - +20.0 ps, +5.7 fC
     - -30.3 ps, -16.7 fC
     - +7.2 ps
     - 0.45 fC/ps

With rudil's drive the balance agrees with the pump bench's +7.5 ps at typical. The old drive moved it by -35 ps, and stopping in the tail moved the figure by about another -12 ps. The settling deck now has rudil's drive (Settling run).

Full transistor runs
--------------------

``make loop-full`` runs the ``loop_full`` bench (``bench/loop_full.toml``, ``python3 bench/loop_full.py``) at each corner. It searches the band on the oscillator, divider and buffer alone at the preset level, then runs the whole transistor deck on preset, closes the loop by the release of preset with the 200 ps step in the first comparison, and runs 0.9 us after closing at 50 steps a VCO cycle. It is judged by the same lock rule, and the model is compared with it as with the settling run.

The full runs below were made on the circuits of commit 95a1003 (pump of 14 units at code 1), the three corners side by side, with ``make loop-full CORNERS=typical,slow,fast JOBS=3``. The model that each run is compared with is the one of that commit, fitted to the block runs that the bench makes at its corner. The bench's time-out is 300 minutes. A run took 74 to 85 CPU-minutes.

.. list-table:: Full transistor runs (whole deck, schematic, commit 95a1003)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - locked
     - 1
     - 0
     - 1
   * - band_code
     - 6
     - 3
     - 10
   * - preset_error_mhz
     - 3.2
     - -28.2
     - -15.5
   * - initial_error_ps
     - 203.0
     - 203.2
     - 202.7
   * - static_error_ps
     - 2.9
     - 44.1
     - 9.6
   * - peak_error_ps
     - 195.4
     - 314.6
     - 226.0
   * - settling_ns
     - 345
     - 730
     - 560
   * - vtune_start_v
     - 0.603
     - 0.573
     - 0.636
   * - vtune_end_v
     - 0.594
     - 0.711
     - 0.723
   * - ilfd_ratio_held
     - 1
     - 1
     - 1
   * - fb_ratio_held
     - 1
     - 1
     - 1
   * - power_mw
     - 15.23
     - 10.81
     - 22.27
   * - model_error_pct
     - 17.5
     - 96.7
     - 48.3
   * - cpu_minutes
     - 77.8
     - 73.6
     - 84.7

At typical the full run locked. The error undershoots to -45 ps about 0.12 us after closing, returns near zero by 0.2 us and then rises slowly to its balance point, with the last 20 comparisons at +2.9 ps within 2.8 ps of each other. Every feedback cycle held 30 VCO cycles and every divider cycle 3, and the model's response differs from the run by 17.5% of the step.

At slow the band search on the oscillator deck picked band 3 (5.9718 GHz at the preset level), where the settling run takes band 2 from the fitted curves, because the oscillator in the whole deck runs about 0.24% faster than the fitted curve at slow. The loop pulls vtune up from 0.573 to 0.711 V, the error grows to +315 ps 50 ns after closing and then falls slowly. After 0.9 us (181 comparisons) the last 20 lie within 8 ps of each other at a mean of +44.1 ps, outside the lock rule's 40 ps, so the run is not locked by the rule. The mean of the 20 before was +51.6 ps. An exponential fitted to the comparisons after 0.3 us (least squares, 2.3 ps rms) has a time constant of 0.39 us and ends at +21.8 ps, so by that fit the mean would enter 39 ps about 1.0 us after closing, which the run did not reach. The divider held its ratio throughout. The model's response differs from the run by 96.7% of the step, and the model settles in about 0.3 us. The slow tail follows the 28 MHz pull-in, a long run of pulses of one sign, in which the pump's charge per comparison grows (Loop model, Agreement with the settling run). The full run itself does not show the cause of the tail, since its pump nodes were not saved.

At fast the full run locked. The band search picked band 10 (5.9845 GHz at the preset level), which lies below 6.0 GHz, so the error first grows to +226 ps while vtune pulls in and then falls to +9.6 ps over the last 20 comparisons, within 3.1 ps of each other, without crossing zero. Every feedback cycle held 30 VCO cycles and every divider cycle 3, and the model's response differs from the run by 48.3% of the step.

The bench's model comparison used the model bench's parameters, which leave the pump's replica servo out. It now asks for the servo as the loop bench's comparison does. The comparison alone was made again from the saved phase errors of these runs (the bench's own ``model_comparison`` with fresh block runs at each corner, called by a script in a run folder, code of the commit that adds the servo to it): 7.5% at typical, 90.5% at slow and 57.4% at fast. The model now meets the agreement row against the full run at typical. At slow and fast the full run starts 28 and 15.5 MHz below 6.0 GHz on the band that its own search found, while the model places that band by the block runs' tuning curves, which the whole deck's VCO exceeds by about 0.24% at slow, so the two pull-ins start from different frequency errors and the comparison mostly measures that difference.

None of the three runs shows a plateau after closing. The earlier full runs, on the 15-unit pump of commit e9869dd, gave nearly the same figures (static error +3.8, +42.6 and +9.8 ps).

.. figure:: plots/lock.png

   Phase error of the full transistor runs after the release of preset (loop_full bench, typical, slow and fast, schematic, commit 95a1003), drawn by ``doc/plots/plot_lock.py`` from their ``phase_error.csv``.

The deck saves the reference source's node and looks back 3.1 reference periods before it places the reference, and ``tests/test_loop_full.py`` checks that every measured vector is saved and that the window holds the rises it needs. Earlier full runs at the three corners failed because the deck lacked both.

Bench cost
----------

.. list-table:: CPU seconds of the loop bench at 95a1003, d2c9fad and ad1a949 (schematic)
   :header-rows: 1

   * - Part
     - Commit
     - Typical
     - Slow
     - Fast
   * - block measurements (``blocks_cpu_s``)
     - 95a1003
     - 156
     - 126
     - 175
   * -
     - d2c9fad
     - 175
     - 161
     - 142
   * -
     - ad1a949
     - 205
     - 190
     - 184
   * - settling run (``settling_cpu_s``)
     - 95a1003
     - 129
     - 330
     - 104
   * -
     - d2c9fad
     - 123
     - 249
     - 73
   * -
     - ad1a949
     - 114
     - 257
     - 96
   * - whole deck (``cycles_cpu_s``)
     - 95a1003
     - 379
     - 340
     - 407
   * -
     - d2c9fad
     - 220
     - 181
     - 251
   * -
     - ad1a949
     - 247
     - 225
     - 302
   * - whole bench (``cpu_s``)
     - 95a1003
     - 665
     - 799
     - 688
   * -
     - d2c9fad
     - 520
     - 592
     - 466
   * -
     - ad1a949
     - 569
     - 675
     - 585

The runs of 95a1003 are those of Loop model, Agreement with the settling run, and those of d2c9fad are the runs under Results. Both sets shared the machine with other work (load 5 to 7 on 8 cores), and the same deck's CPU time moved by up to a fifth between them. The block measurements, which did not change, took 156 and 175 s at typical and 175 and 142 s at fast. The three corners took 35.9 core-minutes at 95a1003 and 26.3 at d2c9fad, against the 33 allotted, but only part of that fall comes from the changes below. The bench's time-out is 70 minutes, so that no corner uses more than half of it. The runs of ad1a949 differ from d2c9fad only in the servo run's longer train (Loop model, Agreement with the settling run), which adds 18 to 34 s a corner when the two trains run side by side. The three corners took 30.5 core-minutes. The other decks did not change, and the rest of the difference between the two sets is the machine's load, under which the servo run alone took 96, 87 and 86 s at typical, slow and fast.

The whole deck spends its steps as follows, from a paired run of both versions of the deck at typical, side by side on the same machine and from the same settled state (ngspice's own counts, schematic).

.. list-table:: Whole deck at typical, 95a1003 against d2c9fad
   :header-rows: 1

   * - Part
     - 95a1003
     - d2c9fad
   * - operating point
     - 3086 Newton iterations (gmin stepping fails twice, source stepping succeeds)
     - 630 Newton iterations (source stepping)
   * - operating point and 7.5 ns start-up
     - 34.6 s, 1832 points
     - 25.7 s, 1832 points
   * - from the stop to the first comparison
     - 8.8 ns, 2144 points
     - 3.8 ns, 938 points
   * - ten comparisons
     - 45 ns, 10908 points
     - 45 ns, 10908 points
   * - after the tenth comparison
     - 2.7 ns, 643 points
     - 1.1 ns, 267 points
   * - whole deck
     - 192.0 s, 15527 points
     - 166.1 s, 13945 points

All but about 300 steps after the operating point sit at the ceiling of 40 steps a VCO cycle (4.17 ps), so the cost follows the simulated time. The start-up holds the oscillator's start and the read of its period, and the ten comparisons are what the lock rule judges. The reference of 95a1003 rose once before its releasing fall, which cost a reference period, and the run went on to a fixed end 2.7 ns past the tenth comparison. The reference now sits high through the start-up, the first comparison follows the releasing fall by half a period, and the run stops 1.2 ns after the tenth comparison. Together with the operating point this takes 13% off the whole deck. The deck saves and writes only the 12 vectors that the bench reads.

The settling run at slow spends 19482 points on 147 reference cycles, about 132 a cycle. About 35% of them lie at the edges of ref and fb (from 150 ps before to 50 ps after each crossing, where the sources' corners cut the step below 1 ps), 35% in the 1.2 ns after each reference edge, where the detector resets and the pump and its servo settle, and 30% in between. At typical it takes 4 Newton iterations a point, rejects 19% of the points it tries, and spends 92% of its time in the device models. The step is set by those edges and by the relative tolerance of 3e-4 that the pump's charge needs, and the number of cycles by the lock rule, so only the operating point was cut. With rudil's drive the slow run stops at 133 to 142 comparisons, against 363 with the former feedback drive, because with the balance point near +7 ps the tail crosses the rule's 39 ps earlier. Going straight to source stepping takes the settling deck's operating point at typical from 3085 to 291 Newton iterations and from 8.4 to 2.1 s. The deck saves the 6 vectors that the bench reads and the 4 that its control loop reads.

Checks of the shortcuts
-----------------------

Six changes made the bench cheaper, and each was checked against the finer run it replaces.

The banks' load on vtune is 424 fF at typical, 439 fF at slow and 427 fF at fast (mean of the five levels), and it varies by at most 26 fF (slow) over the span, against C2 and the pump's own load. A development settling run at typical with both banks as transistors, on the same netlist, fitted parameters and the earlier feedback drive, stayed within 3.5 ps of the bench's settling run over their 55 common comparisons. Its mean over comparisons 36 to 55 was -39.2 ps against -38.2 ps, and it took 195 CPU-seconds against 175 (schematic).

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

Every phase error moved by less than 0.5 ps.

The ten cycles are one start of the whole deck with the reference at a thirtieth of the deck's own frequency. They replace a free-running start that corrected vtune by the fitted gain, followed by a second start at 200 MHz. Both were run at fast from the settled state of a development run of the bench (loop runs of commit 838802c on the circuits of e9869dd, ``vtune_end_v`` 0.640 V, static error -9.5 ps, target of the first comparison 50.5 ps), where the whole deck's VCO lies furthest from 6.0 GHz (schematic, 40 steps a VCO cycle).

.. list-table::
   :header-rows: 1

   * - Figure
     - One start
     - Two starts
   * - starting vtune, reference
     - 0.640 V, 199.477 MHz
     - 0.729 V, 200 MHz
   * - ten phase errors
     - 37.4 to 52.5 ps
     - 26.8 to 36.8 ps
   * - counts
     - 30 and 3 in every cycle
     - 30 and 3 in every cycle
   * - mean period error
     - -340 ppm
     - -227 ppm
   * - phase offset, width offset
     - 56.9 ps, 57.8 ps
     - 42.8 ps, 43.3 ps
   * - slope of C1
     - 73.4 mV/us
     - 53.7 mV/us
   * - power
     - 21.85 mW
     - 21.94 mW
   * - CPU
     - 520 s
     - 617 s

Both give the same answer to the offset, about 1.0 ps of width offset and 1.3 mV/us of C1 slope for each picosecond of phase offset. The one start meets its target more closely, because it places the reference from the VCO's period, where the two starts used a single feedback period of the start-up.

Fewer steps were tried and not taken. At 30 steps a VCO cycle the same start at fast gave phase errors within 1.2 ps of the 40-step run and the same counts, offsets within 0.7 ps and power, and saved 14% of the CPU (448 s). It also lowered the deck's frequency by a further 0.14%, to -0.40% at fast, which leaves too little room inside the 0.5% bound on the reference.

The settling run stops on the lock rule instead of the earlier test (20 comparisons within 8 ps of their middle and their mean within 4 ps of the mean of the 20 before). The earlier test waited for the slow tail to stop moving, which took over 200 comparisons at fast and slow before the pump's final change.

The early release and the stop after the tenth comparison were checked in the paired run of both whole decks at typical under Bench cost, started from the same settled state. Every count held at 30 and 3 in both. The mean period error was -296 ppm before and -327 ppm after, the phase offset 59.0 and 57.1 ps, the width offset 58.6 and 56.7 ps, the slope of C1 49.3 and 48.7 mV/us, and the power 15.00 and 14.97 mW. The ten phase errors were 58.0 to 44.7 ps before and 57.8 to 41.7 ps after, and they now alternate by up to 2 ps between odd and even comparisons. The logic dividers on ref and fb each move their input's edge by about 1 ps on alternate cycles. Before, the two alternated together and cancelled in the phase error, and now they alternate against each other. In rudil either relation can occur.

Going straight to source stepping was checked on the operating points themselves. Every node of the settling deck at typical agreed within 1.2 uV with the operating point found after the two failed gmin methods, and every node of the whole deck within 1 nV. Both decks reached their operating point by source stepping at every corner in the runs of 95a1003. When source stepping fails, the operating point fails and the bench fails with it, and the whole deck is retried with another kick.

Failures
--------

Ten cycles drifting at slow
  The ten cycles started at the settling run's vtune failed at slow. The phase error fell from 2.0 to -142.7 ps over the ten comparisons, so the feedback period was 0.32% short, although every count held. The whole deck's VCO is not at the fitted frequency at that vtune (Results). The reference now runs at a thirtieth of the deck's own frequency, read at the end of the start-up.

Start at fast
  The whole deck at fast once stopped at its first time step (time step too small near 10 fs at the VCO bank's varactor bias), after the operating point was found only by source stepping. The cause was not isolated. The failure no longer appeared after the pump's final change and the vtune correction, and a start that fails before 7.5 ns is repeated with another kick.

Settling run stopped early at slow
  A development settling run at slow stopped on its own rule at 336 comparisons, while the measured static error was -41.8 ps. The control loop then estimated each comparison from the edges it placed and buffer delays read while the detector was held, and that estimate was at least 3.8 ps away from the measured error. The control loop now measures the ref and fb crossings of each comparison itself.

Feedback drive of the settling run
  The settling deck drove fb through a ``sg13g2_buf_1`` and left ref without wire, where rudil drives fb through a ``sg13g2_buf_2`` and puts 10 fF on both. The slower feedback edge reaches the detector's flip-flop later, which moved the balance point by -35 ps (Static phase error), and the settling run's static error read -35 to -39 ps at the three corners against 5 to 12 ps from the pump bench. The ten cycles inherited the error, because their added offset is counted from the settling run's static error, and the phase offset they read was 44 to 68 ps instead of about 60 ps. The deck now drives and loads both inputs as rudil does, and ``tests/test_loop_runs.py`` compares its drivers and wires with rudil's.

Model agreement at typical and fast
  With rudil's drive in the settling deck, the model's response differs from the settling run's by 31.8% of the step at typical and 24.8% at fast (loop bench, commit 129ed29, schematic), where the earlier deck gave 19.9% and 15.9%. The run now settles near its balance point of about +7 ps, and the model runs to a final static error of -38 ps. The model's detector run reads +13.6 fC at zero phase on the first comparison after the detector's release. The open-loop settling deck with rudil's drive reads about -3.2 fC at zero phase once the charge has settled, about eight cycles after the release (Static phase error). The pump bench's +7.5 ps and the full transistor run at typical (Full transistor runs) agree with the settling run. The earlier agreement came from the settling deck's own -35 ps error, which lay close to the model's. The mend belonged to the model's detector measurement, which now drives ref and fb as rudil does (commit 0327829). The loop bench on commit 95a1003 then gave 8.7% at typical and 6.0% at fast, and the model's detector run reads -1.7 and -0.4 fC at zero phase there, settled from the first comparison (Loop model, Agreement with the settling run).

Model agreement at slow
  The model's response at slow differs from the settling run's by 49% of the step (loop bench, slow, commit 129ed29, schematic). Both start from the same vtune and band and carry the same step, and the run's oscillator is the model's own fitted tuning curve. Both undershoot, the run to -214 ps at the 23rd comparison and the model to -223 ps at the 18th. The transistor detector, pump and filter then bring the error back to -41 ps at the 46th comparison, where the model is still at -138 ps, and the model is at -83 ps when the run stops at the 133rd. The model's pump and detector therefore answer a large phase error during a pull-in of 0.11 V more weakly than the transistors. At typical and fast, where vtune moves by less than 10 mV, the difference is 31.8% and 24.8% (Model agreement at typical and fast). On commit 95a1003 the difference at slow is 40.5%. A detector deck held at 0.42 V through sixteen comparisons at -200 ps shows the pump's charge growing to -83 fC where the model's fitted servo gives -62 fC, and a servo refitted to that train leaves the model at 40.5% (Loop model, Agreement with the settling run). The servo fit had taken the detector run's gains, which already hold the servo's sharing, as the pump's currents. With the currents fitted too, on a servo train of twelve comparisons at -250 ps, the loop bench on commit ad1a949 gives 10.0% at slow, 5.5% at typical and 7.4% at fast.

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
   * - model_agreement (slow)
     - settling deck with rudil's drive of ref and fb, model from the shortened block measurements
     - loop bench, slow, commit 129ed29, schematic
     - 49.0%
   * - model_agreement (typical)
     - settling deck with rudil's drive of ref and fb, model from the shortened block measurements
     - loop bench, typical, commit 129ed29, schematic
     - 31.8%
   * - model_agreement (fast)
     - settling deck with rudil's drive of ref and fb, model from the shortened block measurements
     - loop bench, fast, commit 129ed29, schematic
     - 24.8%
   * - model_agreement (typical, slow, fast)
     - the model's detector run driven as rudil (commit 0327829)
     - loop bench, commit 95a1003, schematic
     - 8.7%, 40.5%, 6.0%
   * - model_agreement (slow)
     - servo refitted to sixteen comparisons at -200 ps with vctrl held at 0.42 V
     - the settling run of 95a1003 at slow against the model with the refit
     - 40.5%
   * - model_agreement (typical, slow, fast)
     - servo fit solving for the pump's currents too, on a longer servo train
     - loop bench, commit ad1a949, schematic
     - 5.5%, 10.0%, 7.4%
