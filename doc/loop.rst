Closed loop
===========

Rudil's loop is a type-II charge-pump loop with a division ratio of 30. The tristate
detector drives the current-steering pump, the pump charges the second-order rppd and
cap_cmim filter, and the filter's output is vtune, which tunes both the VCO and the
divider's replica tank. The logic sets the band code and the pump code. Preset holds
the loop open. It ties vtune and the filter's C1 node to the middle tap of the
filter's divider and holds the detector in reset. The pump and its replica servo run
from Start with en, so the servo has settled long before the loop closes. Closing the
loop is the release of preset alone. The detector then starts on the next falling
reference edge, and the next rising reference edge is the first comparison.

Design
------

.. list-table:: Loop values
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - N
     - 30 (3 x 2 x 5)
     - divide-by-3, div2, div5
   * - Icp
     - 350 uA at code 1 (14 units of 25 uA)
     - Bias, charge pump, loop filter and window comparators, Charge pump
   * - R, C1, C2
     - 10 kOhm, 45 pF, 1.2 pF
     - Bias, charge pump, loop filter and window comparators, Loop filter
   * - Kvco
     - 150 MHz/V in the filter's design, measured at each corner by the model bench
     - Loop model, Block measurements

With C2 neglected and Kvco in Hz/V, the open-loop gain and the phase error e for a
reference phase theta are

.. code-block:: text

   G(s) = wc (s + wz) / s^2,   wc = Icp R Kvco / N,   wz = 1 / (R C1)
   e(s) = theta(s) s^2 / (s^2 + wc s + wc wz)

so the closed loop has two real poles,

.. code-block:: text

   p1, p2 = (wc / 2) (1 +- sqrt(1 - 4 wz / wc)),   p2 = wz (1 + wz / wc) to first order

At typical wc is about 22e6 s^-1 and wz 2.3e6 s^-1 (pump gain 329 uA, 205 MHz/V,
R 9.85 kOhm and C1 45.1 pF with every load on vtune, fitted by the model bench at
typical on a12acfa, schematic), so p1 lies near the crossover and p2 just above the
zero. A phase step leaves p2 / (p1 - p2) of itself on the slow pole, 15% at typical.
A start with the VCO df below its target frequency leaves far more. Its phase error,
in seconds and positive for a late feedback edge, is

.. code-block:: text

   e(t) = b + df / (N fref (p1 - p2)) (exp(-p2 t) - exp(-p1 t))

where b is the detector's balance. After the pull-in the error decays with the slow
pole alone, with a time constant 1 / p2 of 0.39 us at typical and 0.50 us at slow
(287 uA, 210 MHz/V, 11.0 kOhm and 49.6 pF, model bench at slow on e762314). This tail
is the loop's own, and its size follows the starting frequency error. At slow, 28 MHz
of starting error leaves about 47 ps above the balance 0.85 us after closing by this
expression, and 36 ps by the edge-by-edge model, which holds C2, the sampled detector
and the pump's own currents (Design notes, Slow tail at slow).

.. list-table:: Loop ports of rudil
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - input
     - 200 MHz reference, 195 to 205 MHz
   * - preset
     - input
     - high holds vtune at the middle tap and the detector in reset, its fall closes the loop
   * - band0 to band3
     - input
     - band code of both banks, a higher code lowers the frequency
   * - icp0, icp1
     - input
     - pump code, 1 in use
   * - en
     - input
     - enable of the bias and every analog block
   * - vlow, vhigh
     - output
     - vtune below the low tap, above the high tap
   * - clk_ref100, clk_fb100
     - output
     - reference and feedback divided by 2, the logic's clocks
   * - vtune
     - output
     - control voltage, for benches

Lock on transistors
-------------------

The whole transistor loop takes over an hour of CPU a corner to settle from preset
(Full transistor runs), so the loop rows follow the specification's two-run method.
The ``loop`` bench (``python3 bench/loop.py loop``) first measures the blocks at its
own corner and fits the model's parameters to them (Loop model, Block
measurements). It then makes the two runs below, compares the model with the first,
and prints the figures. ``locked`` is 1 only when both runs pass. Both runs use the
code whose fitted tuning curve is nearest 6.0 GHz at the preset level (half the
supply), which is where the logic's band search leaves the loop, and pump code 1.

Settling run
~~~~~~~~~~~~

The settling run has the transistor bias, detector, pump, filter and window
comparators. The oscillator and dividers are behavioural and are fitted to the block
runs of the same corner. A phase node integrates the band's measured frequency at the
present vtune, divided by 30, and the dividers' measured delay is a fixed phase
offset. Both banks are represented by their capacitance on vtune, measured by a
small-signal run of both banks at 10 MHz at five levels between the preset level and
the lock level. The window comparators, the pump and 30 fF of wire load vtune as
transistors, and the logic clock dividers hang on ref and fb as in the loop.

ref and fb come from 30 ps edge sources through a ``sg13g2_buf_2`` each and carry
10 fF of wire, as in rudil, because the detector's balance follows the edge rate at
its inputs. After three reference cycles on preset the run stops, reads both
buffers' delays and moves the reference so that its first compared edge leads a
feedback edge by 200 ps. Preset falls two cycles later.

A feedback edge computed from the phase node alone would fall between two time steps,
and the detector would see it late by up to 150 ps. Each feedback edge is therefore
the corner of a pulse that the run's control loop places 2 ns ahead, from the phase
node and the present frequency. The run uses a relative tolerance of 3e-4, because
the default tolerance leaves about 5 fC a cycle of error in the pump's net charge,
worth about 15 ps of static phase error. At each stop the control loop also measures
the comparison before, and the run stops two cycles after the errors meet the lock
rule with a margin of 1 ps and no farther from zero than the 20 comparisons before,
or after 400 reference cycles. The rule is judged again on the whole run afterwards.
The deck saves the pump's trim and rep nodes and the C1 node beside the vectors that
the bench reads.

Ten transistor cycles
~~~~~~~~~~~~~~~~~~~~~

The second run is the whole transistor deck (``analog/rudil.spice`` with every block
from the netlist), started in lock. vtune and the C1 node start at the settling run's
final vtune, preset falls 20 ps into the run, and the VCO starts from a 20 mV offset
on one tank node. The reference stays high meanwhile, so the detector stays held.
After 7.5 ns the run stops and reads the VCO period from ten cycles of its zero
crossings. The reference then runs at a thirtieth of that frequency and is placed so
that the first comparison sees the loop's balance plus 60 ps (feedback late). The
balance is the mean phase error that the model fitted at this corner holds in lock on
the same band over 20 cycles (``cycles_balance_ps``), because the settling run may
stop on the slow tail up to 39 ps from it on either side (Design notes, Ten cycles
after a tail). Ten comparisons follow at 40 steps a VCO cycle. The reference must lie within
0.5% of 200 MHz or the bench fails. When ngspice cannot take the first time step, the
run is repeated with a kick of -20, 5 and -5 mV.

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
     - the correction has the sign of the added offset in the pulse widths and in the charge of the filter

Cycles are counted by phase: the VCO's cycle count at each feedback or divider edge is
interpolated between the VCO edges around it, and the difference between two edges
must round to 30 (or 3) and lie within a quarter cycle of it. A slip of one VCO cycle
in ten feedback cycles moves the mean period by 0.33%, which the 0.1% bound catches.
The correction is read against the balance. The phase offset is the mean phase error
of the ten comparisons less the model's balance, the
width offset the mean of up width less down width less its value over the settling
run's last 20 cycles, and the charge the slope of the C1 node. vtune itself is not
used there, because the oscillator's start kicks vtune by about 5 mV through the
varactors. All three must have the same sign, and the phase offset must be at least
10 ps.

Model comparison
~~~~~~~~~~~~~~~~

``model_error_pct`` is the largest difference, over all comparisons of the settling
run, between the settling run's phase error and the model's, as a share of the 200 ps
step. The model starts from the same state (band, pump code, both filter capacitors at
the vtune measured one period before the first comparison, the first comparison
carrying the step) through ``Loop.step_response`` with ``start="preset"``, with the
replica servo fitted by the loop bench.

.. list-table:: Figures of the loop bench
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
   * - ``initial_error_ps``, ``peak_error_ps``
     - settling
     - phase error at the first comparison, and the largest after it (feedback late is positive)
   * - ``static_error_ps``
     - settling
     - mean phase error of the last 20 comparisons
   * - ``settling_ns``, ``settling_cycles``
     - settling
     - time from the first comparison to the last one outside 5% of the step around the final value, and the comparisons made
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
   * - ``cycles_first_error_ps``, ``cycles_period_error_ppm``
     - ten cycles
     - phase error at the first comparison, mean feedback period against the reference period
   * - ``cycles_phase_offset_ps``, ``cycles_width_offset_ps``, ``cycles_vtune_slope_mv_per_us``
     - ten cycles
     - the three readings of the correction (the slope is that of the C1 node)
   * - ``cycles_correction_sign``
     - ten cycles
     - 1 or -1 when all three agree, 0 otherwise
   * - ``settling_cpu_s``, ``cycles_cpu_s``, ``blocks_cpu_s``, ``cpu_s``
     - both
     - CPU seconds of the settling run, the whole deck, the block measurements and the whole bench

The measurement code is in ``bench/measure.py`` with its tests in
``tests/test_measure.py``, and the runs are in ``bench/loop_runs.py`` with their tests
in ``tests/test_loop_runs.py``.

Results
-------

The figures of the present commit are the loop bench's rows in the README's results
table, from the CI run named there.

Full transistor runs
--------------------

``make loop-full`` runs the ``loop_full`` bench (``bench/loop_full.toml``,
``python3 bench/loop_full.py``) at each corner, outside CI. It searches the band on
the oscillator, divider and buffer alone at the preset level, then runs the whole
transistor deck on preset at 50 steps a VCO cycle. The loop closes by the release of
preset with the 200 ps step in the first comparison and runs 0.9 us. The lock rule of
the settling run, with the ratio counts of the ten cycles over the whole run, is
judged on the comparisons of those 0.9 us. A quarter period before the next reference
rise the run stops again and moves the reference 200 ps earlier, and 40 comparisons
follow. The model is compared with the run from preset, as with the settling run
(``model_error_pct``), and on the step in lock (``step_model_error_pct``), where both
responses are taken from their own balance and the model starts in lock on the same
band. The model is fitted to block runs that the bench makes at its corner, with the
servo. The deck saves the pump's trim and rep nodes and the C1 node, and the bench
writes them half a period before each comparison to ``servo.csv`` beside
``phase_error.csv``. ``tests/test_loop_full.py`` checks that every measured vector is
saved, that the look-back window holds the rises it needs and that the step in lock
moves the reference by the step.

.. list-table:: Full transistor runs of commit ee19c97 (whole deck, extracted divider)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - locked
     - 1
     - 1
     - 1
   * - band_code, preset_error_mhz
     - 6, -11.3
     - 3, -24.7
     - 9, -0.3
   * - static_error_ps (last 20 before 0.9 us)
     - +14.6
     - +39.9
     - +1.9
   * - peak_error_ps
     - 214.9
     - 292.4
     - 197.2
   * - vtune_start_v, vtune_end_v
     - 0.603, 0.659
     - 0.573, 0.693
     - 0.635, 0.637
   * - power_mw
     - 14.68
     - 10.58
     - 20.63
   * - model_error_pct, from preset
     - 21.3
     - 18.6
     - 40.3
   * - step_model_error_pct, step in lock
     - 4.9
     - 11.2
     - 4.9
   * - step_end_error_ps (40 comparisons after the step)
     - -28.1
     - -51.7
     - -21.2
   * - CPU-minutes
     - 69.2
     - 86.7
     - 95.3

The runs were made with ``make loop-full`` (slow and fast; its typical run was
stopped to keep the machine's cores for CI) and ``signoff sim`` of the same
bench at typical alone, on the circuits of 92ca703 with the servo train of fa46038.
Every feedback cycle held 30 VCO cycles and every divider cycle 3. At slow the
band search leaves the VCO 24.7 MHz below 6.0 GHz, the error grows to +292 ps
while vtune pulls in from 0.573 V and then falls on the slow tail, and it stands
at +39.9 ps after 0.9 us, within the lock rule by 0.1 ps. At fast band 9 lies
0.3 MHz below 6.0 GHz and the error crosses zero 0.09 us after closing and
settles near +2 ps. At typical band 6 lies 11.3 MHz below and the error stands
at +14.6 ps after 0.9 us. Every corner is locked by the rule at 0.9 us. On the
step in lock the model stays within 4.9, 11.2 and 4.9% of the runs at typical,
slow and fast. From preset it differs by 21.3, 18.6 and 40.3%, because its
tuning table, surveyed with the divider's core disabled as the VCO's load, puts
the band at the preset level 4.5 MHz below, 5.0 MHz above and 9.9 MHz below the
whole deck (band 9 at fast at 5.9898 against 5.9997 GHz), so the model pulls in
from another frequency error (Design notes, Survey under the running divider).

The earlier runs of 95a1003 (schematic divider, VCO loaded by 66 fF) were locked
at typical and fast with +2.9 and +9.6 ps and not at slow with +44.1 ps, and the
run at slow on da40c89 repeated +44.1 ps with the step in lock. Those figures
belong to circuits that are no longer the design.

.. figure:: plots/lock.png

   Phase error of the full transistor runs after the release of preset and the
   step in lock (loop_full bench, typical, slow and fast, extracted divider,
   commit ee19c97), drawn by
   ``doc/plots/plot_lock.py`` from their ``phase_error.csv``.

Bench cost
----------

The loop bench's cost in the CI runs is in CI cost, Cost of each bench. The settling
run's time follows the starting frequency error, because a start far from the band's
centre ends on the slow tail. The whole deck holds 12 saved vectors and costs about
40 steps a VCO cycle over 7.5 ns of start-up and ten comparisons, and the settling
run about 130 points a reference cycle, set by the edges of ref and fb and the
relative tolerance of 3e-4. A full transistor run took 74 to 85 CPU-minutes a corner
on 95a1003 for 0.9 us after closing, and with the step in lock (1.1 us after closing)
the whole deck alone took 151 CPU-minutes at slow on da40c89, beside four to six
other simulations.

Design notes
------------

**Ten cycles drifting at slow.** Ten cycles started at the settling run's vtune with a
200 MHz reference drifted from 2.0 to -142.7 ps, a feedback period 0.32% short,
although every count held. The whole deck's VCO is not at the fitted frequency at that
vtune, partly because trapezoidal integration lowers an LC oscillator's frequency by
about (2 pi / N)^2 / 12 at N steps a cycle. The reference now runs at a thirtieth of
the deck's own frequency, read at the end of the start-up.

**Start at fast.** The whole deck at fast once stopped at its first time step after an
operating point found only by source stepping. The cause was not isolated. A start
that fails before 7.5 ns is repeated with another kick, and both loop decks go
straight to source stepping (every node within 1.2 uV of the gmin result).

**Settling run stopped early at slow.** The control loop estimated each comparison from
the edges it placed, at least 3.8 ps away from the measured error, and a development
run stopped at a measured -41.8 ps. The control loop now measures the ref and fb
crossings of each comparison itself.

**Feedback drive of the settling run.** The settling deck drove fb through a
``sg13g2_buf_1`` and left ref without wire. The slower feedback edge moved the balance
by -35 ps, which the ten cycles inherited. The deck now drives and loads both inputs
as rudil does, and ``tests/test_loop_runs.py`` compares its drivers and wires with
rudil's (open-loop balance +7.2 ps at typical against the pump bench's +7.5 ps).

**Model agreement.** The model first differed from the settling run by up to 49% of
the step at slow, because the pump's charge on a long one-sided train grows as the
replica servo answers, and the servo fit had taken the detector run's gains, which
already hold the servo's sharing, as the pump's currents. With the currents fitted
too, on a train of twelve comparisons at -250 ps, three at zero and six at +250 ps,
the loop bench on ad1a949 gave 5.5, 10.0 and 7.4% at typical, slow and fast (Loop
model, Design notes). On the extracted divider with 460 fF fixed capacitors the
slow corner pulls in from below on band 3, which the up side of that train did not
show, and read 21.1%; a train with twelve late feedbacks as well gave 7.4, 17.3 and
5.2% (loop bench on fa46038; Loop model, Design notes, Servo train on both sides).

**Survey under the running divider.** The model's survey was run with the VCO driving
its running divider (commit da40c89), which put the table 0.03% above the whole deck
at slow in place of 0.28% below it, and the servo train had twelve late feedbacks
(commit e762314, Loop model, Design notes). With both, bands 10 at fast and 3 at slow
lay 15 and 25 MHz below 6.0 GHz at the preset level, so the settling run pulled in
from below and stopped on the slow tail at +37.5 and +38.2 ps. The ten cycles added
their 60 ps to that figure, and at fast their error fell from 98.6 to 53.2 ps over
nine periods as they corrected towards the balance, which left the mean feedback
period 1024 ppm short of the reference against the 0.1% bound, with every count held.
The bench also cost 57.8 core-minutes over the three corners against the 30 allotted,
from the survey with the divider (+30 s a corner), the longer servo train (+40 to 70
s) and a settling run at slow of 185 comparisons in place of 142 (loop bench on
e762314 at each corner, schematic). Neither change was adopted. An offset of the ten
cycles counted from the balance, which would keep the correction's share of the
period under the slip bound, was not made.

**Ten cycles after a tail.** With the extracted divider and the VCO loaded by the
divider's core, the loop bench at fast (commit 045d64c) chose band 8, whose curve
meets 6.0 GHz 0.145 V above the preset level, and the settling run stopped by the rule
on the slow tail at +37.2 ps. The ten cycles, placed 60 ps past that figure, started at
+98.4 ps and corrected toward the balance at 1086 ppm of the period, over the 0.1%
bound, with every count held. At typical and slow the tail stood at -37.6 and -37.2
ps, so the same rule gave those runs offsets of about 23 ps. The offset is now counted
from the balance that the fitted model holds in lock (1.0 ps at fast and 5.0 ps at
typical on those runs' parameters), so every corner gets 60 ps.

**Slow tail at slow.** The full run at slow on 95a1003 stood at +44.1 ps after 0.9 us
with a tail of about 0.4 us, ten times the loop's crossover time constant, so a slow
path beside the loop, first the replica servo, was suspected. The settling run at slow
on da40c89, which the survey under the running divider placed on band 3 25 MHz below
6.0 GHz as in the full run, shows the same tail with the servo's nodes saved. From
0.3 us on, rep lies within 4 mV of vtune and the trim gate within 7 mV of its final
level, while the C1 node lags vtune by 74 mV and closes on it with a time constant of
about 0.48 us. Over those comparisons the phase error is 13.1 ps plus 1.16 ps for
each millivolt of that lag (2.4 ps rms), which is the current through R into C1 at
the pump's gain. The full run at slow on da40c89 agrees. From 0.4 us on, rep lies
within 4 mV of vtune and the trim gate moves by 9 mV from 0.3 to 0.9 us, while the C1
node lags vtune by 89 mV at 0.3 us and 25 mV at 0.9 us, and the error is 11.9 ps plus
1.19 ps a millivolt (2.3 ps rms). The model without any servo, started 28.2 MHz low on
band 3, stands at +50 ps after 0.9 us, and with its servo at +45 ps (parameters of the
loop bench at slow on 9bb6605). The tail is therefore the loop's own slow pole near
the filter's zero (Design), and the servo is not a slow path. Its size follows the
starting frequency error, which the band search leaves at up to half a band step,
34 MHz at slow (all schematic). On the extracted divider the slow corner's band 3
starts 24.7 MHz low and the full run on ee19c97 stands at +39.9 ps after 0.9 us,
within the lock rule by 0.1 ps (Full transistor runs).

A C1 of 36 pF in place of 45 pF was studied in the model only, with the same
parameters. It brings the mean of the last 20 comparisons after 0.9 us at slow from
+45.4 to +32.1 ps for a start 28.2 MHz low and from +53.8 to +37.4 ps for half a band
step, and raises the peaking on band 2 at slow from 0.68 to 0.85 dB. It is not made,
because a change of the filter moves every row of the model bench and the Loop values
of Rudil architecture, Loop.
