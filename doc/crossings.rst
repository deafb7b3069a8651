Crossed corners
===============

The specification's ranges allow corners that cross the three sign-off corners.
The blocks' shortest benches were run once at four of them, outside CI, on the
schematic netlists. The divider's rows at the first two are project rows in
CI (divider_lock_cold, margin_cold, divider_lock_hot and margin_hot).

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

The first two are runs of ``signoff/rudil.toml`` with ``--corner slow --at
temp=-40`` and ``--corner fast --at temp=105 --at vdd=1.14``. The last two come
from a scratch configuration that adds the two corners to the same cells and
benches (``signoff sim CONFIG BENCH --corner slow_bcs,fast_wcs``).

Results
-------

The VCO figures are from bench ``vco`` on the present VCO and bias circuits
(those of commit 0863081). The divider figures at the two temperature
crossings are from bench ``ilfd`` on the circuits of commit 626f1ea (71 fF
trim), which the present ones equal, with the fitted bench as it stood then.
Those at slow_bcs and fast_wcs are from the bench of commit 9109468, whose bias
block was cut to its output branches with their gates held, a variant that was
dropped afterwards and that moved the margin by under 0.01% at slow.

.. list-table:: VCO and divider at the crossings (schematic)
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 105 C, 1.14 V
     - slow_bcs
     - fast_wcs
   * - VCO range
     - 5.353 to 6.301 GHz
     - 5.773 to 6.716 GHz
     - 5.817 to 6.780 GHz
     - 5.310 to 6.229 GHz
   * - least band overlap
     - 45.7%
     - 66.3%
     - 56.5%
     - 45.0%
   * - least VCO swing (vco bench)
     - 0.78 V
     - 0.99 V
     - 0.86 V
     - 0.98 V
   * - VCO current at the band nearest 6 GHz
     - 2.63 mA
     - 3.71 mA
     - 3.29 mA
     - 3.18 mA
   * - divider locked bands
     - 16 of 16
     - 16 of 16
     - 16 of 16
     - 16 of 16
   * - divider margin, fitted
     - 0.59%, high edge
     - 1.03%, low edge
     - 1.70% (code 1, 0.35 V)
     - 1.27% (code 0, 0.35 V)
   * - divider ratio error, lowest to highest
     - -0.05% to +0.79%
     - -0.11% to +0.13%
     - +0.21% to +0.57%
     - -1.53% to -0.25%
   * - slips in the 0.5 us watch
     - 0
     - 0
     - 0
     - 0
   * - bench CPU time (vco, ilfd)
     - 268 s, 3670 s
     - 270 s, 2818 s
     - 272 s, 2371 s
     - 267 s, 2440 s

Every band holds the divider in lock at every crossing, and the slip watch at
the point of least margin counted no slip. At slow and -40 C the divider runs up
to 0.79% fast and the high edge is the nearer, and at fast, 105 C and 1.14 V it
runs up to 0.11% slow and the low edge is the nearer. The sign of the ratio error
follows the temperature, which limits how far one fixed trim can centre it.

The margins come from the fitted lock characteristic. Edges found by stepping
the drive at slow and -40 C lie 0.5 to 0.8% inside the fitted ones (Divide-by-3
injection-locked divider, Lock-edge check), so these margins can read high by that much.

The holding bench replaced the fit in commit de71f88 (Divide-by-3
injection-locked divider, Bench). On the present circuits (66 fF trim, the
pair's four drawn fingers) its development runs give 16 bands at both
temperature crossings. At slow and -40 C the ratio error spans -0.23 to
+0.82%, and code 15 at 0.35 V held 0.40% toward the high edge and slipped at
0.50%, under the row's 0.5%. At fast, 105 C and 1.14 V it spans -0.16 to
+0.15% and every probe held 0.5%. slow_bcs and fast_wcs were not run with the
holding bench.

.. list-table:: Bias block at the crossings (schematic, bench ``bias``)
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

The bias figures are from the present bias circuit and bench (those of commit
0863081). At the sign-off corners the same bench gives 49.0, 40.5 and 59.3 uA of
VCO diode current and 0.283, 0.245 and 0.333 mW at typical, slow and fast. The
diode current follows vdd over the rppd reference, so it is lowest with wcs
resistors at the low supply, and the buffer's constant-gm current falls by half
from 105 C to -40 C.

Other blocks
------------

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
buffer, dividers and detector the present ones equal. The duty corrector ran at
the temperature crossings from its own bench with two mismatch samples each
(seeds 1 and 2) and at slow_bcs and fast_wcs with none, on the present
corrector. The pump figures are from the 15-unit pump of commit 9304716
(``signoff sim CONFIG pump dcc --corner slow_bcs,fast_wcs --samples 0 -j 1`` and
the two temperature crossings). The present pump, with 14 units at code 1
(commit a836024), has not been run at the crossings.
