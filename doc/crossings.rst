Crossed corners
===============

The specification's ranges allow corners that cross the three sign-off
corners. The VCO, divider and bias benches were run once at four of them,
outside CI, on the schematic netlists.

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
temp=-40`` and ``--corner fast --at temp=105 --at vdd=1.14``. The last two
come from a scratch configuration that adds the two corners to the same
cells and benches (``signoff sim CONFIG BENCH --corner slow_bcs,fast_wcs``).

Results
-------

.. list-table:: VCO and divider at the crossings (schematic)
   :header-rows: 1

   * - Figure
     - slow, -40 C
     - fast, 105 C, 1.14 V
   * - VCO range (bench ``vco``)
     - 5.353 to 6.301 GHz
     - 5.773 to 6.716 GHz
   * - least band overlap
     - 45.7%
     - 66.3%
   * - least VCO swing
     - 0.78 V
     - 0.99 V
   * - VCO current at the band nearest 6 GHz
     - 2.63 mA
     - 3.71 mA
   * - divider locked bands (bench ``ilfd``)
     - 16 of 16
     - 16 of 16
   * - divider margin
     - 0.59%, high edge
     - 1.03%, low edge
   * - divider ratio error, lowest to highest
     - -0.05% to +0.79%
     - -0.11% to +0.13%
   * - bench CPU time (vco, ilfd)
     - 268 s, 3670 s
     - 270 s, 2818 s

The divider bench was run to the end at slow_bcs and fast_wcs on commit 9109468
(``signoff sim CONFIG ilfd --corner slow_bcs`` and ``--corner fast_wcs``, scratch
configuration as above, schematic, one run each).

.. list-table:: Divider with crossed passives (schematic, commit 9109468)
   :header-rows: 1

   * - Figure
     - slow_bcs
     - fast_wcs
   * - divider locked bands
     - 16 of 16
     - 16 of 16
   * - divider margin
     - 1.70% (code 1, 0.35 V, sigma 0.06%)
     - 1.27% (code 0, 0.35 V, sigma 0.05%)
   * - divider ratio error, lowest to highest
     - +0.21% to +0.57%
     - -1.53% to -0.25%
   * - slips in the 0.5 us watch
     - 0
     - 0
   * - least VCO and divider swing
     - 0.75 V, 0.61 V
     - 0.89 V, 0.70 V
   * - bench CPU time
     - 2371 s
     - 2440 s

An earlier run at slow_bcs with the short-window variant of the bench (Divide-by-3
injection-locked divider, Cost of a shorter bench) was stopped after codes 0 to 5.
Those codes gave fitted margins of 1.65% and more. The divider's lock edges found by stepping the drive at slow
and -40 C are in Divide-by-3 injection-locked divider, Lock-edge check. At
code 0 the high edge lies between +0.68% and +0.84% of ratio error against
+1.55% from the fit, at code 8 between +1.17% and +1.32% against +1.22%, at
code 15 between +1.27% and +1.39% against +1.43%, and no low edge was
bracketed.

The VCO bench at slow_bcs and fast_wcs (``signoff sim CONFIG vco --corner
slow_bcs,fast_wcs -j 1``)
gives the following.

.. list-table:: VCO at the passives crossings (schematic, bench ``vco``)
   :header-rows: 1

   * - Figure
     - slow_bcs
     - fast_wcs
   * - VCO range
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
   * - bench CPU time
     - 272 s
     - 267 s

The first table comes from ``signoff sim signoff/rudil.toml vco --corner
slow --at temp=-40 -j 1``, the same command for ``ilfd``, and both again
with ``--corner fast --at temp=105 --at vdd=1.14``. The divider figures are with
the 71 fF trim and the bench as it stood at commit 626f1ea.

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

At the sign-off corners the same bench gives 49.0, 40.5 and 59.3 uA of VCO
diode current and 0.283, 0.245 and 0.333 mW at typical, slow and fast. The
diode current follows vdd over the rppd reference, so it is lowest with
wcs resistors at the low supply, and the buffer's constant-gm current falls
by half from 105 C to -40 C.

Every band holds the divider in lock at both temperature crossings, and the
slip watch at the point of least margin counted no slip. The margin at slow
and -40 C is taken to the high edge, with the divider up to 0.67% fast, and
at fast, 105 C and 1.14 V to the low edge, with the divider up to 0.27%
slow. The sign of the ratio error thus follows the temperature, which limits
how far the trim can centre it (Divide-by-3 injection-locked divider, Design
notes). With the present 71 fF trim the error rises by about 0.15%, and
codes 3 and 4 at slow and -40 C give margins of 0.61 to 0.73% (same page,
"Margin at the slow corner"). The first circuits lost nine bands at slow and
-40 C and four at fast, 105 C and 1.14 V. The mends are recorded on the same
page.

Other blocks
------------

The figures below come from runs of the other benches, on the schematic.
The dividers deck (bench ``dividers``) ran on a git archive of 715924d with
a scratch configuration holding slow_bcs and fast_wcs (runs
cross_div_slowcold, cross_div_fasthot and cross_div_passives). The pump and
the duty corrector ran on the working tree at 9304716 with the new pump
(``signoff sim signoff/cross.toml pump dcc --corner slow_bcs,fast_wcs
--samples 0 -j 1``, run xpass), and the pump at the two temperature
crossings in runs px_slow and px_fast of the same pump.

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
   * - pump phase error
     - 11.19 ps
     - 10.33 ps
     - 13.96 ps
     - 3.79 ps
   * - pump spur
     - -71.7 dBc
     - -67.2 dBc
     - -67.2 dBc
     - -72.6 dBc
   * - corrected duty (dcc)
     - 49.83% to 49.99%, codes 36 and 44
     - 49.58% to 49.84%, codes 33 and 41
     - 49.99%, code 40
     - 49.74%, code 30

The duty corrector at the two temperature crossings is from its own bench with two
mismatch samples each (seeds 1 and 2), described in Duty-cycle corrector and duty comparator, Measured figures.
