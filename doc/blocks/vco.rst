VCO
===

Design
------

The VCO is an NMOS cross-coupled LC oscillator. Its tank is two coils of
0.75 nH, one from vdd to each output, with 938 fF on each side at 6.0 GHz. The
pair draws its current through an enable switch from a tail that mirrors the
bias block's 50 uA diode sixty times, so the core takes 3.06 mA. The outputs
sit at vdd and swing about 0.43 V peak on each side. The tank carries a dummy
injection pair (drains on the outputs, gates and sources at vss) of the
divider's injection pair size, so the two tanks carry the same drain
capacitance.

The capacitance is set by the bank, a 4-bit binary set of cap_cmim pairs.
Each bit places a capacitor from each output onto a plate, and an NMOS switch
joins the two plates when the band bit is high. Small NMOS devices pull the
plates to vss when the bit is high and small PMOS devices pull them to vdd
when it is low, so an open switch sees 1.2 V of reverse bias and adds little
capacitance. A band bit high adds capacitance, so a higher code gives a lower
frequency. A fixed cap_cmim on each output makes up the rest of the tank.

Fine tuning uses sg13_lv_nmos devices with rfmode=1 as inversion-mode
varactors. Source, drain and bulk of every varactor sit on one node, fed from
vtune through 10 kOhm of rppd and bypassed by 96 fF of cap_cmim. A single
varactor group with its gate on the tank tunes steeply near vtune = 0.8 V and
hardly at 0.35 V, so the varactors are split into three groups. The first has
its gate on the tank (at vdd). The other two are coupled to the tank through
125 fF of cap_cmim, and their gates are held 0.28 V and 0.55 V below vdd by an
rppd ladder through 20 kOhm resistors. Their steep parts fall lower in the
window, and the sum tunes within 25% of its mid-window gain from 0.35 to
0.85 V at every corner. The ladder follows vdd as the tank level does, and vtune feeds only
capacitance, so it draws no DC current from the loop filter.

The parent cell vco instantiates vco_core, vco_bank and the two coils from
analog/coil.spice (q of 10 at 6 GHz, cpar 20 fF). The divider's bank
ilfd_bank is an exact copy of vco_bank.

Ports
-----

======= ========= ===================================================
Port    Cell      Function
======= ========= ===================================================
vdd     all       1.2 V supply, also the coil centre
vss     all       ground
outp    all       tank, positive side
outn    all       tank, negative side
nbias   core, vco gate of the bias block's 50 uA diode of w=2u l=0.5u
en      core, vco enable, active high
vtune   bank, vco control voltage, 0.35 to 0.85 V in lock
band0-3 bank, vco band code, LSB first, CMOS levels
======= ========= ===================================================

Sizes
-----

================ ========================= ====================================================
Device           Size                      Reason
================ ========================= ====================================================
pair             w=20u l=0.13u ng=10       gm well above the tank loss at 1.5 mA a side
enable           w=40u l=0.13u ng=10       in the tail's drain, so it does not upset the mirror
tail             w=120u l=0.5u ng=24       60 times the 50 uA diode
dummy pair       w=80u l=0.13u ng=40       the divider's injection pair, about 37 fF a side
coil             0.75 nH a side, q of 10   0.86 V differential swing from 3 mA
fixed cap_cmim   19.24 um square           puts code 0 at 6.42 GHz with the dummy and the divider load
bits 0 to 3      3.77 to 9.95 um square    17.6 fF a step, binary after the switch parasitics
switches         w=3.6u to 25.6u l=0.13u   width follows the capacitor, on-state q near 20
direct varactor  w=4.9u l=0.5u ng=2        gate on the tank
offset varactors two of w=3.1u l=0.5u ng=2 gates 0.28 V and 0.55 V below vdd, 125 fF couplers
isolation        rppd of 10 kOhm, 96 fF    vtune to the varactor node, pole near 60 MHz
================ ========================= ====================================================

Results
-------

The figures come from the schematic, bench vco (``signoff sim
signoff/rudil.toml vco --corner typical,slow,fast``), with the bias block feeding nbias and 66 fF of
cap_cmim on each output for the divider's injection input. Kvco is given at
the band nearest 6.0 GHz, between 0.475 and 0.725 V, with the least and
greatest gain over the four steps from 0.35 to 0.85 V.

=========================== ======== ======== ========
Figure                      typical  slow     fast
=========================== ======== ======== ========
lowest frequency (GHz)      5.549    5.330    5.780
highest frequency (GHz)     6.485    6.255    6.722
least band overlap (%)      65.2     43.1     92.1
Kvco (MHz/V)                217      208      227
Kvco least, greatest        177, 222 160, 219 172, 235
band of that Kvco           7        3        11
swing at that band (V)      0.87     0.81     0.88
least swing (V)             0.72     0.51     0.81
current (mA)                3.06     2.89     3.14
=========================== ======== ======== ========

Every code at all three corners starts from a 2.5 fC kick of a few
millivolts. At code 15 (typical) the swing is complete within 4 ns and the
frequency settles to 10 ppm by 10 ns. One 40 ns transient at 50 steps a
6 GHz cycle takes 11 to 16 s of CPU time on one thread on the shared host,
and the bench's 24 ns runs take 9 to 10 s each, about 8 minutes a corner.

.. image:: ../plots/tuning.png

Bench
-----

bench/vco.py runs 16 codes at vtune of 0.35, 0.6 and 0.85 V, and two more
points at 0.475 and 0.725 V on the band nearest 6.0 GHz, one ngspice run
after another. Each run is a 24 ns transient with trap integration and at most
3.08 ps a step (50 steps a cycle at 6.5 GHz), started by a triangular current
kick of 2.5 fC across the tank. The frequency is the count of rising zero crossings of
outp - outn after 10 ns, less one, over the time between the first and last
of them, and at least 21 crossings are needed. The swing is half the
peak-to-peak of outp - outn after 10 ns. The overlap of two adjacent bands is
the shared part of their spans inside the window, as a share of their
distance at 0.6 V. The measurement functions are in bench/measure_vco.py. The bench writes
tuning.csv and fails when a run fails or a swing stays below 50 mV.

Design notes
------------

First tank at 14 GHz
  The first cut had no fixed capacitor and oscillated at 13.9 GHz, because
  the devices alone give only about 175 fF a side against the 938 fF that
  0.75 nH needs. A fixed cap_cmim of about 630 fF a side was added, and the bank
  was scaled to the span.

Kvco peaked in the window
  With one varactor group the gain rose from 160 to 500 MHz/V across the
  window, since the inversion-mode curve is steep only near vtune = 0.8 V even
  with a 0.4 V swing a side. Staggered groups fixed it. Biasing them by rppd
  dividers from vtune was rejected, because a divider of useful speed draws
  microamperes from the loop filter (a static phase error) and one of small
  current puts a pole near 7 MHz (by estimate) into the loop. The offset groups are
  therefore AC-coupled and biased at the gate from a ladder on vdd.

Offsets that suit one corner
  Two groups (one direct, one 0.35 V lower) held the gain within 23% at
  typical and slow, but only just (24% low at 0.35 V) at the fast corner,
  where the cold varactors have sharper curves. Moving the offset to 0.30 V
  to lift the top end made the fast low end 33% low. Three groups with
  offsets of 0, 0.28 and 0.55 V give 18% at typical, 23% at slow and 24% at
  fast, so the corners keep little margin.

Overlap at the slow corner
  The first bank that met the typical overlap (44%) gave only 26% at the slow
  corner, where cap_cmim grows by 10% and the varactors tune less. The
  varactors were enlarged so that the typical gain is 216 MHz/V rather than
  190 MHz/V. The loop takes the measured gain.

Large major-carry step
  The step from code 7 to code 8 was 69 MHz against about 50 MHz for the
  others, because the fixed parasitics of the small pull devices shrink the
  small bits. Bit 0 was enlarged by 13% and bit 3 reduced by 2%.

Time step too small on the varactor node
  A few runs stopped at the first time steps with "timestep too small" on the
  varactor bias node, which then had only the isolating resistor and
  varactor capacitance on it. A 96 fF bypass cap_cmim on that node cured it
  and keeps the tank's second harmonic off vtune.
