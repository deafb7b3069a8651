Random jitter estimate
======================

The random jitter of the 2.0 GHz clock is an estimate, not a simulation of random jitter. ngspice has no periodic noise analysis and its devices are silent in transient, so each block's noise is found with ``.noise`` at bias points taken from its own cycle or edge, weighted by a sensitivity that a short transient gives, and shaped by the fitted loop. The model bench runs the estimate at its own corner through ``noise.jitter`` in ``bench/noise.py``, after it has fitted the loop parameters, and the measurement code is in ``bench/measure_noise.py``. Every block is simulated as a schematic with the kit's noise models. The phase noise of the clock is integrated from 10 kHz to 100 MHz, and the reference is taken as noiseless for the specification's row.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - What is simulated
     - Path to the 2.0 GHz clock
   * - VCO
     - tank and tail noise at 12 bias points of the cycle, the impulse sensitivity from 20 charge kicks, pushing by the tail current, the varactor bias network
     - high-passed by the loop, then low-passed by the divider's injection lock
   * - Divider (ILFD)
     - the same, with the divider running free at the same band and control voltage
     - high-passed by its own injection lock
   * - Pump
     - mismatch of the up and down currents at the locked control voltage
     - as a detector input, low-passed by the loop
   * - Filter
     - noise current of the filter into the control node
     - as a detector input
   * - Detector
     - edges of the detector and of the pump's switch drivers
     - as a detector input
   * - Dividers
     - edges of the divide-by-2 and divide-by-5
     - as a detector input
   * - Output
     - edges of the CML-to-CMOS buffer and the duty corrector
     - directly

Oscillators
-----------

Each oscillator runs once at the locked band and control voltage, with 20 triangular charge kicks of 5 fC and 4 ps between its outputs at 200 time steps a cycle. The kicks come every 2.5 cycles in the VCO and every 2 cycles in the divider, with a twentieth of a cycle added so that they sample the whole cycle. Every zero crossing of the differential output is fitted at once with a smooth background, a step at each kick and the phase drift that the amplitude jump after each kick turns into. The steps give the impulse sensitivity in rad/C at the phase of each kick, counted from the rising zero crossing, and a Fourier series of three harmonics is fitted to them. Amplitude-to-phase drift slower than a decay of 0.9 a half cycle is left to the background, and the tail's slow noise reaches the phase through the pushing below instead.

Twelve bias points are taken from the cycle before the first kick. At each, both outputs and the common node of the cross-coupled pair are held at their values by sources, and ``.noise`` gives the noise current into the tank (half the difference of the two held currents) and the tail's own noise current, from 1 kHz to 100 MHz and at the first three harmonics of the carrier. The tank current is weighted by the sensitivity as in the impulse sensitivity theory (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998, its treatment of cyclostationary noise sources):

.. math::

   S_\phi(f) = \frac{\left|\langle g\,\sqrt{S_i(f)}\rangle\right|^2 + \sum_{n=1}^{3} 2\left|\langle g\,\sqrt{S_i(n f_0)}\,e^{-jnx}\rangle\right|^2}{(2\pi f)^2}

where g is the sensitivity in rad/C, x the phase of the bias point and the angle brackets a mean over the bias points. The tail's current reaches the tank through the pair with a sign that changes over the cycle, so its share in each side is found at each bias point by an AC current at the common node and kept with its sign. The tail's slow noise acts through frequency pushing instead, found from two 5 ns runs at 50 steps a cycle that differ by 20 uA taken from the common node.

A varactor's capacitance follows the voltage between its gate and its bulk, so the slow noise of the varactor bias network moves the frequency. Every varactor adds to the tuning gain with the same sign, so the tuning gain times the largest of the varactors' gate-to-bulk noise densities bounds their joint frequency noise. The bound is used, with the VCO's gain at the band and a third of it for the divider, whose tank is a replica.

The divider follows the VCO below the corner of its injection lock and keeps its own noise above it. The lopsided lock range is taken as an Adler range about its own centre (R. Adler, "A Study of Locking Phenomena in Oscillators", Proceedings of the IRE, 1946), so the corner is half the fitted lock range times the cosine of the locked phase, at the fitted detuning of the band.

Pump and filter
---------------

In lock both pump currents reach the control node for the detector's on-time in every reference cycle, and only their difference moves it. The pump idles with both currents steered into its replica node, which only capacitance loads and the servo holds at the control voltage. The mismatch current is therefore that capacitance times the rate of change of the node's voltage, which keeps the servo's suppression of slow mismatch. Its density comes from ``.noise`` of the replica node, and the capacitance from an AC test on a second pump whose replica node is held. Slow mismatch is scaled by the square of the on-time duty, and the white part, which every harmonic of the reference folds down, by the duty. The filter's own noise is its short-circuit noise current at the control node. Both currents are referred to the detector input by dividing by Icp times the reference frequency.

Edges
-----

A noise charge on a node during its edge moves the crossing by the charge over the node's capacitance times its slew, and the restoring conductance before the crossing shortens the node's memory of it (A. A. Abidi, "Phase Noise and Jitter in CMOS Ring Oscillators", IEEE Journal of Solid-State Circuits, 2006, its treatment of noise during a switching transient). A charge q at time t moves the crossing by

.. math::

   \Delta t = \frac{q}{C\,\mathrm{d}V/\mathrm{d}t}\,\exp\left(-\int_t^{t_c} \frac{G}{C}\,\mathrm{d}t'\right)

which weighs the white noise current into a variance of the crossing time and the flicker current into a 1/f density. For each path a short transient (10 ps steps) runs with real drivers and loads, and the nodes that lead to the output edge are traced back through the blocks' transistor stacks, gates and couplers. A node joins when it crossed at most 150 ps before the node that it drives. At four times along each node's edge the node is simulated alone, with its neighbours held at their values at that time, the nodes inside its transistor stacks free, and a meter on it. ``.noise`` gives its noise current from 100 kHz to 1 GHz, and an AC test at 100 MHz gives its conductance and capacitance. The white variance of every edge is spread over half its own rate.

.. list-table::
   :header-rows: 1

   * - Path
     - Drive and loads
     - Edge
   * - Output
     - c2c from a 2 GHz tank of 0.8 V peak differential through 100 Ohm, dcc at trim code 32, the clock tree's sg13g2_buf_16 and 50 fF on clk_out, a divide-by-2 on the c2c output
     - rising clk_out, 2.0 GHz
   * - Dividers
     - div2 and div5 clocked at 2 GHz through a sg13g2_inv_4, the feedback loaded by a divide-by-2 and two inverter inputs
     - rising feedback, 200 MHz
   * - Detector
     - pfd and cp, reference and feedback in phase through sg13g2_inv_1, each with its divide-by-2
     - both edges of both switch gates, 200 MHz

The detector's charge error is the up pulse's width less the down pulse's, so the four switch edges carry signs, and the reset path common to both pulse ends cancels.

Loop shaping
------------

The open loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco} Z(s)}{N s} \cdot \frac{1}{1 + s/\omega_L}

where Z is the filter's impedance, N = 30 and the last factor is the divider's injection lock. The time-error transfers to the 2.0 GHz clock are the following.

.. list-table::
   :header-rows: 1

   * - Source
     - Transfer of its time-error density
   * - VCO
     - :math:`|L/(1 + G)|^2`, L being the lock's low-pass
   * - Divider
     - :math:`|(1 - L)/(1 + G)|^2`
   * - Pump, filter, detector, dividers, reference
     - :math:`|G/(1 + G)|^2`
   * - Output
     - 1

Every band that reaches 6.0 GHz between 0.35 and 0.85 V is shaped with its own gain, pump current and lock corner, and the worst band is reported. The oscillators' noise is simulated at the band nearest 0.6 V only.

Reference profile
-----------------

The specification's row takes the reference as noiseless. For the datasheet, ``jitter_with_reference_ps`` adds a reference with a flat single-sideband phase noise of -150 dBc/Hz at 200 MHz, referred to the detector input.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - jitter_ps
     - integrated random jitter of the 2.0 GHz clock, 10 kHz to 100 MHz, rms, reference noiseless (estimate)
   * - jitter_with_reference_ps
     - the same with the stated reference profile
   * - jitter_vco_ps, jitter_ilfd_ps, jitter_pump_ps, jitter_filter_ps, jitter_detector_ps, jitter_dividers_ps, jitter_output_ps
     - each source alone
   * - jitter_band_code
     - the band that gave the worst total
   * - vco_phase_noise_1mhz_dbc
     - free-running VCO at 1 MHz offset, at its own carrier
   * - vco_isf_misfit_pct, ilfd_isf_misfit_pct
     - rms misfit of the fitted sensitivity to the kicks
   * - ilfd_lock_corner_mhz
     - corner of the divider's injection lock at that band
   * - jitter_edge_nodes, jitter_cpu_s
     - nodes traced on the three edge paths, and the estimate's own ngspice CPU time

``phase_noise.csv`` in the estimate's folder holds the phase noise of the 2.0 GHz clock by source from 1 kHz to 1 GHz, and ``doc/plots/plot_noise.py`` draws it.

Results
-------

The figures below are model estimates from ``.noise`` and simulated
sensitivities on schematic netlists, not simulated random jitter. They come from
the model bench of commit 26a1fc2 on the netlists of e9869dd (``signoff sim
signoff/rudil.toml model --corner C -j 1``, one run a corner), whose block
measurements feed the estimate. The CI run of 4a5a995 printed jitter_ps of 0.45,
0.47 and 0.54 ps at typical, slow and fast.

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

The worst corner is fast, at 0.534 ps against the specification's 1.5 ps and its
stretch of 1.1 ps. The model bench's lock-range staircases stop once they cover
the detunings that the tuning tables reach, so the divider's lock range is a
lower bound, its lock corner comes out low and the divider's share is
pessimistic. The total exceeds the architecture's budget of 0.5 ps at fast only,
and the VCO (0.19 to 0.39 ps against 0.1 ps) and the divider (0.15 to 0.32 ps against
0.1 ps) exceed their lines at every corner. The detector and the dividers set
the noise inside the loop's bandwidth with the flicker of their edges, and the
VCO and the divider set it from the bandwidth up to a few tens of MHz.

.. figure:: plots/noise.png

   Estimated phase noise of the 2.0 GHz clock by source at typical (schematic), from the model bench run at typical on commit 101eb0f, drawn by ``doc/plots/plot_noise.py`` from its ``phase_noise.csv``.

Limits
------

- Noise currents are found at fixed bias points, which takes every node as quasi-static at the oscillators' and edges' own rates. The divider and the VCO are simulated apart, the divider running free with its injection inputs at the supply.
- The impulse sensitivity includes amplitude-to-phase conversion up to a decay of 0.9 a half cycle. Slower conversion enters only through the tail's pushing, and the slow noise of the pair and the tank is weighted by the sensitivity's mean.
- The varactor bias noise is an upper bound, as if a single varactor group carried the whole tuning gain.
- The buffer's noise is counted at the output only. Its share that the feedback path also carries would be partly corrected by the loop inside the bandwidth.
- The detector and pump drivers are simulated with their reference and feedback edges in phase, and the duty corrector at its untrimmed code.
- The oscillators' noise is simulated at the band nearest 0.6 V only. Other accepted bands change only the loop's shaping.

Design notes
------------

VCO line of the budget
   The VCO line is missed at every corner (Results). In the estimate's first run
   (commit 7daeca1, schematic, typical, before the VCO tail moved to the vdd/R
   reference) the free-running VCO reached -103 dBc/Hz at 1 MHz from its carrier,
   while its tank, pair and coils alone gave about -114 dBc/Hz. The difference is
   slow noise of the tail current, which pushes the frequency by about 4 MHz/mA
   at typical, and the thermal noise of the varactor bias resistors through the
   tuning gain. The tail copies the bias block's reference with no filter on the
   gate line, so the reference's noise reaches the tail multiplied by the mirror
   ratio. An RC low-pass on the gate lines of both tails (nbias_vco and
   nbias_ilfd) with its corner well below 1 MHz would remove most of it. It is
   not made, because the total stays well inside the specification.
