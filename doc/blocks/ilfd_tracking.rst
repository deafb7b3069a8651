Divider tracking with the drawn divider
=======================================

The divider's tank is a replica of the VCO's, so that three times its
free-running frequency follows the VCO at every band code, control voltage
and corner. Once ``ilfd_core`` and ``ilfd_bank`` were drawn, their extracted
wiring slowed the divider tank by 2.0% at code 0 to 0.8% at code 15 (bank)
and by 2.2% at code 8 (core), against a VCO schematic that carried no
wiring. That spread over the codes is larger than one fixed trim can take up.
The VCO's schematic therefore carries the wiring of the drawn divider as
estimates, since ``vco_bank`` will be drawn by the same script, and the fixed
capacitors of both banks were reduced to bring the band plan back onto the
window.

Wire estimates
--------------

The estimates are plain capacitors (``cwire_*``) in ``analog/vco_bank.spice``
and ``analog/vco_core.spice``. ``bench/wire_estimate.py`` writes them from the
netlists of ``signoff extract signoff/ilfd.toml ilfd_core ilfd_bank``. It sums
every wiring capacitor for each pair of nets. Magic's unnamed nets (resistor
segments and floating dummies) count as vss, couplings among vdd, vss, vtune
and the band lines are left out, and a coupling under 0.1 fF is added to each
of its nets' capacitance to vss, so every node keeps its total.

The bank takes every net of the extracted ``ilfd_bank`` of commit 78aeaed
under its own name, 83 capacitors in all. The table gives each node's total,
its part to vss and its couplings of 0.5 fF or more. The outn half mirrors
the outp half.

.. list-table:: Wire estimates of vco_bank, from the extracted ilfd_bank (78aeaed)
   :header-rows: 1

   * - Nodes (p / n)
     - Total (fF)
     - To vss (fF)
     - Couplings of the p node (fF)
   * - outp, outn
     - 19.12 / 19.03
     - 10.76 / 10.85
     - gateap 1.66, gatebp 1.09, varbias 1.04, plate3p 0.96, plate2p 0.80,
       plate1p 0.70, outn 0.54
   * - plate0p, plate0n
     - 4.29 / 4.37
     - 2.50 / 2.48
     - outp 0.46, band0 0.42, plate0n 0.40
   * - plate1p, plate1n
     - 5.16 / 5.27
     - 2.21 / 2.18
     - outp 0.70, plate1n 0.69, vdd 0.55
   * - plate2p, plate2n
     - 6.80 / 6.88
     - 2.71 / 2.70
     - plate2n 1.41, outp 0.80, band2 0.62, vdd 0.59
   * - plate3p, plate3n
     - 9.20 / 9.32
     - 3.50 / 3.42
     - plate3n 2.72, outp 0.96, band3 0.69, vdd 0.63
   * - gateap, gatean
     - 7.16 / 7.12
     - 3.20 / 3.23
     - outp 1.66, gatebp 0.98, varbias 0.92
   * - gatebp, gatebn
     - 6.33 / 6.33
     - 2.63 / 2.63
     - outp 1.09, gateap 0.98, varbias 0.82
   * - gatebiasa, gatebiasb
     - 11.99 / 12.45
     - 7.13 / 7.58
     - gatebiasb 3.70, varbias 0.69
   * - varbias
     - 12.57
     - 3.43
     - vdd 1.77, outp 1.04, outn 1.02, each offset gate 0.82 to 0.92,
       gatebiasa and gatebiasb 0.69

The core takes only the tank wiring of the extracted ``ilfd_core``, outp and
outn. The divider's cross-coupled pair and injection pair stand for the VCO's
pair and dummy injection pair, and the straps to the trim, couplers and shunt
stand for the VCO's tank buses to its coils. The tail becomes the pair's
common source, and the injection gates become vss, where the dummy pair's
gates sit.

.. list-table:: Wire estimates of vco_core, from the extracted ilfd_core (78aeaed)
   :header-rows: 1

   * - Capacitor
     - outp (fF)
     - outn (fF)
   * - to vss (with the injection gates, en, vinj and the rest)
     - 28.01
     - 26.66
   * - to common
     - 5.56
     - 5.61
   * - outp to outn
     - 5.26
     - 5.26
   * - total
     - 38.83
     - 37.53

Fixed capacitors
----------------

Both banks' fixed capacitors were cut from cap_cmim 19.24 um square (558 fF
with the perimeter term) to 17.85 um square (481 fF), 77.6 fF a side. The
size was chosen from small-signal runs of the VCO at codes 0 and 15 to
balance range_high at slow against range_low at fast. Bench ``vco`` then
leaves fmax 2.0% above 6.15 GHz at slow and fmin 1.4% below 5.85 GHz at fast
(VCO, Results). ``layout/ilfd_bank.py`` draws the new size in the top of the
former slot, so the vss plane, the bypass capacitors and the supply spines
do not move. The cell now measures 76.9 um by 82.9 um (6375 um\ :sup:`2`).

.. list-table:: Checks of the redrawn ilfd_bank (``signoff run signoff/ilfd.toml --only drc,lvs,pex``, 78aeaed)
   :header-rows: 1

   * - Check
     - Result
   * - drc, the kit's KLayout deck
     - no violation
   * - lvs, Magic and netgen
     - 51 devices and 9 ports match
   * - pex
     - 208.5 fF of wiring
   * - ``make well-tie``
     - ring on vdd

Ratio error
-----------

The ratio error is 3 f(divider) / f(VCO) - 1 of each tank running alone. It
was taken from small-signal AC runs of a deck under build/ that is not kept.
The deck holds two circuits on one bias block. In the first, the VCO is
loaded by a whole divider (inputs on the VCO's outputs, injection gates at
vinj, the buffer on its outputs) and 15 fF of wire on each output, as in the
ilfd bench's locked run. In the second, the divider runs with its inputs at
vdd and the buffer on its outputs. A differential AC current drives each
tank, and the resonance is the upward zero crossing of the imaginary part of
the tank's admittance, 4000 points a decade from 1.3 to 8.2 GHz. Every code
ran at vtune 0.35, 0.6 and 0.85 V through ``signoff sim`` on a development
configuration of kind analog with the corners of ``signoff/ilfd.toml``: with
``--schematic`` on the cells of d3ad75e for (a), and with the layout keys of
ilfd_core and ilfd_bank, so that both dividers are the extracted cells, on
78aeaed for (b). Slow at -40 C is the slow corner with ``--at temp=-40``.
Each case took 180 to 205 CPU-seconds a corner for (a) and 528 to 549 for
(b).

.. list-table:: Ratio error (a), schematic divider against the VCO without wire estimates, vtune 0.35 / 0.6 / 0.85 V (AC, d3ad75e)
   :header-rows: 1

   * - Code
     - typical (%)
     - slow (%)
     - fast (%)
     - slow, -40 C (%)
   * - 0
     - -2.48 / -2.52 / -2.56
     - -2.46 / -2.51 / -2.55
     - -2.52 / -2.55 / -2.60
     - -2.74 / -2.80 / -2.86
   * - 1
     - -2.43 / -2.47 / -2.51
     - -2.41 / -2.46 / -2.50
     - -2.47 / -2.50 / -2.54
     - -2.68 / -2.74 / -2.79
   * - 2
     - -2.39 / -2.43 / -2.47
     - -2.37 / -2.42 / -2.45
     - -2.44 / -2.46 / -2.51
     - -2.63 / -2.69 / -2.74
   * - 3
     - -2.34 / -2.38 / -2.42
     - -2.33 / -2.38 / -2.41
     - -2.39 / -2.42 / -2.46
     - -2.58 / -2.63 / -2.68
   * - 4
     - -2.30 / -2.34 / -2.37
     - -2.29 / -2.34 / -2.37
     - -2.36 / -2.38 / -2.42
     - -2.53 / -2.59 / -2.64
   * - 5
     - -2.26 / -2.29 / -2.33
     - -2.25 / -2.30 / -2.32
     - -2.31 / -2.34 / -2.37
     - -2.48 / -2.53 / -2.58
   * - 6
     - -2.22 / -2.26 / -2.29
     - -2.22 / -2.26 / -2.29
     - -2.28 / -2.30 / -2.34
     - -2.44 / -2.49 / -2.54
   * - 7
     - -2.18 / -2.22 / -2.25
     - -2.18 / -2.22 / -2.25
     - -2.24 / -2.26 / -2.30
     - -2.40 / -2.44 / -2.49
   * - 8
     - -2.15 / -2.18 / -2.21
     - -2.15 / -2.18 / -2.21
     - -2.22 / -2.24 / -2.27
     - -2.36 / -2.40 / -2.45
   * - 9
     - -2.11 / -2.14 / -2.17
     - -2.11 / -2.15 / -2.17
     - -2.18 / -2.20 / -2.23
     - -2.31 / -2.36 / -2.40
   * - 10
     - -2.08 / -2.11 / -2.14
     - -2.08 / -2.12 / -2.14
     - -2.15 / -2.17 / -2.20
     - -2.28 / -2.32 / -2.36
   * - 11
     - -2.05 / -2.08 / -2.10
     - -2.05 / -2.08 / -2.11
     - -2.11 / -2.13 / -2.16
     - -2.24 / -2.28 / -2.32
   * - 12
     - -2.02 / -2.05 / -2.07
     - -2.02 / -2.05 / -2.08
     - -2.09 / -2.11 / -2.14
     - -2.21 / -2.25 / -2.29
   * - 13
     - -1.99 / -2.01 / -2.04
     - -1.99 / -2.02 / -2.04
     - -2.06 / -2.07 / -2.10
     - -2.17 / -2.21 / -2.24
   * - 14
     - -1.96 / -1.99 / -2.01
     - -1.96 / -2.00 / -2.02
     - -2.03 / -2.05 / -2.08
     - -2.14 / -2.18 / -2.21
   * - 15
     - -1.93 / -1.96 / -1.98
     - -1.93 / -1.97 / -1.99
     - -2.00 / -2.02 / -2.05
     - -2.10 / -2.14 / -2.17
   * - mean, spread
     - -2.21, 0.63
     - -2.21, 0.61
     - -2.27, 0.60
     - -2.44, 0.76

.. list-table:: Ratio error (b), extracted divider against the VCO with wire estimates, vtune 0.35 / 0.6 / 0.85 V (AC, 78aeaed)
   :header-rows: 1

   * - Code
     - typical (%)
     - slow (%)
     - fast (%)
     - slow, -40 C (%)
   * - 0
     - -0.86 / -0.89 / -0.94
     - -1.02 / -1.07 / -1.12
     - -0.74 / -0.75 / -0.79
     - -1.05 / -1.10 / -1.18
   * - 1
     - -0.85 / -0.89 / -0.93
     - -1.02 / -1.07 / -1.12
     - -0.73 / -0.75 / -0.78
     - -1.04 / -1.09 / -1.17
   * - 2
     - -0.85 / -0.89 / -0.93
     - -1.01 / -1.06 / -1.11
     - -0.74 / -0.75 / -0.79
     - -1.03 / -1.08 / -1.16
   * - 3
     - -0.85 / -0.88 / -0.93
     - -1.01 / -1.06 / -1.11
     - -0.74 / -0.75 / -0.78
     - -1.02 / -1.07 / -1.15
   * - 4
     - -0.77 / -0.81 / -0.85
     - -0.94 / -0.99 / -1.03
     - -0.67 / -0.68 / -0.71
     - -0.95 / -1.00 / -1.07
   * - 5
     - -0.77 / -0.81 / -0.85
     - -0.94 / -0.99 / -1.03
     - -0.67 / -0.68 / -0.71
     - -0.94 / -0.99 / -1.06
   * - 6
     - -0.77 / -0.80 / -0.84
     - -0.94 / -0.98 / -1.03
     - -0.67 / -0.68 / -0.72
     - -0.94 / -0.98 / -1.05
   * - 7
     - -0.77 / -0.80 / -0.84
     - -0.94 / -0.98 / -1.03
     - -0.67 / -0.69 / -0.72
     - -0.93 / -0.98 / -1.04
   * - 8
     - -0.70 / -0.73 / -0.76
     - -0.86 / -0.90 / -0.94
     - -0.60 / -0.62 / -0.65
     - -0.85 / -0.90 / -0.96
   * - 9
     - -0.70 / -0.73 / -0.76
     - -0.86 / -0.90 / -0.94
     - -0.61 / -0.62 / -0.65
     - -0.85 / -0.89 / -0.96
   * - 10
     - -0.70 / -0.73 / -0.76
     - -0.86 / -0.90 / -0.94
     - -0.61 / -0.62 / -0.65
     - -0.85 / -0.89 / -0.95
   * - 11
     - -0.70 / -0.73 / -0.76
     - -0.86 / -0.90 / -0.94
     - -0.61 / -0.62 / -0.65
     - -0.84 / -0.88 / -0.95
   * - 12
     - -0.64 / -0.66 / -0.70
     - -0.80 / -0.84 / -0.87
     - -0.55 / -0.57 / -0.59
     - -0.78 / -0.82 / -0.88
   * - 13
     - -0.64 / -0.67 / -0.70
     - -0.80 / -0.84 / -0.87
     - -0.56 / -0.57 / -0.60
     - -0.78 / -0.82 / -0.88
   * - 14
     - -0.64 / -0.67 / -0.70
     - -0.80 / -0.84 / -0.87
     - -0.56 / -0.57 / -0.60
     - -0.78 / -0.82 / -0.87
   * - 15
     - -0.64 / -0.67 / -0.70
     - -0.80 / -0.84 / -0.87
     - -0.56 / -0.58 / -0.60
     - -0.77 / -0.81 / -0.87
   * - mean, spread
     - -0.77, 0.30
     - -0.95, 0.32
     - -0.66, 0.23
     - -0.95, 0.40

Small-signal frequencies are not the large-signal ones. At typical and
0.6 V, transients of the same two circuits (24 ns at 2.9 ps steps, a current
kick, the frequency from 10 ns on with the trapezoidal correction, the
loading divider's tail disabled, 240 CPU-seconds for the three codes of (a)
and 610 for those of (b)) give the following.

.. list-table:: Ratio error at typical, 0.6 V, transient against AC
   :header-rows: 1

   * - Code
     - (a) transient (%)
     - (b) transient (%)
     - Shift, transient
     - Shift, AC
   * - 0
     - -0.72
     - +0.98
     - +1.70%
     - +1.63%
   * - 8
     - -0.19
     - +1.29
     - +1.48%
     - +1.46%
   * - 15
     - +0.08
     - +1.37
     - +1.29%
     - +1.29%

The AC error lies 1.8 to 2.0% below the transient one, because the tanks'
large-signal capacitances differ from their small-signal ones, but the shift
from (a) to (b) agrees within 0.07%, so the AC tables serve for the trim.
With the 71 fF trim the extracted divider runs 1.0 to 1.4% fast at typical
in the transients.

The extracted divider tracks the VCO with its estimates better than the two
schematics did. The spread over codes and voltages falls from 0.60 to 0.76%
to 0.23 to 0.40%, and in (b) the error steps only with bits 2 and 3, by
about 0.07% each. The mean moves up by 1.27% at slow, 1.44% at typical,
1.49% at slow and -40 C and 1.61% at fast, and by 0.3 to 0.4% more at code 0
than at code 15. The parts
of that shift were separated at typical by two more AC runs on 78aeaed, one with the schematic
divider (199 CPU-seconds) and one with the extracted divider's wiring
capacitors removed (522 CPU-seconds).

.. list-table:: Parts of the shift from (a) to (b), typical, 0.6 V (AC)
   :header-rows: 1

   * - Change
     - Code 0
     - Code 8
     - Code 15
   * - VCO: wire estimates and smaller fixed capacitors
     - -0.32%
     - +0.06%
     - +0.49%
   * - VCO: the extracted divider's input in place of the schematic's
     - -1.56%
     - -1.35%
     - -1.22%
   * - divider: smaller fixed capacitors
     - +4.80%
     - +4.12%
     - +3.66%
   * - divider: extracted devices without wiring
     - +0.08%
     - +0.14%
     - +0.11%
   * - divider: extracted wiring
     - -4.88%
     - -3.92%
     - -3.09%

If the smaller fixed capacitors move both tanks alike, the estimates slow
the VCO by 5.1, 4.1 and 3.2% at codes 0, 8 and 15, against 4.9, 3.9 and 3.1%
for the divider's own extracted wiring. The larger part of the shift is the
load that the drawn divider's input puts on the VCO, about 27 fF a side more
than the schematic's at 6 GHz (from the shift at code 8 with C = 1 / (w^2 L)
of the VCO tank). The injection gates carry 28 fF of wiring each behind the
384 fF couplers, and inp and inn 3.3 fF each, which can account for most of
it. Bench ``vco`` stands for the divider's input by 66 fF, the schematic's
figure, so the VCO in the loop with the extracted divider will run about 1.2
to 1.6% below that bench's tuning.

The schematic divider carries no wire estimate and now runs fast against
the VCO. Its error is +1.09 to +2.58%, mean +1.77%, at typical (AC, 78aeaed),
about 4% above (a), so every bench that locks the divider must take the
extracted cells.

Trim for the extracted divider
------------------------------

The 71 fF trim (xtrimp, xtrimn) centres the schematic pair's error between
the slow corner and slow at -40 C. To give the extracted divider the same
centring, the trim must grow by dC = 2 C de, with C = 1 / (w^2 L) of the
divider tank at code 8 and 0.6 V and de the change of the mean error from (a)
to (b).

.. list-table:: Trim for the extracted divider (AC, (a) on d3ad75e, (b) on 78aeaed)
   :header-rows: 1

   * - Corner
     - Mean shift
     - C (fF)
     - dC a side (fF)
     - Trim (fF)
   * - typical
     - +1.44%
     - 1022
     - +29.4
     - 100
   * - slow
     - +1.27%
     - 1085
     - +27.4
     - 98
   * - fast
     - +1.61%
     - 962
     - +30.9
     - 102
   * - slow, -40 C
     - +1.49%
     - 1081
     - +32.1
     - 103

Centred between the slow corner and slow at -40 C as before, the extracted
divider needs about 101 fF on each side, 30 fF more than now. The trim in the drawn core (``TRIM`` in ``layout/ilfd_core.py``)
follows the schematic.

A check at slow added 27.4 fF of bench capacitance on each output of the
extracted divider in the deck of (b) (AC, 78aeaed, 511 CPU-seconds). The
mean error came to -2.22% against -2.21% for (a), so the conversion holds
within about 0.3 fF. The spread grew back to 0.67% (-2.59 to -1.92%)
against 0.61% for (a), because a fixed capacitance moves a tank's frequency
more at code 0, where its capacitance is smallest. The trim thus restores
the schematic pair's tracking but not the lower spread of (b).
