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
their own well, tied to psrc, to avoid body effect at 0.85 V. The pump and its
servo are enabled by en, with the bias.

A replica amplifier compares rep with vctrl and moves the trim gate until the
idle currents, which both flow into rep, are equal at the present control voltage.
rep then sits within 6 mV of vctrl at every corner from 0.35 to 0.85 V, so psrc and
nsrc do not step when they are steered, and the source matches the sink over the
whole window without cascodes. The amplifier runs on 2 uA with 1 pF on the trim
gate and 0.5 pF on rep, and settles a 50 mV step of vctrl in about 60 ns with 25%
overshoot at every corner. It has to be that quick because the filter resistor
steps vctrl at every pulse, and a rep that lags lets psrc and nsrc (about 0.4 pF)
share charge with vctrl whenever they join it.

Four equal chains of three inverters (2u/1u, 4u/2u, 8u/4u) drive the switch gates
with 25 ps edges that cross near mid-supply, so each pair breaks briefly before it
makes and never joins vctrl to rep. up drives the source's vctrl switch and upb its
replica switch. The down pair takes crossed inputs, dnb for the vctrl switch and dn
for the replica switch, which gives its chains the same three stages. The charge
of a window runs from the replica switch opening to the control switch opening.
The up window opens on upb and closes on up, and the down window opens on dn and
closes on dnb. At slow the down window opens within 3 ps of the up window and
closes 19 ps after it, because the detector's complement outputs lag their true
outputs by that much at the end of a pulse (scratch run with meters in the switch
drains, schematic). Each input sees one 2u/1u stage (about 5 fF).

The first cut had three stages on the up pair and two on the down pair, with a weak
first down stage to make up the delay. Its down window opened and closed about
37 ps after its up window at typical and at slow, and in that time one current
alone stepped vctrl by about 10 mV, which psrc and nsrc then shared with it. With
the same detector and the method of the pump bench (fb buffer driven by div5,
schematic), the first cut's balance moved by 20 ps over the window at typical and
by 18 ps at slow, and the equal chains move it by 2.0 and 3.4 ps. The 200 MHz
ripple on vctrl fell from 0.53 to 0.83 mV to 0.19 to 0.26 mV at slow, and from 0.47
to 0.81 mV to 0.47 to 0.68 mV at typical.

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
to 0.85 V, except -2.5% at code 0, 0.6 V, fast. These figures are from the first
cut, whose current sources and switches are unchanged.

Hold and release
----------------

preset drives the filter's preset gates and the detector's hold input together.
While it is high, vtune is held at the middle tap and up and dn stay low, so the
servo settles with no pulse to disturb it. The pump and servo start with en at
Start, and closing the loop is the release of preset alone.

.. list-table:: Servo settling after en rises, preset high (scratch run with bias, pump, filter, window comparators, both banks and the held detector, no clocks, schematic)
   :header-rows: 1

   * - Corner
     - rep within 5 mV of vtune
     - rep within 2 mV of vtune
   * - typical
     - 380 ns
     - 390 ns
   * - slow
     - 497 ns
     - 599 ns
   * - fast
     - 273 ns
     - 281 ns

rep stays far from vtune for the first 200 to 300 ns, while the bias starts. The
band search takes about 4 us after Start, so the servo has settled long before
preset is released.

hold clears the detector's flip-flops at once, and its release waits for the next
falling edge of ref. The reset chain frees the flip-flops about 0.5 ns later, near
mid-cycle. The oscillator runs free during the band search, so ref and fb can be
at any phase when preset falls. A release just after a reference edge would let
the detector miss that edge and catch its feedback edge alone, which gives a down
pulse of most of a cycle for a reference that leads. With the retimed release the
first edge the detector sees is the earlier one of a pair, so its first pulse has
the right sign for any phase error from about -2 ns to +2.5 ns.

The pump bench checks this in every run. It releases hold 0.5 ns after a reference
edge whose feedback edge follows 1.5 ns later, and fails if up or dn pulses before
the end of the run. A copy of the detector whose hold reaches the reset gate
through a plain buffer fails that check with a down pulse (pump bench, typical,
schematic).

Loop filter
-----------

The filter has C2 from vctrl to vss, and R in series with C1 from vctrl to vss,
all of rppd and cap_cmim. The values follow the linear loop design for 400 uA
and 150 MHz/V. The measured VCO gain is 216 MHz/V, and the loop keeps these
values by running the pump at code 1 (300 uA), as Closed loop, section Filter, describes.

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
low both outputs are held at 0. vlow is 1 below the low tap and vhigh is 1 above
the high tap, and the pump bench fails on any other reading.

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

bench/pump.py runs the detector, pump, filter, window comparators and both banks'
varactors as the loop holds them. ref comes from a 30 ps source through a
sg13g2_buf_2. fb comes from a sg13g2_buf_2 fed by a kit inverter, which stands for
the output stage of div5. Each input carries 10 fF of wire and a div2 for its
100 MHz logic clock, and vtune carries 30 fF. The pump runs at the loop's code 1.
The bench does four things.

1. A DC sweep reads vlow and vhigh at a quarter, a half and three quarters of
   vdd, and fails unless they follow the stated polarity.
2. The start run checks the retimed release (Hold and release) and measures the
   delay from the two sources to the pins, which places the later edges.
3. At each control voltage, a run holds the detector until the first falling
   reference edge, then gives four cycles with the reference leading by 20, -10,
   -10 and 20 ps. The charge into vctrl is integrated from 0.5 ns before each
   edge to 2.5 ns after it. The slope between the two pairs is the pump gain,
   and the balance is the mean offset less the mean charge over that slope.
4. Two VCO runs at code 8, 0.55 and 0.65 V, give the VCO gain. The spur is
   20 log10(Kvco V1 / (2 fref)), with V1 the 200 MHz component of vctrl over the
   first three cycles.

Each pair of stepped cycles holds one even and one odd cycle, because the div2
loads change state every cycle and move the detector's response by about 1 fC.
The bench fails if the charge falls as the reference leads further, or if the
gain leaves 150 to 600 uA, which catches a reversed or dead pump. The offsets are
read at the pins at half supply.

The corner runs measure 0.35, 0.6 and 0.85 V. The balance moves by at most 3.4 ps
over that range at the three corners (6.8 ps at the crossed corners) and is largest
at 0.6 V at typical, so a mismatch sample measures 0.6 V alone and skips the VCO runs, which only the
spur needs. The equilibrium runs use reltol=1e-4, because 4e-4 moved the balance
by up to 3.4 ps at slow. Every node has 1 GOhm to ground, so that gmin stepping
keeps the preset control voltage, and the held detector's nodes get a nodeset,
which cuts the operating point from about 2400 Newton iterations to 740.

A kit inverter stands in for div5 because the divider and its 1 GHz clock took half
of each run. With the fb buffer in place the two sources give balances within
1.4 ps of each other at every corner and control voltage (pump bench method,
schematic).

Static phase error in the loop and in the bench
-----------------------------------------------

The first transistor loop settled at -28.8 ps at typical, while the first pump
bench gave +12.6 ps. The difference came from the detector's inputs. In the loop,
ref came from a sg13g2_buf_2 with no wire, and fb straight from the output stage of
div5 (1u/2u) with 10 fF of wire, the fb div2 and the detector. fb then rose in
110 ps (10 to 90%) against 59 ps for ref at typical. The detector's delay grows by
about a third of its input edge time, so its fb path was 17 ps slower than its ref
path at typical, 25 ps at slow and 11 ps at fast (scratch deck of the detector
alone, schematic). The first bench drove both inputs from kit inverters with equal
loads and saw none of it. With the first-cut pump and the loop's drive, a scratch
run of the first three cycles balanced at -20.8 ps at 0.6 V and typical, where the
loop settled (band code 6, 1.1 MHz below 6.0 GHz at the preset). The remaining
8 ps were not isolated.

rudil now drives fb from a sg13g2_buf_2 after div5, like ref, and gives ref the
same 10 fF of wire as fb. With equal edges the two paths through the detector
differ by at most 3 ps at every corner (detector alone). The bench drives and
loads both inputs as rudil does, so the loop and the bench see the same detector.

Results
-------

Every figure below is from the schematic, run by ``signoff sim signoff/rudil.toml
pump`` at the corner named, with the committed detector and pump at code 1.

.. list-table:: Pump bench at code 1 (schematic)
   :header-rows: 1

   * - Corner
     - Balance at 0.35, 0.6, 0.85 V
     - Phase error
     - Spur
     - Ripple
     - Kvco at code 8
     - Pump gain
     - Pump power
   * - typical
     - +3.2, +4.6, +3.2 ps
     - 4.6 ps
     - -73.3 dBc
     - 0.44 mV
     - 198 MHz/V
     - 278 uA
     - 0.52 mW
   * - slow
     - +5.3, +8.7, +5.7 ps
     - 8.7 ps
     - -76.7 dBc
     - 0.29 mV
     - 202 MHz/V
     - 232 uA
     - 0.42 mW
   * - fast
     - +2.0, +1.4, +1.1 ps
     - 2.0 ps
     - -70.9 dBc
     - 0.60 mV
     - 191 MHz/V
     - 332 uA
     - 0.65 mW

The crossed corners were run once, with ``--at temp=-40`` at slow and ``--at temp=105
--at vdd=1.14`` at fast.

.. list-table:: Pump bench at the crossed corners (schematic)
   :header-rows: 1

   * - Corner
     - Balance at 0.35, 0.6, 0.85 V
     - Phase error
     - Spur
     - Kvco at code 8
   * - slow at -40 C
     - +3.1, +9.9, +9.5 ps
     - 9.9 ps
     - -75.5 dBc
     - 185 MHz/V
   * - fast at 105 C and 1.14 V
     - +3.7, +1.3, -2.4 ps
     - 3.6 ps
     - -69.2 dBc
     - 221 MHz/V

A positive balance means that fb lags ref in lock. The specification's 40 ps holds
at every corner, and so do the spur's -42 dBc and its stretch goal of -45 dBc.
Kvco is measured at one point, code 8 and 0.6 V. The first pump bench found local
gains of 137 to 236 MHz/V over the window at the code nearest 6.0 GHz, at most 24%
above the figures here, which would raise the spur by less than 2 dB.

With 10 mismatch samples at 0.6 V the balance lies between -13.9 and +24.0 ps at
typical, which is the specification's row. The same bench at slow gave -12.8 to
+32.8 ps and at fast -13.9 to +17.4 ps (one earlier run of each, with the same
equilibrium runs and a start run that released hold 0.25 ns after the reference
edge). The widest sample at slow balances outside its own stepped offsets, at
+32.8 ps, and is extrapolated.

A run of 16 stepped cycles at 0.6 V, centred on the balance, checks that four
cycles suffice although the servo keeps moving under the pulses for about 40 ns.
The four groups of four cycles gave +4.65, +4.92, +4.95 and +4.99 ps at typical and
+9.63, +9.35, +9.27 and +9.33 ps at slow (scratch runs of the bench's own decks,
schematic), so the first group is within 0.4 ps of the settled value.

Bench cost
----------

.. list-table:: CPU time of the pump bench (signoff sim, one thread)
   :header-rows: 1

   * - Run
     - CPU
   * - typical
     - 100 s
   * - slow
     - 82 s
   * - fast
     - 98 s
   * - 10 samples at typical
     - 25 to 33 s each, 294 s in all
   * - CI in all
     - 574 s (9.6 core-minutes)

A corner run spends 21 to 31 s on each equilibrium run, 9 to 10 s on the two VCO
runs, 2 to 4 s on the start run and under 1 s on the DC sweep. The same runs took up to 1.6
times as long while other simulations shared the machine.

Design notes
------------

**Phase error of 46.6 ps at slow in the first bench.** The first-cut pump measured
by this bench with equal inputs gave at most 11.7 ps at slow, so the 46.6 ps was
not reproduced. The first bench's search moved the feedback by up to 60 ps a step
and took the balance from a secant through its two best points. Away from the
balance each pulse carries net charge, vctrl steps and psrc and nsrc share charge
with it, and at slow the charge moves with the offset at about half the pump
current (0.12 to 0.16 fC/ps in scratch runs 40 to 100 ps from the balance, against
0.24 fC/ps near it). That is the likely cause. The bench now steps by 15 ps
around a centre placed from the start run, and fails when the slope leaves 150 to
600 uA. The pump's drive chains were made equal, which keeps the balance within
3.4 ps over the window.

**Static phase error of the loop against the bench.** The cause was the unequal
edges at the detector's inputs and the fix is the fb buffer and equal wires in
rudil (Static phase error in the loop and in the bench).

**First stepped cycle at slow.** With the first edge at 1.2 ns the detector's reset
chain had not yet freed the flip-flops after the bench released hold, and the first
cycle carried a wrong charge (balance 21.7 ps against 8.7 ps). The first edge is
at 1.5 ns.

**Window polarity sweep at slow.** The first Newton step of the DC sweep met a
singular matrix in the filter's tap divider, and the bench stopped. The sweep now
has 1 GOhm from every node to ground, like the other decks.

**Start check without teeth.** The first start run released hold 0.25 ns after the
reference edge and 0.25 ns before the feedback edge. The reset chain's own delay
then hid a release that was not retimed, and a detector without the retiming
passed. The release is now 0.5 ns after a reference edge and 1.0 ns before the
feedback edge, and that detector fails.
