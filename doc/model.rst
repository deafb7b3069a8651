Loop model
==========

The loop model (``model/loop_model.py``) is an edge-by-edge time-domain model
of the whole loop. Between events (reference and feedback edges, the detector's
reset, the end of preset, a completed divider count) the pump current is
constant, so the filter and the VCO phase are integrated in closed form. Every
parameter is measured at the corner by the model bench and written to
``parameters.json`` in its run folder.

``model/typical.json``, which the logic bench reads, is that file at typical
(``make model-params``). The committed file comes from the model bench's typical
run on commit d2c9fad, which predates the 460 fF fixed capacitors and the
divider's core as the VCO's load. The logic bench with it (``signoff sim
signoff/rudil.toml logic``) printed 0 failures in 17 cases with no unknown
output, and lock at 8.24, 8.03 and 7.83 us at 195, 200 and 205 MHz on bands 9, 6
and 4.

Equations
---------

**Filter.** C2 lies from vctrl to ground and R with C1 beside it. The state is
the mean voltage vm = Q / (C1 + C2) and the voltage x across R. A constant
current I for a time t gives

.. code-block:: text

   vm(t) = vm(0) + I t / (C1 + C2)
   x(t)  = x_end + (x(0) - x_end) exp(-t / tau)
   x_end = I R C1 / (C1 + C2),   tau = R C1 C2 / (C1 + C2)
   vctrl = vm + x C1 / (C1 + C2),   vzero = vm - x C2 / (C1 + C2)

and the integral of vctrl follows in closed form. While preset is high, vctrl
and vzero relax to preset_v with preset_tau_s.

**VCO.** The frequency is the measured table f(band, vtune), interpolated by a
monotone cubic so that its slope K is continuous, and linearised over an
interval about its starting voltage v0, f(t) = f(band, v0) + K (vctrl(t) - v0).

**Divide-by-3.** The measured ratio error e = 3 f_free / f_vco - 1 gives the
detuning d = 1 / (1 + e) - 1. Inside the lock range, -lock_below_pct <= 100 d <=
lock_above_pct, the divider runs at a third of the VCO. Outside it the divider
beats by Adler's relation,

.. code-block:: text

   f_div = (f_vco / 3) (1 + b),   b = sign(e) sqrt(e^2 - (l (1 + e))^2)

where l is the fractional edge on the side of the detuning. A divider_ratio
other than 3 makes a fault case of the logic bench.

**Dividers and detector.** The feedback edge reaches the detector delay_s after
ten divider cycles. Up and down clear on_time_s after both are set. preset holds
the detector at once and is released on the next falling reference edge.

**Pump.** The pump sources up_a(vctrl) while up alone is set and sinks
down_a(vctrl) while down alone is set, scaled by code_scale. The overlap
delivers nothing, and the reset adds offset_c, the charge measured at zero
phase, so the static phase error is -offset_c over the answering side's current.
(An overlap that delivered the difference of the two currents made a false
conductance on vctrl that moved the bandwidths at slow by 10 to 15%.)

**Replica servo.** The model follows the replica node rep (rep_f) and the
servo's trim u of the source. rep collects the current steered away from
vctrl (u with both switches off, the sink with up alone on, the source with down
alone on), and the servo integrates

.. code-block:: text

   du/dt = -gain (rep - vctrl)

Each switch that joins vctrl brings half of share_f charged to rep. The pump's
currents are then scaled by up_scale and down_scale, because the detector run's
gains already hold that sharing. Only the loop bench measures the servo.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - vco.f_hz
     - frequency of 16 codes on a 25 mV grid from 0.25 to 0.95 V, VCO loaded by the divider's input
   * - vco.surveyed_codes, vco.ramped_codes
     - codes measured at 0.6 V and codes ramped
   * - ilfd.ratio_error_pct
     - 100 (3 f_free / f_vco - 1) on the same grid
   * - ilfd.lock_below_pct, lock_above_pct
     - lock range below and above three times the free-running frequency
   * - pump.up_a, down_a, code_scale
     - pump gain on either side against vctrl at the loop's code, and each code's current against it
   * - pump.offset_c
     - charge of a comparison at zero phase at the detector's inputs
   * - pump.servo
     - rep_f (0.5 pF, the design value), sharing capacitance, gain, one-sided currents under the servo, misfit (loop bench only)
   * - pfd.on_time_s, dividers.delay_s
     - time both detector outputs stay on, divider output to the feedback edge at the detector
   * - filter.r_ohm, c1_f, c2_f, preset_tau_s
     - filter values with every load on vtune, and the preset's pull (20 ns, not measured)
   * - window_v, preset_v
     - window taps and the preset level, measured at the corner since they follow vdd

Block measurements
------------------

``bench/model_blocks.py`` holds the decks and ``bench/measure_model.py`` the
measurements, tested in ``tests/test_measure_model.py``. Every deck includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST.

.. list-table::
   :header-rows: 1

   * - Run, and what it gives
     - Circuit and stimulus
   * - VCO survey, level of each code
     - bias, VCO, the divider's core disabled on its outputs, 15 fF of wire, vtune 0.6 V, codes 0, 1, 2, 4, 7, 8 and 15 for 2.7 ns each
   * - VCO ramps, shape of a code's curve
     - the same with vtune swept from 0.1 to 1.1 V and back in 6.4 ns
   * - divider survey and ramp, free-running frequency
     - bias and divider with its inputs at the supply, loaded by its buffer
   * - lock-range runs, outermost detuning held each side
     - VCO driving the divider at the centre code, in two staircases
   * - pump runs, current against vctrl
     - bias and pump with vctrl held, 1 ns up and down pulses
   * - detector run, on-time, zero-phase charge and gain each side
     - bias, detector and pump driven as in rudil, comparisons at 0, +100, -100 and -100 ps
   * - servo run (loop bench), sharing, gain and one-sided currents
     - the detector run with 0, twelve at -250 ps, three at 0, twelve at +250 ps, three at 0 and six at -250 ps
   * - filter run, R, C1 and C2 from the admittance
     - filter, window comparators, both banks and 30 fF on vtune, AC from 10 kHz to 10 MHz
   * - taps run, window taps and preset level
     - filter with preset high, window comparators and both banks
   * - divider run, delay of each stage
     - c2c, dcc, div2, div5 and the detector's flip-flop, 2 GHz sine through 100 Ohm

The survey gives each code's level at the preset voltage, which the band search
counts. The seven codes give every bit its own weight, and the others follow a
fit of 1 / f^2 to a constant and one weight a bit. A band change kicks the tank,
so each code settles for 2 ns (the divider's for 2.5 ns), and the survey fails
when the halves of a code's window differ by more than 0.15%. A ramp gives the
shape of a curve, read against the varactor node averaged over each cycle and
scaled through the survey point, for the codes that come within 5 MHz of 5.85,
6.0 or 6.15 GHz inside the window. It reads up to 0.1% low against static
points, with its slope within 2%.

The lock-range staircases start inside the range and step outwards. For the
upper edge the VCO runs one code faster than the divider with vtune rising from
0.2 V in 0.15 V steps, and for the lower edge two codes slower with vtune
falling from 1.1 V in 0.2 V steps. A level holds when every divider
cycle over its last 2 ns spans three VCO cycles and the injection phase moves by
less than 0.01 cycle a ns. A staircase stops 0.3% past the largest detuning that
the ratio errors reach on its side, so an edge that it does not find is a lower
bound that covers the model's states.

The pump's gain comes from the detector run, where each level is repeated and
read the second time, because currents read from short pulses through the
detector depended on the order of the comparisons (120 to 250 uA). The servo
run's charges are fitted by the model's servo equations
(``measure_model.servo_charges``). The fit needs comparisons on both sides and
fails when a current comes out more than a factor of two from its gain.

Closed-loop response
--------------------

Bandwidth and peaking come from the model in lock, with the reference edges
phase modulated by 0.05 ps tones with Schroeder phases on every bin of a
2048-cycle record up to 20 MHz. After 1024 cycles of settling, the spectra of
the edge times give the closed-loop gain about every 98 kHz, within 3% in
bandwidth and 0.15 dB in peaking of ``model/linear.py``
(``tests/test_model.py``). Every band whose curve reaches 5.85, 6.0 or 6.15 GHz
inside the measured window is an operating point, and ``bandwidth_mhz`` is the
extreme nearer its bound of 3 or 6 MHz.

``lock_us`` is the worst time, over references of 195, 200 and 205 MHz, from
reset release to lock declared by the RTL in Icarus around this model, band
search and duty trim included (``bench/logic.py lock``).

Held-code drift
---------------

With the band held, the loop must keep working over 0.25 to 0.95 V of vtune. The
bench places the loop on each band accepted at 6.0 GHz at both ends of that
range, with the reference at a thirtieth of the band's frequency there, and
prints drift_locked = 1 when a 100 ps step settles within 5% over its last 20 of
400 cycles with the divide-by-3 in lock. These figures gate nothing.

Interface
---------

``Loop(parameters, f_ref_hz=200e6)`` builds a loop from a parameter dict or JSON
file, checked by ``model/params.py``. Its inputs ``band``, ``icp``, ``preset``,
``enabled``, ``reference_running``, ``oscillator_running``, ``divider_ratio``,
``f_ref_hz`` and ``drift`` (a scale of the tuning table) may be set between
calls. ``advance(until_s)`` returns the rising edges at the detector up to
until_s as (time_s, "ref" or "fb"), and ``vtune``, ``vlow``, ``vhigh`` and
``time`` give its state. ``step_response(step_s, cycles, start=None,
vtune_start=None)`` returns the phase error (feedback less reference) at each
reference edge after a step_s advance of the reference, in lock or from preset.

Results
-------

The figures of the present commit are the model bench's rows in the README's
results table, from the CI run named there.

Design notes
------------

**Lock range by a fit.** Adler's relation fitted to settled injection phases put
the upper edge at slow anywhere from -0.12 to +1.15% with the chosen levels, so
the range is now held in staircases, each its own run, because a divider that
beat at the end of one did not capture again within 9 ns.

**Servo train on both sides.** The model first differed from the settling run by
up to 48.1% of the step at slow (loop bench, e9869dd, schematic), because the
servo fit took the detector run's gains, which already hold the charge that each
joining switch brings back from rep, as the pump's currents. A fit that solves
for the one-sided currents too gave 5.5, 10.0 and 7.4% (ad1a949). With the
extracted divider the slow corner pulls in from below, and the model stood 21.1%
away (92ca703), since a train of twelve early and six late feedbacks never
showed the fit the up side's long-pulse charge. With twelve late feedbacks added
(``model_blocks.SERVO_OFFSETS``) the loop bench on fa46038 gave 7.4, 17.3 and
5.2% at typical, slow and fast (extracted divider).

**Survey under the running divider.** With a 66 fF capacitor for the divider's
input, the model's table at slow lay 0.28% below the whole deck's VCO, and its
comparison with the full runs of 95a1003 read 90.5% at slow and 57.4% at fast
(loop bench at slow on 9bb6605). A survey with the VCO driving its running
divider (da40c89) put it 0.03% above, but the ten cycles at fast then corrected
at 1024 ppm of the period against the 0.1% bound and the loop bench cost 57.8
core-minutes against 30 (e762314), so it was not adopted. The disabled core
reads 0.21 to 0.35% below the running divider at slow (da40c89, schematic),
which leaves the model's band 4.5 to 9.9 MHz from the whole deck's (Closed loop,
Full transistor runs).
