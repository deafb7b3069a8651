Held-code drift
===============

The band search picks a code at one temperature and the loop then holds it while the die warms or cools. On that code the VCO must still reach 6.0 GHz with vtune inside 0.25 to 0.95 V, so that drift after lock never needs a new search. The search keeps the code nearest the target at the preset voltage (Control logic, Rules), which starts the held code near the middle of the window. The loop's side, with the model placed at both ends of the range, is in Loop model.

Run
---

Bench ``vco`` writes its tuning table at each corner at -40 C and at 105 C with ``VCO_LEVELS='0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95'`` (for example ``signoff sim signoff/rudil.toml vco --corner slow --at temp=-40 -j 1``). At these levels the bench stops after the table, since its own figures need a level at 0.6 V. Then ``python3 bench/vco.py drift FIRST SECOND PRESET [RESOLUTION_PCT]`` takes the codes that the band search keeps for 6.0 GHz in the first table with vtune at PRESET, the corner's middle tap (vdd / 2), and finds by linear interpolation the vtune that holds 6.0 GHz on each of them in both tables. A kept code is the nearest one, and also its neighbour when their offsets from the target, added with their signs, lie within the comparison's 0.52% (or RESOLUTION_PCT), since the window phase can then go either way. The mode also counts the targets of the reference range (5.85 to 6.15 GHz in 5 MHz steps) for which a kept code leaves 0.25 to 0.95 V, or the measured range, at either end. Without PRESET it takes every code that reaches 6.0 GHz inside the window.

Results
-------

Schematic VCO loaded by the extracted divider core, circuits of commit 8625850, drift mode of commit 70fdc8c, 1129 CPU-seconds for the six tables:

.. list-table:: Codes kept for 6.0 GHz and the vtune that holds it
   :header-rows: 1

   * - Corner (preset)
     - Locked at
     - Kept code: vtune at -40 C, at 105 C
     - Range
     - Targets out of 61
   * - typical (0.60 V)
     - -40 C
     - 7: 0.642, 0.763 V
     - 0.642 to 0.763 V
     - 4
   * - typical
     - 105 C
     - 6: 0.378, 0.494 V; 7: 0.642, 0.763 V
     - 0.378 to 0.763 V
     - 1
   * - slow (0.57 V)
     - -40 C
     - 4: 0.563, 0.719 V
     - 0.563 to 0.719 V
     - 10
   * - slow
     - 105 C
     - 3: 0.289, 0.432 V; 4: 0.563, 0.719 V
     - 0.289 to 0.719 V
     - 8
   * - fast (0.63 V)
     - -40 C
     - 10: 0.654, 0.724 V
     - 0.654 to 0.724 V
     - 0
   * - fast
     - 105 C
     - 9: 0.393, 0.464 V; 10: 0.654, 0.724 V
     - 0.393 to 0.724 V
     - 0

At 6.0 GHz every kept code holds the target between 0.289 and 0.763 V over the temperature range at the three corners, which meets the drift run. At fixed vtune the VCO slows from -40 C to 105 C, so the loop moves vtune up by 0.12 V at typical, 0.14 to 0.16 V at slow and 0.07 V at fast as the die warms. The divider's hold on these codes at 0.25 and 0.95 V is not part of these runs, since the divider bench steps vtune through 0.35, 0.6 and 0.85 V.

Design notes
------------

Window-edge case
   A code locked at a window edge at one end of the temperature range needs vtune outside 0.25 to 0.95 V at the other at typical and slow: locked at 0.85 V at -40 C the VCO needs more than 0.95 V at 105 C. The cause is the tank's drift of up to two thirds of a band step over the range, against a gain near 120 MHz/V at the window's ends. The window taps cannot move inward, since taps at 0.45 and 0.75 V would leave gaps between bands at typical and slow. The fix made is the nearest-code comparison, which keeps 6.0 GHz inside the held range at every corner (table above).

Reference range
   Over the reference range the comparison's 0.52% still leaves some targets out: 4 and 1 of 61 at typical and 10 and 8 at slow (table above), every one a near-tie whose farther code starts 0.19 V or more from the preset voltage, as for 6.04 GHz at slow, which code 4 holds at 0.773 V at -40 C and not below 0.95 V at 105 C. The same tables with the drift mode's resolution set to 0.24% (``python3 bench/vco.py drift FIRST SECOND PRESET 0.24``) leave none at any corner, and 0.26% leaves one at slow. A count of clk_fb100 cannot reach 0.24% within the 15 us lock time, because it resolves one count in a stretch of counting. A comparison whose count starts on a slip between clk_fb100 and clk_ref100, so that its phase error at the start is known, would resolve far less than a count, and is the next step. It is not built.
