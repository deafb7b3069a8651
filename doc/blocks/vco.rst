VCO
===

Design
------

The VCO is an NMOS cross-coupled LC oscillator at 6.0 GHz. Its tank is two coils
of 0.75 nH from vdd to the outputs (pi models, q of 10 at 6 GHz, cpar 20 fF)
with about 940 fF on each side. The parent ``vco`` holds the coils, the core
``vco_core`` and the bank ``vco_bank``, of which the divider's ``ilfd_bank`` is
a copy.

The pair draws its current through an enable switch from a tail that mirrors the
bias block's 50 uA diode on nbias, fed from the pump's vdd/R reference, so the
tail moves with the supply and the rppd corner only. The tail has a fixed 2.8 mA
and segments of 0.1, 0.2, 0.4 and 0.8 mA switched in by the band bits, which
hold the swing within 1% over the codes at typical as the bank lowers the tank's
Q. A dummy of the divider's injection pair (gates and sources at vss), a MIM for
the buffer's input on the divider's tank, and the drawn divider's tank wiring as
estimated wire loads keep the two tanks replicas.

The bank is a 4-bit binary set of cap_cmim pairs, each from an output onto a
plate. An NMOS switch joins the two plates when the bit is high, and a weak PMOS
holds each plate at vdd when it is low, so the open switch sees 1.2 V of reverse
bias. A fixed cap_cmim on each output makes up the rest of the tank.

Fine tuning uses sg13_lv_nmos devices with rfmode=1 as inversion-mode varactors
whose source, drain and bulk are fed from vtune. Three groups spread the tuning
gain over the window: one with its gate on the tank, and two coupled through
125 fF with their gates held 0.28 V and 0.55 V below vdd by an rppd ladder that
follows vdd as the tank level does. vtune feeds only capacitance.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Cell
     - Function
   * - vdd, vss
     - all
     - 1.2 V supply, also the coil centre, and ground
   * - outp, outn
     - all
     - tank, to the divider's injection couplers
   * - nbias
     - vco, vco_core
     - gate of the bias block's 50 uA diode (w=2u l=0.5u)
   * - en
     - vco, vco_core
     - enable, active high
   * - vtune
     - vco, vco_bank
     - control voltage, 0.35 to 0.85 V in lock
   * - band0 to band3
     - all
     - band code, LSB first, a higher code lowers the frequency

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - pair
     - w=20u l=0.13u ng=10
     - gm well above the tank loss at 1.5 mA a side
   * - enable switch
     - w=40u l=0.13u ng=10
     - in the tail's drain, under 70 mV at 4.3 mA
   * - tail
     - w=112u l=0.5u ng=28
     - 56 times the 50 uA diode, 2.8 mA at code 0
   * - tail segments
     - w=4u, 8u, 16u and 32u, l=0.5u
     - 2, 4, 8 and 16 times the diode, one for each band bit
   * - segment switches
     - w=2u, 3u, 6u and 12u, l=0.13u
     - under 20 mV at the segment's current
   * - dummy injection pair
     - w=80u l=0.13u ng=40
     - the divider's injection pair, about 37 fF a side
   * - buffer input copy
     - cap_cmim 2.3 um square
     - 7.9 fF, the buffer's input at typical (5.6 to 11.7 fF over the settings)
   * - fixed capacitors
     - cap_cmim 17.46 um square
     - 460 fF, centres the bands with the wire loads and the extracted divider core as the load
   * - bank capacitors, bits 0 to 3
     - cap_cmim 3.77, 5.09, 7.1 and 9.95 um square
     - 17.5 fF a step, binary after the switch parasitics
   * - bank switches
     - w=3.6u, 6.4u, 12.8u and 25.6u, l=0.13u
     - on-state q near 20 against the capacitor
   * - plate pull-ups, pull-downs
     - PMOS w=0.15u l=1u, NMOS w=0.5u l=0.13u
     - about 70 kOhm, far above the plate's reactance, and an on plate at vss
   * - direct varactors
     - w=4.9u l=0.5u ng=2
     - gate on the tank, steepest near vtune = 0.8 V
   * - offset varactors
     - two pairs of w=3.1u l=0.5u ng=2
     - gates 0.28 V and 0.55 V below vdd, behind 125 fF couplers
   * - gate-bias ladder, varactor feed
     - rppd 28, 27 and 65 kOhm with 150 fF at each tap, rppd 2 kOhm with 96 fF
     - about 10 uA, pole near 270 MHz

Bench
-----

Bench ``vco`` (``bench/vco.py``) runs one transient a band code, with the bias
block feeding nbias and the divider's core on the outputs, disabled with its
tank at the supply, so that the VCO carries the divider's injection input as the
configuration gives it (the extracted cell in CI). vtune steps through 0.35,
0.475, 0.6, 0.725 and 0.85 V (``VCO_LEVELS``), each level entered by the same
0.125 V step and measured over 1.4 ns after 1.5 ns of settling. At 50 steps a
cycle trapezoidal integration slows a resonator by about 0.13%, so each
frequency is corrected to tan(pi f step)/(pi step) (``trap_correction_pct``).

The frequency comes from at least seven rising zero crossings of outp - outn,
and the swing is half its peak-to-peak. The overlap of adjacent bands is the
shared part of their spans inside 0.35 to 0.85 V as a share of their distance at
0.6 V, and Kvco is taken at the band nearest 6.0 GHz between 0.475 and 0.725 V.
The bench fails when a higher code does not lower the frequency or a higher
vtune does not raise it anywhere, or when a swing stays below 50 mV. It writes
``tuning.csv``, and ``python3 bench/vco.py drift FIRST SECOND`` reads two tables
for the drift run (Held-code drift).

Results
-------

Schematic, bench ``vco`` (``signoff sim signoff/rudil.toml vco --corner CORNER
-j 1``, at the crossings with ``--at``), on the VCO and bias circuits and bench
of commit 0863081, which had 555 fF fixed capacitors, no wire estimates and
66 fF for the divider's input. On the present circuits the range and overlap are
those of the README's results table, and the other figures have not been
recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow, -40 C
     - fast, 105 C, 1.14 V
   * - fmin_ghz (0.35 V, code 15)
     - 5.549
     - 5.335
     - 5.759
     - 5.353
     - 5.773
   * - fmax_ghz (0.85 V, code 0)
     - 6.491
     - 6.276
     - 6.698
     - 6.301
     - 6.716
   * - overlap_pct, least
     - 50.2
     - 44.8
     - 51.8
     - 45.7
     - 66.3
   * - Kvco at the band nearest 6.0 GHz (MHz/V)
     - 200 (code 7)
     - 221 (code 3)
     - 173 (code 11)
     - 210 (code 4)
     - 202 (code 11)
   * - least swing (V)
     - 1.01
     - 0.58
     - 1.28
     - 0.78
     - 0.99
   * - current at the band nearest 6.0 GHz (mA)
     - 3.40
     - 2.42
     - 4.61
     - 2.63
     - 3.71
   * - cpu_s
     - 242
     - 241
     - 304
     - 268
     - 270

The tuning curves of the runs at typical, slow and fast are drawn by
``doc/plots/plot_tuning.py``.

.. image:: ../plots/tuning.png

The bench's load, the divider's core disabled, reads 0.21 to 0.35% below the VCO
driving its running divider at slow (Loop model, Design notes, Survey under the
running divider), so these curves are not the VCO's tuning in the loop. On a
held code the VCO drifts by about 0.3% over the temperature range, which a code
locked at a window edge cannot follow inside 0.25 to 0.95 V at typical and slow
(Held-code drift).

Design notes
------------

Swing over the band codes
   With a fixed tail the swing fell by a third from code 0 to code 15, and with
   it the drive into the divider. The band-weighted tail segments hold it within
   1% at typical.

Tail current at the cold corner
   A tail mirrored from the constant-gm core fell by a third from 105 C to
   -40 C, and the swing fell to 0.39 V at slow and -40 C, where the divider lost
   bands (Divide-by-3 injection-locked divider, Design notes). The tail's diode
   is now fed from the vdd/R reference, and the swing there is 0.78 V
   (Results).
