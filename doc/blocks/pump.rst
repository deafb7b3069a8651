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
node rep. iref feeds an NMOS reference (w=8u l=2u), and sink legs of 10, 4 and 8
such units give 250, 350, 450 and 550 uA for icp1:icp0 = 0 to 3. Every leg has
its own cascode (w=16u l=0.5u for each unit), and so does the reference, so the
legs and the reference all see about 0.2 V of drain voltage and the sink current
no longer follows nsrc. The cascode gate ncas is the drain of a small NMOS diode
(w=3u l=2u) fed with 0.85 unit from the PMOS mirror, which leaves about 0.17 V on the
legs at fast and 0.22 V at slow. The cascoded sink holds its current to within 2%
down to 0.3 V on nsrc.

An NMOS feeder of 0.85 unit drives a PMOS diode whose legs copy the same code, and
a wide PMOS trim device (w=96u l=0.5u) supplies the rest of the source current.
The feeder has no cascode, so it runs at about 0.6 V of drain voltage against the
reference's 0.2 V, and its width (6.2u) allows for the extra current that this
gives. It must stay uncascoded because ncas is taken from the PMOS mirror that the
feeder starts, and a cascoded feeder would let the pump rest with no current. Each
current passes a pair of 32 um switches, one to vctrl and one to rep. The PMOS
switches sit in their own well, tied to psrc, to avoid body effect at 0.85 V. The
pump and its servo are enabled by en, with the bias.

A replica amplifier compares rep with vctrl and moves the trim gate until the idle
currents, which both flow into rep, are equal at the present control voltage. rep
then sits within 1.5 mV of vctrl at every corner from 0.25 to 0.9 V at code 1, so
psrc and nsrc do not step when they are steered, and the source follows the cascoded
sink over the whole window. The trim device keeps 0.39 to 0.49 V of gate drive over
that range at codes 1 and 3, so the servo has room in both directions. The amplifier
runs on 2 uA with 1 pF on the trim gate and 0.5 pF on rep. It has to be quick
because the filter resistor steps vctrl at every pulse, and a rep that lags lets
psrc and nsrc (about 0.4 pF) share charge with vctrl whenever they join it. After a
50 mV step of vctrl, rep is back within 5 mV of vctrl in 49 to 61 ns with 43 to 53%
overshoot at the three corners (scratch run of the pump alone at code 1, 0.6 V). The
cascodes remove most of the sink's output conductance from rep, which damped the
servo, so the overshoot is larger than the 36 to 38% of the uncascoded pump in the
same run, while the settling time is the same.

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
drains, schematic, uncascoded sink). Each input sees one 2u/1u stage (about 5 fF).

The first cut had three stages on the up pair and two on the down pair, with a weak
first down stage to make up the delay. Its down window opened and closed about
37 ps after its up window at typical and at slow, and in that time one current
alone stepped vctrl by about 10 mV, which psrc and nsrc then shared with it. With
the same detector and the method of the pump bench (fb buffer driven by div5,
schematic), the first cut's balance moved by 20 ps over the window at typical and
by 18 ps at slow, and the equal chains move it by 2.0 and 3.4 ps. The 200 MHz
ripple on vctrl fell from 0.53 to 0.83 mV to 0.19 to 0.26 mV at slow, and from 0.47
to 0.81 mV to 0.47 to 0.68 mV at typical.

The table gives the currents at code 1, read 0.55 to 0.95 ns after the edge of a
1 ns pulse, with the bias block's own iref_cp and the pump's switches driven by kit
inverters. The up and down pulses come from separate runs, so that neither is
disturbed by the other.

.. list-table:: Pump currents at code 1 (scratch decks, schematic)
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

Every current stays within 1.1% of its value at 0.6 V from 0.33 to 0.9 V, at every
corner and at every code (codes 0, 2 and 3 at typical give 254, 458 and 585 uA at
0.6 V). The source and the sink differ by at most 2.4% (slow, 0.9 V). The sink
before the cascodes fell by 5 to 7.5% from 0.6 V to 0.33 V at the three corners,
because its legs' own output conductance reached through nsrc.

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
     - 388 ns
     - 444 ns
   * - slow
     - 522 ns
     - 597 ns
   * - fast
     - 283 ns
     - 326 ns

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
and 150 MHz/V. The loop keeps these values and runs the pump at code 1 (350 uA),
which places the bandwidth inside the specification's range at every corner with
the measured VCO gain (Attempts on the bandwidth row).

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
gain leaves 175 to 700 uA (half to twice the 350 uA of code 1), which catches a
reversed or dead pump. The offsets are read at the pins at half supply.

The corner runs measure 0.35, 0.6 and 0.85 V. The balance moves by at most 3.4 ps
over that range at the three corners (10.1 ps at the crossed corners), so a
mismatch sample measures 0.6 V alone and skips the VCO runs, which only the spur
needs. The equilibrium runs use reltol=1e-4, because 4e-4 moved the balance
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
pump --samples 0`` at the corner named, with the committed detector and the cascoded
pump at code 1 (14 units), on a copy of commit 9c64cd3 with the pump of attempt 8.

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

The crossed corners were run once, with ``--at temp=-40`` at slow and ``--at temp=105
--at vdd=1.14`` at fast, without samples.

.. list-table:: Pump bench at the crossed corners (schematic)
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

A positive balance means that fb lags ref in lock. The specification's 40 ps holds
at every corner, and so do the spur's -42 dBc and its stretch goal of -45 dBc.
Kvco is measured at one point, code 8 and 0.6 V. The first pump bench found local
gains of 137 to 236 MHz/V over the window at the code nearest 6.0 GHz, at most 24%
above the figures here, which would raise the spur by less than 2 dB. Against the
uncascoded pump at 300 uA, the phase error grew by 2.9 to 3.4 ps at the three
corners and the spur by 1.4 to 4.9 dB, with 25% more current.

With 10 mismatch samples at 0.6 V the balance lies between -1.6 and +24.2 ps at
typical, which is the specification's row. The same run of signoff sim at slow gave
+0.7 to +33.5 ps and at fast -4.6 to +17.5 ps. The widest samples at typical and
slow balance outside their own stepped offsets, at +24.2 and +33.5 ps, and are
extrapolated.

A run of 16 stepped cycles at 0.6 V, centred near the balance (7 ps at typical and
11 ps at slow), checks that four cycles suffice although the servo keeps moving
under the pulses for about 40 ns. The four groups of four cycles gave +7.17, +7.71,
+7.67 and +7.77 ps at typical and +12.31, +11.96, +11.87 and +12.03 ps at slow
(scratch runs of the bench's own decks, schematic), so the first group is within
0.6 ps of the settled value.

Attempts on the bandwidth row
-----------------------------

Attempts 1 to 4 are recorded in Loop model, section Bandwidth at slow. They left
2.40 MHz at slow on band 4 at 0.339 V, where the model's down current had fallen
by a fifth from its value at 0.6 V. The two attempts below changed the pump alone.
Every figure is from the model bench (``signoff sim signoff/rudil.toml model``,
schematic, one corner a run). The runs on a copy of commit b6ac61b have the
oscillators of the model page's attempts. Commit d55ee75 changed the
oscillators, and its model bench stops at slow in the divider survey (code 8 still
moves by 0.19% after the band change) before any pump run, so d55ee75 was run at
typical and fast only. The cascodes need a change in the noise estimate's search
for the replica node (it took the cascodes' sources for further replica nodes), and
every run below was made on a copy that has it.

.. list-table:: Attempts on the bandwidth row (model bench, schematic)
   :header-rows: 1

   * - Attempt
     - Change
     - Run
     - Bandwidth, peaking
   * - 5
     - cascoded sink, 14 units at code 1 (350 uA)
     - slow on b6ac61b, typical and fast on d55ee75
     - slow 3.25 to 5.11 MHz, 0.87 dB (the run stopped at the noise estimate after printing them), typical 3.43 to 5.01 MHz, 0.99 dB, fast 3.21 to 4.09 MHz, 1.22 dB
   * - 6
     - cascoded sink, 15 units at code 1 (375 uA)
     - slow, typical and fast on b6ac61b
     - slow 3.41 to 5.42 MHz, 0.85 dB, typical 3.79 to 5.49 MHz, 0.93 dB, fast 4.08 to 5.25 MHz, 1.03 dB
   * - 6
     - the same
     - typical and fast on d55ee75
     - typical 3.64 to 5.33 MHz, 0.96 dB, fast 3.46 to 4.42 MHz, 1.15 dB
   * - 8
     - cascoded sink, 14 units at code 1 (350 uA), model bench driving the detector as the loop does
     - slow, typical and fast on a copy of 9c64cd3 with this pump
     - slow 4.14 to 5.80 MHz, 0.76 dB, typical 3.66 to 5.49 MHz, 0.95 dB, fast 3.74 to 4.46 MHz, 1.10 dB

Attempt 8 is the committed pump. Attempt 7, a rerun of attempt 6 on later commits, is on the Loop model page. Once the model bench drove the detector's inputs
as the loop does (both through sg13g2_buf_2 with 10 fF of wire), the loop balanced
with fb about 11 ps late at slow, so the up gain (306 uA against 268 uA down) set the
bandwidth, and attempt 6 read 6.16 MHz at slow on band 0 at 0.539 V (Loop model,
Bandwidth at slow over 6 MHz). One unit less on the icp0 legs brings code 1 to 14 units and meets the
specification's 3 to 6 MHz and 1.5 dB at every corner, with 0.20 MHz to the ceiling
(slow, band 0) and 0.66 MHz to the floor (typical). The pump bench figures of this
pump are in Results. The jitter estimate reads 0.47 ps at slow and lock_us stays at
8.24 us.

Attempt 6 was the committed pump until then. It meets the specification's 3 to 6 MHz and 1.5 dB
in every run, with at least 0.41 MHz to the floor (fast on d55ee75, band 13 at
0.641 V) and 0.51 MHz to the ceiling (typical on b6ac61b, band 6 at 0.595 V). At slow
on band 4 at 0.339 V the model's down gain is about 265 uA against 192 uA before. The
other figures of these runs stay met: jitter 0.28 to 0.44 ps and lock time 8.23 to
8.24 us.

.. list-table:: Pump figures of the model bench, attempt 6 (b6ac61b copies)
   :header-rows: 1

   * - Corner
     - Down gain at 0.6 V (detector run)
     - Long-pulse down at 0.35 V against 0.6 V
     - Charge at zero phase
   * - typical
     - 312 uA
     - +4%
     - 5.5 fC
   * - slow
     - 277 uA
     - -3%
     - 5.2 fC
   * - fast
     - 346 uA
     - +3%
     - 5.5 fC

The down gain seen through the detector rose by 13% at typical, 19% at slow and 5%
at fast against the uncascoded pump, while the long-pulse current rose by 19 to 24%.
A comparison leaves rep displaced, and with the sink's output conductance gone that
displacement decays more slowly, so more of it is shared with vctrl at the next
comparison. Attempt 5 showed that 14 units left 0.21 MHz to the floor at fast.

The halved sink leg of ``tests/faults/cp_half_sink.patch`` (xdn0 at 5 units in place
of 10) leaves 10 sink units at code 1 against a source mirror of 12.75, which the
servo cannot trim down. On a copy of d55ee75 with the committed pump, the noise
search change and the patch, the model bench at typical read 446 uA up and 254 uA
down in the long pulses and 205 fC at zero phase against 5.5 fC, and the bandwidth
row failed at 1.97 MHz (band 8 at 0.355 V), with 1.97 to 4.81 MHz over the
operating points.

Bench cost
----------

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
     - 32 to 39 s each, 354 s in all
   * - CI in all
     - 676 s (11.3 core-minutes)

A corner run spends 26 to 36 s on each equilibrium run, 9 to 11 s on the two VCO
runs, 3 to 4 s on the start run and under 1 s on the DC sweep. The runs shared the
machine with other simulations, and the same decks have taken up to 1.6 times as
long under heavier load.

Design notes
------------

**Phase error of 46.6 ps at slow in the first bench.** The first-cut pump measured
by this bench with equal inputs gave at most 11.7 ps at slow, so the 46.6 ps was not
reproduced. The first bench's search moved the feedback by up to 60 ps a step and
took the balance from a secant through its two best points. Away from the balance
each pulse carries net charge, vctrl steps and psrc and nsrc share charge with it,
and at slow the charge moves with the offset at about half the pump current (0.12 to
0.16 fC/ps in scratch runs 40 to 100 ps from the balance, against 0.24 fC/ps near
it). That is the likely cause. The bench now steps by 15 ps around a centre placed
from the start run, and fails when the slope leaves half to twice the pump's nominal
current. The pump's drive chains were made equal, which keeps the balance within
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

**Bandwidth below 3 MHz at slow.** The model bench gave 2.40 MHz on band 4 at
0.339 V, with a down gain of 192 uA against 233 uA at 0.6 V. Most of that fall was
in the model's reading of the current from 1 ns pulses. Its deck drives dnb through
one more inverter than dn, so at slow the replica down switch opens about 70 ps
before the control switch closes, nsrc droops by up to 0.19 V, and its recharge
from vctrl falls inside the averaging window. The recharge is larger at 0.6 V than
near the low tap, where the sink leaves saturation early in the gap. Through the
detector the uncascoded pump gave 234, 233 and 232 uA of down gain at 0.35, 0.6 and
0.85 V at slow, and the same long pulses read 0.55 to 0.95 ns after the edge fell by
3.5% (scratch runs of the model bench's decks, schematic). The uncascoded legs' own
output conductance made the current fall by 5 to 7.5% from 0.6 V to 0.33 V over the
three corners. The fix is the cascoded sink, which holds both currents within 1.1%
from 0.33 to 0.9 V and brings the model's down reading at 0.35 V to within 3% of
its value at 0.6 V at slow, and 15 units at code 1 in place of 12 (Attempts on the
bandwidth row).

**Transmission-gate switches.** PMOS devices beside the NMOS down switches and NMOS
devices beside the PMOS up switches, each 32 um and driven by the complementary
chain, were tried first to shorten the dead time of the NMOS switches at 0.6 V and
above. At slow the detector's down gain fell from 233 to 213 uA and the charge at
zero phase rose from 4.9 to 8.2 fC (scratch runs, schematic), so they were dropped.
