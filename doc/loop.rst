Closed loop
===========

Rudil's loop is a type-II charge-pump loop with a division ratio of 30. The
tristate detector drives the current-steering pump into the second-order rppd
and cap_cmim filter, whose output vtune tunes both the VCO and the divider's
replica tank. The logic sets the band and pump codes. Preset ties vtune and the
filter's C1 node to the middle tap and holds the detector in reset, while the
pump and its replica servo run from en. Closing the loop is the release of
preset alone, and the detector starts on the next falling reference edge.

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
     - 150 MHz/V in the filter's design, measured at each corner
     - Loop model, Block measurements

With C2 neglected and Kvco in Hz/V, the open-loop gain and the phase error e for
a reference phase theta are

.. code-block:: text

   G(s) = wc (s + wz) / s^2,   wc = Icp R Kvco / N,   wz = 1 / (R C1)
   e(s) = theta(s) s^2 / (s^2 + wc s + wc wz)

so the closed loop has two real poles,

.. code-block:: text

   p1, p2 = (wc / 2) (1 +- sqrt(1 - 4 wz / wc)),   p2 = wz (1 + wz / wc) to first order

At typical wc is about 22e6 s^-1 and wz 2.3e6 s^-1 (pump gain 329 uA, 205 MHz/V,
R 9.85 kOhm and C1 45.1 pF with every load on vtune, fitted by the model bench
at typical on a12acfa, schematic). A phase step leaves p2 / (p1 - p2) of itself
on the slow pole, 15% at typical. A start df below the target leaves far more,
with an error (seconds, feedback late positive) of

.. code-block:: text

   e(t) = b + df / (N fref (p1 - p2)) (exp(-p2 t) - exp(-p1 t))

where b is the detector's balance. The tail's time constant 1 / p2 is 0.39 us at
typical and 0.50 us at slow (287 uA, 210 MHz/V, 11.0 kOhm and 49.6 pF, model
bench at slow on e762314). At slow, 28 MHz of starting error leaves about 47 ps
above the balance 0.85 us after closing by this expression, and 36 ps by the
edge-by-edge model (Closed loop, Design notes, Slow tail at slow).

.. list-table:: Loop ports of rudil
   :header-rows: 1

   * - Port
     - Function
   * - ref
     - 200 MHz reference input, 195 to 205 MHz
   * - preset
     - high holds vtune at the middle tap and the detector in reset, its fall closes the loop
   * - band0 to band3
     - band code of both banks, a higher code lowers the frequency
   * - icp0, icp1
     - pump code, 1 in use
   * - en
     - enable of the bias and every analog block
   * - vlow, vhigh
     - outputs, vtune below the low tap, above the high tap
   * - clk_ref100, clk_fb100
     - outputs, reference and feedback divided by 2, the logic's clocks
   * - vtune
     - control voltage, brought out for benches

Lock on transistors
-------------------

The whole transistor loop takes over an hour of CPU a corner (Full transistor
runs), so the loop rows follow the specification's two-run method. The ``loop``
bench (``python3 bench/loop.py loop``) fits the model to block runs at its own
corner (Loop model, Block measurements), makes the two runs below on pump code 1
and the band whose fitted curve is nearest 6.0 GHz at the preset level, and
compares the model with the first. ``locked`` is 1 only when both runs pass.

The settling run has the transistor bias, detector, pump, filter and window
comparators with a behavioural oscillator and dividers fitted to the block runs.
A phase node integrates the band's measured frequency at the present vtune,
divided by 30, and both banks stand as their capacitance on vtune, measured at
10 MHz at five levels. ref and fb come from 30 ps edges through a
``sg13g2_buf_2`` each with 10 fF of wire and their logic clock dividers, as in
rudil, because the detector's balance follows the edge rate at its inputs. The
reference is placed so that the first comparison after the release of preset
carries 200 ps. Each feedback edge is the corner of a pulse that the run's
control loop places 2 ns ahead, because an edge computed from the phase node
alone falls between time steps and reaches the detector up to 150 ps late. The
relative tolerance is 3e-4, because the default leaves about 5 fC a cycle of
error in the pump's charge, worth about 15 ps of static phase error. The run
stops two cycles after the errors meet the lock rule with 1 ps to spare, or
after 400 reference cycles.

The ten cycles run the whole transistor deck (``analog/rudil.spice``), started
in lock at the settling run's final vtune with a 20 mV kick on one tank node.
After 7.5 ns the run reads the VCO period, and the reference then runs at a
thirtieth of that frequency, placed so that the first comparison sees the
balance plus 60 ps (feedback late). The balance is the mean error that the
fitted model holds in lock on the same band (``cycles_balance_ps``), since the
settling run may stop on the slow tail up to 39 ps from it (Closed loop, Design
notes, Ten cycles after a tail). Ten comparisons follow at 40 steps a VCO cycle.
The bench fails when the reference lies more than 0.5% from 200 MHz, and a start
that fails at its first time step is repeated with a kick of -20, 5 and -5 mV.

The settling run passes when:

- the first comparison carries 200 ps within 20%,
- the last 20 comparisons lie within 10 ps (5% of the step) of their mean, the
  static phase error, which is within the specification's 40 ps,
- the divide-by-3 stays inside its measured lock range along the vtune trajectory.

The ten cycles pass when:

- every feedback cycle holds 30 VCO cycles and every divider cycle 3, counted by
  the VCO's interpolated phase at each edge to within a quarter cycle,
- the mean feedback period is within 0.1% of the reference period (a slip of one
  VCO cycle moves it by 0.33%),
- the phase offset (mean error less the balance, at least 10 ps), the width
  offset (up less down width, against the settling run's last 20 cycles) and the
  slope of the C1 node all have the sign of the added offset. vtune is not used,
  because the oscillator's start kicks it by about 5 mV.

``model_error_pct`` is the largest difference between the settling run's phase
error and the model's, as a share of the 200 ps step, with the model started
from the same band, pump code and filter state through ``Loop.step_response``
with ``start="preset"`` and the servo fitted by the loop bench. ``power_mw`` is
the mean power of the IP over the ten comparisons. The bench also prints each
run's errors and CPU seconds, the banks' load and the three readings of the
correction. The measurements are in ``bench/measure.py`` and
``bench/loop_runs.py``, with their tests in ``tests/``. The bench's cost is in
CI cost.

Results
-------

The figures of the present commit are the loop bench's rows in the README's
results table, from the CI run named there.

Full transistor runs
--------------------

``make loop-full`` runs the ``loop_full`` bench (``bench/loop_full.py``) at each
corner, outside CI. It searches the band on the oscillator, divider and buffer
alone at the preset level, runs the whole transistor deck from preset at 50
steps a VCO cycle with the 200 ps step in the first comparison, and judges the
lock rule, with the ten cycles' ratio counts, on the first 0.9 us. The reference
then moves 200 ps earlier and 40 comparisons follow. The model is compared with
the run from preset (``model_error_pct``) and on the step in lock
(``step_model_error_pct``), each response from its own balance. The pump's trim
and rep nodes and the C1 node go to ``servo.csv`` beside ``phase_error.csv``.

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

The runs were made with ``make loop-full`` at slow and fast and ``signoff sim``
of the same bench at typical, on the circuits of 92ca703 with the servo train of
fa46038. Every feedback cycle held 30 VCO cycles and every divider cycle 3. At
slow the band search leaves the VCO 24.7 MHz low, the error peaks while vtune
pulls in, and the slow tail leaves +39.9 ps after 0.9 us, within the rule by 0.1
ps. From preset the model differs by 21.3, 18.6 and 40.3%, because its tuning
table puts the band at the preset level 4.5 MHz below, 5.0 MHz above and 9.9 MHz
below the whole deck (band 9 at fast at 5.9898 against 5.9997 GHz), so it pulls
in from another frequency error (Loop model, Design notes, Survey under the
running divider). Before the extracted divider, the full run at slow on 95a1003
was not locked (Closed loop, Design notes, Slow tail at slow).

.. figure:: plots/lock.png

   Phase error of the full transistor runs after the release of preset and the
   step in lock (loop_full bench, typical, slow and fast, extracted divider,
   commit ee19c97), drawn by
   ``doc/plots/plot_lock.py`` from their ``phase_error.csv``.

Design notes
------------

**Ten cycles drifting at slow.** Ten cycles at the settling run's vtune with a
200 MHz reference drifted from 2.0 to -142.7 ps, a period 0.32% short, with
every count held, because the whole deck's VCO runs off the fitted frequency
(trapezoidal integration alone lowers it by about (2 pi / N)^2 / 12 at N steps a
cycle). The reference now runs at a thirtieth of the deck's own frequency.

**Feedback drive of the settling run.** A ``sg13g2_buf_1`` on fb and no wire on
ref moved the balance by -35 ps, which the ten cycles inherited. Both inputs are
now driven and loaded as in rudil, and ``tests/test_loop_runs.py`` compares them
(open-loop balance +7.2 ps at typical against the pump bench's +7.5 ps).

**Ten cycles after a tail.** At fast on 045d64c the settling run stopped on the
slow tail at +37.2 ps, and the ten cycles, placed 60 ps past that, started at
+98.4 ps and corrected at 1086 ppm of the period, over the 0.1% bound, with
every count held. The offset is now counted from the model's balance in lock
(1.0 ps at fast and 5.0 ps at typical on those runs' parameters).

**Slow tail at slow.** The full run at slow on 95a1003 (schematic divider) stood
at +44.1 ps after 0.9 us, outside the rule, with a tail of about 0.4 us, and the
replica servo was suspected. In the full run at slow on da40c89 rep lay within 4
mV of vtune from 0.4 us on, while the C1 node lagged vtune by 89 mV at 0.3 us
and 25 mV at 0.9 us, and the error was 11.9 ps plus 1.19 ps a millivolt of that
lag (2.3 ps rms). The model started 28.2 MHz low on band 3 stands at +50 ps
after 0.9 us without its servo and +45 ps with it (loop bench parameters at slow
on 9bb6605). The tail is the loop's own slow pole (Design), and its size follows
the starting error, up to half a band step (34 MHz at slow, all schematic). A C1
of 36 pF, studied in the model only, brings +45.4 ps to +32.1 ps and raises the
peaking on band 2 at slow from 0.68 to 0.85 dB. It is not made, because the
filter sets every row of the model bench and the loop values of Rudil
architecture, Loop.
