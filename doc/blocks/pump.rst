Bias, charge pump, loop filter and window comparators
=====================================================

Bias
----

The bias block is a constant-gm core of two NMOS devices in a 1:4 ratio with a
37 um rppd source resistor and a PMOS mirror, carrying 10 uA a branch. Five-fold
PMOS copies feed three diode-connected sg13_lv_nmos devices (w=2u l=0.5u), one for
each of nbias_vco, nbias_ilfd and nbias_c2c, so a consumer mirrors 50 uA for every
2 um of width at l=0.5u. A weak long PMOS holds a start-up node high and pulls the
PMOS gate down until the core conducts, after which a copy of the core drains it.
vinj is the gate-drain of a small long NMOS (w=0.55u l=2u) at about 2 uA, so it
follows the NMOS threshold as the injection pair needs.

iref_cp does not come from the core. A PMOS-input amplifier forces a quarter of
vdd, taken from a 208 kOhm rppd divider, across a 12 kOhm rppd resistor, and a
PMOS copy of that current leaves through iref_cp. The pump current is then
proportional to vdd/R(rppd), so the product of pump current and filter resistance
holds over temperature and the resistor corner.

With en low every PMOS gate goes to vdd, every nbias output and vinj to vss, and
the amplifier's mirror loses its path to vss through a footer, which leaves a few
nA to 0.3 uA of supply current.

.. list-table:: Bias figures (bench bias, schematic, consumer mirror drawing through 13 kOhm)
   :header-rows: 1

   * - Corner
     - Mirror copy
     - nbias
     - vinj
     - iref_cp
     - Power
     - Start-up
   * - typical
     - 49.0 uA
     - 0.561 V
     - 0.451 V
     - 25.4 uA
     - 0.283 mW
     - 0.91 us
   * - slow
     - 49.2 uA
     - 0.628 V
     - 0.504 V
     - 21.2 uA
     - 0.271 mW
     - 0.91 us
   * - fast
     - 50.0 uA
     - 0.508 V
     - 0.408 V
     - 30.4 uA
     - 0.305 mW
     - 0.88 us

Start-up is the time to 45 uA in the mirror with the supply ramped from 0 V over
1 us. The power includes the three 50 uA diodes and iref_cp. The bench runs in a
few CPU seconds.

Charge pump
-----------

The pump steers a sink current and a source current between vctrl and a replica
node rep. iref feeds an NMOS diode (w=8u l=2u), and sink legs of 8, 4 and 8 such
units give 200, 300, 400 and 500 uA for icp1:icp0 = 0 to 3. An NMOS feeder of
0.85 unit drives a PMOS diode whose legs copy the same code, and a wide PMOS trim
device (w=96u l=0.5u) supplies the rest of the source current. Each current passes
a pair of 32 um switches, one to vctrl and one to rep. The PMOS switches sit in
their own well, tied to psrc, to avoid body effect at 0.85 V.

A replica amplifier compares rep with vctrl and moves the trim gate until the
idle currents, which both flow into rep, are equal at the present control voltage.
rep then sits within 6 mV of vctrl at every corner from 0.35 to 0.85 V, so psrc and
nsrc do not step when they are steered, and the source matches the sink over the
whole window without cascodes. The amplifier runs on 2 uA with 1 pF on the trim
gate and 0.5 pF on rep, and settles a 50 mV step of vctrl in about 60 ns with 25%
overshoot at every corner. It has to be that quick because the filter resistor
steps vctrl at every pulse, and a rep that lags lets psrc and nsrc (about 0.4 pF)
share charge with vctrl whenever they join it.

Chains of inverters drive the four switch gates with 25 ps edges that cross near
mid-supply, so each pair breaks briefly before it makes and never joins vctrl to
rep. The charge of a pulse then runs from the replica switch opening to the
control switch opening, two edges of the same polarity, and does not depend on the
switch thresholds. Both windows open on a complement input (upb, dnb) and close on
a true input (up, dn). Equal true-to-complement skews in the detector's two
flip-flops therefore narrow both pulses alike. A difference between those two
skews moves the balance by about 0.7 ps for each ps. Each input sees about 3 um of
gate (about 5 fF).

.. list-table:: Pump currents (scratch deck, ideal 25 uA reference, idle current at 0.6 V, typical)
   :header-rows: 1

   * - icp1:icp0
     - 0
     - 1
     - 2
     - 3
   * - current
     - 210 uA
     - 313 uA
     - 416 uA
     - 519 uA

At 0.35 V the same codes give 197, 295, 393 and 490 uA. The mismatch between the
source and sink currents, measured 0.8 ns into a 1 ns pulse with both currents on
a fixed vctrl, is within 1.4% at every code, corner and control voltage from 0.35
to 0.85 V, except -2.5% at code 0, 0.6 V, fast. With ideal aligned drives at code
2 the pump leaves at most 2.5 fC a cycle at zero offset (8 ps at 0.35 V fast, 5 ps
or less elsewhere) and delivers 0.28 to 0.47 fC for each ps of offset. With the bias block's iref_cp and code
2 the pump draws 0.63 mW at typical, 0.50 mW at slow and 0.80 mW at fast, because
iref_cp follows vdd/R.

Loop filter
-----------

The filter has C2 from vctrl to vss, and R in series with C1 from vctrl to vss,
all of rppd and cap_cmim. The values follow the linear loop design for 400 uA
and 150 MHz/V and are meant to be rescaled from the measured VCO gain.

.. list-table:: Filter values
   :header-rows: 1

   * - Element
     - Value
     - Device
   * - R
     - 10 kOhm
     - rppd w=2u l=76u
   * - C1
     - 45 pF
     - cap_cmim w=50u l=50u m=12
   * - C2
     - 1.2 pF
     - cap_cmim w=20u l=40u

An rppd divider of 7, 5, 5 and 7 parts draws 6.5 uA and gives taps at 0.350,
0.600 and 0.850 V at 1.2 V, in proportion to vdd at the other corners. While
preset is high a 1 kOhm pair stiffens the 0.6 V tap to about 0.5 kOhm, and two
transmission gates tie vctrl and the C1 node to it. From 0 V the 46 pF settle to
0.602 V at typical, 0.572 V at slow (tap 0.570 V) and 0.636 V at fast (tap 0.630 V)
within 0.3 us, drawing 0.55 mA. The stiffening pair turns off two gate delays
after the transmission gates, and the release moves vctrl by less than 0.2 mV.

Window comparators
------------------

Each comparator is a five-transistor amplifier, a common-source stage and an
output inverter, biased by long devices whose gates sit at a rail, so about 1 to
2.5 uA each with no bias input. The low comparator has a PMOS pair for inputs near
0.35 V and the high comparator an NMOS pair for inputs near 0.85 V. A long weak
device steers a little of the tail current towards the present state, which
gives about 10 mV of hysteresis. vctrl only meets two 2u x 0.5u gates. With en
low both outputs are held at 0.

.. list-table:: Trip points (scratch deck, 30 mV/us ramp, schematic)
   :header-rows: 1

   * - Corner
     - vtap_lo
     - vlow falls, rises
     - vtap_hi
     - vhigh rises, falls
   * - typical
     - 0.350 V
     - 0.356, 0.347 V
     - 0.850 V
     - 0.860, 0.850 V
   * - slow
     - 0.332 V
     - 0.339, 0.329 V
     - 0.808 V
     - 0.821, 0.808 V
   * - fast
     - 0.367 V
     - 0.374, 0.365 V
     - 0.893 V
     - 0.901, 0.893 V

Pump bench
----------

bench/pump.py first finds the band code nearest 6.0 GHz at 0.6 V in at most four
VCO runs, then measures the VCO gain at each lock point from two runs 0.1 V apart.
For each of 0.35, 0.6 and 0.85 V it runs detector, pump, filter, window
comparators and the VCO bank's varactor load from a preset control voltage, with
200 MHz reference and feedback clocks through kit inverters, and integrates the
pump current over two whole reference cycles. A bracketed secant search on the
feedback delay, at most three runs, finds the offset of zero net charge, and
stops with an error when the first two runs' charge moves by less than a quarter
of the expected amount, as it does in a dead zone. The spur
is 20 log10(Kvco |V1| / (2 fref)), with V1 the control voltage's 200 MHz component
after a linear drift is removed. The bench prints the worst phase error and spur
over the three control voltages. The equilibrium runs use reltol=1e-4. The
pickers (charge per cycle, Fourier component, balance search, worst case) are in
bench/measure_pump.py.

With the detector now in the repository (analog/pfd.spice) the bench stops at
typical with a dead-zone error (bench pump through signoff, 27 s CPU). That
detector gates its outputs with its own reset net, so up and dn are high for
about 80 ps and only reach 0.93 V, and upb and dnb dip to 0.26 V for about 60 ps.
Such pulses do not pass the pump's drivers, and the charge does not move with
the offset. The pump needs both outputs high together for about 300 ps or more
at full swing. With ideal aligned drives and both-on widths of 100, 150, 200 and
300 ps, the net charge at zero offset is 48, 14, 4.1 and 0.8 fC a cycle. A
scratch copy of the detector with a sg13g2_dlygate4sd3_1 added in its reset chain
gives the figures below.

.. list-table:: Pump bench with the detector's reset chain lengthened (scratch copy, schematic, code 2)
   :header-rows: 1

   * - Corner
     - Phase error
     - Spur
     - Kvco range
     - Pump power
     - CPU
   * - typical
     - 11.3 ps
     - -60.0 dBc
     - 157 to 222 MHz/V
     - 0.63 mW
     - 106 s
   * - slow
     - 10.3 ps
     - -58.1 dBc
     - 136 to 211 MHz/V
     - 0.50 mW
     - 156 s
   * - fast
     - 12.8 ps
     - -62.0 dBc
     - 152 to 236 MHz/V
     - 0.80 mW
     - 127 s

The worst spur is at 0.35 V, where the ripple's 200 MHz component is 2 to 2.7 mV.

The figures below come from the same script run with stand-in detectors, made
before the detector block existed. Stand-in A is two kit flip-flops with a
delayed reset whose Q and QN outputs drive the pump directly. Stand-in B takes
each complement from an inverter and each true output through a pass gate. The
figures measure the stand-in's skews as well as the pump.

.. list-table:: Pump bench with stand-in detectors (schematic, code 2)
   :header-rows: 1

   * - Corner
     - Detector
     - Phase error
     - Spur
     - Kvco range
     - Pump power
     - CPU
   * - typical
     - A
     - 13.0 ps
     - -65.0 dBc
     - 142 to 191 MHz/V
     - 0.63 mW
     - 78 s
   * - slow
     - A
     - 19.7 ps
     - -62.3 dBc
     - 117 to 185 MHz/V
     - 0.50 mW
     - 109 s
   * - fast
     - A
     - 10.4 ps
     - -67.0 dBc
     - 134 to 208 MHz/V
     - 0.80 mW
     - 94 s
   * - typical
     - B
     - 4.5 ps
     - -62.1 dBc
     - 142 to 191 MHz/V
     - 0.63 mW
     - 85 s

The phase error is worst at 0.35 V in every row. The run with stand-in B at the
slow corner stopped with an error, because the VCO in the repository at that
time gave a negative gain between 0.8 and 0.9 V; its two completed points gave
8.3 ps and -59.0 dBc at 0.35 V. The mismatch row (10 samples) has not been run
on a working detector.

Design notes
------------

Wide single-finger devices.
   A single-finger sg13_lv device wider than about 16 um is wrong in the PSP card
   (w=64u l=0.5u gave less current than w=8u). Every wide device uses ng or m to
   keep fingers near 8 um.

Bias power-down leakage.
   With en low, 50 uA flowed from the pulled-up amplifier output through the
   input pair into the mirror diode. A footer under the mirror load now cuts
   that path.

Preset release kick.
   The PMOS half of the stiffening pair stayed on after the NMOS half opened and
   pulled vctrl up by 0.13 V through the still-closed gate. The pair now switches
   two gate delays after the gates, and the kick is below 0.2 mV.

Switch drop at 0.85 V.
   With the body at vdd the PMOS switch dropped 0.18 V at 400 uA and starved the
   source. The PMOS switches now sit in a well tied to psrc.

Trim disturbed during pulses.
   A Miller capacitor from rep to the trim gate carried the replica node's jump
   during each pulse onto the trim and cost 26 fC a cycle. The trim gate now has
   its own dominant pole to vdd.

Slow edges from the detector.
   Driven straight from kit flip-flops, the 32 um switch gates had 300 ps edges
   that crossed near mid-supply, and psrc jumped 0.25 V at every pulse. Local
   inverters now drive each gate with 25 ps edges.

Drivers from one input.
   Driving each switch pair from up or dn alone removes the detector's skew, but
   the window then ends on one rising and one falling edge, and the switch
   thresholds left 3.7 fC at 0.35 V and -5.0 fC at 0.85 V. The four-input drive
   was kept, with the complement order described above.

Charge noise in the search.
   At the default reltol the net charge of a run came out at 8.0 fC against 4.0 fC
   with 5 ps steps. reltol=1e-4 gives 4.1 fC with a sixth of the time points.

Servo range at slow and 0.85 V.
   rep sat 18 mV below vctrl because the amplifier's output reached its tail. A
   wider trim device and a narrower input pair keep rep within 6 mV.

Fourier drift removal.
   A least-squares line removed 3.5% of a sinusoid over whole cycles. The drift is
   now taken from the first and last cycles' means, which a periodic part does not
   change.

Servo too slow.
   With 10 pF on the trim gate and 2 pF on rep the servo took 250 ns, while the
   filter resistor steps vctrl at every pulse. psrc and nsrc then shared charge
   with vctrl each time they joined it, which acts as about 12 kOhm from vctrl to
   rep and cut the charge near balance to 0.22 fC/ps, against 0.40 fC/ps on a
   stiff node. 1 pF, 0.5 pF and a 2 uA amplifier settle in 60 ns and restore
   0.34 to 0.40 fC/ps at typical.

Short detector pulses.
   The repository's detector gives both-on pulses of about 80 ps that stop short
   of the supply, and the bench reported a dead zone. Not fixed in the pump. A
   longer reset chain in the detector (about 300 ps both-on) restores it.

Detector skew.
   With the up pair opened by upb and the down pair opened by dn, the Q-to-QN
   skew of the stand-in flip-flops left -23 to -39 ps, and a pass-gate stand-in
   +22 to +44 ps. The down pair now opens on dnb and closes on dn, like the up
   pair, and the same stand-ins give 4.5 to 19.7 ps.
