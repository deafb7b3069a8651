Drawn core of the divide-by-3
=============================

Floorplan
---------

``ilfd_core`` is drawn by one klayout.db script, ``layout/ilfd_core.py``,
which places the kit's own PCells (nmos, cmim, rppd and ptap1 of the
SG13_dev library) and writes every wire as a straight rectangle. ``make
gds`` builds ``build/gds/ilfd_core.gds`` from it. The cell is 61.2 um wide
and 99.0 um tall (6058.8 um2, the area that signoff reports).

.. figure:: ../plots/ilfd_core.png
   :width: 50%

   ilfd_core as drawn (``make layout-plots``), the p half on the left.

The two halves are mirror images about the vertical axis, with the p half on
the left. The transistors sit in a column on the axis, from the bottom: the
tail, the enable switch, the cross-coupled pair, the shunt resistor and the
injection pair. The tail capacitor lies below the column, and its top plate
climbs the axis on TopMetal1 to the cross-coupled pair's shared source. Each
side carries, from the column outwards, the tank bus (outp or outn), the
injection gate bus (gatep or gaten) on Metal2, and a vss rail on Metal2 over
a substrate tap that runs the height of the column. Outside these lie the
bias resistor and the injection coupler of that half, with the tracking trim
at the cell's edge. Metal1 carries the device straps, Metal2 the vertical
buses and drain strips, and Metal3 the horizontal straps to the buses.

.. list-table:: Ports of the drawn ilfd_core
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - outp, outn
     - TopMetal1
     - left and right cell edges, the coil connection points, joined to the trim's top plate
   * - inp, inn
     - TopMetal1
     - top plates of the two injection couplers
   * - vinj
     - Metal3
     - strap across the top of the column, joining both bias resistors
   * - nbias
     - Metal2
     - left of the tail, joining the gate bars of its four rows
   * - en
     - Metal1
     - right end of the enable switch's gate bar
   * - vss
     - Metal2
     - left rail
   * - vdd
     - TopMetal1
     - strip along the top edge; no device of the core uses it, and the level above joins the coils to it

Devices as drawn
----------------

Every transistor is built from units of the kit's nmos PCell whose fingers
share a gate bar on one side, with the sources on the other side and the
drains lifted to Metal2 strips. Magic extracts one device for each gate
finger, so the finger count sets the extracted deck's device count. Wide
devices are drawn with fewer, wider fingers where the bias allows it.

.. list-table:: Transistors of ilfd_core
   :header-rows: 1

   * - Device
     - Schematic
     - Drawn
     - Extracted devices
   * - cross-coupled pair, each side
     - w=32u l=0.13u ng=4
     - 2 units of 2 fingers of 8 um
     - 4
   * - enable switch
     - w=20u l=0.13u ng=2
     - 1 unit of 2 fingers of 10 um
     - 2
   * - tail
     - w=96u l=0.5u ng=48
     - 4 rows of 12 fingers of 2 um
     - 48
   * - injection pair, each side
     - w=80u l=0.13u ng=40
     - 4 units of 10 fingers of 2 um
     - 40

The tail and the injection pair keep 2 um fingers. At 8 um fingers the tail
carries 21% more current than at 2 um for the same gate voltage, so it would
no longer be 48 times the bias block's 2 um diode. The injection pair runs
near threshold, where 10 um fingers carry 71% more current than 2 um fingers
at the same gate bias, and the lock range follows that current. Both figures
are DC operating points of single devices in ngspice at typical, outside any
bench (w=96u l=0.5u fed from the 50 uA diode with 0.4 V on its drain, w=80u
l=0.13u with 0.45 V on its gate and 0.7 V on its drain). The cross-coupled
pair takes its current from the tail, so its wider fingers change its gate
voltage and hardly its gm, and the enable switch only needs a low drop. The
wider fingers still move the divider. Run alone as in Extracted capacitance
on the tank (schematic, typical), it runs at 1.964 GHz with the drawn finger
counts of ceb0272 against 1.974 GHz with the former 16 fingers in each side
of the pair and 10 in the switch, 0.50% slower. Shorter runs of 16 cycles
after about 4 ns, with one change at a time, put 0.44% of it on the pair and
0.05% on the switch.

The capacitors and resistors are single PCells at the schematic's sizes:
cap_cmim 20 x 20 um (tail), 16 x 16 um (couplers) and 6.89 x 6.89 um (trim),
and rppd 0.5 x 10 um (bias) and 2 x 11 um (shunt), drawn with b=0. The
script keeps the trim size in one constant, ``TRIM``, which is the value of
xtrimp and xtrimn in the schematic. The rppd PCell draws its own EXTBlock
layer. It has no bar parameter, and on the 2 um shunt it draws a contact bar
with 0.05 um of Metal1 around it, which meets CntB.h1.

Matching
--------

The cross-coupled pair is a cross-quad around its shared source: the p side
holds the upper left and lower right units, and the n side the other two.
The injection pair is two such quads, one above the other, each on a shared
substrate tap, so each side has its four units on both diagonals of both
quads. The mirror about the axis maps each p unit onto an n unit, and the
centroid of each side lies on the axis. The tail's four rows share one set
of Metal2 drain strips and sit on two substrate taps.

Each quad has one unit on each side whose drain or gate belongs to the far
bus. Its strap crosses the quad on Metal3 at a height of its own, so the two
crossing straps of a row lie at different heights and the wiring is
symmetric in length and in via count but not in height. In the injection
quads the crossing drain straps sit near the tap and the crossing gate
straps on the gate bar, each pair ordered so that the two cross couplings
(outp to gaten and outn to gatep) come out equal within 0.1 fF.

Checks
------

The checks are those of ``signoff run signoff/ilfd.toml --only drc,lvs,pex``
on commit ceb0272. The items of ilfd_bank fail there, since the bank is not
drawn yet. Times are the wall times that signoff reports for each check, on
a shared machine.

.. list-table:: Checks of ilfd_core (commit ceb0272)
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc, the kit's KLayout deck
     - no violation (density and antenna rules not run)
     - 14 s
   * - lvs, Magic and netgen
     - 14 devices and 9 ports match
     - 2 s
   * - pex, capacitance only
     - 173.7 fF of wiring capacitance, no resistors
     - 2 s
   * - ``signoff extract signoff/ilfd.toml ilfd_core``
     - build/extracted/ilfd_core.spice, 138 transistors
     - 2.9 s

The layout fault (tests/faults/ilfd_injection_drain.patch, built by ``make
gds``) straps the drain of one injection unit of the p side to the outn bus.
``signoff run signoff/ilfd.toml --only lvs,faults`` on ceb0272 catches it in
lvs of ilfd_core, which counts seven transistors against the schematic's six
after merging parallel ones and finds a source or drain of one on outn.

Extracted capacitance on the tank
---------------------------------

The table gives the wiring capacitance that extraction adds to each tank
node, summed from build/extracted/ilfd_core.spice of commit ceb0272. The
junctions of the transistors are not in it, because both the schematic and
the extracted netlist carry them in the device models.

.. list-table:: Wiring capacitance on outp and outn (extracted layout, ceb0272)
   :header-rows: 1

   * - To
     - outp (fF)
     - outn (fF)
   * - vss
     - 21.9
     - 22.0
   * - tail
     - 5.6
     - 5.6
   * - the other tank node
     - 5.3
     - 5.3
   * - own injection gate (gatep, gaten)
     - 5.3
     - 3.9
   * - other injection gate
     - 0.5
     - 0.4
   * - rest
     - 0.3
     - 0.3
   * - total
     - 38.8
     - 37.5

For the differential mode, the coupling between the two tank nodes counts
twice and the tail carries no differential signal, so each tank node sees
about 44 fF more than in the schematic, about 5% of the tank's 0.94 pF at
2 GHz. The schematic carries no wire estimate on the divider's tank, so the
extracted divider runs slow. Run alone at code 8 with 0.6 V on its vtune,
with ilfd_bank, the bias block and the buffer load as schematics, it runs at
1.921 GHz with the extracted ilfd_core of ceb0272 against 1.964 GHz with its
schematic, 2.2% slower, which is more than its lock range. Each frequency is
the mean of 32 cycles after 18 ns at 2.9 ps steps, typical, through
``signoff sim``. The trim in the drawn cell is still the schematic's 71 fF
on each side, so the trim must be re-centred from the extracted ratio error
before the divider's lock is judged. Taking back 2.2% needs about 41 fF less
trim on each side (dC = 2 C df/f), which leaves about 30 fF of the present
71 fF for the wiring of the drawn ilfd_bank, since that 2.2% holds only
ilfd_core's.

Cost of the extracted deck
--------------------------

The extracted netlist holds 138 transistors where the schematic holds six,
one for each drawn gate finger. The cost was timed on a deck with bench
``ilfd``'s wiring of the locked run: the VCO driving the divider at code 8
with 0.6 V on both vtunes, the bias block and the CML-to-CMOS buffer load,
20 ns at 50 steps a VCO cycle (2.9 ps) at typical. One run used the
extracted ilfd_core and one the schematic, with every other cell as a
schematic in both, and both ran at the same time through ``signoff sim`` on
commit ceb0272. The CPU seconds are those of the whole ``signoff sim`` run,
which include a few seconds of netlisting and, for the extracted deck, of
extraction.

.. list-table:: CPU time of 20 ns of the VCO driving the divider (typical, ceb0272)
   :header-rows: 1

   * - ilfd_core
     - CPU seconds
     - CPU seconds a ns
     - Against the schematic
   * - schematic
     - 74.2
     - 3.7
     - 1
   * - extracted
     - 137.0
     - 6.8
     - 1.85

The machine was shared with other runs (load average near 7 on 8 threads),
and the schematic deck took about three times the 1.3 CPU-seconds a
nanosecond that Tool notes (IHP SG13G2) gives for it, so the ratio is the
figure to carry. At that rate the extracted deck costs about 2.4
CPU-seconds a nanosecond. Two earlier pairs of the same decks, on routing
that differed only in strap heights, gave ratios of 1.71 and 2.0. The same
deck with the fingers of an earlier extraction merged back into six
devices, keeping all its wiring capacitance, took 94.2 CPU seconds when run
alone, so the device count and not the wiring carries most of the extra
cost. The tail and the
injection pair give 128 of the 138 devices, and drawing them with wide
fingers would need their bias re-set first (Devices as drawn).
