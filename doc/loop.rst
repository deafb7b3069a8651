Closed loop
===========

The loop is a type-II charge-pump loop with a division ratio of 30. The filter is designed from the measured VCO gain, and the closed loop is simulated with every analog block as transistors by the ``loop`` bench.

Filter
------

The VCO gain measured by the ``vco`` bench at typical is 216 MHz/V at the band nearest 6.0 GHz, and 159 to 235 MHz/V over the window at the three corners (schematic). This is more than the 150 MHz/V that the filter was first sized for, so the pump current is scaled by 150/216 instead of the filter. Pump code 1 (300 uA nominal) is the setting for the measured gain, and codes 0, 2 and 3 (200, 400 and 500 uA) remain for trimming the bandwidth.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - Icp
     - 300 uA (code 1)
     - crossover near 3 MHz at 216 MHz/V
   * - R
     - 10 kOhm rppd
     - zero near a ninth of the crossover with C1
   * - C1
     - 45 pF cap_cmim
     - zero at 354 kHz
   * - C2
     - 1.2 pF cap_cmim
     - C1/37, ripple pole near 9 times the crossover

The linear model in ``model/linear.py`` gives, for these values and the measured gain spread:

.. list-table::
   :header-rows: 1

   * - Kvco
     - Bandwidth
     - Peaking
     - Crossover
     - Phase margin
   * - 159 MHz/V
     - 3.36 MHz
     - 0.90 dB
     - 2.45 MHz
     - 71.6 degrees
   * - 216 MHz/V
     - 4.67 MHz
     - 0.72 dB
     - 3.27 MHz
     - 70.3 degrees
   * - 235 MHz/V
     - 5.12 MHz
     - 0.67 dB
     - 3.54 MHz
     - 69.7 degrees

These are linear-model figures at nominal pump current and nominal filter values. They are not the specification's bandwidth and peaking rows, which belong to the time-domain model that is not built yet.

Loop bench
----------

``bench/loop.py`` reads its circuits only through the netlist and header that signoff gives it, and the parents ``coil``, ``vco``, ``ilfd`` and ``rudil`` from ``analog/``. At its own corner it works in three steps.

1. Band search. A binary search over the band code runs the oscillator, the divide-by-3, the CML-to-CMOS buffer and a feedback divide-by-2, with the control voltage held at the preset level of 0.6 V through 1 kOhm, for 12 ns a run. The code whose frequency is nearest 6.0 GHz at 0.6 V is taken.
2. Open loop. The whole transistor deck runs for 38 ns with the preset on and the pump off, as the logic leaves it before the loop is closed. The feedback edges of this run fix the reference phase.
3. Closed loop. The same deck runs for 0.9 us. The reference is placed 200 ps ahead of the feedback edge that follows the closing time, and the preset is released and the pump enabled half a reference cycle before that edge, so the first comparison carries the 200 ps step.

Logic inputs that stay constant during the run (band code, pump code, trim code 32, enable, chop) come from kit tie cells. The reference, the pump enable and the preset come from sources through kit buffers. clk_out drives a ``sg13g2_buf_16`` and 50 fF of wire. The VCO is started by an initial condition of 20 mV on one tank node, and every node has 1 GOhm to ground so that the operating point of the whole deck converges, which moves the pump's balance by about 1 nA.

The bench prints the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``locked``
     - 1 when the first comparison after closing carries the step (within 20%), the phase error of the last 20 reference cycles stays within 5% of the step (10 ps) around its mean, that mean is within the specification's 40 ps of static phase error, and every divider cycle from 10 ns before closing to the end holds exactly three VCO cycles
   * - ``power_mw``
     - mean power from the IP's supply over the last 20 reference cycles
   * - ``static_error_ps``
     - mean phase error of the last 20 cycles (positive when the feedback is late)
   * - ``settling_ns``
     - time from closing until the error last left the 5% band around its final value
   * - ``preset_error_mhz``
     - VCO frequency at the preset voltage less 6.0 GHz, from the band search
   * - ``cpu_minutes``
     - CPU time of the bench with its simulations

The phase error is taken at the detector's inputs, from the rising mid-supply crossings of the buffered reference and of the feedback divider's output. The measurement code is in ``bench/measure.py`` and its tests in ``tests/test_measure.py``.

Results
-------

The run below is ``signoff sim signoff/rudil.toml loop --corner typical`` on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
   * - locked
     - 1
   * - power_mw
     - 13.3
   * - band_code
     - 6
   * - preset_error_mhz
     - -1.1
   * - initial_error_ps
     - 199.3
   * - static_error_ps
     - -28.8
   * - settling_ns
     - 622
   * - ilfd_ratio_held
     - 1
   * - cpu_minutes
     - 62.3

.. image:: plots/lock.png

The step is not answered as a linear loop would answer it. For about 150 ns after closing the phase error grows to 713 ps, stays there for another 150 ns, and only then falls, undershoots to -149 ps and settles. The plateau shows a loop that does not correct while the pump and filter recover from their start, most likely the pump's replica servo, which starts from its off state and needs tens of nanoseconds to settle, and the preset release. The cause has not been isolated yet. The settled static phase error of -28.8 ps is also larger than the pump bench's figure, and is inside the specification's 40 ps.

The run takes 62 CPU-minutes at typical, twice the 30 minutes a corner that the bench is meant to fit. About 4 minutes go to the band search and the open-loop run, and the rest to the 0.9 us closed-loop run at 50 steps a VCO cycle, about 3 Newton iterations a step, with 446 transistors. The specification's two-run method (a settling run with behavioural oscillator and dividers and ten reference cycles on transistors) is the way to bring it under 30 minutes. The slow and fast corners run in CI as well. In the CI run on a fresh clone the typical corner repeated the figures above exactly (62.0 CPU-minutes). At slow the loop did not lock by the bench's rule: the first comparison carried 200.3 ps, but the error settled only 862 ns after closing, too late for the last 20 cycles to lie within 5% of the step, with -13.2 ps of static error and 12.4 mW (59.0 CPU-minutes). At fast it locked, with -17.5 ps of static error, 482 ns of settling and 13.8 mW (65.3 CPU-minutes). The lock row at every corner therefore stays in ``signoff/pending`` for the slow corner.

The whole CI run (``.ci/run`` on a fresh clone, 8 cores) took 89 minutes, against the 30-minute aim. signoff starts the loop's three corners last, after the other benches and the duty corrector's 30 mismatch runs, and each takes about an hour.

Behavioural development deck
----------------------------

``bench/loop_behavioural.sp`` closes the loop around the transistor detector, pump, filter, window comparators and bias, with the oscillator and the three dividers replaced by one phase integrator of 6.0 GHz plus 190 MHz/V. It was used to check that the loop closes before the transistor oscillator existed and is kept as a deck bench (``loop_behavioural``) with no sign-off row. Its run at typical with the earlier pump setting of code 2 settled the 200 ps step to 5% in 190 ns, with a static phase error of -14 ps (schematic blocks, behavioural oscillator).
