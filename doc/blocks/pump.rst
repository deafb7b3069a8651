Bias, charge pump, loop filter and window comparators
=====================================================

Bias
----

The bias block is a constant-gm core (NMOS 1:4, 37 um rppd, 10 uA a branch)
with a weak start-up device, and a five-fold copy feeds the buffer's diode on
nbias_c2c.

A PMOS-input amplifier forces a quarter of vdd, from a 208 kOhm rppd divider,
across a 12 kOhm rppd resistor. One copy of that current leaves through iref_cp,
and two copies of twice it feed the diodes on nbias_vco and nbias_ilfd. These
currents follow vdd/R(rppd), so Icp times the filter's R holds over temperature
and the resistor corner, and the oscillators hold their swing at -40 C (VCO,
Design notes). With en low every output goes to vss.

vinj is the gate of a replica of one injection finger (w=2u l=0.13u) fed 25 uA,
the pair's 1.0 mA a side over its 40 fingers. A source follower from the
replica's drain with a 0.2 V rppd level shift drives that gate, which lifts the
drain toward the pair's drains at vdd, so that drain-induced barrier lowering
does not part the two.

.. list-table:: Bias block (bench ``bias``, schematic, 0863081, before the replica vinj)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - VCO diode current
     - 49.0 uA
     - 40.5 uA
     - 59.3 uA
   * - Power
     - 0.283 mW
     - 0.245 mW
     - 0.333 mW

Charge pump
-----------

The pump steers its sink and source currents between vctrl and a replica node
rep. iref feeds an NMOS reference (w=8u l=2u), and cascoded sink legs of 10, 4
and 8 such units give 250, 350, 450 and 550 uA for icp1:icp0 = 0 to 3, held down
to 0.3 V on nsrc (within 1.1% from 0.33 to 0.9 V on the former 15-unit pump,
scratch decks, schematic). The source mirrors 0.85 of the code's current, and a
PMOS trim device (w=96u l=0.5u) supplies the rest, so the servo can correct both
ways at every corner. The feeder has no cascode, because ncas comes from the
mirror that it starts and a cascoded feeder would let the pump rest with no
current. Each current passes a pair of 32 um switches, to vctrl and to rep, and
the PMOS switches sit in their own well, tied to psrc, to avoid body effect at
0.85 V.

A replica amplifier (2 uA, 1 pF on the trim gate, 0.5 pF on rep) trims the
source until the idle currents, which both flow into rep, balance with rep at
vctrl. A rep that lags lets psrc and nsrc (about 0.4 pF) share charge with vctrl
when they join it, which acts as about 12 kOhm from vctrl to rep. After a 50 mV
step of vctrl, rep is back within 5 mV in 49 to 61 ns with 43 to 53% overshoot
at the three corners (scratch run of the pump alone at code 1, 0.6 V,
schematic).

Four equal chains of three inverters drive the switch gates with 25 ps edges
that cross near mid-supply, so each pair breaks before it makes. The down pair
takes crossed inputs (dnb for the vctrl switch), which gives its chains the same
three stages. At slow the down window closes 19 ps after the up window, because
the detector's complement outputs lag at the end of a pulse.

preset drives the filter's preset gates and the detector's hold together. After
en rises, rep comes within 5 mV of vtune in 388, 522 and 283 ns and within 2 mV
in 444, 597 and 326 ns at typical, slow and fast (scratch run of the held loop's
analog blocks, schematic), long before the band search ends. hold is released
on the next falling edge of ref, so the first pulse has the right sign for a
phase error from about -2 ns to +2.5 ns.

Loop filter
-----------

C2 lies from vctrl to vss with R and C1 beside it. The values follow the linear
design for 400 uA and 150 MHz/V, and code 1 (350 uA) places the bandwidth inside
the specification's range with the measured VCO gain. The zero at 1/(2 pi R C1),
354 kHz, sets the slow part of the step response (Closed loop, Design).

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
0.600 and 0.850 V at 1.2 V, in proportion to vdd. While preset is high a 1 kOhm
pair stiffens the middle tap and two transmission gates tie vctrl and the C1
node to it. From 0 V the 46 pF settle to 0.602 V at typical, 0.572 V at slow and
0.636 V at fast within 0.3 us, and the release moves vctrl by less than 0.2 mV.

Window comparators
------------------

Each comparator is a five-transistor amplifier, a common-source stage and an
output inverter, biased at 1 to 2.5 uA by long devices with their gates at a
rail. The low one has a PMOS pair for inputs near 0.35 V and the high one an
NMOS pair. A long weak device gives about 10 mV of hysteresis, and vctrl meets
only two 2u x 0.5u gates.

.. list-table:: Trip points (scratch deck, 30 mV/us ramp, schematic)
   :header-rows: 1

   * - Corner
     - vlow falls, rises
     - vhigh rises, falls
   * - typical
     - 0.356, 0.347 V
     - 0.860, 0.850 V
   * - slow
     - 0.339, 0.329 V
     - 0.821, 0.808 V
   * - fast
     - 0.374, 0.365 V
     - 0.901, 0.893 V

The ``window`` bench (``bench/window.sp``) reads three comparator pairs with
vctrl at a quarter, a half and three quarters of vdd and counts the outputs
against the polarity in ``wrong_readings``, which the row window_polarity holds
at 0. On ddfd8ee (``signoff sim signoff/rudil.toml
window``, schematic) it read 0 at every corner, and the fault ``vwin_swapped``,
which swaps the low comparator's inputs, read 3 on a patched copy.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Function
   * - bias
     - nbias_vco, nbias_ilfd, nbias_c2c
     - NMOS gate bias, 50 uA for every 2 um at l=0.5u
   * - bias
     - vinj, iref_cp
     - injection pair gate bias, 25 uA at typical into the pump
   * - cp
     - up, upb, dn, dnb
     - detector pulses and their complements
   * - cp
     - iref, icp0, icp1
     - one unit of 25 uA, code (250 uA plus 100 uA for icp0 and 200 uA for icp1)
   * - cp, lpf, vwin
     - vctrl
     - vtune, the pump's output and the filter's node
   * - lpf
     - preset, vtap_lo, vtap_hi
     - high ties vctrl and the C1 node to the middle tap, taps at 7/24 and 17/24 of vdd
   * - vwin
     - vlow, vhigh
     - 1 while vctrl lies below vtap_lo, above vtap_hi
   * - bias, cp, vwin
     - en
     - enable, high for on, the window outputs 0 while low

Pump bench
----------

``bench/pump.py`` runs the detector, pump, filter, window comparators and both
banks' varactors at pump code 1, with ref and fb driven and loaded as in rudil,
because the detector's delay grows by about a third of its input edge time. A DC
sweep checks the window polarity, and a start run releases hold 0.5 ns after a
reference edge, 1.0 ns before the feedback edge, and fails on any pulse. At each
control voltage four cycles follow with the reference leading by 20, -10, -10
and 20 ps (each pair one even and one odd cycle, since the div2 loads move the
charge by about 1 fC). The charge's slope is the pump gain, which must lie
within 175 to 700 uA, and the balance is the mean offset less the mean charge
over it. Two VCO runs at code 8 give Kvco, and the spur is 20 log10(Kvco V1 / (2
fref)) with V1 the 200 MHz component of vctrl. The equilibrium runs use
reltol=1e-4, because 4e-4 moved the balance by up to 3.4 ps at slow.

Results
-------

Schematic, ``signoff sim signoff/rudil.toml pump --samples 0`` at each corner,
with the committed detector and the cascoded pump at code 1 (14 units), on a
copy of commit 9c64cd3 with that pump. A positive balance means that fb lags ref
in lock.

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

With 10 mismatch samples at 0.6 V the balance lies between -1.6 and +24.2 ps at
typical (the specification's row), +0.7 to +33.5 ps at slow and -4.6 to
+17.5 ps at fast. The rows' present figures are in the README's results table,
the crossed corners in Crossed corners.

Design notes
------------

**Static phase error of 46.6 ps at slow.** The first pump drove the up pair
through three stages and the down pair through two, so its down window lagged by
about 37 ps, and the first bench read the balance over steps of up to 60 ps,
where psrc and nsrc share charge with vctrl. Four equal chains bring the
balance's drift over the window at typical from 20 to 2.0 ps (pump bench).

**Loop against the bench.** The first transistor loop settled at -28.8 ps at
typical against +12.6 ps in the bench, because fb came from div5 with a 110 ps
edge against 59 ps for ref. Both now drive the two inputs alike.

**Bandwidth below 3 MHz at slow.** The model bench gave 2.40 MHz on band 4 at
0.339 V, because the uncascoded sink lost 5 to 7.5% of its current from 0.6 to
0.33 V. With the sink cascoded and the detector driven as in the loop it read
6.16 MHz at slow with 15 units at code 1, and 14 units give 4.14 to 5.80 MHz at
slow, 3.66 to 5.49 MHz at typical and 3.74 to 4.46 MHz at fast with at most
1.10 dB of peaking (model bench on a copy of 9c64cd3 with that pump, schematic).

**Halved sink leg.** The fault ``cp_half_sink`` leaves 9 sink units at code 1
against a source that mirrors 85% of 14, which the servo cannot trim down. Its
earlier form on a copy of d55ee75 read 205 fC at zero phase in the model bench
at typical and failed the bandwidth row at 1.97 MHz.
