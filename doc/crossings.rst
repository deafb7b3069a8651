Crossed corners
===============

The specification's ranges allow corners that cross the three sign-off corners. The ``vco`` and ``ilfd`` benches were run once at two of them, outside CI, on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, -40 C, 1.14 V
     - fast, 105 C, 1.14 V
   * - lowest VCO frequency
     - 5.338 GHz
     - 5.768 GHz
   * - highest VCO frequency
     - 6.290 GHz
     - 6.682 GHz
   * - least band overlap
     - 70.3%
     - 66.1%
   * - VCO current at the band nearest 6 GHz
     - 2.00 mA
     - 3.98 mA
   * - least VCO swing
     - 0.39 V
     - 0.97 V
   * - divider locked bands
     - 7 of 16
     - 12 of 16
   * - divider ratio error, lowest to highest
     - -0.37% to +0.72%
     - -1.34% to -0.34%
   * - divider lock range at code 8, 0.6 V
     - 1.0%
     - 5.25%

The commands were ``signoff sim -j 2 --out build/signoff/cross_slow_cold signoff/rudil.toml vco ilfd --corner slow --at temp=-40`` and ``signoff sim -j 2 --out build/signoff/cross_fast_hot signoff/rudil.toml vco ilfd --corner fast --at temp=105 --at vdd=1.14``.

The VCO holds its range and overlap at both crossings. The divider does not. At slow and cold the VCO's tail current falls to 2.0 mA, its swing to 0.39 to 0.58 V, and the divider's lock range at code 8 to 1%, so nine bands lose lock. At fast and hot with a low supply the divider runs up to 1.34% slow against the VCO, beyond the 1.25% that lock reaches above it, and four bands lose lock. Both failures stand in ``signoff/pending`` under ``crossings``. The other blocks' benches have not been run at the crossings.
