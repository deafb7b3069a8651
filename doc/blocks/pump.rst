Bias, charge pump, loop filter and window comparators
=====================================================

These blocks sit between the detector and the oscillator. The bias block feeds every
analog block, the charge pump turns the detector's pulses into charge on vtune, the
loop filter integrates it, and the window comparators tell the logic when vtune has
left the range in which the band search may leave it.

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

iref_cp does not come from the core. A PMOS-input amplifier forces a quarter of vdd,
taken from a 208 kOhm rppd divider, across a 12 kOhm rppd resistor, and a PMOS copy
of that current leaves through iref_cp. The pump current is then proportional to
vdd/R(rppd), so the product of pump current and filter resistance holds over
temperature and the resistor corner. With en low every PMOS gate goes to vdd and
every output to vss, which leaves a few nA to 0.3 uA of supply current.

.. list-table:: Bias ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - en
     - input
     - enable, high for on
   * - nbias_vco, nbias_ilfd, nbias_c2c
     - output
     - NMOS gate bias, 50 uA for every 2 um at l=0.5u
   * - vinj
     - output
     - injection pair gate bias of the divider
   * - iref_cp
     - output
     - 25 uA (typical) into the pump's reference, proportional to vdd/R(rppd)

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
1 us. The power includes the three 50 uA diodes and iref_cp. The bench runs in a few
CPU seconds.

Charge pump
-----------

The pump steers a sink current and a source current between vctrl and a replica node
rep. iref feeds an NMOS reference (w=8u l=2u), and sink legs of 10, 4 and 8 such
units give 250, 350, 450 and 550 uA for icp1:icp0 = 0 to 3. Every leg and the
reference have their own cascode (w=16u l=0.5u a unit), so the legs see about 0.2 V
of drain voltage and the sink holds its current within 2% down to 0.3 V on nsrc. The
cascode gate ncas is the drain of a small NMOS diode (w=3u l=2u) fed with 0.85 unit
from the PMOS mirror.

An NMOS feeder of 0.85 unit drives a PMOS diode whose legs copy the same code, and a
wide PMOS trim device (w=96u l=0.5u) supplies the rest of the source current. The
feeder is 15% short, so that the trim device always conducts and the servo can
correct in both directions at every corner. It has no cascode, because ncas is taken
from the mirror that the feeder starts and a cascoded feeder would let the pump rest
with no current. Each current passes a pair of 32 um switches, one to vctrl and one
to rep. The PMOS switches sit in their own well, tied to psrc, to avoid body effect
at 0.85 V.

A replica amplifier compares rep with vctrl and moves the trim gate until the idle
currents, which both flow into rep, are equal at the present control voltage. psrc
and nsrc then do not step when they are steered, and the source follows the sink over
the whole window. The amplifier runs on 2 uA with 1 pF on the trim gate and 0.5 pF on
rep. It has to be quick, because a rep that lags lets psrc and nsrc (about 0.4 pF)
share charge with vctrl when they join it, which acts as about 12 kOhm from vctrl to
rep. After a 50 mV step of vctrl, rep is back within 5 mV of vctrl in 49 to 61 ns
with 43 to 53% overshoot at the three corners (scratch run of the pump alone at
code 1, 0.6 V, schematic). In the loop at slow rep stays within 4 mV of vtune after
the pull-in (da40c89, Closed loop, Design notes, Slow tail at slow).

Four equal chains of three inverters (2u/1u, 4u/2u, 8u/4u) drive the switch gates
with 25 ps edges that cross near mid-supply, so each pair breaks briefly before it
makes and never joins vctrl to rep. up drives the source's vctrl switch and upb its
replica switch. The down pair takes crossed inputs, dnb for the vctrl switch and dn
for the replica switch, which gives its chains the same three stages. At slow the
down window opens within 3 ps of the up window and closes 19 ps after it, because the
detector's complement outputs lag their true outputs by that much at the end of a
pulse.

.. list-table:: Pump ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up, upb
     - input
     - source pulse and its complement from the detector
   * - dn, dnb
     - input
     - sink pulse and its complement from the detector
   * - vctrl
     - output
     - pump output, the filter's vtune node
   * - iref
     - input
     - reference current, one unit of 25 uA
   * - icp0, icp1
     - input
     - pump code, 250 uA plus 100 uA for icp0 and 200 uA for icp1
   * - en
     - input
     - enable of the pump and its servo
   * - vdd, vss
     - supply
     - supply and ground

.. list-table:: Pump currents at code 1 (scratch decks, schematic, 1 ns pulses read 0.55 to 0.95 ns after the edge)
   :header-rows: 1

   * - Corner
     - Up at 0.33, 0.6, 0.9 V
     - Down at 0.33, 0.6, 0.9 V
   * - typical
     - 378, 381, 381 uA
     - 378, 381, 385 uA
   * - slow
     - 315, 318, 317 uA
     - 320, 322, 325 uA
   * - fast
     - 455, 458, 460 uA
     - 453, 457, 460 uA

The table was read on the former pump of 15 units at code 1 (15 units of the
25.4 uA reference give 381 uA). The committed pump has 14 units at code 1 (350 uA
nominal). Every current stayed within 1.1% of its value at 0.6 V from 0.33 to 0.9 V
at every corner and code.

Hold and release
----------------

preset drives the filter's preset gates and the detector's hold input together.
While it is high, vtune is held at the middle tap and up and dn stay low, so the
servo settles with no pulse to disturb it. The pump and servo start with en at
Start, and closing the loop is the release of preset alone.

.. list-table:: Servo settling after en rises, preset high (scratch run with bias, pump, filter, window comparators, both banks and the held detector, schematic)
   :header-rows: 1

   * - Corner
     - rep within 5 mV of vtune
     - rep within 2 mV of vtune
   * - typical
     - 388 ns
     - 444 ns
   * - slow
     - 522 ns
     - 597 ns
   * - fast
     - 283 ns
     - 326 ns

The band search takes about 4 us after Start, so the servo has settled long before
preset is released. hold clears the detector's flip-flops at once, and its release
waits for the next falling edge of ref. The oscillator runs free during the band
search, so ref and fb can be at any phase when preset falls, and a release just after
a reference edge would give a down pulse of most of a cycle for a reference that
leads. With the retimed release the first pulse has the right sign for any phase
error from about -2 ns to +2.5 ns.

Loop filter
-----------

The filter has C2 from vctrl to vss, and R in series with C1 from vctrl to vss, all
of rppd and cap_cmim. The values follow the linear design for 400 uA and 150 MHz/V.
The loop keeps them and runs the pump at code 1 (350 uA), which places the bandwidth
inside the specification's range at every corner with the measured VCO gain. The zero
at 1/(2 pi R C1), 354 kHz, sets the slow part of the loop's step response (Closed
loop, Design).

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

An rppd divider of 7, 5, 5 and 7 parts draws 6.5 uA and gives taps at 0.350, 0.600
and 0.850 V at 1.2 V, in proportion to vdd at the other corners. While preset is
high a 1 kOhm pair stiffens the middle tap to about 0.5 kOhm, and two transmission
gates tie vctrl and the C1 node to it. From 0 V the 46 pF settle to 0.602 V at
typical, 0.572 V at slow and 0.636 V at fast within 0.3 us. The stiffening pair turns
off two gate delays after the transmission gates, and the release moves vctrl by
less than 0.2 mV.

.. list-table:: Loop filter ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vctrl
     - inout
     - vtune, the pump's output and the oscillators' control
   * - preset
     - input
     - high ties vctrl and the C1 node to the middle tap
   * - vtap_lo, vtap_hi
     - output
     - window taps at 7/24 and 17/24 of vdd
   * - vdd, vss
     - supply
     - supply and ground

Window comparators
------------------

Each comparator is a five-transistor amplifier, a common-source stage and an output
inverter, biased by long devices whose gates sit at a rail, so about 1 to 2.5 uA
each with no bias input. The low comparator has a PMOS pair for inputs near 0.35 V
and the high comparator an NMOS pair for inputs near 0.85 V. A long weak device
steers a little of the tail current towards the present state, which gives about
10 mV of hysteresis. vctrl only meets two 2u x 0.5u gates. With en low both outputs
are held at 0.

.. list-table:: Window comparator ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vctrl
     - input
     - vtune
   * - vtap_lo, vtap_hi
     - input
     - thresholds from the filter's divider
   * - vlow
     - output
     - 1 while vctrl lies below vtap_lo
   * - vhigh
     - output
     - 1 while vctrl lies above vtap_hi
   * - en
     - input
     - enable, both outputs 0 while low
   * - vdd, vss
     - supply
     - supply and ground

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

Window bench
~~~~~~~~~~~~

The ``window`` bench (``bench/window.sp``, a plain deck run by signoff at its corner)
holds three comparator pairs on one tap divider, with vctrl at a quarter, a half and
three quarters of vdd, which lie below the low tap, inside the window and above the
high tap with at least 45 mV to spare at every corner. An operating point gives the
six outputs, and ``wrong_readings`` counts those that disagree with the polarity
above. The row window_polarity requires 0 at every corner.

.. list-table:: Window bench (signoff sim signoff/rudil.toml window, commit ddfd8ee, schematic)
   :header-rows: 1

   * - Corner
     - tap_low_v
     - tap_high_v
     - wrong_readings
   * - typical
     - 0.350
     - 0.850
     - 0
   * - slow
     - 0.332
     - 0.807
     - 0
   * - fast
     - 0.367
     - 0.892
     - 0

The fault vwin_swapped (``tests/faults/vwin_swapped.patch``) swaps the inputs of the
low comparator. On a copy of ddfd8ee with the patch the bench reads 3 wrong readings
at every corner (vlow 0 below the low tap and 1 inside and above), so the row fails
(same command in the copy, schematic). In ``signoff run signoff/rudil.toml --only
faults`` on 119c857 the planted copy failed window_polarity with 3 wrong readings at
typical. That check's clean run of every row was stopped for its cost, so the faults
check as a whole was not completed there. The bench takes under a second of CPU a
corner.

Pump bench
----------

``bench/pump.py`` runs the detector, pump, filter, window comparators and both banks'
varactors as the loop holds them. ref comes from a 30 ps source through a
sg13g2_buf_2. fb comes from a sg13g2_buf_2 fed by a kit inverter, which stands for
the output stage of div5. Each input carries 10 fF of wire and a div2 for its 100 MHz
logic clock, and vtune carries 30 fF. The pump runs at the loop's code 1.

1. A DC sweep reads vlow and vhigh at a quarter, a half and three quarters of vdd,
   and fails unless they follow the stated polarity.
2. The start run releases hold 0.5 ns after a reference edge whose feedback edge
   follows 1.5 ns later, fails if up or dn pulses, and measures the delay from the
   two sources to the pins.
3. At each control voltage, a run holds the detector until the first falling
   reference edge, then gives four cycles with the reference leading by 20, -10,
   -10 and 20 ps. The charge into vctrl is integrated from 0.5 ns before each edge
   to 2.5 ns after it. The slope between the two pairs is the pump gain, and the
   balance is the mean offset less the mean charge over that slope.
4. Two VCO runs at code 8, 0.55 and 0.65 V, give the VCO gain. The spur is
   20 log10(Kvco V1 / (2 fref)), with V1 the 200 MHz component of vctrl over the
   first three cycles.

Each pair of stepped cycles holds one even and one odd cycle, because the div2 loads
change state every cycle and move the detector's response by about 1 fC. The bench
fails if the charge falls as the reference leads further, or if the gain leaves 175
to 700 uA, which catches a reversed or dead pump. The corner runs measure 0.35, 0.6
and 0.85 V, and a mismatch sample measures 0.6 V alone and skips the VCO runs. The
equilibrium runs use reltol=1e-4, because 4e-4 moved the balance by up to 3.4 ps at
slow. Every node has 1 GOhm to ground, so that gmin stepping keeps the preset control
voltage.

The detector's delay grows by about a third of its input edge time, so both inputs
are driven and loaded as in rudil. With equal edges the two paths through the
detector differ by at most 3 ps at every corner.

Results
-------

Every figure below is from the schematic, run by ``signoff sim signoff/rudil.toml
pump --samples 0`` at the corner named, with the committed detector and the cascoded
pump at code 1 (14 units), on a copy of commit 9c64cd3 with that pump. The pump and
detector have not changed since.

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
     - +6.6, +6.3, +4.2 ps
     - 6.6 ps
     - -73.2 dBc
     - 0.44 mV
     - 198 MHz/V
     - 302 uA
     - 0.59 mW
   * - slow
     - +9.2, +10.9, +7.8 ps
     - 10.9 ps
     - -73.0 dBc
     - 0.45 mV
     - 202 MHz/V
     - 243 uA
     - 0.48 mW
   * - fast
     - +4.6, +2.9, +1.4 ps
     - 4.6 ps
     - -70.6 dBc
     - 0.62 mV
     - 191 MHz/V
     - 353 uA
     - 0.74 mW

.. list-table:: Pump bench at the crossed corners (schematic, without samples)
   :header-rows: 1

   * - Corner
     - Balance at 0.35, 0.6, 0.85 V
     - Phase error
     - Spur
     - Kvco at code 8
   * - slow at -40 C
     - +6.8, +11.1, +11.2 ps
     - 11.2 ps
     - -71.7 dBc
     - 185 MHz/V
   * - fast at 105 C and 1.14 V
     - +10.3, +4.6, +0.2 ps
     - 10.3 ps
     - -67.2 dBc
     - 221 MHz/V

A positive balance means that fb lags ref in lock. The specification's 40 ps holds at
every corner, and so do the spur's -42 dBc and its stretch goal of -45 dBc. With 10
mismatch samples at 0.6 V the balance lies between -1.6 and +24.2 ps at typical,
which is the specification's row. The same run at slow gave +0.7 to +33.5 ps and at
fast -4.6 to +17.5 ps. A run of 16 stepped cycles centred near the balance gave four
groups within 0.6 ps of each other at typical and slow, so four cycles suffice
although the servo keeps moving under the pulses for about 40 ns.

.. list-table:: CPU time of the pump bench (signoff sim, one thread)
   :header-rows: 1

   * - Run
     - CPU
   * - typical
     - 105 s
   * - slow
     - 98 s
   * - fast
     - 119 s
   * - 10 samples at typical
     - 354 s in all
   * - CI in all
     - 676 s (11.3 core-minutes)

Design notes
------------

**Phase error of 46.6 ps at slow in the first bench.** The first bench moved the
feedback by up to 60 ps a step and took the balance from a secant through its two
best points. Away from the balance psrc and nsrc share charge with vctrl, so the
charge moved with the offset at about half the pump current. The bench now steps by
15 ps around a centre placed from the start run, and fails when the slope leaves half
to twice the nominal current. Equal drive chains keep the balance within 3.4 ps over
the window.

**Unequal drive chains.** The first cut drove the up pair through three stages and the
down pair through two. Its down window lagged the up window by about 37 ps, the
balance moved by 20 ps over the window at typical, and the four equal chains bring
that to 2.0 ps (pump bench, schematic).

**Static phase error of the loop against the bench.** The first transistor loop
settled at -28.8 ps at typical against +12.6 ps in the bench, because fb came from
div5's output stage with a 110 ps edge against 59 ps for ref. rudil now drives fb
through a sg13g2_buf_2 and both inputs carry 10 fF, and the bench drives them the
same way.

**First stepped cycle at slow.** With the first edge at 1.2 ns the reset chain had
not freed the flip-flops after the release (balance 21.7 ps against 8.7 ps). The
first edge is at 1.5 ns.

**Start check without teeth.** A release 0.25 ns after the reference edge let a
detector without the retiming pass. The release is now 0.5 ns after a reference edge
and 1.0 ns before the feedback edge, and that detector fails.

**Bandwidth below 3 MHz at slow.** The model bench gave 2.40 MHz on band 4 at
0.339 V, because the uncascoded sink lost 5 to 7.5% of its current from 0.6 to
0.33 V and the model's reading of 1 ns pulses lost more through a replica switch that
opened 70 ps early. The cascoded sink holds both currents within 1.1% over the
window. A later model bench with the detector driven as in the loop read 6.16 MHz at
slow with 15 units at code 1, and 14 units give 4.14 to 5.80 MHz at slow, 3.66 to
5.49 MHz at typical and 3.74 to 4.46 MHz at fast with at most 1.10 dB of peaking
(model bench on a copy of 9c64cd3 with that pump, schematic).

**Transmission-gate switches.** Complementary devices beside each switch were tried to
shorten the NMOS switches' dead time. At slow the down gain fell from 233 to 213 uA
and the charge at zero phase rose from 4.9 to 8.2 fC, so they were dropped.

**Window polarity outside signoff.** The polarity check of the window comparators was
first a test that wrote its own copy of the kit's corner header and ran at typical
alone. It is now the window bench, which signoff runs at each corner.

**Halved sink leg.** ``tests/faults/cp_half_sink.patch`` leaves 10 sink units at code 1
against a source mirror of 12.75, which the servo cannot trim down. On a copy of
d55ee75 the model bench at typical read 205 fC at zero phase and the bandwidth row
failed at 1.97 MHz.
