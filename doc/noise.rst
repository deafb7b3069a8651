Random jitter estimate
======================

The random jitter of the 2.0 GHz clock is an estimate, not a simulation of
random jitter. ngspice has no periodic noise analysis and its devices are silent
in transient, so each block's noise is found with ``.noise`` at bias points
taken from its own cycle or edge, weighted by a sensitivity that a short
transient gives, and shaped by the fitted loop. The model bench runs the
estimate at its corner (``noise.jitter`` in ``bench/noise.py``, measurements in
``bench/measure_noise.py``) after it has fitted the loop, on signoff's netlist
(the divider extracted, the rest schematic) with the kit's noise models. The
phase noise is integrated from 10 kHz to 100 MHz with the reference taken as
noiseless.

.. list-table:: Sources
   :header-rows: 1

   * - Source
     - What is simulated
     - Path to the 2.0 GHz clock
   * - VCO
     - tank and tail noise at 12 bias points, impulse sensitivity from 20 kicks, tail pushing, varactor bias
     - high-passed by the loop, low-passed by the divider's injection lock
   * - Divider (ILFD)
     - the same, running free at the same band and control voltage
     - high-passed by its injection lock
   * - Pump
     - up and down mismatch at the locked control voltage
     - detector input
   * - Filter
     - noise current into the control node
     - detector input
   * - Detector, dividers
     - edges of the detector and switch drivers, of div2 and div5
     - detector input
   * - Output
     - edges of c2c and dcc
     - direct

Oscillators
-----------

Each oscillator runs once at the locked band and control voltage, at 200 steps
a cycle, with 20 charge kicks of 5 fC between its outputs spaced to sample the
whole cycle. The zero crossings are fitted at once with a smooth background, a
step at each kick and the phase drift of the amplitude jump after it. The steps
give the impulse sensitivity g in rad/C at each kick's phase, fitted by a
three-harmonic Fourier series.

At twelve bias points from the cycle before the first kick, both outputs and the
pair's common node are held by sources, and ``.noise`` gives the noise current
into the tank and the tail's own, from 1 kHz to 100 MHz and at the first three
harmonics of the carrier. The tank current is weighted by the sensitivity as in
"A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee,
its treatment of cyclostationary sources):

.. math::

   S_\phi(f) = \frac{\left|\langle g\,\sqrt{S_i(f)}\rangle\right|^2 + \sum_{n=1}^{3} 2\left|\langle g\,\sqrt{S_i(n f_0)}\,e^{-jnx}\rangle\right|^2}{(2\pi f)^2}

where x is the phase of the bias point and the brackets a mean over the points.
The tail's share in each side is found by an AC current at the common node and
kept with its sign. Its slow noise acts through pushing, from two 5 ns runs that
differ by 20 uA taken from the common node.

Every varactor adds to the tuning gain with one sign, so the gain times the
largest gate-to-bulk noise density of the varactors bounds the bias network's
frequency noise. The bound is used, with a third of the VCO's gain for the
divider. The divider follows the VCO below the corner of its injection lock,
taken as an Adler range about its own centre, at half the fitted range times the
cosine of the locked phase.

Pump and filter
---------------

In lock only the difference of the pump currents moves the control node. The
pump idles with both currents in its replica node, which only capacitance loads
and the servo holds at vctrl, so the mismatch current is that capacitance times
the node's slew. Its density comes from ``.noise`` of the replica node, and the
capacitance from an AC test on a pump whose replica node is held. Slow mismatch
is scaled by the square of the on-time duty and the white part, which every
reference harmonic folds down, by the duty. The filter's noise is its
short-circuit current at the control node. Both are referred to the detector
input through Icp times the reference frequency.

Edges
-----

A noise charge q at time t on a node during its edge moves the crossing by

.. math::

   \Delta t = \frac{q}{C\,\mathrm{d}V/\mathrm{d}t}\,\exp\left(-\int_t^{t_c} \frac{G}{C}\,\mathrm{d}t'\right)

as in "Phase Noise and Jitter in CMOS Ring Oscillators" (Abidi), which weighs
white noise into a variance and flicker into a 1/f density. A short transient of
each path traces the nodes that lead to the output edge, taking a node that
crossed at most 150 ps before the node it drives. At four times along each edge
the node is simulated alone with its neighbours held, and ``.noise`` and an AC
test at 100 MHz give its noise current, conductance and capacitance. The
detector's four switch edges carry the signs of up width less down width.

.. list-table:: Edge paths
   :header-rows: 1

   * - Path
     - Drive and loads
     - Edge
   * - Output
     - c2c from a 0.8 V peak differential tank through 100 Ohm, dcc at code 32, sg13g2_buf_16 and 50 fF on clk_out, a div2 on c2c
     - rising clk_out
   * - Dividers
     - div2 and div5 at 2 GHz through a sg13g2_inv_4, feedback loaded by a div2 and two inverters
     - rising feedback
   * - Detector
     - pfd and cp, reference and feedback in phase through sg13g2_inv_1, each with its div2
     - both edges of both switch gates

Loop shaping
------------

The open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s} \cdot \frac{1}{1 + s/\omega_L}

with Z the filter's impedance, N = 30 and the last factor the divider's lock L.
The time-error density reaches the clock through :math:`|L/(1 + G)|^2` from the
VCO, :math:`|(1 - L)/(1 + G)|^2` from the divider, :math:`|G/(1 + G)|^2` from
the detector's inputs and 1 from the output. Every band that reaches 6.0 GHz
between 0.35 and 0.85 V is shaped with its own gain, pump current and lock
corner, and the worst is reported. The oscillators are simulated at the band
nearest 0.6 V only. For the datasheet, ``jitter_with_reference_ps`` adds a
reference of -150 dBc/Hz flat at 200 MHz.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - jitter_ps
     - integrated random jitter, 10 kHz to 100 MHz, rms, reference noiseless (estimate)
   * - jitter_with_reference_ps
     - the same with the reference profile
   * - jitter_vco_ps, jitter_ilfd_ps, jitter_pump_ps, jitter_filter_ps, jitter_detector_ps, jitter_dividers_ps, jitter_output_ps
     - each source alone
   * - jitter_band_code, ilfd_lock_corner_mhz
     - band of the worst total, and the divider's lock corner there
   * - vco_phase_noise_1mhz_dbc
     - free-running VCO at 1 MHz offset
   * - vco_isf_misfit_pct, ilfd_isf_misfit_pct, jitter_edge_nodes, jitter_cpu_s
     - rms misfit of the fitted sensitivities, nodes traced, CPU time

``phase_noise.csv`` holds the phase noise by source from 1 kHz to 1 GHz.

Results
-------

The present totals are the model bench's jitter row in the README's results
table. The split below is a model estimate from ``.noise`` and simulated
sensitivities on schematic netlists, not simulated random jitter, from the model
bench of commit 26a1fc2 on the netlists of e9869dd (``signoff sim
signoff/rudil.toml model --corner C -j 1``).

.. list-table:: Estimated jitter of the 2.0 GHz clock, 10 kHz to 100 MHz, rms (ps unless stated)
   :header-rows: 1

   * - Source
     - typical
     - slow
     - fast
   * - VCO
     - 0.262
     - 0.185
     - 0.389
   * - Divider (ILFD)
     - 0.244
     - 0.150
     - 0.322
   * - Pump
     - 0.100
     - 0.133
     - 0.074
   * - Filter
     - 0.050
     - 0.062
     - 0.039
   * - Detector
     - 0.180
     - 0.292
     - 0.108
   * - Dividers
     - 0.109
     - 0.167
     - 0.068
   * - Output
     - 0.114
     - 0.167
     - 0.079
   * - Total (jitter_ps)
     - 0.445
     - 0.468
     - 0.534
   * - With the reference profile
     - 0.455
     - 0.478
     - 0.541
   * - Divider lock corner (MHz)
     - 18.2
     - 15.5
     - 21.3
   * - Band
     - 6
     - 2
     - 10

The detector and dividers set the noise inside the bandwidth with the flicker of
their edges, and the VCO and divider set it from the bandwidth up to a few tens
of MHz. The VCO (0.19 to 0.39 ps) and the divider (0.15 to 0.32 ps) exceed their
0.1 ps lines of Rudil architecture, Budgets, at every corner. The lock-range
staircases stop once they cover the tuning tables' detunings, so the divider's
range is a lower bound and its share is pessimistic.

.. figure:: plots/noise.png

   Estimated phase noise of the 2.0 GHz clock by source at typical (schematic), from the model bench run at typical on commit 101eb0f, drawn by ``doc/plots/plot_noise.py`` from its ``phase_noise.csv``.

Limits
------

Noise currents are found at fixed bias points, which takes every node as
quasi-static. The divider is simulated apart from the VCO, the detector with its
inputs in phase and the corrector untrimmed. The varactor bias noise is an upper
bound, and the buffer's noise is counted at the output only, although the loop
would correct the part that the feedback also carries.

Design notes
------------

VCO line of the budget
   In the estimate's first run (commit 7daeca1, schematic, typical, before the
   VCO tail moved to the vdd/R reference) the free-running VCO reached
   -103 dBc/Hz at 1 MHz, while its tank, pair and coils alone gave about
   -114 dBc/Hz. The difference is slow noise of the tail current, which pushes
   the frequency by about 4 MHz/mA at typical, and the varactor bias resistors'
   noise through the tuning gain. The tail's gate line has no filter, so the
   reference's noise reaches the tail times the mirror ratio. An RC low-pass on
   nbias_vco and nbias_ilfd with its corner well below 1 MHz would remove most of
   it. It is not made, because the total stays well inside the specification.
