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
and 150 MHz/V. The measured VCO gain is 216 MHz/V, and the loop keeps these
values by running the pump at code 1 (300 uA), as ``doc/loop.rst`` describes.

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

The loop runs the pump at code 1 (300 uA nominal) for the measured VCO gain, so the bench does too. The figures below come from ``signoff sim -j 4 signoff/rudil.toml pump --corner typical,slow,fast`` with the committed detector, whose on-time is 298 ps at typical (schematic).

.. list-table:: Pump bench at code 1 (schematic)
   :header-rows: 1

   * - Corner
     - Phase error
     - Spur
     - Kvco range
     - Pump power
     - CPU
   * - typical
     - 12.6 ps
     - -66.0 dBc
     - 158 to 223 MHz/V
     - 0.51 mW
     - 197 s
   * - slow
     - 46.6 ps
     - -64.1 dBc
     - 137 to 212 MHz/V
     - 0.41 mW
     - 213 s
   * - fast
     - 12.1 ps
     - -68.1 dBc
     - 153 to 236 MHz/V
     - 0.64 mW
     - 184 s

With 10 mismatch samples the phase error is 10.9 to 30.2 ps at typical and 10.6 to 23.4 ps at fast. At slow one sample of ten stopped with the dead-zone error at 0.35 V. The slow corner's 46.6 ps misses the specification's 40 ps. At code 2 (400 uA) the same bench gave 10.1, 11.4 and 11.0 ps at the three corners, which points to the smaller current at slow (about 250 uA from the bias block's iref_cp), against which the switches' residual charge weighs more. The cause has not been isolated. It is listed in ``signoff/pending``.

The equilibrium runs give every node 1 GOhm to ground. Without it, gmin stepping failed in half of the mismatch samples, source stepping found an operating point that did not hold the preset control voltage, and the bench stopped when the control voltage left 0.35 V.
