Loop model
==========

The loop model is an edge-by-edge time-domain model of the whole loop, in
``model/loop_model.py``. It steps from one event to the next: a reference edge, a
feedback edge at the detector, the detector's reset, the end of the preset hold and
the moment the divider chain completes a count. Between events the pump current is
constant, so the filter and the VCO phase are integrated in closed form. Every
parameter is measured at the corner by the model bench, through the netlist and
header that signoff gives it, and written to ``parameters.json`` in the bench's run
folder. ``model/typical.json`` is that file at the typical corner, made by ``make
model-params`` from the model bench's typical run with ``model/params.py``, and the
logic bench reads it. The committed file comes from the model bench's typical run
on commit d2c9fad. The logic bench with it (``signoff sim signoff/rudil.toml
logic``) printed 0 failures in 17 cases with no unknown output, and lock at 8.24,
8.03 and 7.83 us at 195, 200 and 205 MHz on bands 9, 6 and 4.

Equations
---------

Filter
~~~~~~

C2 lies from vctrl to ground and R in series with C1 beside it. The state is the mean
voltage vm = Q / (C1 + C2), where Q is the charge on both capacitors, and the voltage
x across R. A constant current I into vctrl for a time t gives

.. code-block:: text

   vm(t) = vm(0) + I t / (C1 + C2)
   x(t)  = x_end + (x(0) - x_end) exp(-t / tau)
   x_end = I R C1 / (C1 + C2),   tau = R C1 C2 / (C1 + C2)
   vctrl = vm + x C1 / (C1 + C2),   vzero = vm - x C2 / (C1 + C2)

and the integral of vctrl over the interval follows in closed form too. While preset
is high, vctrl and vzero relax to preset_v with the time constant preset_tau_s and
the detector is held.

VCO
~~~

The VCO's frequency is the measured tuning table f(band, vtune), interpolated along
vtune by a monotone cubic, so that its slope K(band, vtune) is continuous. Over an
interval the VCO is linearised about the control voltage v0 at its start,

.. code-block:: text

   f(t) = f(band, v0) + K(band, v0) (vctrl(t) - v0)

so its phase in cycles is f(band, v0) t + K (integral of vctrl - v0 t). Beyond the
grid the table continues along its end slopes. The table is that of the VCO loaded by
the divider's injection input (Block measurements).

Divide-by-3
~~~~~~~~~~~

The measured ratio error e = 3 f_free / f_vco - 1 gives the detuning of the
injection, d = 1 / (1 + e) - 1. Inside the lock range, -lock_below_pct <= 100 d <=
lock_above_pct, the divider runs at exactly a third of the VCO. Outside it the divider
beats by Adler's relation,

.. code-block:: text

   f_div = (f_vco / 3) (1 + b),   b = sign(e) sqrt(e^2 - (l (1 + e))^2)

where l is the fractional edge on the side of the detuning. A divider_ratio other
than 3 makes the divider divide by that ratio, which is how a fault case of the
logic bench is made.

Dividers and detector
~~~~~~~~~~~~~~~~~~~~~

The TSPC divide-by-2 and divide-by-5 count ten divider cycles, and the feedback edge
reaches the detector delay_s after the count completes. The detector is tristate. A
reference edge sets up, a feedback edge sets down, and when both are set they clear
on_time_s later. preset holds the detector at once, and its release takes effect on
the next falling reference edge.

Pump
~~~~

The pump sources up_a(vctrl) while up alone is set and sinks down_a(vctrl) while down
alone is set, both scaled by code_scale for the pump code in use. While both are set
the model delivers nothing, and when they clear it adds offset_c, the charge that a
comparison at zero phase was measured to leave. The static phase error is then
-offset_c over the current of the side that answers it.

Replica servo
~~~~~~~~~~~~~

When the parameters carry pump.servo, the model follows the pump's replica node rep
(rep_f) and the servo's trim of the source current, u. rep collects the current that
is steered away from vctrl: u while both switches are off, the sink while up alone is
on, the source while down alone is on. The servo integrates

.. code-block:: text

   du/dt = -gain (rep - vctrl)

and u adds to the source current whenever up is on. Each switch that joins vctrl
brings half of share_f charged to rep, and both leave rep at the reset. With the
detector held, rep sits at vctrl and u is zero. With the servo, the pump's currents
are up_a and down_a times up_scale and down_scale, because the detector run's gains
already hold the sharing of the first comparisons after the release. The model bench
leaves the servo out and the loop bench measures it.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - Measured by
   * - vco.f_hz
     - VCO frequency for 16 codes on a vtune grid from 0.25 to 0.95 V in 25 mV steps, with the VCO loaded by the divider's input
     - VCO survey (level) and ramps (shape)
   * - vco.surveyed_codes, vco.ramped_codes
     - codes whose level at 0.6 V was measured, and codes whose shape was ramped
     - VCO survey and ramps
   * - ilfd.ratio_error_pct
     - 100 (3 f_free / f_vco - 1) on the same grid
     - survey and ramp of the free-running divider
   * - ilfd.lock_below_pct, lock_above_pct
     - lock range below and above three times the free-running frequency
     - lock-range runs
   * - pump.up_a, down_a
     - pump gain on either side against vctrl at the loop's code
     - pump runs for the shape, detector run for the gain
   * - pump.code_scale
     - current of each pump code against the loop's code
     - pump runs at 0.6 V
   * - pump.offset_c
     - charge of a comparison at zero phase, the phase taken at the detector's inputs
     - detector run
   * - pump.servo
     - rep_f (0.5 pF, the design value), sharing capacitance, servo gain, the pump's one-sided currents under the servo against the detector run's gains, and the fit's misfit
     - servo run (loop bench only)
   * - pfd.on_time_s
     - time both detector outputs stay on
     - detector run
   * - filter.r_ohm, c1_f, c2_f
     - filter values with every load on vtune
     - filter run
   * - filter.preset_tau_s
     - time constant of the preset's pull on vtune, 20 ns, not measured
     - none
   * - dividers.delay_s
     - divider output crossing to the feedback edge at the detector
     - divider run
   * - window_v, preset_v
     - window comparator taps and the level preset holds vtune at
     - taps run

Block measurements
------------------

``bench/model_blocks.py`` holds the decks and ``bench/measure_model.py`` the
measurements, tested in ``tests/test_measure_model.py``. Every deck includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and nothing is read from another bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit and stimulus
     - Result
   * - VCO survey
     - bias and VCO loaded by the divider's core, disabled, for its injection input, and 15 fF of wire, vtune at 0.6 V, codes 0, 1, 2, 4, 7, 8 and 15 in turn, 2.7 ns each
     - frequency of those codes at 0.6 V, and of the others from a fit by bit
   * - VCO ramps
     - the same VCO with vtune swept from 0.1 to 1.1 V and back in 6.4 ns, one sweep a code
     - frequency against the varactor node's voltage, fitted onto the grid and scaled through the survey point
   * - divider survey and ramp
     - bias and free-running divider with its inputs at the supply, loaded by its buffer
     - free-running frequency of the surveyed codes and the centre code at 0.6 V, the others fitted by bit, and along vtune on the centre code
   * - lock-range runs
     - VCO driving the divider at the centre code and 0.6 V, the VCO's code and vtune stepped to set the detuning
     - the outermost detuning held on each side, up to the detunings that the ratio errors reach
   * - pump runs
     - bias and pump with vctrl held, its switches driven by the detector's output cells, one 1 ns up and one 1 ns down pulse
     - current on the flat part of each pulse
   * - detector run
     - bias, detector and pump, both inputs through sg13g2_buf_2 with 10 fF of wire as in rudil, comparisons at 0, +100, -100 and -100 ps
     - on-time, the charge at zero phase and the gain on either side against the phase at the detector's inputs
   * - servo run (loop bench)
     - the detector run with a train of comparisons at 0, twelve at -250 ps, three at 0, twelve at +250 ps, three at 0 and six at -250 ps
     - sharing capacitance and gain of the servo, and the pump's one-sided currents under it
   * - filter run
     - filter, window comparators, both banks and 30 fF on vtune, AC from 10 kHz to 10 MHz
     - R, C1 and C2 from the admittance
   * - taps run
     - filter with preset high, window comparators and both banks
     - window taps and preset level
   * - divider run
     - CML-to-CMOS buffer, duty corrector, divide-by-2, divide-by-5 and the detector's flip-flop, driven by a 2 GHz sine through 100 Ohm
     - delay of each stage

The survey gives each code's level at the preset voltage, which is what the band
search counts. The divider's core, disabled, stands for the running divider, which
raises the VCO's frequency by 0.21 to 0.35% over the codes at slow when it runs (VCO
surveys with and without the divider, commit da40c89, slow, schematic, and Design
notes, Survey under the running divider). Before commit 045d64c a 66 fF capacitor a
side stood for the core; the extracted core's input loads the VCO more, so the loop
bench's staircase of the divider's lock range, predicted from a table 0.8% high, fell
short of the ratio errors it had to cover at typical and fast. Seven codes are measured and the others follow a least-squares fit of
1 / f^2 to a constant and one weight for each bit. The measured codes give every bit
its own weight and include the change of all four bits from 7 to 8, which kicks the
tank hardest. A band change is followed by 2 ns of settling, and the survey fails
when the two halves of a code's window differ by more than 0.15%.

The ramps give the shape of each row, which is scaled through its survey point at
0.6 V. Only the codes that reach 5.85, 6.0 or 6.15 GHz inside the window are ramped,
the code nearest 6.0 GHz first, then every code whose curve, shaped like its nearest
ramped neighbour, comes within 5 MHz of an accepted frequency. The bank's isolation
resistor lags the varactor node behind vtune, so every sample is read against the
varactor node's voltage averaged over its cycle. A ramp reads up to 0.1% low against
static points while its slope agrees within 2%.

The pump's currents against vctrl come from long pulses, which give their shape, and
the gain that the loop sees from the detector run, where each comparison level is
repeated and read the second time. The filter's C2 includes the banks' varactors,
the window comparators' inputs and the wire, which act as a capacitance on vtune
below about 10 MHz.

The lock range is read from two runs in which the VCO drives the divider. Each is a
staircase that starts inside the lock range and steps outwards: for the upper edge
the VCO runs one code faster than the divider with vtune rising from 0.2 V in steps
of 0.15 V, for the lower edge two codes slower with vtune falling from 1.1 V in steps
of 0.2 V. A level is held when every divider cycle over its last 2 ns spans three
VCO cycles and the injection phase moves by less than 0.01 cycle a ns. Each
staircase stops at its first level predicted 0.3% past the largest detuning that the
ratio errors reach on that side, so an edge that it does not find is a lower bound
that covers every state the model can reach.

The servo run's charges are fitted by the servo equations of the model
(``measure_model.servo_charges``) with the detector run's zero-phase charge and the
design value of rep, for the sharing capacitance, the gain and both one-sided
currents. The fit fails when a current comes out more than a factor of two from its
gain, and it needs comparisons on both sides.

Closed-loop response
--------------------

Bandwidth and peaking come from the edge-by-edge model itself. The loop is placed in
lock at an operating point and the reference edges are phase modulated by one tone of
0.05 ps on every bin of a record of 2048 reference cycles up to 20 MHz, with
Schroeder phases. After 1024 cycles of settling, the spectra of the reference and
feedback edge times give the closed-loop gain at every bin, about 98 kHz apart. The
-3 dB bandwidth is interpolated in log frequency, and peaking is the largest gain in
dB. Against the linear model of ``model/linear.py`` this agrees within 3% in
bandwidth and 0.15 dB in peaking (``tests/test_model.py``). The operating points are
every band whose curve reaches 5.85, 6.0 or 6.15 GHz inside the measured window. The
bench prints the lowest and highest bandwidth, the highest peaking, and as
bandwidth_mhz whichever bandwidth lies nearer its bound of 3 or 6 MHz.

lock_us is the worst, over references of 195, 200 and 205 MHz, of the time from
reset release to lock declared by the RTL in Icarus around this model, band search
and duty trim included (``bench/logic.py lock`` with the bench's own
``parameters.json``).

Held-code drift
---------------

With the band held, the loop must keep working over 0.25 to 0.95 V of vtune. The
bench places the loop on each band accepted at 6.0 GHz at both ends of that range,
at a reference of a thirtieth of that band's frequency there, applies a 100 ps step,
and prints drift_locked = 1 when every step settles to within 5% over its last 20
of 400 cycles with the divide-by-3 in lock, and the bandwidth and peaking there.
These figures gate nothing.

Interface
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Use
   * - ``Loop(parameters, f_ref_hz=200e6)``
     - a loop from a parameter dict or a JSON file, checked by ``model/params.py``
   * - ``band``, ``icp``, ``preset``, ``enabled``, ``reference_running``, ``oscillator_running``, ``divider_ratio``, ``f_ref_hz``, ``drift``
     - inputs, set at any time between calls (drift scales the whole tuning table)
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

The figures of the present commit are the model bench's rows in the README's results
table, from the CI run named there.

Design notes
------------

**Survey read too early.** Code 8 first read 5.941 GHz, next to code 7, because
switching all four bits kicks the tank and its frequency takes 1.5 to 2 ns to settle.
Each code now settles for 2 ns, and the survey fails when the halves of its window
differ by more than 0.15%. The divider's survey holds each code for 4 ns and settles
for 2.5 ns, because at slow its bank's weak pull-ups left code 8 moving by 0.19%
after 1.5 ns.

**Window taken as 0.35 to 0.85 V.** The taps follow vdd, so the slow window ends at
0.809 V and the fast one at 0.896 V, which moved the slow corner's worst operating
point from band 3 at 0.834 V to band 4 at 0.339 V. The taps are measured at each
corner.

**Varactor node read at mid-cycle.** That node carries ripple at the oscillation and
put the ramps 10 to 15 MHz low. It is averaged over each cycle.

**Repeated stop time.** ngspice wrote the stop time twice where it fell on a
breakpoint, and the survey at slow failed with "time must increase". A row that
repeats the row before it exactly is dropped on reading, and a repeated time with
other values still fails.

**Lock range by a fit.** Adler's relation fitted to settled injection phases put the
upper edge at slow anywhere from -0.12 to +1.15% with the chosen levels, and a sine
source lacked the VCO's waveform and source impedance. The VCO now drives the
divider in two staircases, each its own run from the start, because a divider that
beat at the end of one staircase did not capture again within 9 ns.

**Pump currents from short pulses.** Currents taken through the detector from 0.5 and
1 ns pulses read 120 to 250 uA and depended on the order of the comparisons. The
shape against vctrl comes from the pump alone and the gain from repeated comparisons.
Giving the overlap of the two pulses the difference of the long-pulse currents made a
false conductance on vctrl that moved the bandwidths at slow by 10 to 15%, so the
overlap delivers offset_c alone.

**Bandwidth row.** The row was missed at slow below 3 MHz (2.40 MHz on band 4 at
0.339 V) until the pump's sink was cascoded, and above 6 MHz (6.16 MHz on band 0 at
0.539 V) once the detector run was driven as rudil, until code 1 went from 15 to 14
units. The attempts are in Bias, charge pump, loop filter and window comparators,
Design notes.

**Model agreement with the settling run.** The model first differed from the settling
run of the loop bench by 19.9, 48.1 and 15.9% of the step at typical, slow and fast
(loop bench, e9869dd, schematic), and most at slow, where the loop pulls vtune in by
0.11 V. The cause was the servo fit, which took the detector run's gains as the
pump's currents and fitted the servo on top of them. Those gains come from the first
comparisons after the release, where each switch that joins vctrl brings back part
of the charge that the pulse steered onto rep, so the fitted servo counted that
sharing twice. On a long one-sided train the pump's charge a comparison grows from
the detector run's gain towards the long-pulse current within about ten comparisons
(-42 to -83 fC at -200 ps at slow). The replica servo in the model, the detector run
driven as rudil and a servo fit that solves for the pump's one-sided currents as well
brought the figures to 5.5, 10.0 and 7.4% (loop bench, ad1a949, schematic), with the
servo train of that commit (twelve at -250 ps, three at zero, six at +250 ps).

**Servo train on both sides.** With the extracted divider and fixed capacitors of
460 fF the slow corner chose band 3 and pulled in from below, from 0.572 to 0.664 V,
and the model stood 21.1% of the step from the settling run (44 ps at the 18th
comparison; loop bench on 92ca703). The model's pull-in was slower: over the first
twelve comparisons the transistors delivered 35 to 85 fC a comparison and the model
21 to 72 fC (the transistors' read from the filter's two nodes in a rerun of the
bench's settling deck at slow). The train had
twelve early feedbacks and only six late ones after them, so the up side never
reached its long-pulse charge in the fit (6 to 33 fC at +250 ps), while a pull-in
from below is a run of long up pulses. With twelve late feedbacks after the early
ones, three at zero and six early ones after them (``model_blocks.SERVO_OFFSETS``)
the fit gave 109 fF of sharing, 2560 A/V/s and 251 and 305 uA at slow (misfit
5.2 fC against 2.2 fC on the short train), and the loop bench on fa46038 gave 7.4,
17.3 and 5.2% at typical, slow and fast (extracted divider), against 5.4, 21.1 and
8.0% on 92ca703. The longer train adds about 40 to 60 CPU-seconds a corner. A fit
with one sharing capacitance for each side was tried on the same trains and not
adopted: it put the up side's at its bound of zero, fitted the charges no better
(4.7 to 6.0 fC) and gave 10.3, 21.8 and 8.2% (the model with each side's sharing,
on the settling runs of 92ca703, not a bench run).

**Survey under the running divider.** With the 66 fF in its place, the model's table
at slow lay 0.28% below the whole deck's VCO, the model placed band 3 about 16 MHz
nearer 6.0 GHz than the transistors, and its comparison with the full runs of 95a1003
read 90.5% at slow and 57.4% at fast (loop bench at slow on 9bb6605 against the full
runs, Closed loop, Full transistor runs). A survey with the VCO driving its running
divider (commit da40c89) put the table 0.03% above the whole deck at slow, and the
twelve late feedbacks added to the servo train (commit e762314) fitted the pump's up
side through a long train. With both, the loop bench missed lock at fast and cost
57.8 core-minutes against the 30 allotted (Closed loop, Design notes, Survey under
the running divider), and the model bench's survey took 37 to 45 s a corner against
19 to 23 s (model benches on e762314 at slow and fast and on a12acfa at typical,
schematic). Neither change was adopted.

**Planted fault.** The halved pump sink leg of ``tests/faults/cp_half_sink.patch``,
run by the model bench at typical on a copy of d55ee75, read 205 fC at zero phase and
failed the bandwidth row at 1.97 MHz.
