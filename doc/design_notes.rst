Design notes
============

Failures met while closing the loop, each with its cause and fix. Notes on a
single block are on that block's page.

Operating point of the whole deck
---------------------------------

The DC operating point of the whole transistor deck ended in NaN node voltages
after gmin and source stepping in most runs, while every block converged on its
own bench, and removing either the TSPC dividers or the duty corrector and
comparator made it converge. vtune had no DC path with the pump off, and the
dividers' dynamic nodes float while their clocks stand still. The loop benches
therefore hold the filter at its preset, as the logic does before it closes the
loop, give every node 1 GOhm to ground (``.option rshunt=1e9``), and retry a
failed operating point with up to three tank kicks.

Dummy injection pair and centring
---------------------------------

The VCO was first centred with a 4 um dummy injection pair and a 30 fF stand-in
for the divider's input, while the divider's injection pair had grown to 80 um.
In the loop this put 6.0 GHz on band 4 instead of band 7, and the top frequency
at slow would have fallen below 6.15 GHz. The dummy pair now has the injection
pair's size, the ``vco`` bench loads the tank with the divider's core itself,
and the fixed capacitors of both banks and the divider's tracking trim are set
from those loads (VCO, Devices).

VCO gain above the loop's design value
--------------------------------------

The bank was enlarged to hold 25% band overlap at slow, and the first-cut VCO
then measured 216 MHz/V at typical. At 400 uA of pump current the linear model
gave 6.4 MHz of bandwidth, above the specification's 6 MHz. The loop runs at
pump code 1, which gave 4.67 MHz in the same model, with the filter kept (Bias,
charge pump, loop filter and window comparators, Loop filter).

Kit cells in a command bench
----------------------------

The first loop bench failed at its first simulation with an unknown
``sg13g2_tiehi``, because signoff's netlist holds only the kit cells that a
listed block instantiates. The bench now includes the kit's cell netlist after
signoff's, and ngspice keeps the first definition of each cell.
