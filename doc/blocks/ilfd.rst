Divide-by-3 injection-locked divider
====================================

Design
------

The divider is an NMOS cross-coupled LC oscillator at 2 GHz whose tank is a
replica of the VCO tank, with an injection pair whose drains sit on that tank
and whose gates take the 6 GHz VCO signal. The pair is biased near threshold
and works as the harmonic mixer of "A 60-GHz Divide-by-3
Injection-Locked Divider" (Chan and Long, section III).

The parent cell ``ilfd`` holds the core ``ilfd_core``, the bank ``ilfd_bank``
and a coil of 6.75 nH from the supply to each output, nine times the VCO coil.
The bank is a copy of ``vco_bank`` (VCO, Devices) on the same band code and
control voltage. Its switches have 1, 1, 5 and 5 fingers as drawn, and
``vco_bank`` takes the same counts, so the banks stay replicas.

The tail carries 2.4 mA from the vdd/R reference that also feeds the VCO's
tail, so the two swings move together over temperature. The injection gates
sit at vinj, a 2 uA copy of the constant-gm current through a long diode
(w=0.55u l=2u). The pair then carries 0.37 mA a side at typical, 0.05 mA at
slow and -40 C and 1.42 mA at fast, 105 C and 1.14 V (schematic operating
point, inputs at the supply, circuits of 9bb6605).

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
     - gate of the bias block's 50 uA diode, injection gate bias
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
     - under 50 mV at 2.4 mA
   * - tail
     - w=96u l=0.5u ng=48
     - 48 times the 50 uA diode, in its 2 um fingers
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
   * - shunt
     - rppd 1.4 kohm across the tank
     - loaded Q near 3, for lock range
   * - tracking trim
     - cap_cmim 7.875 um square, 93 fF a side
     - the extracted divider's ratio error between the two slow settings (Tracking with the drawn divider)

Tracking
--------

Both tanks hold the same bank and varactors and the divider's coil has nine
times the inductance, so three times the divider's free-running frequency
follows the VCO. The lock range only has to cover the ratio error
3 f(divider) / f(VCO) - 1, positive for a fast divider. The trim balances the
fixed capacitance that one tank alone carries, and the divider's tail follows
I(ILFD) = I(VCO) x Q(VCO) / (3 x Q(ILFD)) so that both swings load the
varactors alike.

Injection lowers the divider's tank frequency, so the lock range reaches
further toward a fast divider. At the slow corner the VCO swing is least
(0.52 V) and the low edge is the nearer one. Code 0 at 0.6 V held 0.5%
toward it and slipped at 0.6%. At slow and -40 C the error is largest at the
high codes (+0.82% at code 15 and 0.35 V) and the high edge is the nearer
one, held at 0.40% and slipped at 0.50% there. These figures are the bench's
and the watches' (Bench, Watches), schematic, on the circuits of de71f88.

Bench
-----

Bench ``ilfd`` (``bench/ilfd.py``) decides lock by holding, with no fit of
a lock characteristic. Its decks hold the bias block, the VCO, the divider and
the buffer load, and the band code and vtune are stepped by PWL sources, so
each part below is one transient.

Tracking survey
  Each tank runs alone through the 48 points (16 codes at 0.35, 0.6 and
  0.85 V in a snake, so that a code step keeps vtune). The VCO is loaded by
  the divider's core with its tail off, and the divider runs with its
  injection gates at their bias and the buffer on its outputs. The survey
  gives the free-running ratio error at every point.

Hold test
  The VCO drives the divider on one vtune through the same 48 points, 40 ns
  for the first and 5 ns and the rule's window for each of the rest. A point
  that does not hold runs again in a second transient, entered from its
  neighbour after 10 ns. ``locked_bands`` counts the codes that hold at all
  three voltages.

Margin test
  Points whose settled injection phase lies within 0.002 VCO cycle of the
  latest or the earliest held phase are probed, the late ones toward the low
  edge and the early ones toward the high edge, and so are both ends of the
  control range at codes 0 and 15, each toward the edge its phase lies
  nearer. A probe switches dC = 2 C m onto one tank, C = 1 / (w^2 L) from the
  surveyed frequency: on the divider's tank toward the low edge, on the VCO's
  toward the high edge. Each trial holds its point nominal for 10 ns (40 ns
  after a jump of more than one code) and the window, then closes the probe
  for 20 ns and the window. A probe counts only when its nominal point held
  just before it; a nominal point that did not hold again after a slipped
  probe runs in the next round with 40 ns, and a second miss fails the bench. The first round probes 0.5%, and a slipped probe runs again
  at 0.4, 0.3, 0.2 and 0.1% in later rounds until it holds.

``margin_pct`` is the largest detuning held, least over the probed points, so
0.5 means that every probe held the row's 0.5% and no larger detuning was
tried. ``ILFD_CODES`` limits the codes, and ``python3 bench/ilfd.py hold``
runs the survey and the hold test alone, as ``signoff/ilfd.toml`` does for
divider_lock_drawn at its three corners. A deck that stops on a time step too
small within its first picosecond (the divider's survey at fast, 105 C and
1.14 V did once, on the extracted bank) runs once more with a first step of a
seventh of the largest; a second stop fails the bench.

Hold rule
~~~~~~~~~

A point holds when each of the last eight divider cycles before the end of
its segment carries exactly three VCO cycles, at the tank and at the buffer's
output, and the injection phase at the divider's tank moves by less than
0.0025 VCO cycle peak to peak over them. The buffer's phase is not bounded,
because its self-biased inputs settle for some nanoseconds after a code step.
The phase is taken at the tank, since the buffer's delay is a share of the VCO
cycle that changes with the band. The rule is ``hold`` in
``bench/measure_ilfd.py``, with its tests in ``tests/test_measure_ilfd.py``.

.. list-table:: Constants of the hold rule
   :header-rows: 1

   * - Constant
     - Value
     - Set by
   * - ``HOLD_CYCLES``, ``HOLD_DRIFT``
     - 8 cycles, 0.0025 cycle
     - the watches at slow and at slow and -40 C
   * - ``PROBE_SETTLE``
     - 20 ns
     - at 10 ns a held probe still moved 0.0040
   * - ``PROBE_ENTRY``
     - 10 ns
     - re-lock after a slipped probe
   * - ``HOLD_SETTLE``, ``HOLD_START``
     - 5 ns, 40 ns from start-up or a jump of more than one code
     - nominal points moved at most 0.0024 (slow and -40 C)

Watches
~~~~~~~

A watch (``ILFD_MODE=watch``, or ``make ilfd-check``, which runs the bench and
then watches its least-margin point at the largest detuning held and the
least slipped) holds its point nominal for 40 ns and then closes the probe's
switch for 1 us. It has slipped when the phase moves by half a cycle or more
or a divider cycle does not carry three VCO cycles. The rule at the bench's
window agreed with every watch below (schematic, circuits and bench of
de71f88, 1459 to 1827 CPU-seconds each).

.. list-table:: Watches of 1 us
   :header-rows: 1

   * - Setting, code, vtune, probe
     - Watch
     - Rule (movement)
   * - slow, 0, 0.85 V, 0.30% low
     - held
     - held (0.0001)
   * - slow, 0, 0.85 V, 0.35% low
     - held
     - held (0.0001)
   * - slow, 0, 0.85 V, 0.45% low
     - held
     - held (0.0002)
   * - slow, 0, 0.6 V, 0.50% low
     - held
     - held (0.0004)
   * - slow, 0, 0.6 V, 0.60% low
     - slipped, 14 cycles
     - slipped (0.0047)
   * - slow, 0, 0.6 V, 0.75% low
     - slipped, 43 cycles
     - slipped (0.136)
   * - slow, 0, 0.6 V, 1.00% low
     - slipped, 70 cycles
     - slipped (0.57)
   * - slow, -40 C, 15, 0.85 V, 0.50% high
     - held
     - held (0.0019)
   * - slow, -40 C, 15, 0.85 V, 0.75% high
     - slipped, 36 cycles
     - slipped (0.31)
   * - slow, -40 C, 15, 0.35 V, 0.40% high
     - held
     - held (0.0010)
   * - slow, -40 C, 15, 0.35 V, 0.50% high
     - slipped, 2 cycles
     - slipped (0.0049)

``make ilfd-check`` ran as a whole on commit 6b583ad (3384 CPU-seconds at slow,
5315 at slow and -40 C). At slow every probe held 0.5%, and the watch of the
least-margin point, code 0 at 0.6 V and 0.5% toward the low edge, held. At
slow and -40 C the least-margin point, code 15 at 0.35 V toward the high edge,
held 0.40% and slipped 0.50% in its watches (4 slips). The rule called all
three as the watches did.

On the extracted divider (merged netlists, circuits of 92ca703, watches run on
f3c7402 with ``ILFD_MODE=watch`` at slow) the least-margin point of the
slow corner, code 0 at 0.85 V toward the low edge, held its 1 us watch at 0.1%
(wander 0.038 cycle, rule movement 0.0006) and slipped at 0.2% (24 cycles,
rule movement 0.0155), as the bench's probes had found, and the rule called
both as the watches did (1262 and 1038 CPU-seconds). The slow and -40 C
setting was not watched on the extracted divider.

Cost
~~~~

.. list-table:: CPU-seconds a setting on the extracted divider (development runs of 92ca703, eight runs side by side on 8 cores)
   :header-rows: 1

   * - Setting
     - Survey
     - Hold test and retest
     - Margin test
     - Total
   * - typical
     - 278
     - 1231
     - 748
     - 2258
   * - slow
     - 271
     - 1175
     - 2054 (5 rounds)
     - 3828
   * - fast
     - 307
     - 1295
     - 913
     - 2516
   * - slow, -40 C
     - 294
     - 1210
     - 754 (2 rounds)
     - 2257
   * - fast, 105 C, 1.14 V
     - 275
     - 1210
     - 1102
     - 2588

A setting takes 38 to 64 CPU-minutes against the 13 allotted. The locked deck
costs 1.7 CPU-seconds a simulated nanosecond on the merged extracted netlist,
as on the schematic, and the hold test alone is about 560 ns of it, because
the settle and the window of each of 48 points follow from the watches. The
margin test grows with every probe that slips, since each slipped probe runs
again one rung lower. ``signoff/ilfd.toml`` runs the survey and the hold test
again at its three corners. The whole cost stands in CI cost.

In the CI run of 6ee925b the hold test on the extracted divider held every
point at the three corners of ``signoff/ilfd.toml``. signoff judges
divider_lock_drawn met on the schematic only, because the cells that drive and
load the divider (bias, vco_core, vco_bank and c2c) are not laid out, so the
row stays an open item until the VCO's tank is drawn.

Results
-------

The divider's figures are given in the results table of Rudil, Results, from
the CI run named there.

Layout
------

Both cells are drawn by klayout.db scripts (``layout/ilfd_core.py``,
``layout/ilfd_bank.py``) from the kit's PCells and judged in
``signoff/ilfd.toml`` (kind analog).

.. list-table:: Ports as drawn
   :header-rows: 1

   * - Cell
     - Port
     - Layer and place
   * - ilfd_core
     - outp, outn
     - TopMetal1, side edges, joined to the trim
   * - ilfd_core
     - inp, inn
     - TopMetal1, coupler top plates
   * - ilfd_core
     - vinj, nbias, en, vss
     - Metal3 over the column, Metal2 by the tail, Metal1, Metal2 rail
   * - ilfd_core
     - vdd
     - TopMetal1, top edge, used by no device
   * - ilfd_bank
     - outp, outn
     - TopMetal1, top edge
   * - ilfd_bank
     - vtune, band0 to band3
     - Metal4, bottom edge
   * - ilfd_bank
     - vss, vdd
     - Metal3, bottom edge

Core layout
~~~~~~~~~~~

.. figure:: ../plots/ilfd_core.png
   :width: 50%

   ilfd_core as drawn by commit ceb0272, p half on the left, with the former
   6.89 um trim. The present script draws 6.64 um in the same place.

The cell is 61.2 um by 99.0 um (6058.8 um\ :sup:`2`) and mirrors about its
vertical axis. The transistors stand in a column on the axis, from the bottom
the tail, enable switch, cross-coupled pair, shunt and injection pair, with
the tail capacitor below and the couplers and trims on either side. Magic
extracts one device a gate finger.

.. list-table:: Transistors as drawn
   :header-rows: 1

   * - Device
     - Drawn
     - Extracted devices
   * - cross-coupled pair, a side
     - 2 units of 2 fingers of 8 um
     - 4
   * - enable switch
     - 2 fingers of 10 um
     - 2
   * - tail
     - 4 rows of 12 fingers of 2 um
     - 48
   * - injection pair, a side
     - 4 units of 10 fingers of 2 um
     - 40

The tail and injection pair keep 2 um fingers, because at 8 um the tail
carries 21% more current and 10 um injection fingers 71% more near threshold
(single devices, typical, model). The cross-coupled pair is a cross-quad and
the injection pair two quads, so each side's centroid lies on the axis, and
the cross couplings outp to gaten and outn to gatep are equal within 0.1 fF.

Bank layout
~~~~~~~~~~~

.. figure:: ../plots/ilfd_bank.png

   ilfd_bank as drawn by commit ba680aa, which the present script repeats,
   rendered with the kit's layer properties, texts hidden.

The cell is 79.7 um by 82.9 um (6605 um\ :sup:`2`) and mirrors about its
vertical axis. Each half has a column of MIM capacitors on a TopMetal1 trunk,
and between the columns lie the bypass capacitors, the resistors, the isolated
p-well with the six varactors and the four switches. The switches of bits 0
and 1 have one finger and those of bits 2 and 3 five, so each plate meets the
same diffusion. These counts make the schematic divider tank 0.16% slower at
code 0 and 0.09% at code 8 than the former 2, 4, 8 and 16 (AC, typical,
schematic).

Isolated well
^^^^^^^^^^^^^

The varactors' bulk is varbias, so they stand in the kit's isolbox (l=21.7u
w=8u), whose n-type ring is tied to vdd to keep both junctions reverse
biased. Magic extracts no isolbox device, so LVS cannot see the ring's tie,
which ``make well-tie`` traces instead, and the well's diodes are missing
from the extracted netlist. The kit's isolbox model gives 102 to 116 fF on
varbias and 148 fF from the ring to the substrate (AC, typical, model). Both
stand open as the row ``ilfd_bank_well``.

Checks
~~~~~~

.. list-table:: Checks (wall times, shared machine)
   :header-rows: 1

   * - Check
     - ilfd_core, ceb0272
     - ilfd_bank, ba680aa
   * - drc, the kit's KLayout deck
     - no violation, 14 s
     - no violation, 15.3 s
   * - lvs, Magic and netgen
     - 14 devices, 9 ports, 2 s
     - 51 devices, 9 ports, 1.6 s
   * - pex, capacitance only
     - 173.7 fF, 2 s
     - 209 fF, 1.5 s
   * - ``signoff extract``
     - 138 transistors, 2.9 s
     - 85 devices, 2.5 s
   * - ``make well-tie``
     - none
     - ring on vdd, under 1 s

Density and antenna rules are not part of sign-off. The kit's antenna deck,
run apart on the bank, flags only the direct varactors' gates (TopMetal1 of
329 times their gate area against 200), which the core's drains protect once
the parent joins the cells. The 6.64 um trim (commit f454486) was drawn after
these runs. In the CI run of 7d94037 both cells with that trim passed DRC, LVS
and extraction, and LVS of ilfd_core caught the layout fault
``tests/faults/ilfd_injection_drain.patch``, as it did on ceb0272.

The core's wiring adds 38.8 fF on outp and 37.5 fF on outn (extracted,
ceb0272), 22 fF of it to vss and 5.3 fF between the outputs, about 44 fF a
node in the differential mode. The bank's adds 19.2 and 19.1 fF (extracted,
ba680aa), 10.4 fF to vss and 0.54 fF between the outputs.

The locked deck (code 8, 0.6 V, 20 ns, typical, ceb0272) took 137.0
CPU-seconds with the extracted core of 138 transistors and 74.2 with the
schematic of six, 1.85 times. With the fingers merged back into six devices it
took 94.2, so the device count carries most of the cost.

Extracted netlist
~~~~~~~~~~~~~~~~~

Both configurations simulate Magic's netlist of each drawn cell with its
parallel fingers merged, named by ``extracted`` in ``signoff/ilfd.toml`` and
``signoff/rudil.toml``. ``make extracted`` has ``signoff extract`` write
Magic's netlist through ``layout/netlist/magic.toml``, which lists the two
cells alone, because with ``extracted`` set ``signoff extract`` writes the
project's netlist instead. ``layout/netlist/merge_fingers.py`` then writes
the fingers that share model, gate, bulk, the pair of source and drain nets,
width, length and every other parameter as one device with ``m`` equal to
their count, with drain and source areas and perimeters averaged. The kit's
junction charges and currents are linear in these and ``m`` multiplies them,
so every sum is kept. A finger drawn the other way round has its drain and
source swapped with their areas first, and fingers whose areas are zero keep
them, since the kit's model then computes its own. Capacitors and resistors
stay as Magic wrote them. signoff matches the merged netlist against the
schematic (lvs) and checks its wiring capacitance against Magic's (pex).
ilfd_core goes from 138 transistors to 6 and ilfd_bank from 40 to 32. Its
tests are ``tests/test_merge_fingers.py``: a known merge with one finger
reversed, the reversed finger in both orders, fingers on other nets, widths or
models kept apart, zero areas, and garbled or empty netlists, which fail.

On the hold test at codes 0, 8 and 15 at typical (circuits of 50421d2), the
merged netlist and Magic's gave the same ratio errors, injection phases and
swings to the printed digits, and their phase traces agreed within 2e-6 cycle
and 0.1 ps over 134 ns. The run took 287 CPU-seconds against 467, and the
hold test 1.7 CPU-seconds a simulated nanosecond against 2.6, the schematic's
figure.

Tracking with the drawn divider
-------------------------------

Both configurations simulate the extracted divider (Extracted netlist), so
every figure of the divider, the loop and the model on this commit comes from
the drawn ilfd_core and ilfd_bank. The VCO stays a schematic and carries their
wiring as capacitors in ``vco_core`` and ``vco_bank`` (``bench/wire_estimate.py``,
``make wire-estimates``), since the two tanks must stay replicas. The
extracted wiring slows the divider tank by a share that changes with the code
(the core 2.2% at code 8 and 0.6 V, the bank 2.0% at code 0 to 0.8% at code
15, typical), so no trim alone takes it up without those estimates.

Three sizes follow from the extracted netlists:

- the tracking trim is 93 fF a side (7.875 um square), between a 96 fF study
  (e1e0e58), which left code 0 at slow at -0.46%, and a 90 fF study (8d75754),
  which left code 15 at slow and -40 C at +0.89% (hold test at codes 0, 8 and
  15, development runs);
- both banks' fixed capacitors are 460 fF (17.46 um square). The VCO's benches
  load it with the divider's core itself (VCO, Bench), whose extracted input
  weighs about 21 fF a side more than the 66 fF that stood for it, so the
  481 fF of the studies left the VCO's top at slow at 6.194 GHz and the model
  bench's lock at 205 MHz failed there (band 0 railed). 460 fF restores the
  band placement (vco bench at slow: 5.382 to 6.277 GHz, commit 92ca703);
- the bench capacitors of the margin test and the watches are sized from the
  surveyed frequencies, as before.

.. list-table:: Divider bench on the extracted divider (development runs of 92ca703, one setting each)
   :header-rows: 1

   * - Setting
     - locked_bands
     - Ratio error, %
     - margin_pct (slipped)
     - Probes
     - CPU-seconds
   * - typical
     - 16
     - -0.23 to +0.41
     - 0.5
     - 7
     - 2258
   * - slow
     - 16
     - -0.31 to +0.06
     - 0.1 (0.2, code 0 at 0.85 V, low edge)
     - 3 low, 5 high
     - 3828
   * - fast
     - 16
     - -0.88 to +0.12
     - 0.5
     - 9
     - 2516
   * - slow, -40 C
     - 16
     - -0.40 to +0.70
     - 0.5
     - 5
     - 2257
   * - fast, 105 C, 1.14 V
     - 16
     - -0.05 to +0.23
     - 0.5
     - 12
     - 2588

At slow the low edge lies near -0.5% of ratio error, so code 0, at -0.31%,
holds only 0.1 to 0.2%. At slow and -40 C the high-edge probes held 0.5% with
drifts of 0.0021 to 0.0023 cycle against the rule's 0.0025, so that setting
has little to spare either. The trim moves both by about 0.05% a femtofarad in
opposite senses, so the two slow settings cannot both reach 0.5% on these
cells by the trim (Design notes, Margin at the slow corner); the margin row
stays open with its figure.

Design notes
------------

Divider lost at the crossed corners
  With the VCO's tail on the constant-gm core nine bands lost lock at slow and
  -40 C and four at fast, 105 C and 1.14 V (bench ``ilfd``, schematic,
  recorded at 644817b). Both tails now copy the vdd/R reference, and the
  VCO's follows the band code.

6 GHz on the divider output
  At fast, 105 C and 1.14 V the buffer could count a third harmonic on the
  divider's tank (recorded at 644817b). The band-weighted tail lowered the
  VCO's swing there.

Short windows pass a slipping divider
  A sweep held 6 ns a step at slow and -40 C called locked a point that
  slipped with 12 ns steps (recorded at 644817b), so the fitted bench settles
  its windows and watches for 0.5 us.

Phase-rate fit, not adopted
  Kicking the phase and fitting the following cycles gave 0.33 to 0.51% at
  code 3 depending on the kick's direction, against 0.73 to 0.82% settled
  (schematic, slow and -40 C, recorded at 644817b). The error depended on the
  path, so the settled fit stayed.

Cost of a shorter bench
  Holding the bias outputs at their operating point moved the error by
  0.035%, and cutting the bias block to its output branches put ideal sources
  inside it (schematic, code 0, slow, recorded at ca02f8b), so neither was
  kept.

Fewer detuned windows, not adopted
  Refitting nine-window runs with five or seven windows a code (schematic,
  bench ``ilfd`` at 95a1003, five settings) moved some point by 12 to 21
  deviations in every scheme and left codes at slow without a fit. A shorter
  first pass moved code 0 at slow from 0.36 to 0.59%.

Lock-edge check
  The fitted bench's check mode stepped the drive in 60 ns trials (schematic, bench
  ``ilfd``). At slow and -40 C (commit 1538531) the stepped low edges of codes
  0, 8 and 15 lie at -0.64 to -0.91, -0.46 to -0.62 and -0.44 to -0.53%
  against fitted -1.43, -1.15 and -1.15%. At the slow corner (commit ae74226)
  code 0's lies at -0.24 to -0.51% against -0.48%.

Margin at the slow corner
  The low edge is the nearer at slow and the high edge at slow and -40 C, so
  the trim must split them. Attempts 1 to 3 used the fitted bench and 4 to 6
  the holding bench, all on the schematic.

  #. 74 fF (recorded at 626f1ea). Slow gave 0.19% at code 7
     and 0.85 V, and slow and -40 C 0.73%.
  #. 71 fF. Slow gave 0.36% at code 0 and 0.85 V and slow and -40 C 0.60%
     (CI run of 4a5a995). The trim moves the error by about 0.054% a
     femtofarad and the two margins add to 0.95%, so no trim alone gives both.
  #. A short injection diode on the vdd/R branch with 64 fF (commit 719fd49).
     Slow reached 1.06%, but codes 0 to 3 lost lock at typical and 0.85 V and
     codes 0 and 1 at fast. The higher vinj loads the VCO through the
     couplers, which the dummy pair does not copy, so the error rose by up to
     2.3% depending on the corner.
  #. A diode of the pair's length (w=0.5u l=0.13u) on the
     vdd/R branch, 71 fF (bench of f6f2d27). Code 0 at slow still slipped at
     0.5%, because a stronger injection widens the range toward a fast
     divider.
  #. As 4 with 67 fF (commit f6f2d27). Every probe at slow held 0.5%, but no
     point at codes 0 and 15 held at fast (ratio error +1.10 to +1.57%), for
     the cause of 3.
  #. The long diode with 67 fF (commit 58e4d2d). Fast held, but at slow and
     -40 C code 0 at 0.35 V and code 15 at 0.85 V did not hold, so the trim
     that helps slow takes the high edge there. The design went back to
     71 fF (commit e2fe63b).

  With the pair's four drawn fingers and 66 fF (bench of de71f88) slow holds
  0.5%, and code 0 at 0.6 V slipped at 0.6% in its watch, while slow and
  -40 C holds 0.40% and slips at 0.50% at code 15 and 0.35 V. The cold
  crossing is 0.1% short. The trim moves the error by about 0.05% a
  femtofarad, so 1 to 2 fF more would take 0.05 to 0.1% from slow's low
  side. Slow's edge lies between 0.5 and 0.6% and the cold crossing's between
  0.40 and 0.50%, so such a trim might meet both, and it has not been run.
  Another attempt would widen the range at slow and -40 C alone without raising
  vinj at fast, for example the diode of 4 at w=0.8u (0.51 to 0.73 mA a side)
  with the trim centred again.

Hold rule too loose at 16 cycles
  A rule of 0.01 cycle over 16 divider cycles called held the probe of 0.35%
  at slow, code 0 and 0.85 V, whose 1 us watch slipped twelve times (commit
  6b707f0). The rule of 0.0025 over 8 cycles calls it slipped.

Phase taken at the buffer
  At the buffer the phase spread over 0.26 cycle from code 0 to 15 at slow
  with the buffer's delay (commit 6b707f0), against 0.04 at the tank.

Trim after the pair's drawn fingers
  Four fingers of 8 um in the cross-coupled pair (commit ceb0272) slowed the
  schematic divider by 0.31% at slow, code 0 and 0.85 V, where the margin is
  least. The 66 fF trim of f454486 restores that point within 0.01%. Slow at
  -40 C was not run before the CI run of 7d94037, in which the fitted margin
  rose to 0.60% at slow and fell to 0.49% at slow and -40 C (code 0, 0.35 V),
  under the row's 0.5%.

  .. list-table:: Free-running divider alone (GHz, schematic, development configuration, f454486)
     :header-rows: 1

     * - Setting
       - 16 fingers, 71 fF
       - 4 fingers, 71 fF
       - 4 fingers, 66 fF
     * - slow, code 0, 0.85 V
       - 2.07648
       - 2.07010
       - 2.07667
     * - slow, code 8, 0.6 V
       - 1.90103
       - 1.89809
       - 1.90325
     * - typical, code 0, 0.85 V
       - 2.14194
       - 2.12793
       - 2.13422
     * - typical, code 8, 0.6 V
       - 1.97215
       - 1.96229
       - 1.96729

Fewer fingers in the tail and injection pair (study)
  This is a study on the branch ``fingers`` (circuits and layout of c12f868),
  not the present design. The tail is drawn in 24 fingers of 4 um on a bias
  diode of one 4 um finger (``xdioilfd`` w=4u l=0.5u), which two copies of the
  50 uA source feed with 100 uA. The injection pair and the VCO's dummy pair
  take 16 fingers of 4.05 um (w=64.8u). The core keeps its floorplan, with the
  tail in two rows of 12 fingers on one tap and the injection pair in one
  cross-quad of 8-finger units. It passes DRC, LVS and extraction
  (``signoff run signoff/ilfd.toml``, 14, 2 and 2 s, open only on the drawn
  lock row), and Magic extracts 66 transistors against 138.

  With the diode and the tail at one finger width the mirror keeps its ratio,
  and 4 um fingers carry 0.3 to 0.4% more than 2 um at every setting. The
  injection pair's narrow-width effect changes with the corner, so a width
  matched at typical spreads, by -8 to +21% with 4.05 um fingers and by -12 to
  +47% with 7 um fingers. The 4 um candidates were taken because they keep that
  spread near a fifth and fit the present tail's and pair's places. The tail's
  drain and vinj are the divider's operating point (schematic, outputs at the
  supply, 6b583ad), and the tail's diode takes 25 uA a micrometre from an
  ideal source.

  .. list-table:: Drain current of single devices (mA, model)
     :header-rows: 1

     * - Setting
       - vinj, tail drain (V)
       - tail, 2 um
       - tail, 4 um
       - tail, 8 um
       - tail, 8 um on a 2 um diode
       - pair, 80 um of 2 um
       - pair, 64.8 um of 4.05 um
       - pair, 56 um of 7 um
     * - typical
       - 0.451, 0.325
       - 2.207
       - 2.215
       - 2.226
       - 2.680
       - 0.368
       - 0.366
       - 0.374
     * - slow
       - 0.504, 0.271
       - 2.084
       - 2.092
       - 2.103
       - 2.454
       - 0.663
       - 0.645
       - 0.643
     * - fast
       - 0.408, 0.376
       - 2.283
       - 2.290
       - 2.302
       - 2.820
       - 0.204
       - 0.208
       - 0.219
     * - slow, -40 C
       - 0.473, 0.247
       - 2.083
       - 2.090
       - 2.102
       - 2.693
       - 0.045
       - 0.054
       - 0.066
     * - fast, 105 C, 1.14 V
       - 0.452, 0.321
       - 2.224
       - 2.231
       - 2.242
       - 2.547
       - 1.416
       - 1.297
       - 1.246

  The pair's drain capacitance at 2 GHz falls from 42.2 to 34.6 fF a side
  (typical, model), and the dummy pair takes the same step in the VCO. The
  extracted wiring on the tank nodes falls from 38.9 and 37.6 fF to 31.9 and
  31.6 fF and on the injection gates from 28 to 18 fF, which the VCO does not
  copy. In the whole divider at its operating point the tail carries 0.3 to
  0.45% more than now at the five settings (schematic). A single 16 um source
  for the 100 uA, the first form of the study (0cc492d), gave 3% less than
  twice the 8 um one and a tail 2.4% short.

  The extracted deck (bench ``ilfd_drawn`` of that commit, codes 0, 8 and 15, typical) took
  393 CPU-seconds in the hold test against 498 for 6b583ad run beside it (485
  in an earlier run), or 3.0 against 3.9 CPU-seconds a simulated nanosecond,
  with 1.7 on the schematic. The surveys took 49 and 32 CPU-seconds against 98
  and 46. The same deck on 0cc492d gave 56, 45 and 392, so the surveys' times
  are not steady from run to run.

  The divider runs slower against the VCO. The extracted ratio error falls by
  0.52 to 0.81% and the drawn divider holds 1 of 9 points (code 15 at 0.85 V)
  against 3. The schematic's falls by 0.56 to 0.84%, and a schematic run with only the
  injection pair and the dummy pair changed falls by 0.55 to 0.82%, so the pair
  accounts for the shift. The VCO's swing rose by about 0.025 V at code 0 in
  that run, which points at the lighter load of the smaller gates through the
  couplers, but the cause was not isolated further. At about 0.05% a
  femtofarad the trim would fall by roughly 11 to 17 fF a side to restore the
  centring, which was not run.

  .. list-table:: Ratio error, bench ilfd_drawn, codes 0, 8 and 15, typical (%)
     :header-rows: 1

     * - Point
       - schematic, 6b583ad
       - schematic, c12f868
       - extracted, 6b583ad
       - extracted, c12f868
     * - code 0, 0.35 V
       - -0.317
       - -1.117
       - -3.036
       - -3.812
     * - code 0, 0.6 V
       - -0.359
       - -1.179
       - -3.162
       - -3.956
     * - code 0, 0.85 V
       - -0.330
       - -1.171
       - -3.217
       - -4.030
     * - code 8, 0.35 V
       - +0.124
       - -0.545
       - -1.990
       - -2.618
     * - code 8, 0.6 V
       - +0.103
       - -0.574
       - -2.080
       - -2.716
     * - code 8, 0.85 V
       - +0.193
       - -0.495
       - -2.057
       - -2.697
     * - code 15, 0.35 V
       - +0.345
       - -0.218
       - -1.211
       - -1.733
     * - code 15, 0.6 V
       - +0.315
       - -0.256
       - -1.293
       - -1.826
     * - code 15, 0.85 V
       - +0.378
       - -0.215
       - -1.290
       - -1.838
