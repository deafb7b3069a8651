Crossed corners
===============

The specification's ranges allow corners that cross the three sign-off corners.
Each block's shortest bench was run once at four of them, outside CI, on the
schematic netlists. The first two are runs of ``signoff/rudil.toml`` with
``--corner slow --at temp=-40`` and ``--corner fast --at temp=105 --at
vdd=1.14``, and the divider's rows there are project rows in CI
(divider_lock_cold, margin_cold, divider_lock_hot and margin_hot). The last two
come from a scratch configuration that adds them to the same cells and benches
(``signoff sim CONFIG BENCH --corner slow_bcs,fast_wcs``).

.. list-table:: Crossed corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - rppd, cap_cmim, HBT
   * - slow, -40 C
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast, 105 C, 1.14 V
     - ff
     - 1.14 V
     - 105 C
     - bcs
   * - slow_bcs
     - ss
     - 1.14 V
     - 105 C
     - bcs
   * - fast_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs

Every block that was run at a crossing worked there. The one failure found, a
VCO swing that fell at slow and -40 C until the divider lost bands, was mended
by feeding both oscillator tails from the vdd/R reference, and the case is kept
as the divider's crossing rows (VCO, Design notes).

Results
-------

The VCO at the two temperature crossings is in VCO, Results, and the divider's
crossing rows are in the README's results table. slow_bcs and fast_wcs were run
with the former fitted divider bench on the circuits of commit 9109468, whose
bias block was cut to its output branches with their gates held (a variant
dropped afterwards, which moved the margin by under 0.01% at slow). They have
not been run on the present divider.

.. list-table:: VCO and divider at slow_bcs and fast_wcs (schematic)
   :header-rows: 1

   * - Figure
     - slow_bcs
     - fast_wcs
   * - VCO range (bench ``vco``, circuits of 0863081)
     - 5.817 to 6.780 GHz
     - 5.310 to 6.229 GHz
   * - least band overlap
     - 56.5%
     - 45.0%
   * - least VCO swing
     - 0.86 V
     - 0.98 V
   * - VCO current at the band nearest 6 GHz
     - 3.29 mA
     - 3.18 mA
   * - divider locked bands (fitted bench, 9109468)
     - 16 of 16
     - 16 of 16
   * - divider ratio error, lowest to highest
     - +0.21% to +0.57%
     - -1.53% to -0.25%
   * - slips in the 0.5 us watch at the least-margin point
     - 0
     - 0
   * - bench CPU time (vco, ilfd)
     - 272 s, 2371 s
     - 267 s, 2440 s

.. list-table:: Bias block at the crossings (schematic, bench ``bias``, circuits of 0863081, before the replica vinj)
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 105 C, 1.14 V
     - slow_bcs
     - fast_wcs
   * - VCO and divider diode current
     - 41.3 uA
     - 51.2 uA
     - 48.4 uA
     - 49.3 uA
   * - buffer bias current
     - 32.4 uA
     - 67.0 uA
     - 62.1 uA
     - 39.4 uA
   * - pump reference current
     - 21.7 uA
     - 26.5 uA
     - 25.5 uA
     - 25.2 uA
   * - injection gate bias (vinj)
     - 0.472 V
     - 0.452 V
     - 0.544 V
     - 0.385 V
   * - bias power
     - 0.210 mW
     - 0.321 mW
     - 0.302 mW
     - 0.271 mW
   * - start-up to 90% of the VCO diode current
     - 0.926 us
     - 0.922 us
     - 0.927 us
     - 0.920 us

The diode current follows vdd over the rppd reference, so it is lowest with wcs
resistors at the low supply, while the buffer's constant-gm current falls by
half from 105 C to -40 C. The sign-off corners are in Bias, charge pump, loop
filter and window comparators, Bias.

.. list-table:: Other blocks at the crossings (schematic)
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 105 C, 1.14 V
     - slow_bcs
     - fast_wcs
   * - buffer duty (c2c_duty_pct)
     - 47.6%
     - 49.0%
     - 47.4%
     - 49.4%
   * - buffer delay (c2c_delay_ps)
     - 209 ps
     - 126 ps
     - 198 ps
     - 112 ps
   * - divide-by-2 and divide-by-5 (MHz)
     - 1000, 200
     - 1000, 200
     - 1000, 200
     - 1000, 200
   * - pump phase error (15-unit pump)
     - 11.19 ps
     - 10.33 ps
     - 13.96 ps
     - 3.79 ps
   * - pump spur (15-unit pump)
     - -71.7 dBc
     - -67.2 dBc
     - -67.2 dBc
     - -72.6 dBc
   * - corrected duty (dcc)
     - 49.83% to 49.99%, codes 36 and 44
     - 49.58% to 49.84%, codes 33 and 41
     - 49.99%, code 40
     - 49.74%, code 30

The dividers deck (bench ``dividers``) ran on a git archive of 715924d, whose
buffer, dividers and detector the present ones equal. The duty corrector ran on
the present corrector, with two mismatch samples (seeds 1 and 2) at the
temperature crossings and none at slow_bcs and fast_wcs. The pump figures are
from the 15-unit pump of commit 9304716 (``signoff sim CONFIG pump dcc --corner
slow_bcs,fast_wcs --samples 0 -j 1`` and the two temperature crossings). The
present pump, with 14 units at code 1 (commit a836024), has not been run at the
crossings.
