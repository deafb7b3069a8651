Divide-by-3 injection-locked divider
====================================

Design
------

The divider is an NMOS cross-coupled LC oscillator at 2 GHz whose tank is a
replica of the VCO tank, with an injection pair whose drains sit on that tank
and whose gates take the 6 GHz VCO signal through coupling capacitors. The
pair is biased near threshold and works as the harmonic mixer of "A 60-GHz
Divide-by-3 Injection-Locked Divider" (Chan and Long, section III).

The parent cell ``ilfd`` holds the core ``ilfd_core``, the bank ``ilfd_bank``
and a coil of 6.75 nH from the supply to each output, nine times the VCO coil.
The bank is a copy of ``vco_bank`` (VCO, Devices) on the same band code and
control voltage, with the same switch finger counts, so three times the
divider's free-running frequency follows the VCO at every code and control
voltage. The lock range only has to cover the ratio error
3 f(divider) / f(VCO) - 1, positive for a fast divider.

Both tanks carry the same bias-dependent loads. The VCO tank sees the
injection gates at vinj through the 384 fF couplers, so the divider tank
drives dummy couplers of the same size into a copy of the injection gates at
vinj, a MOS capacitor of the pair's size whose drain and source sit on vss.
The VCO carries a dummy pair of the injection pair's size, with its gates on
vss, for the injection drains, and a MIM of 7.9 fF a side for the buffer's
input. The 8 fF trim takes up the fixed difference that remains.

The tail carries 2.8 mA from the divider's 58 uA diode in the bias block,
which follows the vdd/R reference, as the VCO's tail does. The injection
gates sit at vinj, set by a replica of one injection finger in the bias block
(Injection bias).

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Cell
     - Function
   * - vdd, vss
     - all
     - supply and ground
   * - inp, inn
     - ilfd, ilfd_core
     - VCO tank, through the couplers
   * - outp, outn
     - all
     - divider tank, loaded by the CML-to-CMOS buffer
   * - vtune, band0 to band3
     - ilfd, ilfd_bank
     - the VCO's control voltage and band code
   * - nbias, vinj
     - ilfd, ilfd_core
     - gate of the bias block's 58 uA diode, injection gate bias
   * - en
     - ilfd, ilfd_core
     - enable, active high

.. list-table:: Devices of ilfd_core
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - cross-coupled pair
     - sg13_lv_nmos w=32u l=0.13u ng=4
     - gm about three times the loaded tank loss
   * - enable switch
     - w=20u l=0.13u ng=2, in the tail's drain
     - under 60 mV at 2.8 mA
   * - tail
     - w=96u l=0.5u ng=48
     - 48 times the 58 uA diode, in its 2 um fingers
   * - tail capacitor
     - cap_cmim 20 um square, 600 fF
     - a fifth more swing
   * - injection pair
     - w=80u l=0.13u ng=40
     - short channel for drain mixing
   * - couplers
     - cap_cmim 16 um square, 384 fF
     - about six times the injection gate
   * - gate bias
     - rppd 5 kohm to vinj
     - corner near 80 MHz
   * - dummy couplers, gate bias and gate copy
     - as the couplers, the gate bias and the injection pair, gate copy's drain and source on vss
     - the VCO tank's load through the couplers, on this tank
   * - shunt
     - rppd 1.4 kohm across the tank
     - loaded Q near 3, for lock range
   * - tracking trim
     - cap_cmim 2.31 um square, 8 fF a side
     - places the settings' operating points in the lock range (Results)

Injection bias
~~~~~~~~~~~~~~

vinj comes from a diode-connected replica of one injection finger
(w=2u l=0.13u) in the bias block. A whole-unit NMOS mirror takes 5 uA from a
copy of the vdd/R reference's 25 uA and a wide, long PMOS mirror feeds it into
the replica. A source follower holds the replica's drain above vinj, lifted
toward the pair's drains at vdd, and a 0.1 V drop on a 25 kOhm resistor keeps
that lift within the mirror's headroom at slow and -40 C. Near threshold the
finger's current still rises steeply with its drain voltage, so the pair,
whose drains sit at vdd, carries about twice the replica's density at
typical and more where the lift is least.

.. list-table:: Injection pair current a side and tank loads (``make tank-loads``, commit bc4caba, schematic bias and buffer, extracted core, outputs at the supply, AC at the operating point)
   :header-rows: 1

   * - Setting
     - Pair current
     - vinj
     - Couplers into the gates, VCO / divider
     - Injection drains / VCO dummy drains
     - Buffer input / its MIM copy
     - Divider tank less VCO tank
   * - typical
     - 0.493 mA
     - 0.470 V
     - 68.2 / 80.5 fF
     - 35.4 / 39.7 fF
     - 7.9 / 7.9 fF
     - +8.0 fF
   * - slow
     - 0.393 mA (-20%)
     - 0.466 V
     - 65.4 / 76.1 fF
     - 38.3 / 40.7 fF
     - 6.0 / 7.9 fF
     - +6.4 fF
   * - fast
     - 0.624 mA (+26%)
     - 0.471 V
     - 72.0 / 86.1 fF
     - 31.8 / 38.7 fF
     - 11.7 / 7.9 fF
     - +11.0 fF
   * - slow, -40 C
     - 0.273 mA (-45%)
     - 0.540 V
     - 68.8 / 81.1 fF
     - 38.8 / 40.5 fF
     - 5.6 / 7.9 fF
     - +8.2 fF
   * - fast, 105 C, 1.14 V
     - 0.684 mA (+39%)
     - 0.385 V
     - 68.2 / 80.2 fF
     - 32.9 / 39.8 fF
     - 10.3 / 7.9 fF
     - +7.4 fF

The loads that move with bias now differ between the tanks by 6.4 to 11.0 fF
a side, a spread of 4.6 fF or about 0.25% of frequency, against the 40 fF
through the couplers that only the VCO tank used to carry. The fixed part is
in the trim. The pair's current misses the +-25% of typical at fast
(+26%), at slow and -40 C (-45%) and at fast, 105 C and 1.14 V (+39%),
because the lift moves with the follower's threshold (Design notes, Injection
bias).

Tracking
--------

Injection lowers the divider's tank frequency, so the lock range is lopsided:
it reaches further toward a fast divider, and the VCO driving the divider runs
away from its own free-running curve. The trim therefore places each setting's
operating point, read as its settled injection phase, between the two edges.
On the present design the settled phase lies between 0.78 and 0.89 VCO cycle
at every setting. Slow, where the VCO swings least (0.53 V), settles latest and
reaches its low edge first, and slow at -40 C, whose divider runs fastest
(ratio error +0.40 to +1.10%), reaches its high edge first. The survey's ratio
error follows temperature by about -0.9% from -40 C to 105 C at every process
corner (Design notes, Temperature drift of the ratio error), and the trim of
8 fF splits that drift between the two slow settings.

Bench
-----

Bench ``ilfd`` (``bench/ilfd.py``) decides lock by holding, with no fit of a
lock characteristic. Its decks hold the bias block, the VCO, the divider and
the buffer, and the band code and vtune are stepped by PWL sources, so each
part below is one transient.

Tracking survey
  Each tank runs alone through the 48 points (16 codes at 0.35, 0.6 and
  0.85 V in a snake, so that a code step keeps vtune). The VCO is loaded by
  the divider's core with its tail off, and the divider runs with its
  injection gates at their bias and the buffer on its outputs.

Hold test
  The VCO drives the divider on one vtune through the same 48 points, 40 ns
  for the first and 5 ns and the rule's window for each of the rest. A point
  that does not hold runs again in a second transient, entered from its
  neighbour after 10 ns. ``locked_bands`` counts the codes that hold at all
  three voltages. The divider's own supply current is metered.

Margin test
  Points whose settled injection phase lies within 0.002 VCO cycle of the
  latest or the earliest held phase are probed, the late ones toward the low
  edge and the early ones toward the high edge, and so are both ends of the
  control range at codes 0 and 15. A probe switches dC = 2 C m onto one tank,
  C = 1 / (w^2 L) from the surveyed frequency: on the divider's tank toward
  the low edge, on the VCO's toward the high edge. Each trial holds its point
  nominal for 10 ns (40 ns after a jump of more than one code) and the window,
  then closes the probe for 20 ns and the window. A probe counts only when its
  nominal point held just before it. The first round probes 0.5%, and a
  slipped probe runs again at 0.4, 0.3, 0.2 and 0.1% until it holds.
  ``margin_pct`` is the largest detuning held, least over the probed points.

``ILFD_MODE`` selects the other runs, outside CI.

.. list-table:: Modes of bench ilfd
   :header-rows: 1

   * - Mode
     - Run
     - Make target
   * - survey
     - the tracking survey alone, with both swings
     -
   * - budget
     - survey, hold test, then every point probed toward both edges from 1.0%, up to 1.5% or down by 0.25% until it holds
     - ``make ilfd-budget`` (codes 0, 8 and 15, five settings)
   * - step
     - the point ILFD_STEP held, then vdd stepped by the given millivolts over 1 ns for 200 ns and back
     - ``make ilfd-step`` (slow, down and up)
   * - check, watch
     - 1 us watches of a point held or detuned
     - ``make ilfd-check``

``python3 bench/ilfd.py hold`` runs the survey and the hold test alone.

Hold rule
~~~~~~~~~

A point holds when each of the last eight divider cycles before the end of
its segment carries exactly three VCO cycles, at the tank and at the buffer's
output, and the injection phase at the divider's tank moves by less than
0.0025 VCO cycle peak to peak over them. The phase is taken at the tank,
since the buffer's delay is a share of the VCO cycle that changes with the
band, and the buffer's phase is not bounded, because its self-biased inputs
settle for some nanoseconds after a code step. The rule is ``hold`` in
``bench/measure_ilfd.py``, with its tests in ``tests/test_measure_ilfd.py``.

.. list-table:: Constants of the hold rule
   :header-rows: 1

   * - Constant
     - Value
     - Set by
   * - ``HOLD_CYCLES``, ``HOLD_DRIFT``
     - 8 cycles, 0.0025 cycle
     - 1 us watches at slow and at slow and -40 C
   * - ``PROBE_SETTLE``
     - 20 ns
     - at 10 ns a held probe still moved 0.0040
   * - ``PROBE_ENTRY``
     - 10 ns
     - re-lock after a slipped probe
   * - ``HOLD_SETTLE``, ``HOLD_START``
     - 5 ns, 40 ns from start-up or a jump of more than one code
     - nominal points moved at most 0.0024 (slow and -40 C)

The rule agreed with eleven 1 us watches on the schematic divider (de71f88),
among them a point at slow held at 0.45% that slipped within 0.6 us at
0.6%, and with both watches of the slow corner's least-margin point on the
extracted divider (held at 0.1%, slipped at 0.2%, f3c7402).

Results
-------

.. list-table:: Bench ilfd on the extracted divider (development runs of 8bd6481, one setting each)
   :header-rows: 1

   * - Setting
     - locked_bands
     - Ratio error
     - margin_pct (point)
     - Least swing, VCO / divider
     - CPU-seconds
   * - typical
     - 16
     - -0.64 to +0.07%
     - 0.5 (7 probes held)
     - 0.866 / 0.715 V
     - 1150
   * - slow
     - 16
     - -0.27 to +0.42%
     - 0.5 (7 probes held)
     - 0.533 / 0.579 V
     - 1337
   * - fast
     - 16
     - -1.24 to -0.30%
     - 0.5 (10 probes held)
     - 1.054 / 0.833 V
     - 1315
   * - slow, -40 C
     - 16
     - +0.40 to +1.10%
     - 0.5 (5 probes held)
     - 0.724 / 0.574 V
     - 1021
   * - fast, 105 C, 1.14 V
     - 16
     - -1.51 to -0.83%
     - 0.5 (12 probes held)
     - 0.872 / 0.706 V
     - 1302

margin_pct of 0.5 means that every probe held the row's 0.5% and no larger
detuning was tried. At slow the high-edge probe of code 15 at 0.35 V held
with a movement of 0.0024 cycle against the rule's 0.0025. The CI run named
in Rudil, Results gives the figures that signoff judged.

Budgets
~~~~~~~

The architecture budgets the divider at its operating point. ``make
ilfd-budget`` probes codes 0, 8 and 15 at 0.35, 0.6 and 0.85 V toward both
edges from 1.0%, up to 1.5% where it holds and down by 0.25% where it slips.
The pair's current is that of ``make tank-loads`` and the divider's power is
that of its own supply (core, injection pair, dummies and coils) at code 8 and
0.6 V under drive. The injection replica's own branch in the bias block draws
about 0.03 mW more.

.. list-table:: Budgets at each setting (development runs of ``make ilfd-budget`` on 8bd6481, extracted divider; pair current from ``make tank-loads`` on bc4caba, same circuits)
   :header-rows: 1

   * - Setting
     - Least held toward the low edge
     - Least held toward the high edge
     - Pair current a side
     - Divider power
   * - budget
     - at least 1.0%
     - at least 1.0%
     - 0.37 to 0.62 mA (+-25%)
     - at most 9 mW at typical
   * - typical
     - 1.5% (none slipped)
     - 1.5% (none slipped)
     - 0.493 mA
     - 9.29 mW
   * - slow
     - 0.50% (slipped 0.75%, codes 0 and 15)
     - 0.50% (slipped 0.75%, code 15)
     - 0.393 mA
     - 5.03 mW
   * - fast
     - 1.5% (none slipped)
     - 1.0% (slipped 1.5%)
     - 0.624 mA
     - 15.3 mW
   * - slow, -40 C
     - 1.5% (none slipped)
     - 1.0% (slipped 1.5%)
     - 0.273 mA
     - 6.30 mW
   * - fast, 105 C, 1.14 V
     - 1.0% (slipped 1.5%)
     - 1.5% (none slipped)
     - 0.684 mA
     - 8.76 mW

The budgets are met at typical, fast and both crossings toward the edges, and
missed at slow, where the lock range is narrowest (0.5% held and 0.75%
slipped toward both edges), by the pair's current at fast and at both
crossings, and by the divider's power at typical (9.29 mW). The margin row's
0.5% holds at every probed point of the five settings (Results).

Supply step
~~~~~~~~~~~

``make ilfd-step`` holds slow's least-margin point (code 0, 0.85 V) nominal,
steps vdd by 50 mV over 1 ns, holds it for 200 ns and steps back, and judges
the hold rule before the step, at the end of the step and 100 ns after the
return.

.. list-table:: Supply step at slow, code 0, 0.85 V (development runs of ``make ilfd-step`` on 7d67fbe, extracted divider)
   :header-rows: 1

   * - Step
     - Held before, during, after
     - Phase moved during the step
     - Phase 100 ns after the return, from before
     - CPU-seconds
   * - 50 mV down
     - yes, yes, yes
     - 0.0137 cycle
     - 0.0031 cycle
     - 336
   * - 50 mV up
     - yes, yes, yes
     - 0.0095 cycle
     - 0.0001 cycle
     - 330

The divider holds through both steps. After the step down the phase was still
0.0067 cycle away 33 ns after the return in an earlier run of the same point,
as the replica's loop and the tank's bias settle.

Drawn divider alone
-------------------

Bench ``ilfd`` of ``signoff/ilfd.toml`` (``bench/ilfd_drawn.py``) simulates
ilfd_core and ilfd_bank alone, so that signoff can sign divider_lock_drawn on
the drawn cells. The VCO runs at its own tank's resonance, where the tank is
a resistance, so the drive is a differential sine behind half the VCO tank's
parallel resistance on each side (483, 442 and 522 ohm differential at
typical, slow and fast, AC of ``analog/vco.spice`` at code 8 and 0.6 V with
vco_core off, adf56e5). A bench copy of the VCO's coil with a capacitor tuned
to each drive sits at the inputs, so that the divider's own tones there meet
the coil's low impedance as in the VCO. Behind a resistance alone the divider
ran 3.6% slower (typical, code 8, 0.6 V). The drive's amplitude is set from
a calibration of the inputs' admittance at each code, so that the swing at inp
and inn is the corner's least VCO swing (0.866, 0.533 and 1.054 V, bench
``ilfd`` on 8bd6481), and a hold whose swing misses it by more than 3% fails
the bench.

The tail and injection bias come from bench copies of the bias block's 58 uA
diode, replica finger, follower and level shift, fed with the bias block's
currents at the corner, and the buffer's input is its measured capacitance
(7.9, 6.0 and 11.7 fF a side). The bench surveys the divider's free-running
frequency, then holds it by the hold rule with the drive 0.5% above and 0.5%
below three times that frequency, at all 16 codes at 0.6 V and at 0.35 and
0.85 V for codes 0, 8 and 15. locked_bands counts the codes that hold at every
drive.

.. list-table:: Drawn divider alone (development runs of 62197d3, extracted cells)
   :header-rows: 1

   * - Corner
     - locked_bands
     - Drives held (of 44)
     - Swing at inp (set)
     - CPU-seconds
   * - typical
     - 16
     - 44
     - 0.861 to 0.866 V (0.866)
     - 318
   * - slow
     - 5
     - 28
     - 0.528 to 0.536 V (0.533)
     - 1053
   * - fast
     - 16
     - 44
     - 1.036 to 1.045 V (1.054)
     - 321

At slow the drive 0.5% below three times the free-running frequency slips at
most codes, and the drive 0.5% above at code 15. The injection pulls the
operating point below the free-running frequency, and at slow the lock range
about that point reaches only 0.50 to 0.75% toward each edge (Budgets), so
the row stays open. A long retest at slow stopped once on a time step too
small at a jump from code 15 to code 0, so after such a stop each drive runs
again in a transient of its own.

Layout
------

Both cells are drawn by klayout.db scripts (``layout/ilfd_core.py``,
``layout/ilfd_bank.py``) from the kit's PCells and judged in
``signoff/ilfd.toml`` (kind analog).

Every port is labelled on metal in the top cell: the tank on TopMetal1 coil
pads at the core's side edges and at the bank's top edge, inp and inn on the
couplers' top plates, and the bias, enable and supply ports on Metal1 to
Metal4.

Core layout
~~~~~~~~~~~

.. figure:: ../plots/ilfd_core.png
   :width: 50%

   ilfd_core as drawn by commit 8bd6481, rendered by ``make layout-plots``.

The cell is 61.2 um by 119.5 um (7313.4 um\ :sup:`2`) and mirrors about its
vertical axis. The transistors stand in a column on the axis, from the bottom
the tail, enable switch, cross-coupled pair, shunt, injection pair and gate
copy, with the tail capacitor below and the couplers and dummy couplers on
either side. The gate copy and its couplers mirror the injection side about
the vinj bar, so that dgatep and dgaten carry the wiring of gatep and gaten
within 0.5 fF. The trim sits under a coil pad of fixed size, so its value
changes nothing else.

The cross-coupled pair is a cross-quad of 8 um fingers, the tail four rows of
twelve 2 um fingers, and the injection pair and its gate copy two cross-quads
a side of 2 um fingers each.

The tail and injection pair keep 2 um fingers, because at 8 um the tail
carries 21% more current and 10 um injection fingers 71% more near threshold
(single devices, typical, model).

Bank layout
~~~~~~~~~~~

.. figure:: ../plots/ilfd_bank.png

   ilfd_bank as drawn by commit ba680aa, rendered by ``make layout-plots``.

The cell is 6310.3 um\ :sup:`2` and mirrors about its vertical axis. Each half
has a column of MIM capacitors on a TopMetal1 trunk, and between the columns
lie the bypass capacitors, the resistors, the isolated p-well with the six
varactors and the four switches. The switches of bits 0 and 1 have one finger
and those of bits 2 and 3 five, so each plate meets the same diffusion.

The varactors' bulk is varbias, so they stand in the kit's isolbox (l=21.7u
w=8u), whose n-type ring is tied to vdd. Magic extracts no isolbox device, so
LVS cannot see the ring's tie, which ``make well-tie`` traces instead, and the
well's diodes are missing from the extracted netlist. The kit's isolbox model
gives 102 to 116 fF on varbias and 148 fF from the ring to the substrate (AC,
typical, model). Both stand open as the row ``ilfd_bank_well``.

Checks and extraction
~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Checks (``signoff run signoff/ilfd.toml --only drc,lvs,pex``, commit 7d67fbe)
   :header-rows: 1

   * - Check
     - ilfd_core
     - ilfd_bank
   * - drc, the kit's KLayout deck
     - no violation
     - no violation
   * - lvs, Magic and netgen
     - 20 devices, 9 ports
     - 51 devices, 9 ports
   * - pex, capacitance only
     - 236.4 fF (7313.4 um\ :sup:`2`)
     - 207.9 fF (6310.3 um\ :sup:`2`)

Density and antenna rules are not part of sign-off. LVS of ilfd_core catches
the layout fault ``tests/faults/ilfd_injection_drain.patch``.

Both configurations simulate Magic's netlist of each drawn cell with its
parallel fingers merged (``make extracted``, ``layout/netlist/merge_fingers.py``).
Fingers that share model, gate, bulk, the pair of source and drain nets,
width, length and every other parameter become one device with ``m`` equal
to their count, with drain and source areas and perimeters averaged, which
keeps every sum of the kit's junction model. ilfd_core goes from 218
transistors to 11 and ilfd_bank from 40 to 32. On the hold test the merged
and unmerged netlists gave the same ratio errors, phases and swings to the
printed digits (50421d2), at 1.7 against 2.6 CPU-seconds a simulated
nanosecond.

The VCO's cells carry the drawn divider's tank wiring as capacitors
(``make wire-estimates``, ``bench/wire_estimate.py``), 43.6 and 42.3 fF on
the core's outputs, so that the tanks stay replicas. The dummy gates' wiring
is left out, because the VCO tank sees the real gates' through the divider's
core. About 2.4 fF a side of the dummy couplers' own top-plate fringe is
counted on both tanks.

Design notes
------------

Margin at the slow corner
  Failing case: on the extracted divider of the third revision, slow held
  0.1% toward the low edge at code 0 and 0.85 V and slipped at 0.2%, while
  slow at -40 C sat near its high edge (CI run of 8625850). Six trims and
  injection diodes on that design (commits 626f1ea to 58e4d2d) traded the two
  slow settings at about 0.05% a femtofarad. Cause: the tanks carried
  different bias-dependent loads, and the injection pair carried 0.05 to
  1.42 mA a side over the settings. Fix: the fourth revision's loads and
  replica bias, with three attempts on it, all on the extracted divider with
  development runs of bench ``ilfd`` (each setting one run).

  .. list-table:: Attempts on the fourth revision
     :header-rows: 1

     * - Attempt
       - Tail, replica, trim
       - Pair current a side, typical (settings)
       - Divider power, typical
       - Outcome
     * - 1 (bias of adf56e5, core of a64d045 with a 12 fF trim)
       - 2.4 mA, 25 uA a finger, 12 fF
       - 1.26 mA (0.80 to 1.58 mA)
       - 11.8 mW
       - At fast no point held: the divider's 2 GHz oscillation died within 30 ns and its tank carried only the VCO's 6.4 GHz (0.46 V). Budget at code 8: typical held 1.0% low (0.75% at 0.85 V) and 1.5% high, slow slipped 0.5% low, slow at -40 C held 1.0% low and 1.5% high, fast at 105 C and 1.14 V slipped 0.75% low.
     * - 2 (4f8321b)
       - 2.8 mA, 5 uA a finger, 12 fF
       - 0.49 mA (0.27 to 0.68 mA)
       - 9.29 mW
       - 16 bands everywhere. margin_pct 0.5 at typical, fast and both crossings, 0.3 at slow (code 0 at 0.85 V slipped 0.4% low). Budget: typical held 1.5% toward both edges at all nine points, slow slipped 1.0% toward both edges at codes 8 and 15.
     * - 3 (8bd6481)
       - 2.8 mA, 5 uA a finger, 8 fF
       - as 2
       - as 2
       - margin_pct 0.5 at all five settings, 16 bands everywhere (Results).

  The budgets of 1.0% toward each edge, +-25% of pair current and 9 mW are
  not met together (Results, Budgets). The next step is the centring
  calibration of Rudil architecture, Divider tracking, which is not built.

Injection that quenches the divider at fast
  Failing case: fast, code 15, with the replica at 10 to 25 uA a finger and a
  2.4 mA tail, no point held, and a diagnostic run showed the divider's
  oscillation dying within 30 ns. Cause: at fast the VCO swings 1.1 to 1.2 V,
  so the injection gates swing from 0.1 to 0.9 V and the pair shorts the
  divider tank near every VCO peak. Its driven current follows the VCO's swing
  more than its bias, which is also why the divider draws 9.3 mW at typical
  with 0.49 mA a side of bias. Fix: a tail of 2.8 mA and 5 uA a finger. With
  a 2.8 mA tail, 8 uA held every point at fast, 15 uA lost codes 8 and 15,
  and 10 uA held code 15 entered from start-up (development runs on variants
  of the bias block's currents).

Injection bias
  Failing case: the pair's current spreads from -45% to +39% of typical
  against +-25% (``make tank-loads``). Cause: near threshold the finger's
  current rises steeply with its drain voltage, and the follower's lift
  moves with the NMOS threshold, from 0.43 V at fast, 105 C and 1.14 V to
  0.92 V at slow and -40 C, while the pair's drains sit at vdd. A lift held
  at a fixed depth below vdd needs an amplifier in the loop. Not built. An
  earlier form with the sink narrowed to 0.275 um tracked worse still,
  because narrow devices do not mirror wide ones near threshold.

Temperature drift of the ratio error
  Failing case: the survey's ratio error falls by 0.96% from -40 C to 105 C
  at typical (schematic divider, bench ``ilfd`` survey mode), and by 0.8 to 1.0% at slow and fast (12 fF trim, 25 uA replica). Without the injection pair 0.63% remains and
  without the shunt 0.43%, and a shunt of 2.8 kOhm made 105 C worse
  (-0.92 to -1.28% at fast, 105 C and 1.14 V), so the drift comes from the
  divider's low loaded Q and its active devices and not from a load that
  the VCO lacks. Not mended. The trim places the two slow settings either
  side of it.

Earlier failures
  With the VCO's tail on the constant-gm core nine bands lost lock at slow and
  -40 C and four at fast, 105 C and 1.14 V, and the buffer could count a
  third harmonic at fast, 105 C and 1.14 V (schematic, 644817b). Both tails
  now copy the vdd/R reference and the VCO's follows the band code. A fitted
  lock characteristic moved its edges with its windows by up to 0.2%
  (1538531), and a rule of 0.01 cycle over 16 cycles passed a probe whose
  watch slipped (6b707f0), so lock is decided by the present hold rule.

Fewer fingers in the tail and injection pair
  Fingers of 4 um cut the extracted core from 138 to 66 transistors but the
  hold test only from 3.9 to 3.0 CPU-seconds a nanosecond, and the injection
  pair's narrow-width effect spread by -8 to +21% over the corners (study on
  the branch ``fingers``, c12f868). Merging parallel fingers in the netlist
  took the cost to 1.7 instead, so 2 um fingers stay.
