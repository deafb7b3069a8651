Design notes
============

Failures met while closing the loop, each with its cause and fix. Notes on single blocks are kept on the block pages in ``doc/blocks/``.

Operating point of the whole deck
---------------------------------

The DC operating point of the whole transistor deck failed in most runs, ending in NaN node voltages after gmin and source stepping, while each block converged on its own bench. Removing either the three TSPC dividers or the duty corrector and comparator made it converge, so no single block was at fault. The control voltage had no DC path with the pump off, and the dividers' dynamic nodes float when their clocks stand still. The fix has two parts. The loop bench holds the filter at its preset, as the logic does before it closes the loop, which gives the control voltage a DC level, and every node gets 1 GOhm to ground. The open-loop and closed-loop runs use the same sources, so they share one operating point, and a failed operating point is retried from up to three tank kicks.

Detector on-time
----------------

With the first detector, up and down were both on for about 80 ps and did not reach full swing, so the pump bench found a dead zone and stopped. A second version held both on for 185 ps at typical and 137 ps at fast, and the pump bench then gave 25.5 ps of static phase error at typical, because the pump's switch charges do not cancel in so short a pulse. A ``sg13g2_dlygate4sd1_1`` in the reset chain lengthened the on-time to 298 ps at typical (``dividers`` bench), and the ``pump`` bench at typical then gave 10.2 ps and -64 dBc (schematic, pump code 2). A 100 ps offset still reads as a 101 ps difference of the up and down widths.

Dummy injection pair and centring
---------------------------------

The VCO was first centred with a 4 um dummy injection pair and a 30 fF stand-in for the divider's input, while the divider's injection pair had grown to 80 um and its input to 66 fF a side. In the loop this put 6.0 GHz on band 4 instead of band 7, and the slow corner's top frequency would have fallen below 6.15 GHz. The dummy pair now has the injection pair's size (about 37 fF of drain capacitance at 1.2 V, from an AC run), the ``vco`` bench loads the tank with 66 fF, the fixed MIM of both banks is 76 fF smaller, and the divider's tracking trim grows from 32 fF to 72 fF a side to keep the two tanks equal. The ``vco`` and ``ilfd`` benches then met their rows at all three corners. A 52 fF trim that centred the divider in its code-8 lock range lost one band at slow and was not kept (Divide-by-3 injection-locked divider).

VCO gain above the loop's design value
--------------------------------------

The VCO bank was enlarged to hold 25% band overlap at the slow corner, which raised Kvco to 216 MHz/V at typical. At 400 uA of pump current the linear model then gives 6.4 MHz of bandwidth, above the specification's 6 MHz. The pump's code 1 (300 uA) is now the loop's setting, which gives 4.67 MHz. At that current the ``pump`` bench gives 46.6 ps of static phase error at slow, above the specification's 40 ps, against 11.4 ps at code 2. This miss is open and stands in ``signoff/pending``.

Kit cells in a command bench
----------------------------

The first loop bench failed at its first simulation with an unknown ``sg13g2_tiehi``. signoff's netlist holds only the kit cells that a listed block instantiates, and the bench's tie cells and buffers are used by no block. The bench now includes the kit's cell netlist after signoff's, and ngspice keeps the first definition of each cell.
