Loop model
==========

The loop model is an edge-by-edge time-domain model of the whole loop, written in
``model/loop_model.py``. It steps from one event to the next: a reference edge, a
feedback edge at the detector, the detector's reset, the end of the preset hold and
the moment the divider chain completes a count. Between events the pump current is
constant, so the filter and the VCO phase are integrated in closed form. Every
parameter is measured at the corner by the model bench, through the netlist and
header that signoff gives it, and written to ``parameters.json`` in the bench's run
folder. ``model/typical.json`` is that file at the typical corner, made by
``make model-params``, and is read by the logic bench. The committed file comes from
the model bench's typical run on commit d2c9fad (``model/params.py`` on that run's
``parameters.json``), which carries the pump of 14 units at code 1 and the detector
run driven as rudil. Against the file of commit 101eb0f it reads -1.67 fC at zero
phase in place of +5.49 fC, down currents about 8% lower and code scales of 0.717,
1.278 and 1.567 in place of 0.669, 1.199 and 1.527. The logic bench with it printed
failures = 0, cases = 17 and unknown_outputs = 0 in 14.8 CPU-seconds, with lock at
8.24, 8.03 and 7.83 us at 195, 200 and 205 MHz on bands 9, 6 and 4 (``signoff sim
signoff/rudil.toml logic``). With the file of 101eb0f the band_correction case first
locked on band 8 without the expected correction, because the case cut every band's
reach by the smaller of band 8's span below the preset voltage and band 9's span above
it (46.1 and 40.7 MHz in that table). The case now uses band 8's own span (Control
logic, Cases).

Equations
---------

Filter
~~~~~~

C2 lies from vctrl to ground and R in series with C1 beside it. The state is the
mean voltage vm = Q / (C1 + C2), where Q is the charge on both capacitors, and the
voltage x across R. A constant current I into vctrl for a time t gives

.. code-block:: text

   vm(t) = vm(0) + I t / (C1 + C2)
   x(t)  = x_end + (x(0) - x_end) exp(-t / tau)
   x_end = I R C1 / (C1 + C2),   tau = R C1 C2 / (C1 + C2)
   vctrl = vm + x C1 / (C1 + C2),   vzero = vm - x C2 / (C1 + C2)

and the integral of vctrl over the interval, which the VCO needs, follows in closed
form too. While preset is high, vctrl and vzero relax to preset_v with the time
constant preset_tau_s and the detector is held.

VCO
~~~

The VCO's frequency is the measured tuning table f(band, vtune), interpolated along
vtune by a monotone cubic, so that the table's slope K(band, vtune) is continuous.
Over an interval the VCO is linearised about the control voltage v0 at its start,

.. code-block:: text

   f(t) = f(band, v0) + K(band, v0) (vctrl(t) - v0)

so its phase in cycles is f(band, v0) t + K (integral of vctrl - v0 t). The error
is second order in the change of vtune within an interval, which is millivolts in
lock. Beyond the measured grid the table continues along its end slopes.

Divide-by-3
~~~~~~~~~~~

The measured ratio error e = 3 f_free / f_vco - 1 gives the detuning of the
injection, d = f_vco / (3 f_free) - 1 = 1 / (1 + e) - 1. Inside the lock range,
-lock_below_pct <= 100 d <= lock_above_pct, the divider runs at exactly a third of
the VCO. Outside it the divider beats by Adler's relation, at

.. code-block:: text

   f_div = (f_vco / 3) (1 + b),   b = sign(e) sqrt(e^2 - (l (1 + e))^2)

where l is the fractional edge on the side of the detuning. The lock state is taken
at the start of each interval. A divider_ratio other than 3 makes the divider divide
by that ratio, which is how a fault case of the logic bench is made.

Dividers and detector
~~~~~~~~~~~~~~~~~~~~~

The TSPC divide-by-2 and divide-by-5 count ten divider cycles, and the feedback edge
reaches the detector delay_s after the divider's count completes. The detector is
tristate. A reference edge sets up, a feedback edge sets down, and when both are set
they clear on_time_s later, an edge that arrives in that time being lost. preset
holds the detector at once, and its release takes effect on the next falling
reference edge, as the hold input of the detector does.

Pump
~~~~

The pump sources up_a(vctrl) while up alone is set and sinks down_a(vctrl) while
down alone is set, both read at the start of the interval and scaled by code_scale
for the pump code in use. While both are set the replica servo holds the two
currents equal and the model delivers nothing, and when they clear it adds
offset_c, the charge that a comparison at zero phase was measured to leave. The
static phase error is then -offset_c over the current of the side that answers it,
and the small-signal gain is that side's current. The pump delivers nothing while
en is low.

Reading the overlap as the difference of the two long-pulse currents instead gives
the loop a false conductance on vctrl, because those currents part by up to 50 uA
at slow, and that difference moves with vctrl where the servo's balance does not.
The bandwidths at slow then came out 10 to 15% away from the linear loop with the
same gain, in both directions.

Replica servo
~~~~~~~~~~~~~

When the parameters carry pump.servo, the model follows the pump's replica node
rep and the servo's trim of the source current, u. rep (rep_f) collects the current
that is steered away from vctrl. While both switches are off the source and the sink
cancel on it except for u, while up alone is on the sink draws from it, while down
alone is on the source charges it, and while both are on nothing reaches it. The
servo integrates the difference,

.. code-block:: text

   du/dt = -gain (rep - vctrl)

and u adds to the source current whenever up is on, including the overlap of the two
pulses. Each switch that joins vctrl brings half of share_f charged to rep, and both
leave rep together at the reset. With the detector held, rep sits at vctrl and u is
zero. A train of one-sided comparisons lifts rep by the steered charge over rep_f
each cycle, and the servo answers over tens of nanoseconds, so the charge of a
comparison depends on the comparisons before it. The model bench leaves the section
out, and the loop bench measures it (Block measurements).

With the servo, the pump's currents are up_a and down_a times up_scale and
down_scale. The detector run's gains come from the first comparisons after the
release, where rep shares back part of each pulse's charge, so they read low against
the pump's own currents. The servo equations carry that sharing themselves, and a
long one-sided train, in which the servo brings rep back to vctrl, then draws nearly
the pump's own current on each comparison.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Measured by
   * - vco.f_hz
     - VCO frequency for 16 codes on a vtune grid from 0.25 to 0.95 V in 25 mV steps
     - survey and ramps of the VCO
   * - vco.surveyed_codes
     - codes whose level at 0.6 V was measured, the others being fitted by bit
     - VCO survey
   * - ilfd.ratio_error_pct
     - 100 (3 f_free / f_vco - 1) on the same grid
     - survey and ramp of the free-running divider
   * - ilfd.lock_below_pct, lock_above_pct
     - lock range of the divide-by-3 below and above three times its free-running frequency
     - lock-range run
   * - pump.up_a, down_a
     - pump gain on either side at 0.25, 0.35, 0.6, 0.85 and 0.95 V of vctrl, at the loop's code
     - pump runs for the shape, detector run for the gain
   * - pump.code_scale
     - current of each pump code against the loop's code
     - pump runs at 0.6 V
   * - pump.offset_c
     - charge of a comparison at zero phase, with the phase taken at the detector's inputs
     - detector run
   * - pump.servo
     - replica node capacitance (rep_f, 0.5 pF, the design value), sharing capacitance, servo gain, the pump's one-sided currents under the servo against the detector run's gains (up_scale, down_scale) and the fit's misfit
     - servo run (loop bench only)
   * - pfd.on_time_s
     - time both detector outputs stay on
     - detector run
   * - filter.r_ohm, c1_f, c2_f
     - filter values with every load on vtune
     - filter run
   * - filter.preset_tau_s
     - time constant of the preset's pull on vtune, 20 ns
     - not measured, it shapes only the approach to the preset level
   * - dividers.delay_s
     - divider output crossing to the feedback edge at the detector
     - divider run
   * - window_v, preset_v
     - window comparator taps and the level preset holds vtune at, 7/24, 17/24 and 1/2 of vdd by design
     - taps run

Block measurements
------------------

``bench/model_blocks.py`` holds the decks and ``bench/measure_model.py`` the
measurements, which are tested in ``tests/test_measure_model.py``. Every deck
includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and nothing is read from another
bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit and stimulus
     - Result
   * - VCO survey
     - bias and VCO loaded by 66 fF a side and wire, vtune at 0.6 V, codes 0, 1, 2, 4, 7, 8 and 15 in turn, 2.7 ns each
     - frequency of those codes at 0.6 V, and of the others from a fit by bit
   * - VCO ramps
     - the same VCO with vtune swept from 0.1 to 1.1 V and back in 6.4 ns, one sweep a code
     - frequency against the varactor node's voltage, fitted onto the grid
   * - divider survey and ramp
     - bias and free-running divider with its inputs at the supply, loaded by the CML-to-CMOS buffer
     - free-running frequency of the surveyed codes and the centre code at 0.6 V, the others fitted by bit, and along vtune on the centre code
   * - lock-range run
     - VCO driving the divider, which sits at the centre code and 0.6 V and is loaded by its buffer, the VCO's code and vtune stepped to set the detuning
     - the outermost detuning held on each side, up to the detunings that the ratio errors reach
   * - pump runs
     - bias and pump with vctrl held, its switches driven by the detector's output cells, one 1 ns up and one 1 ns down pulse
     - current on the flat part of each pulse
   * - detector run
     - bias, detector and pump, both inputs through sg13g2_buf_2 with 10 fF of wire as in the loop (in the loop bench, driven as in its settling run), comparisons at 0, +100, -100 and -100 ps at the sources
     - on-time, and the charge at zero phase and the pump's gain on either side against the phase at the detector's inputs
   * - servo run (loop bench)
     - the loop bench's detector run with a train of comparisons at 0, twelve at -250 ps, three at 0 and six at +250 ps
     - sharing capacitance and gain of the replica servo, and the pump's one-sided currents under it
   * - filter run
     - filter, window comparators, both banks and 30 fF of wire on vtune, AC from 10 kHz to 10 MHz
     - R, C1 and C2 from the admittance
   * - taps run
     - filter with preset high, window comparators and both banks, a 100 ps transient
     - window taps and preset level
   * - divider run
     - CML-to-CMOS buffer, duty corrector, divide-by-2, divide-by-5 and the detector's flip-flop, driven by a 2 GHz sine through 100 Ohm
     - delay of each stage

The survey gives the codes at the preset voltage that the band search counts. Seven
codes are measured and the others follow a least-squares fit of 1 / f^2 to a
constant and one weight for each bit, since each bit adds its own capacitance to the
tank. The measured codes give every bit its own weight and include the change of all
four bits from 7 to 8, which kicks the tank hardest. Against a survey of all 16
codes (model bench at commit e9869dd, schematic) the fit from these codes is within
1.3 MHz at typical and 1.5 MHz at fast, and within 6.1 MHz at slow, where code 8 of
the full survey itself lies 6.4 MHz off a fit through all 16 codes. A band step is
about 60 MHz. Only the codes that reach 5.85, 6.0 or 6.15 GHz inside the window are
ramped. The code nearest 6.0 GHz goes first, and then every code whose curve, shaped
like its nearest ramped neighbour and scaled to its own survey point, comes within
5 MHz of an accepted frequency. A code that reaches an accepted frequency without a
ramp fails the bench, and a code that reaches none keeps the shape of its nearest
ramped neighbour. The divider's ratio error keeps the shape of the centre code
along vtune, moved to each code's own survey point.

Three effects of the tank shape the ramps. The bank's isolation resistor lags the
varactor node behind vtune (about 2 ns with the 10 kOhm of commit c018963, less with
the 2 kOhm of commit e43a808), so the drive runs past the grid at both ends and
every sample is read against the varactor node's voltage averaged over its cycle,
because the node also carries ripple at the oscillation. A band change kicks the
tank, and its frequency is within 0.05% after 1.5 ns at typical and within 0.1%
after 2 ns at slow, where the swing settles slowly. Every code therefore starts with
2 ns at a fixed vtune that is left out of the fit, and the survey fails when the two
halves of a code's window differ by more than 0.15%. The divider's bank settles more
slowly through its weak pull-ups and 2 kOhm varactor feed, so the divider's survey
holds each code for 4 ns and reads the last 1.5 ns. A ramp still reads up to 0.1%
low against static points while its slope agrees within 2%, so each ramped row is
scaled through its own survey point at 0.6 V.

The pump's currents against vctrl come from long pulses, which give their shape. The
gain that the loop sees comes from the detector run, where each comparison level is
repeated and read the second time because a comparison leaves the pump's switch
nodes disturbed for the next. The charge per second of phase error between 0 and
100 ps on either side scales the long-pulse currents, which read about 10% higher.

The filter's C2 includes the banks' varactors, the window comparators' inputs and
the wire, which act as a capacitance on vtune below about 10 MHz, where the fit is
made.

The lock range is read from two runs in which the VCO drives the divider, as in the
loop, while the divider's own vtune stays at 0.6 V. The detuning d = f_vco / (3
f_free) - 1 of each level comes from the VCO's frequency over its last 2 ns and the
divider's survey frequency, carried from the survey's 8 ps step to the run's 6 ps by
the trapezoidal rule's slowing of a resonator, f_sim = atan(pi f step) / (pi step).
Each run is a staircase that starts inside the lock range and steps outwards. For
the upper edge the VCO runs one code faster than the divider, with vtune rising from
0.2 to 1.1 V in steps of 0.15 V. For the lower edge it runs two codes slower, with
vtune falling from 1.1 to 0.1 V in steps of 0.2 V. The first level of each run lasts
8 ns, which covers both oscillators' start and the divider's capture, and every
other level lasts 5 ns. A level is held when every divider cycle over its last 2 ns
spans three VCO cycles and the injection phase, the position of the divider's edge
inside the VCO cycle, moves by less than 0.01 cycle a ns along a straight line
fitted to every edge of those 2 ns. Each edge is the detuning of the last level held
before the first one that is not, and a staircase whose first level is not held
fails the bench. An edge is known to within one step, 0.3 to 0.6%, because a level
just inside an edge can fail while its phase still creeps, and a level just past an
edge can pass while a beat lingers near the lost lock point. When a staircase holds
lock to its last level, that level is taken as the edge and the bench says so in its
log, so the range is then a lower bound.

Each staircase stops at its first level whose detuning, predicted from the tuning
table and the divider's survey, lies 0.3% past the largest detuning that the ratio
errors reach on that side over every code and the whole grid, and it keeps at least
two levels. The 0.3% covers the prediction, which leaves out the VCO's load by the
divider and both oscillators' start and was within 0.28% of the measured detunings at
the three corners (parameters and lock-range runs of the model bench at commit
e9869dd). The model never visits a detuning beyond the ratio errors, so an edge that
the shortened staircase does not find is a lower bound that covers every state the
model can reach. A staircase that stops while still locked short of the needed
detuning fails the bench. At slow the upper edge is still found (+0.22%). In the
loop bench the ratio errors of the centre code and its neighbours set the stop.

The servo run repeats the detector run's circuit with a train of comparisons. The
charge of each comparison, with the phase read at the detector's inputs, is fitted by
the servo equations of the model (``measure_model.servo_charges``) with the
zero-phase charge of the detector run and the design value of 0.5 pF for rep, for the
sharing capacitance, the servo's gain and the pump's up and down currents, which start
at the detector run's gains. With vctrl held the fit cannot tell rep's capacitance
from the gain, so that one is not fitted. The fit fails when a current comes out more
than a factor of two from its gain, and it needs comparisons on both sides. At slow the train showed
the charge of a -250 ps comparison moving from -70 to -50 and back to -84 fC over ten
comparisons, and three comparisons at zero phase after it gave -12, -28 and -36 fC
against +6 fC before the train (held vctrl of 0.45 V, development run on the
detector run's circuit, schematic).

Closed-loop response
--------------------

Bandwidth and peaking come from the edge-by-edge model itself. The loop is placed in
lock at an operating point and the reference edges are phase modulated by one tone of
0.05 ps on every bin of a record of 2048 reference cycles up to 20 MHz, with
Schroeder phases. After 1024 cycles of settling, the spectra of the reference and
feedback edge times over the record give the closed-loop gain at every bin, about
98 kHz apart. The -3 dB bandwidth is interpolated between bins in log frequency,
and peaking is the largest gain in dB. Against the linear model of
``model/linear.py`` this agrees within 3% in bandwidth and 0.15 dB in peaking, a
check kept in ``tests/test_model.py``.

The operating points are every band whose curve reaches 5.85, 6.0 or 6.15 GHz
inside the window (the taps as measured at the corner, 0.35 to 0.85 V at typical),
each at its own control voltage and at a reference of a thirtieth of the target.
The bench prints the lowest and highest bandwidth and the highest peaking over them,
and as bandwidth_mhz whichever of the two bandwidths lies nearer its bound of 3 or
6 MHz.

Lock time
---------

lock_us is the worst, over references of 195, 200 and 205 MHz, of the time from reset
release to lock declared by the RTL in Icarus around this model, band search and duty
trim included. The bench runs the logic's lock runner, ``bench/logic.py lock``, with
its own fitted ``parameters.json``. A run that does not declare lock fails the bench.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Use
   * - ``Loop(parameters, f_ref_hz=200e6)``
     - a loop from a parameter dict or a JSON file, checked by ``model/params.py``
   * - ``band``, ``icp``, ``preset``, ``enabled``, ``reference_running``, ``oscillator_running``, ``divider_ratio``, ``f_ref_hz``
     - inputs, set at any time between calls
   * - ``advance(until_s)``
     - runs to until_s and returns the rising edges at the detector inputs, as (time_s, "ref" or "fb"), in time order
   * - ``vtune``, ``vlow``, ``vhigh``, ``time``
     - control voltage, window comparator outputs (vlow = 1 below the low tap, vhigh = 1 above the high tap) and model time
   * - ``step_response(step_s, cycles, start=None, vtune_start=None)``
     - phase error (feedback less reference) at each reference edge after the reference is moved step_s earlier, in lock, or at the release of preset when vtune_start is given or start is "preset"
   * - ``place_in_lock(band)``, ``modulate_reference(offset)``
     - set-ups for the benches

Results
-------

The runs below are ``signoff sim signoff/rudil.toml model --corner C -j 1`` with the
bench of commit 26a1fc2 on the schematic netlists of e9869dd, one run a corner, made
on a host shared with other runs. Every figure is a model figure, and the jitter is
the estimate of ``bench/noise.py``. The bandwidth row is missed at slow (Bandwidth
at slow over 6 MHz), and every other row of the model bench is met.

.. list-table:: Model bench, schematic blocks, pump code 1
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - bandwidth_mhz (nearer a bound)
     - 5.84
     - 6.16
     - 3.97
   * - bandwidth_min_mhz
     - 3.91
     - 4.43
     - 3.97
   * - bandwidth_max_mhz
     - 5.84
     - 6.16
     - 4.75
   * - peaking_db
     - 0.91
     - 0.73
     - 1.05
   * - operating points
     - 5
     - 4
     - 3
   * - jitter_ps
     - 0.45
     - 0.47
     - 0.53
   * - lock_us
     - 8.24
     - 8.24
     - 8.24
   * - block runs, ngspice_cpu_s
     - 229
     - 196
     - 228
   * - jitter estimate, jitter_cpu_s
     - 128
     - 130
     - 140
   * - cpu_s
     - 377
     - 345
     - 387

.. list-table:: Operating points (band, control voltage, local gain, bandwidth, peaking)
   :header-rows: 1

   * - Corner
     - 5.85 GHz
     - 6.0 GHz
     - 6.15 GHz
   * - typical
     - band 8, 0.356 V, 153 MHz/V, 3.91 MHz, 0.91 dB; band 9, 0.670 V, 176 MHz/V, 4.58 MHz, 0.82 dB
     - band 6, 0.599 V, 205 MHz/V, 5.40 MHz, 0.75 dB
     - band 3, 0.498 V, 223 MHz/V, 5.84 MHz, 0.71 dB; band 4, 0.757 V, 179 MHz/V, 4.63 MHz, 0.82 dB
   * - slow
     - band 5, 0.630 V, 203 MHz/V, 5.22 MHz, 0.67 dB
     - band 2, 0.464 V, 210 MHz/V, 5.37 MHz, 0.66 dB; band 3, 0.783 V, 173 MHz/V, 4.43 MHz, 0.73 dB
     - band 0, 0.539 V, 241 MHz/V, 6.16 MHz, 0.63 dB
   * - fast
     - band 13, 0.651 V, 156 MHz/V, 3.97 MHz, 1.05 dB
     - band 10, 0.644 V, 182 MHz/V, 4.69 MHz, 0.95 dB
     - band 7, 0.648 V, 184 MHz/V, 4.75 MHz, 0.94 dB

.. list-table:: Fitted parameters of the same runs
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
   * - window taps, preset level
     - 0.351, 0.852, 0.602 V
     - 0.334, 0.809, 0.572 V
     - 0.371, 0.896, 0.635 V
   * - pump gain up / down at 0.6 V
     - 350 / 307 uA
     - 306 / 268 uA
     - 391 / 342 uA
   * - charge at zero phase
     - -2.1 fC
     - -3.3 fC
     - -0.7 fC
   * - detector on-time
     - 313 ps
     - 440 ps
     - 230 ps
   * - R, C1, C2
     - 9.85 kOhm, 45.1 pF, 1.69 pF
     - 11.00 kOhm, 49.6 pF, 1.80 pF
     - 8.79 kOhm, 40.6 pF, 1.58 pF
   * - divider chain delay
     - 437 ps
     - 591 ps
     - 317 ps
   * - divide-by-3 lock range, below / above
     - at least 1.36 / at least 0.50%
     - at least 1.44 / 0.22%
     - at least 0.85 / at least 1.33%
   * - ramped codes
     - 3, 4, 6, 8, 9
     - 0, 2, 3, 4, 5
     - 7, 8, 9, 10, 13, 14

The static phase error that the model settles to is the charge at zero phase over
the up gain, +5.9 ps at typical, +10.9 ps at slow and +1.8 ps at fast, with fb late,
as in the pump bench. The lock ranges are lower bounds except the upper edge at slow,
because each staircase stops once it has passed the detunings that the tables reach.

Checks of the shortened measurements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The finer run is the model bench as committed at e9869dd (all 16 codes surveyed,
7 ns ramps with 2.5 ns holds, full staircases) at the three corners on the same
netlists. To separate the shortcuts from the new detector drive, the loop responses
were computed again from the shortened runs' parameters with the finer runs' pump and
detector parameters (``response.closed_loop`` over the same operating points, model).

.. list-table:: Finer run against the shortened measurements, detector parameters held
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - bandwidth_min_mhz
     - 3.64, 3.63
     - 3.56, 3.67
     - 3.46, 3.47
   * - bandwidth_max_mhz
     - 5.33, 5.30
     - 5.63, 5.56
     - 4.42, 4.14
   * - peaking_db
     - 0.96, 0.96
     - 0.85, 0.83
     - 1.16, 1.15
   * - drift bandwidth, min to max
     - 2.64 to 2.91, 2.66 to 2.89 MHz
     - 2.21 to 2.72, 2.22 to 2.71 MHz
     - 2.55 to 2.96, 2.57 to 3.01 MHz

The highest bandwidth moved by 0.06 MHz at slow, where it lies nearest the 6 MHz
ceiling (0.37 MHz below it in the finer run), and by 0.28 MHz at fast, 1.6 MHz below
it. The lowest moved by at most 0.12 MHz (slow) against 0.46 MHz to the 3 MHz floor,
and peaking by at most 0.02 dB. The largest move (fast, band 7) comes from the local gain
of one ramp, 195 MHz/V against 186 MHz/V at 0.65 V, and the ramped rows agree within
1.8 MHz at 0.6 V and within 4.5% in local gain over the window at every corner. The
jitter estimate rose from 0.38, 0.46 and 0.46 ps to 0.45, 0.47 and 0.53 ps, mainly
because the shortened lower staircase gives a smaller lock range, which the noise
estimate reads as a lower injection lock corner (21 MHz against 46 MHz at fast), so
it is pessimistic. lock_us stayed at 8.24 us at typical and fast, and at slow it fell from
9.47 to 8.24 us with the new detector drive.

Bandwidth row
~~~~~~~~~~~~~

With the detector driven as in the loop and the 15-unit pump, the bandwidth row was
missed at slow, on band 0 at 0.539 V (6.16 MHz, Bandwidth at slow over 6 MHz). The
14-unit pump meets it at every corner (Bias, charge pump, loop filter and window
comparators, Attempts on the bandwidth row, attempt 8). The attempts below
were made with the former inverter-driven feedback, which placed the loop's balance
on the down side. Until the pump change of commit 9304716 the specification's 3 MHz floor was missed at slow, on
band 4 at 0.339 V, where the VCO's local gain fell to 159 MHz/V and the pump's down
gain to about 190 uA. The bandwidth follows the product of pump gain, filter
resistance and local VCO gain. At 0.6 V the pump's down gain times R held within 13%
over the corners, because the pump current follows vdd over R, but at slow the down
gain fell by a fifth from 0.6 to 0.35 V, where the sink had little headroom. The
local VCO gain over the accepted operating points spans about 150 to 250 MHz/V,
because the varactor curve flattens near both ends of the window. Attempts 5 and 6
are recorded in Bias, charge pump, loop filter and window comparators, section
Attempts on the bandwidth row.

.. list-table:: Attempts on the bandwidth row
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Result
   * - 1
     - pump code 1 with the first-cut pump drivers, window fixed at 0.35 to 0.85 V
     - model bench at the three corners, commit 39e1678
     - 2.57 to 5.51 MHz over the corners, 2.57 MHz at slow on band 3 at 0.834 V
   * - 2
     - pump code 1 with the matched pump drivers (commit 24f7f19)
     - model bench at the three corners, commit c5ada59
     - 2.61 to 4.89 MHz, slow still 2.61 MHz on band 3
   * - 3
     - pump code 2 on bands 0 to 3 and code 1 on the others, a rule the logic could apply
     - ``response.closed_loop`` with icp set by band, on the parameters of the runs of c5ada59
     - slow 3.43 to 5.63 MHz, fast unchanged, typical 6.04 MHz on band 3 at 6.15 GHz (over)
   * - 4
     - the window taken from the measured taps, which follow vdd
     - model bench at the three corners, commit c018963
     - slow 2.40 to 4.42 MHz, band 3 leaves the slow window and band 4 at 0.339 V enters it
   * - 5
     - cascoded sink, 14 units at code 1 (350 uA)
     - model bench on copies of commits b6ac61b and d55ee75
     - slow 3.25 to 5.11 MHz, typical 3.43 to 5.01 MHz, fast 3.21 to 4.09 MHz
   * - 6
     - cascoded sink, 15 units at code 1 (375 uA), committed as 9304716
     - model bench on copies of commits b6ac61b and d55ee75
     - slow 3.41 to 5.42 MHz, typical 3.64 to 5.49 MHz and fast 3.46 to 5.25 MHz over the runs on both copies, peaking at most 1.15 dB
   * - 7
     - none, the pump of attempt 6 with the divider of commit e43a808 and the lock-range run of 101eb0f
     - model bench at the three corners, commit 101eb0f (tables above)
     - typical 3.64 to 5.33 MHz, slow 3.56 to 5.63 MHz, fast 3.46 to 4.42 MHz, peaking at most 1.15 dB
   * - 8
     - cascoded sink, 14 units at code 1 (350 uA), detector driven as in the loop
     - model bench at the three corners on a copy of commit 9c64cd3 with that pump
     - typical 3.66 to 5.49 MHz, slow 4.14 to 5.80 MHz, fast 3.74 to 4.46 MHz, peaking at most 1.10 dB

The rows below change only the pump tables of the parameters of c018963 and
evaluate every accepted operating point with ``response.closed_loop``.

.. list-table:: Evaluated mends (model, parameters of the runs of c018963)
   :header-rows: 1

   * - Change
     - Typical
     - Slow
     - Fast
   * - none
     - 3.05 to 4.79 MHz
     - 2.40 to 4.42 MHz
     - 3.74 to 4.94 MHz
   * - a pump code of 1.25 times code 1, used on bands 0 to 4
     - 3.05 to 5.82 MHz
     - 3.03 to 5.55 MHz
     - 3.74 to 4.94 MHz
   * - down gain held at its 0.6 V value down to the low tap
     - 3.19 to 4.81 MHz
     - 3.01 to 4.56 MHz
     - 3.83 to 4.94 MHz
   * - the same and 10% more pump current at every code
     - 3.54 to 5.32 MHz
     - 3.33 to 5.04 MHz
     - 4.24 to 5.47 MHz

Peaking stays at or below 1.07 dB in every row. Code 2 of the present pump (1.32
times code 1) on bands 0 to 4 gives 3.13 MHz at slow but 6.17 MHz on typical band 3,
because the band that carries 6.15 GHz at typical also carries the low tap at slow.
The last row was the mend asked of the pump, whose sink lost a fifth of its gain
between 0.6 V and the low tap at slow. It needed no rule in the logic, and attempts 5
and 6 made it in the pump.

Held-code drift
---------------

With the band held, the loop must keep working over 0.25 to 0.95 V of vtune. The
bench places the loop on each band accepted at 6.0 GHz with vtune at 0.25 and
0.95 V, at a reference of a thirtieth of that band's frequency there, and applies
a 100 ps step. It prints drift_locked = 1 when every such step settles to within 5%
of the step over its last 20 of 400 cycles with the divide-by-3 in lock, and the
bandwidth and peaking there.

.. list-table:: Held-code drift (the model bench runs above)
   :header-rows: 1

   * - Corner
     - Bands
     - Locked
     - Bandwidth at 0.25 V
     - Bandwidth at 0.95 V
     - Largest peaking
   * - typical
     - 6
     - 1
     - 3.05 MHz
     - 3.45 MHz
     - 1.07 dB
   * - slow
     - 2, 3
     - 1
     - 3.34 to 3.47 MHz
     - 2.85 to 3.21 MHz
     - 0.97 dB
   * - fast
     - 10
     - 1
     - 2.89 MHz
     - 3.62 MHz
     - 1.31 dB

The loop holds lock over the whole drift range at the three corners. Its bandwidth
there falls to 2.85 to 3.62 MHz, because the local VCO gain drops toward the ends of
the drift range, and its peaking reaches 1.31 dB at fast and 0.25 V.
The specification's bandwidth and peaking rows apply inside the window only, so these
figures gate nothing.

Cost
----

.. list-table:: CPU seconds of the model bench runs under Results
   :header-rows: 1

   * - Part
     - Typical
     - Slow
     - Fast
   * - VCO survey (seven codes)
     - 22
     - 23
     - 23
   * - VCO ramps
     - 63
     - 57
     - 61
   * - divider survey and ramp
     - 28
     - 22
     - 21
   * - lock-range runs
     - 51
     - 37
     - 55
   * - pump, detector, filter, taps and divider runs
     - 66
     - 58
     - 68
   * - jitter estimate
     - 128
     - 130
     - 140
   * - model, responses and three lock runs
     - 20
     - 18
     - 19
   * - whole bench (cpu_s)
     - 377
     - 345
     - 387

The finer runs took 450, 438 and 500 s. The three corners now take 18.5
core-minutes against the bench's 18, and the typical and fast runs stay above the
6 minutes a corner that the CI budget allows, by 17 and 27 s, on a host where the same
deck's CPU time varies by a fifth between runs. The jitter estimate is now the largest
part. Its two kick runs take 66 to 75 s at 200 steps a cycle, and the kick spacing of
2.5 VCO cycles and 2 divider cycles, with 2 and 3 ns of settling, is above the fit's
minimum of 1.5 cycles, so spacing the kicks at 1.6 cycles would save about 25 s a
corner. That change is not made or checked.

The loop bench's block measurements (``measure_parameters`` without whole, as in
``python3 bench/loop.py loop``) were run alone at each corner on the same netlists
(development runs of commit 62735a3, schematic) and took 185 s at slow, 205 s at
typical and 230 s at fast, against the finer runs' 257 to 335 s and the 180 s that
the budget allows, and 255 s inside the whole loop bench at typical. They survey the same seven codes, ramp one VCO code, run both
staircases only as far as the centre code and its neighbours need, read the pump at
three control voltages and add the servo run, which alone takes 47 to 77 s. Running
the detector's four comparisons and the servo train as one deck would save one run's
start and about 20 s, and a train of nine comparisons about 15 s more. Neither is
made or checked. The servo train has since grown to 22 comparisons, which adds 18 to
34 s (Agreement with the settling run).

.. list-table:: Loop bench block runs, CPU seconds
   :header-rows: 1

   * - Part
     - Typical
     - Slow
     - Fast
   * - VCO survey and centre ramp
     - 30
     - 36
     - 37
   * - divider survey and ramp
     - 27
     - 21
     - 25
   * - lock-range runs
     - 34
     - 40
     - 46
   * - pump and detector runs
     - 38
     - 33
     - 34
   * - servo run
     - 66
     - 47
     - 77
   * - filter, taps and divider runs
     - 9
     - 9
     - 11
   * - blocks_cpu_s
     - 205
     - 185
     - 230

Bandwidth at slow over 6 MHz
----------------------------

With the detector run's inputs driven as in the loop (commit 26a1fc2), the
zero-phase charge at slow is -3.3 fC against +5.2 fC with the former inverter-driven
feedback, so the loop balances with fb about 11 ps late, as the pump bench also finds
(+11.7 ps at slow, Bias, charge pump, loop filter and window comparators, Results).
The up side then answers every small error, and at slow its gain (306 uA at 0.6 V) is
10 to 20% above the down gain (268 uA at 0.6 V and 250 uA near 0.8 V) that the model
used before. The bandwidth on band 0 at 0.539 V (6.15 GHz) becomes 6.16 MHz against
the specification's 6 MHz (model bench at slow on commit 26a1fc2, schematic), so the
bandwidth row is missed at slow. The cause is the pump's unequal up and down gains at
slow together with the highest local VCO gain of the window (241 MHz/V). The mend
belongs to the pump. With the pump's currents scaled by 0.94 at every corner, the
same parameters give 3.66 to 5.48 MHz at typical, 4.15 to 5.81 MHz at slow and 3.72
to 4.44 MHz at fast, with peaking of at most 1.10 dB (model, ``response.closed_loop``
on the parameters of the runs under Results), while a scale of 0.96 leaves slow at
5.93 MHz. An up gain nearer the down gain at slow would serve as well. The pump now
runs 14 units at code 1 in place of 15 (a scale of 0.933), and the model bench gives
3.66 to 5.49 MHz at typical, 4.14 to 5.80 MHz at slow and 3.74 to 4.46 MHz at fast,
with peaking of at most 1.10 dB (model bench at the three corners on a copy of commit
9c64cd3 with that pump, schematic, 317 to 390 CPU-s).

Agreement with the settling run
-------------------------------

The loop bench compares the model with its settling run, which has the transistor
detector, pump and filter and a behavioural oscillator on the model's own tuning
curve (Closed loop, Model comparison). At slow the band nearest 6.0 GHz lies 0.4%
away at the preset level, so the loop pulls vtune in by 0.11 V, and the model's
error followed the run's to within 48% of the step, against the specification's
20%. Two causes were found.

The first is the replica servo. The settling run's per-cycle charge was read back in
two ways: from its vtune through the fitted filter, and from a run of the detector,
pump and filter alone driven by the settling run's own ref and fb waveforms with a
meter at the pump's output (development run, slow, schematic, 60 comparisons). Over
comparisons 20 to 45, where the error stays beyond -150 ps, the pump drew up to 50 fC
a comparison more from vctrl than the model's down gain and zero-phase charge give, and
the excess did not follow vctrl when vctrl was held (detector runs at 0.35, 0.45 and
0.85 V gave zero-phase charges of 5.6 to 6.8 fC and down gains of 273 to 296 uA). A
train of comparisons at a held vctrl then showed the memory described under Replica
servo: after ten comparisons at -250 ps, a comparison at zero phase left -36 fC.
During a one-sided pulse the steered current lifts rep by about 0.13 V, and the
servo (about 2 uA into 1 pF) takes tens of nanoseconds to answer.

The second is the detector's inputs. The settling run drives fb through
sg13g2_buf_1 and ref through sg13g2_buf_2, the model's detector run drove fb through
two inverters, and the loop drives both through sg13g2_buf_2 with 10 fF of wire.
With the settling run's drivers the detector run puts fb 52 ps behind ref at slow
when their sources are aligned, and the zero-phase charge read at the inputs is
+15.5 fC with a down gain of 388 uA, which sets a static error of -40 ps against the
settling run's -38.7 ps. The model as committed at e9869dd settled to -26 ps.

.. list-table:: Attempts on model agreement (largest difference from the settling run, % of the 200 ps step)
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Typical
     - Slow
     - Fast
   * - 1
     - none (recorded in Closed loop, Attempts)
     - loop bench, schematic, model as committed at e9869dd
     - 19.9
     - 48.1
     - 15.9
   * - 2
     - the replica servo in the model, fitted to a servo run with the settling run's detector drivers
     - the settling runs of attempt 1 against the model with their parameters and the servo added
     - 13.9
     - 37.5
     - 12.4
   * - 3
     - as 2, with the on-time, zero-phase charge and gains of a detector run with the settling run's drivers, the phase read at the detector's inputs
     - the same settling runs against the model with those parameters
     - 15.0
     - 41.3
     - 12.8
   * - 4
     - zero-phase charge read where settled, found settled on the first comparison and left; servo refitted to sixteen comparisons at -200 ps (slow)
     - loop bench on 95a1003 (model as committed); the refit against that slow settling run
     - 8.7
     - 40.5 (refit 40.5)
     - 6.0
   * - 5
     - the servo fit solves for the pump's one-sided currents too, on a train of twelve comparisons at -250 ps, three at 0 and six at +250 ps
     - loop bench on ad1a949 (model as committed)
     - 5.5
     - 10.0
     - 7.4

The servo runs and detector runs of attempts 2 and 3 are ``bench/model_blocks.py``
as committed in 26a1fc2, with the fb driver of the detector deck replaced by
sg13g2_buf_1 and the ref wire removed (development runs, schematic, 24 to 31 s and
60 to 81 s of CPU a corner). Their servo fits gave a sharing capacitance of 95 to
108 fF and a gain of 4700 to 8700 A/V/s, with 5 to 12 fC of misfit. At slow attempt 3
brings the model's static error to -44.7 ps and follows the run's slow tail from the
100th comparison on within 4 ps, but the transistors still undershoot to -273 ps
where the model reaches -223 ps, and then swing back to -85 ps where the model
creeps from -150 ps. The difference is largest near the 26th comparison. The model
agreement row therefore stays missed at slow after three attempts. The servo's
memory is a property of the pump that a faster replica amplifier or a larger rep
capacitor would shrink, and that would also shorten the transistor loop's pull-in.

In the runs below the model bench drove the detector as the loop does, and the loop
bench drove it as the settling run then did (ref through sg13g2_buf_2, fb through
sg13g2_buf_1 with 10 fF of wire), measured the servo, and reads the pump at 0.35,
0.6 and 0.85 V only, which is the method of attempt 3. Its parameters, from the
block runs under Cost, against the settling runs of attempt 1 give 13.6% at typical,
40.7% at slow and 11.8% at fast (model). The whole loop bench at typical (``signoff
sim signoff/rudil.toml loop --corner typical -j 1`` on the bench of 2f000a5 and the
netlists of e9869dd, schematic) printed locked = 1 and model_error_pct = 14.6, with
blocks_cpu_s = 255 and cpu_s = 1024. The same bench at slow gave model_error_pct =
40.9 with its own settling run (static error -38.6 ps, lowest -273.3 ps, against
-44.8 and -223.1 ps in the model), locked = 1, blocks_cpu_s = 233 and cpu_s = 1859. The settling run now drives its detector as rudil does (Closed loop, Static
phase error), but the loop bench of 9109468 still drove the model's detector run
as the former settling deck had, and its CI run gave 31.8, 42.3 and 24.7% with the
model settling near -38 ps. Both benches now drive the detector as rudil does, one
set of drivers in ``bench/model_blocks.py``.

The loop bench on commit 95a1003, which carries that change (``signoff sim
signoff/rudil.toml loop --corner typical,slow -j 2`` and then ``--corner fast``,
schematic), gave model_error_pct = 8.7 at typical, 40.5 at slow and 6.0 at fast,
with static errors of -4.8, -37.9 and -9.4 ps in its settling runs. The row is met
at typical and fast and missed at slow.

The fourth attempt began from the analysis of the third, which held that the
detector run read the zero-phase charge on the first comparison after the
detector's release, where a fixed offset takes about eight cycles to settle. With
rudil's drive that no longer holds. The loop bench's detector deck at 0.6 V, with
twelve comparisons at zero phase ahead of the three offset ones, gave the charges
below (development runs on the netlists of 95a1003, schematic, 48 to 55 CPU-s each).

.. list-table:: Zero-phase charge on the first and the twelfth comparison after the release
   :header-rows: 1

   * - Corner
     - First
     - Twelfth
     - Gains with the twelfth, up and down
   * - typical
     - -1.66 fC
     - -1.64 fC
     - 328 and 289 uA
   * - slow
     - -2.91 fC
     - -3.23 fC
     - 286 and 254 uA
   * - fast
     - -0.41 fC
     - -0.14 fC
     - 370 and 321 uA

The charge is settled on the first comparison to within 0.3 fC, about 1 ps of
static error, and the gains move by at most 3 uA, so the reading was left as it is.
The eight cycles of the earlier analysis belonged to the former feedback drive.

At slow the model follows the run to the 30th comparison (-182.7 ps against
-184.3 ps). The run then comes back to -56 ps by the 48th comparison while the
model is still at -136 ps, and the largest difference is at the 46th (-58.3 against
-139.4 ps). The charge of each comparison, read back from the run's vtune through
the fitted filter, lies 17 to 31 fC beyond the linear pump (gain times phase error
plus the zero-phase charge) on the down side from the 25th to the 40th comparison,
where the model's own charge lies 4 to 9 fC beyond. vtune falls to 0.397 V in the
run and to 0.438 V in the model. The detector run held at 0.45 V instead of 0.6 V
gives 264 uA up, 260 uA down and -1.5 fC at zero phase, and with those the model
gives 40.2%.

The pump's memory was then measured on its own, with the loop bench's detector deck
at slow, vctrl held at 0.42 V, sixteen comparisons at -200 ps and eight at zero phase
after them (development run, schematic, 83 CPU-s). The charge grew from -42 fC at
the fourth of the sixteen to -83 fC at the fifteenth, where the fitted servo gives -39
and -62 fC, and the first four zero-phase comparisons after the train left -23 to
-40 fC against -11 to -18 fC. The servo's trim node rose from 0.728 to 0.756 V
through the train and fell back over the eight comparisons after it, and the idle
rep sat 0.07 V above vctrl early in the train and 0.07 V below it after the train.
A fit of the sharing capacitance and the servo gain to this train leaves 11.7 fC rms
of misfit, the same with rep's capacitance fitted too, and with that fit the model
gives 40.5% against the slow settling run. The model's linear servo (Replica servo)
therefore cannot follow the pump through a long one-sided train at slow, and the row
stays missed at slow after the fourth attempt. Late in the train each comparison
drew about 410 uA times its 200 ps, close to the pump's long-pulse down current at
slow (428 uA at 0.35 V and 434 uA at 0.6 V), where the first four drew 205 to
290 uA, around the detector run's 250 uA, so the pump's gain on a one-sided train moves from the
detector run's value towards the long-pulse value within about ten comparisons. A servo whose trim moves less during
a pull-in, or a model of the trim's large-signal response, remains. Neither is made.

The loop bench on commit d2c9fad, whose changes touch only the whole-deck run and
the loop decks' operating points (Closed loop, Bench cost), gave 9.0% at typical,
40.7% at slow and 6.1% at fast with the same model (Closed loop, Results, schematic),
so the row is met at typical and fast and missed at slow there too. The model bench
at typical on d2c9fad (``signoff sim signoff/rudil.toml model --corner typical``,
schematic) gave 3.66 to 5.49 MHz of bandwidth with 0.95 dB of peaking, 0.447 ps of
jitter (estimate) and lock in 8.24 us, in 154 CPU-seconds.

The fifth attempt found the fault in the servo's fit rather than in its form. The fit
took the detector run's gains as the pump's currents and fitted the servo on top of
them. Those gains come from the first comparisons after the release, where each
switch that joins vctrl brings back part of the charge that the pulse steered onto
rep, so they already hold the servo's sharing once and the fitted servo counted it a
second time. With the pump's down current fitted together with the sharing
capacitance and the gain, and the up current held at 307 uA near its long-pulse
value, the sixteen-comparison train of the fourth attempt gave 351 uA, 162 fF and
2256 A/V/s with 2.1 fC rms of misfit, against 11.7 fC with the current held at
250 uA. The model with that fit gave 8.3% against the slow settling run of d2c9fad.
The fit of all four to the servo trains of the loop bench on d2c9fad (six comparisons
at -250 ps) gave 16.6% at slow, 10.2% at typical and 6.9% at fast against the same
settling runs. A train of twelve comparisons at -250 ps, three at zero and six at
+250 ps gave 10.0% at slow, 5.5% at typical and 7.4% at fast (development runs of
that train on the netlists of d2c9fad, schematic, 59 to 80 CPU-s, and the model).
The servo run now has that train, its fit solves for both currents as well, and the
model uses them (Replica servo).

The loop bench on commit ad1a949 (``signoff sim signoff/rudil.toml loop --corner
slow``, then typical and fast, schematic) meets the model agreement row at every
corner. Its settling runs and ten cycles give the same figures as those of d2c9fad,
which the change does not touch. The runs were made on the same change applied to
a8d8da0, and the commits from a8d8da0 to ae74226 change only the divider bench's files,
the documents and the open items.

.. list-table:: Loop bench on ad1a949, the model against the settling run
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - model_error_pct
     - 5.5
     - 10.0
     - 7.4
   * - static error, settling run
     - -4.2 ps
     - -37.7 ps
     - -9.3 ps
   * - static error, model (mean of the last 20 of the run's comparisons, read from the bench's parameters by a development script)
     - -11.2 ps
     - -39.4 ps
     - -14.4 ps
   * - servo fit, up and down current
     - 355.9 and 388.0 uA
     - 344.5 and 387.0 uA
     - 452.1 and 452.9 uA
   * - detector run's gains, up and down
     - 328.9 and 286.0 uA
     - 287.3 and 250.0 uA
     - 369.3 and 317.7 uA
   * - sharing capacitance and servo gain
     - 225 fF, 5711 A/V/s
     - 330 fF, 3195 A/V/s
     - 230 fF, 9339 A/V/s
   * - fit misfit (rms), d2c9fad and ad1a949
     - 11.6 and 3.1 fC
     - 7.3 and 2.2 fC
     - 15.0 and 4.8 fC
   * - servo run CPU-s, d2c9fad and ad1a949
     - 55.5 and 96.1
     - 48.7 and 86.8
     - 39.4 and 86.4
   * - blocks_cpu_s, d2c9fad and ad1a949
     - 175 and 205
     - 161 and 190
     - 142 and 184

At slow the largest difference is now at the 43rd comparison (-64.5 ps in the run
against -84.5 ps in the model). The servo runs of the table shared the machine with
other work, and the CPU time of one deck moved by up to half between runs of the same code. The former
and the present train, run side by side on the netlists of these runs, took 57.5 and
83.6 s at typical, 46.9 and 80.9 s at slow and 45.9 and 63.7 s at fast (development
runs, schematic), so the longer train adds 18 to 34 CPU-s a corner, and the fit about
1 s more, to the loop bench. The fitted sharing capacitance now lies near the 0.4 pF
of psrc and nsrc (Bias, charge pump, loop filter and window comparators, Charge pump), where the
former fit gave 79 to 81 fF. The model bench leaves the servo out, so its parameters and its cost do not
change. Its run at typical on ad1a949 (``signoff sim signoff/rudil.toml model --corner
typical``, schematic) gave a ``parameters.json`` from which ``model/params.py``
writes a file identical to the committed ``model/typical.json``, with 3.66 to 5.49
MHz of bandwidth, 0.95 dB of peaking, 0.447 ps of jitter (estimate) and lock in
8.24 us, in 255 CPU-seconds.

Planted fault
-------------

The halved pump sink leg of ``tests/faults/cp_half_sink.patch``, applied to a copy
of commit c018963 and run by the model bench at typical, leaves the zero-phase
charge at 175 fC against 5.3 fC, and the bandwidth row fails at 2.61 MHz (band 8 at
0.372 V), with 2.61 to 5.24 MHz over the accepted operating points. The fault was
not run again on the present pump.

Notes
-----

- The survey first read each code 0.5 ns after its band change, and code 8 came out
  at 5.941 GHz, next to code 7, because switching all four bits kicks the tank and
  its frequency takes 1.5 to 2 ns to settle. Each code now settles for 2 ns, and
  the survey fails when the two halves of its window differ by more than 0.15%.
- The window was first taken as 0.35 to 0.85 V at every corner. The taps follow
  vdd, so at slow the window ends at 0.809 V and at fast at 0.896 V, which moved the
  slow corner's worst operating point from band 3 at 0.834 V to band 4 at 0.339 V.
  The taps are now measured at each corner.
- Reading the varactor node at the middle of each cycle put the ramps 10 to 15 MHz
  low, because that node carries ripple at the oscillation. It is now averaged over
  each cycle.
- The injection phase was first taken in divider cycles, which jumped by a third
  between detunings as the count of input cycles restarted. It is now the position
  of the divider's edge inside the input cycle, free of that choice.
- Pump currents taken through the detector from 0.5 and 1 ns pulses read 120 to
  250 uA and depended on the order of the comparisons, because a long one-sided
  pulse leaves the replica node far from vctrl for the next. The shape against
  vctrl now comes from the pump alone and the gain from repeated comparisons.
- The model first gave the overlap of the two pulses the difference of the
  long-pulse currents, which made the false conductance described under Pump.
- After the divider's bank gained weak pull-ups and a 2 kOhm varactor feed, the
  divider's survey at slow failed on code 8, whose frequency still moved by 0.19%
  1.5 ns after the band change. The divider's survey now holds each code for 4 ns
  and settles for 2.5 ns, and the VCO keeps its own 2.7 ns and 2 ns.
- The same survey at slow then failed with "time must increase", because ngspice
  wrote the stop time twice where it fell on a breakpoint. A row that repeats the row
  before it exactly is now dropped on reading, and a repeated time with other values
  still fails the crossing search. The first version of that check looked for a time
  column and stopped the filter's AC run, whose table has none.
- The lock range was first fitted by Adler's relation to the settled injection
  phases at 0, +0.25, -1 and -2%, with the divider driven through 50 Ohm by a sine
  at the VCO's swing, and at slow the fit failed. Scratch runs of that deck at slow
  on code 2 showed three causes. At 0% the divider was not locked but beat with a
  period of about 22 ns. The other levels still crept by 0.004 cycle a ns after 5
  ns. The phase spans only 0.23 cycle from -3 to -0.25%, far from the half cycle of
  Adler's relation, so fits to five settled levels and to subsets of them put the
  upper edge anywhere from -0.12% to +1.15%. Staircases that find the edges without
  a fit then placed the range at -3 to 0% with the sine source, while the same
  staircases with the VCO as the source gave -1.74 to +0.48% (scratch runs at slow
  on code 2). The operating points at slow lie at -0.10 to -0.17%, on the upper edge
  of the first range and at least 0.58% inside the second. The sine lacks the VCO's
  waveform and source impedance, so the VCO now drives the divider in the lock-range
  run.
- Both staircases first ran in one deck, and at slow the lower one failed at its
  first level, because after beating at the end of the upper staircase the divider
  did not capture again within 9 ns. Further from lock it also stopped, which the
  phase reading took for a failed run. Each staircase now has its own run from the
  start, and a level where the divider stops counts as not held.
- At fast the upper staircase then failed at its first level, whose divider runs at
  1.98 GHz, because the second half of the 2 ns window held a single divider edge
  and the phase was compared between halves. The drift is now the slope of a
  straight line through every edge of the window.
- The first shortened lock-range run at slow stopped with a length mismatch in the
  phase fit, because the last divider edge of the run fell after the last VCO edge,
  which a full staircase had never left in its final window. A divider edge outside
  the VCO record is now left out of the phase fit.
- The detector run read the zero-phase charge and the gains at the sources of its
  clocks, which drove fb through two inverters and ref through a buffer. With equal
  drivers that is the phase at the inputs, but with the settling run's drivers fb
  reaches the detector 52 ps after ref at slow. The phase is now read at the
  detector's inputs, and the charge at zero phase and both gains are solved from the
  three comparisons with the pump's charge taken as up or down times the phase.
