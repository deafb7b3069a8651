VCO
===

Design
------

The VCO is an NMOS cross-coupled LC oscillator at 6.0 GHz. Its tank is two
coils of 0.75 nH, one from vdd to each output, with about 940 fF on each side.
The outputs sit at vdd and swing about 0.5 V peak on each side. The parent
cell ``vco`` holds the core ``vco_core``, the bank ``vco_bank`` and the two
coils (pi models from analog/coil.spice, q of 10 at 6 GHz, cpar 20 fF). The
divider's bank ``ilfd_bank`` is an exact copy of ``vco_bank``.

The pair draws its current through an enable switch from a tail that mirrors
the bias block's 50 uA diode on nbias. That diode is fed from the vdd/R
reference that also sets the pump current, so the tail moves with the supply
and the rppd corner only. The tail has a fixed part of
2.8 mA and four segments of 0.1, 0.2, 0.4 and 0.8 mA, each switched in by its
band bit. A higher code adds capacitance and lowers the tank's Q, and the
segments hold the swing within 1% over the codes at typical.

The bank is a 4-bit binary set of cap_cmim pairs. Each bit places a capacitor
from each output onto a plate, and an NMOS switch joins the two plates when
the bit is high, while small NMOS devices hold the plates at vss. When the bit
is low, a weak PMOS of about 70 kOhm holds each plate at vdd, so the open
switch sees 1.2 V of reverse bias and the plate floats at the tank
frequencies. A higher band code gives a lower frequency. A fixed cap_cmim on
each output makes up the rest of the tank. A dummy injection pair of the
divider's injection pair size (drains on the outputs, gates and sources at
vss) gives both tanks the same drain capacitance.

Fine tuning uses sg13_lv_nmos devices with rfmode=1 as inversion-mode
varactors, with source, drain and bulk on one node fed from vtune through
2 kOhm of rppd and bypassed by 96 fF. The varactors are split into three
groups so that the tuning gain is spread over the window. The first has its
gate on the tank. The other two are coupled to the tank through 125 fF and
their gates are held 0.28 V and 0.55 V below vdd by an rppd ladder through
20 kOhm feeds. The ladder follows vdd as the tank level does, and vtune feeds
only capacitance, so it draws no DC current from the loop filter.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Cell
     - Function
   * - vdd
     - all
     - 1.2 V supply, also the coil centre
   * - vss
     - all
     - ground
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
     - band code, LSB first, CMOS levels, a higher code lowers the frequency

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
     - in the tail's drain, under 70 mV at 4.3 mA, so it does not upset the mirror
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
   * - fixed capacitors
     - cap_cmim 19.24 um square
     - 555 fF, puts code 0 near 6.4 GHz with the dummy pair and the divider input
   * - bank capacitors, bits 0 to 3
     - cap_cmim 3.77, 5.09, 7.1 and 9.95 um square
     - 17.5 fF a step, binary after the switch parasitics
   * - bank switches
     - w=3.6u, 6.4u, 12.8u and 25.6u, l=0.13u
     - on-state q near 20 against the capacitor
   * - plate pull-ups
     - PMOS w=0.15u l=1u
     - about 70 kOhm, far above the plate's reactance at 2 GHz
   * - plate pull-downs
     - w=0.5u l=0.13u
     - hold an on plate at vss
   * - direct varactors
     - w=4.9u l=0.5u ng=2
     - gate on the tank, steepest near vtune = 0.8 V
   * - offset varactors
     - two pairs of w=3.1u l=0.5u ng=2
     - gates 0.28 V and 0.55 V below vdd, behind 125 fF couplers
   * - gate-bias ladder
     - rppd of 28, 27 and 65 kOhm, 150 fF bypass at each tap
     - about 10 uA
   * - varactor feed
     - rppd 2 kOhm, cap_cmim 96 fF
     - pole near 270 MHz

Bench
-----

Bench ``vco`` (bench/vco.py) runs one transient for each band code, with the
bias block feeding nbias and the divider's core on its outputs, disabled with its
own tank at the bench supply, so that the VCO carries the divider's injection
input as the configuration gives it (the extracted cell in CI). vtune steps through 0.35, 0.475, 0.6, 0.725 and
0.85 V. Every level is entered by the same 0.125 V step and measured over
1.4 ns after 1.5 ns of settling, so that the gains between levels are not
biased by the varactor node's settling. A 0.2 pC current kick across the tank
starts the oscillator.

The first code runs at 2.9 ps a step (50 steps a cycle at 6.9 GHz), and each
later code at 50 steps a cycle of the highest frequency of the code before it.
Trapezoidal integration slows a resonator by about 0.13% at this step, so each
frequency is corrected to tan(pi f step)/(pi step). ``trap_correction_pct``
prints the correction at the band nearest 6.0 GHz, and the correction is
tested against an ideal tank simulated in ngspice.

The frequency is taken from the rising zero crossings of outp - outn in the
window, at least seven of them, and the swing is half the peak-to-peak of
outp - outn. The overlap of two adjacent bands is the shared part of their
spans inside 0.35 to 0.85 V, as a share of their distance at 0.6 V. Kvco is
given at the band nearest 6.0 GHz between 0.475 and 0.725 V, with the least
and greatest local gain of that band and of every band. The bench exits with
an error when a higher band code does not lower the frequency at every control
voltage, when a higher vtune does not raise it in every band, or when a swing
stays below 50 mV. It writes ``tuning.csv``. ``VCO_LEVELS`` replaces the
control voltages, and ``python3 bench/vco.py drift FIRST SECOND`` reads two
tuning tables for the drift run (Held-code drift).

Results
-------

Schematic, bench ``vco`` (``signoff sim signoff/rudil.toml vco --corner CORNER
-j 1``, at the crossings with ``--at``), on the VCO and bias circuits and the
bench of commit 0863081, which the present ones equal. The CI run of 4a5a995
printed the same range and overlap at the three corners.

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

Every setting covers 5.85 to 6.15 GHz with at least 44.8% overlap against
the specification's 25%. The tuning curves at the three corners are drawn by
``doc/plots/plot_tuning.py``.

.. image:: ../plots/tuning.png

Limits
------

The bench loads the VCO with a capacitor in place of the running divider. In
the whole transistor deck the VCO ran about 0.24% faster at slow than the
block tuning curves placed it (``make loop-full`` on 95a1003, Closed loop),
so this bench's curves are not the VCO's tuning in the loop. The loop model
takes its own tuning from the model bench and not from this bench.

On a held code the VCO drifts by about 0.3% over the temperature range, which
a code locked at a window edge cannot follow inside 0.25 to 0.95 V at typical
and slow (Held-code drift).

Design notes
------------

Swing over the band codes
   With a fixed tail the swing fell by a third from code 0 to code 15, and
   with it the drive into the divider. The band-weighted tail segments hold
   it within 1% at typical.

Tail current at the cold corner
   A tail mirrored from the constant-gm core fell by a third from 105 C to
   -40 C, and the swing fell to 0.39 V at slow and -40 C, where nine divider
   bands lost lock (Crossed corners). The tail's diode is now fed from the
   vdd/R reference, and the swing there is 0.78 V (Results).
