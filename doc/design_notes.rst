Design notes
============

Failures met while closing the loop, each with its cause and fix. Notes on a
single block are on that block's page.

Operating point of the whole deck
---------------------------------

The DC operating point of the whole transistor deck ended in NaN node voltages
after gmin and source stepping in most runs, while each block converged on its
own bench. Removing either the TSPC dividers or the duty corrector and
comparator made it converge, so no single block was at fault. vtune had no DC
path with the pump off, and the dividers' dynamic nodes float while their
clocks stand still. The loop bench therefore holds the filter at its preset, as
the logic does before it closes the loop, and gives every node 1 GOhm to ground
(``.option rshunt=1e9``). The open-loop and closed-loop runs use the same
sources and share one operating point, and a failed operating point is retried
from up to three tank kicks.

Dummy injection pair and centring
---------------------------------

The VCO was first centred with a 4 um dummy injection pair and a 30 fF stand-in
for the divider's input, while the divider's injection pair had grown to 80 um
and its input to 66 fF a side. In the loop this put 6.0 GHz on band 4 instead of
band 7, and the top frequency at slow would have fallen below 6.15 GHz. The
dummy pair now has the injection pair's size (about 37 fF of drain capacitance
at 1.2 V, from an AC run), the ``vco`` bench loads the tank with 66 fF (since
replaced by the divider's core itself), the
fixed MIM of both banks is 76 fF smaller, and the divider's tracking trim grew
to keep the two tanks equal (VCO; Divide-by-3 injection-locked divider).

VCO gain above the loop's design value
--------------------------------------

The bank was enlarged to hold 25% band overlap at slow, and the first-cut VCO
then measured 216 MHz/V at typical. At 400 uA of pump current the linear model
gave 6.4 MHz of bandwidth, above the specification's 6 MHz. The loop now runs at
pump code 1, which gave 4.67 MHz in the same model. At that current the first
pump bench read 46.6 ps of static phase error at slow, because the up and down
switch drives had unequal chains. With four equal drive chains the pump bench
gives 10.9 ps at slow (Bias, charge pump, loop filter and window comparators).

Kit cells in a command bench
----------------------------

The first loop bench failed at its first simulation with an unknown
``sg13g2_tiehi``. signoff's netlist holds only the kit cells that a listed block
instantiates, and the bench's tie cells and buffers are used by no block. The
bench now includes the kit's cell netlist after signoff's, and ngspice keeps the
first definition of each cell.
