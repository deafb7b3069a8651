Bank layout
===========

The divider's bank ``ilfd_bank`` is drawn by ``layout/ilfd_bank.py``, a
klayout.db script that places the kit's PCells (library SG13_dev: nmos,
pmos, rppd, cmim, ptap1, ntap1 and isolbox) and writes the wires between
them as plain rectangles. ``make gds`` runs it with ``$(PYTHON_EXE)`` and
writes ``build/gds/ilfd_bank.gds``. The cell measures 79.7 um by 82.9 um
(6605 um\ :sup:`2`).

.. figure:: ../plots/ilfd_bank.png

   ilfd_bank as drawn by commit ba680aa, rendered from
   ``build/gds/ilfd_bank.gds`` with KLayout's layout view and the kit's
   layer properties, texts hidden.

Floorplan
---------

The cell is symmetric about a vertical axis, with the outp half on the left
and the outn half on the right. The core sits above the cell, so outp and
outn leave at the top edge on TopMetal1. Each half has a column of MIM
capacitors whose top plates (TopMetal1) are joined by a TopMetal1 trunk that
ends in the port. From the top edge down the column holds the fixed
capacitor, the two offset couplers, and the bits 3, 2, 1 and 0. The bottom
plates (Metal5) face the axis, where the shared devices stand.

Between the columns, from the top edge down, lie the following.

* The three bypass capacitors (gatebiasa, varbias, gatebiasb) on one Metal5
  plate on vss, which also takes the bottom plates of both fixed capacitors.
* The resistor block of 28 rppd strips. The gate feeds stand as mirrored
  triples at both ends, and the ladder and the varactor bias resistor lie
  between them.
* The isolated p-well with the six varactors in one row, the direct pair
  nearest the axis.
* The four bank switches on the axis, each level with its two capacitors,
  with the pull-downs and pull-ups of its plates mirrored on either side.

The remaining ports leave at the bottom edge.

.. list-table:: Ports of ilfd_bank as drawn
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - outp, outn
     - TopMetal1
     - top edge, ends of the capacitor trunks
   * - vtune
     - Metal4
     - bottom edge, on the axis
   * - band0 to band3
     - Metal4
     - bottom edge, 0.7 and 1.4 um either side of the axis
   * - vss, vdd
     - Metal3
     - bottom edge, supply spines of the outp half (those of the outn half
       are joined to them)

Isolated well
-------------

The varactors' bulk is the varactor bias, so they stand in the kit's
isolated p-well, the isolbox PCell (l=21.7u w=8u, contact ring 'O'). One
ptap1 row inside the well ties the p-well to the varactors' source and drain
bar on varbias. The well's n-type ring is tied to vdd. That is the highest
potential in the cell, so both the p-well to ring junction (varbias at most
vdd) and the ring to substrate junction stay reverse biased, and the ring's
capacitance lands on a supply, away from varbias and the tank.

Magic extracts no device for the isolbox. The p-well becomes the varactors'
bulk net and the ring becomes part of vdd, so LVS checks that the well is
isolated but sees no ring terminal, and the schematic needs none.
``analog/ilfd_bank.spice`` therefore carries no isolbox device. Two things
follow that no sign-off check covers.

* LVS does not see what the ring is tied to. ``layout/checks/well_tie.py``
  traces the ring's n+ tap through contacts, metals and vias to the labels
  and names its net. ``make well-tie`` requires vdd.
* The well's two junction diodes (p-well to ring, ring to substrate, the
  kit's ngspice subcircuit ``isolbox``) are missing from the extracted
  netlist. An AC run of that subcircuit alone (l=21.7u w=8u, typical, vdd
  1.2 V) gives 102 to 116 fF on varbias for varbias from 0.35 to 0.85 V,
  148 fF from the ring to the substrate and 2.1 pA of leakage. varbias is a
  virtual ground for the tank's differential mode, so the first only adds
  to the 96 fF common-mode bypass and lowers the bias resistor's pole from
  near 270 MHz to near 200 MHz. The second lands on vdd.

Both stay open in ``signoff/pending`` (row ``ilfd_bank_well``).

Devices
-------

Every device has the schematic's total width and length. The resistors are
split into straight series segments of the PCell without bends, so that the
block stays under 20 um high. LVS merges the segments back.

.. list-table:: Devices as drawn
   :header-rows: 1

   * - Device
     - Drawn
     - Reason
   * - bank switches, bits 0 and 1
     - one finger of 3.6 and 6.4 um
     - each plate meets one outer strip, so both plates see the same
       diffusion
   * - bank switches, bits 2 and 3
     - five fingers of 2.56 and 5.12 um
     - an odd count gives each plate three strips. The schematic had 2, 4, 8
       and 16 fingers, whose even counts put both outer strips on one plate.
   * - varactors
     - two fingers of 2.45 um (direct) and 1.55 um (offset), gate contacted
       above
     - as in the schematic
   * - pull-downs, pull-ups
     - one finger, gate contacted above, drain on the plate wire
     - as in the schematic
   * - gate feeds
     - three segments of 12.665, 12.665 and 12.67 um
     - the gate end lies next to the isolated well
   * - ladder
     - 3 x 18 um, 4 x 13 um, 8 x 15.75 um
     - both taps at the top next to their bypass capacitors, vss next to the
       vss plate
   * - varactor bias resistor
     - one segment of 3.8 um
     - between the ladder's halves, varbias end next to the well

The switches' finger counts in ``analog/ilfd_bank.spice`` follow the
drawing. The model's own junction estimate for one and five fingers makes
the schematic divider tank 0.16% slower at code 0, 0.09% slower at code 8
and unchanged at code 15 than with the former counts of 2, 4, 8 and 16
(typical, AC, vtune 0.35 to 0.85 V). ``vco_bank`` still holds the former
counts, so it must take the same ones for the two schematic tanks to track
as before.

The kit's rppd PCell already draws the EXTBlock layer and plain contacts,
so the Magic traps for rppd (EXTBlock, bar contacts) do not arise. No MIM
is a cap_rfcmim.

Matching
--------

The capacitors, switches, pull-downs, pull-ups, varactors, couplers and gate
feeds of the outn half are mirror images of those of the outp half. Every
plate wire runs level from its switch to its capacitor. The common-mode
parts (ladder, varactor bias resistor, bypass capacitors, vtune and band
lines) are placed near the axis but not mirrored. In the extracted netlist
outp and outn carry 19.21 and 19.12 fF of wiring, and the gate, plate and
feed nets of the two halves agree within 0.12 fF.

Results
-------

Sign-off of commit ba680aa, run with ``signoff run CONFIG --only drc,lvs,pex``
on a development configuration of kind analog that lists ilfd_bank alone
(kit ihp-sg13g2, the corners of ``signoff/ilfd.toml``).

.. list-table:: Checks of ilfd_bank
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc, the kit's KLayout deck
     - no violation
     - 15.3 s
   * - lvs, Magic and netgen
     - 51 devices and 9 ports match
     - 1.6 s
   * - pex, capacitance only
     - 209 fF of wiring in all
     - 1.5 s
   * - ``signoff extract``
     - 85 devices (a device for each gate finger) and 466 capacitors
     - 2.5 s
   * - ``make well-tie``
     - ring on vdd
     - under 1 s

Sign-off runs no antenna rules. The kit's antenna deck (``run_drc.py
--antenna_only``, 4 s) on the same GDS flags only the gates of the direct
varactors, whose outp and outn TopMetal1 is 329 times their gate area
against 200 without a protection diode. The core's drains protect them once
the parent joins outp and outn to the core on TopMetal1 or below.

The extracted bank adds 19.2 fF of wiring capacitance on outp and 19.1 fF
on outn, of which 10.4 fF goes to vss and 0.54 fF from outp to outn. The
rest couples to the feeds, plates and bias nets of the same half.

The tank's shift was measured by a small-signal AC run of the divider tank
at typical. Both coils (pi models), ``ilfd_core`` and the bias block are
schematics at their operating point. A differential current drives outp
and outn, and the resonance is taken where the tank's susceptance crosses
zero. The bank was once the schematic (``--schematic``) and once the
extracted netlist of commit ba680aa.

.. list-table:: Divider tank resonance at typical, schematic bank against extracted bank
   :header-rows: 1

   * - Code
     - vtune (V)
     - Schematic (GHz)
     - Extracted (GHz)
     - Shift
   * - 0
     - 0.35 / 0.6 / 0.85
     - 2.0565 / 2.0742 / 2.0957
     - 2.0175 / 2.0330 / 2.0521
     - -1.90 / -1.98 / -2.08%
   * - 8
     - 0.35 / 0.6 / 0.85
     - 1.9120 / 1.9263 / 1.9435
     - 1.8875 / 1.9002 / 1.9157
     - -1.28 / -1.35 / -1.43%
   * - 15
     - 0.35 / 0.6 / 0.85
     - 1.8054 / 1.8174 / 1.8319
     - 1.7918 / 1.8027 / 1.8159
     - -0.75 / -0.81 / -0.87%

A transient of the same tank running free (kicked at 0.1 ns, 50 ns, trap
integration at 5 ps steps, frequency over the 50 cycles from the 40th rising
zero crossing of outp - outn) gives the large-signal shift at vtune 0.6 V.

.. list-table:: Divider tank running free at typical, vtune 0.6 V
   :header-rows: 1

   * - Code
     - Schematic (GHz)
     - Extracted (GHz)
     - Shift
     - Differential swing, schematic / extracted (V peak to peak)
   * - 0
     - 2.1278
     - 2.0853
     - -2.00%
     - 1.85 / 1.83
   * - 8
     - 1.9768
     - 1.9497
     - -1.37%
     - 1.74 / 1.73
   * - 15
     - 1.8633
     - 1.8481
     - -0.82%
     - 1.66 / 1.65

The three transients took 87 CPU-seconds with the schematic bank and 141
CPU-seconds with the extracted one (0.58 and 0.94 CPU-seconds a simulated
nanosecond for the divider with its bias block alone).

The shift corresponds to about 35 fF a side at code 0 and 18 fF at code 15.
With every switch on, the plates are held and only the tank nets' wiring
counts. With the switches off, each plate's own 4.3 to 9.3 fF of extracted
wiring stands in series with its capacitor and adds to the off state. The
shift therefore moves by 1.2% over the codes, more than the 0.5% by which
the fixed part of the residual tracking error moves (Divide-by-3
injection-locked divider, Tracking). No single trim can take it up, so the
VCO's bank must be drawn the same way for the two tanks to keep tracking.

Splitting each varactor into single fingers, as the extracted netlist does
with rfmode=1, moved the schematic tank by 0.03% at most in the AC
runs. The AC deck took about 13 CPU-seconds with the schematic bank and 36
CPU-seconds with the extracted one, for nine points.
