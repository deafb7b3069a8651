Divide-by-3 injection-locked divider
====================================

Design
------

The divider is an NMOS cross-coupled LC oscillator at 2 GHz whose tank is
a replica of the VCO tank, with a differential injection pair whose drains
sit on that tank and whose gates take the 6 GHz VCO signal. The pair is
biased near threshold and works as the harmonic mixer of the divide-by-3
described in "A 60-GHz Divide-by-3 Injection-Locked Divider" (Chan and
Long, section III). The tank's second harmonic at its drains mixes with the
6 GHz drive to give a current at 2 GHz, and the tank rejects the 10 GHz
product.

The core draws about 3.2 mA at typical (3.8 mW), the tail's 2.4 mA and
0.37 mA in each side of the injection pair.

The parent cell ``ilfd`` holds a coil from the supply to each output, of
nine times the VCO coil's inductance at its own frequency of 2 GHz and with
the VCO's topology, the core ``ilfd_core`` and the bank ``ilfd_bank``. The
bank is an exact copy of ``vco_bank`` and takes the same band code and
control voltage.

.. list-table:: Ports of ilfd_core
   :header-rows: 1

   * - Port
     - Function
   * - vdd, vss
     - supply
   * - inp, inn
     - VCO tank, through the on-cell couplers
   * - outp, outn
     - divider tank, loaded by the CML-to-CMOS buffer
   * - nbias
     - gate of the bias block's 50 uA diode (w=2u l=0.5u)
   * - vinj
     - injection gate bias near threshold, from the bias block
   * - en
     - active-high enable

.. list-table:: Devices of ilfd_core
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - cross-coupled pair
     - sg13_lv_nmos w=32u l=0.13u
     - gm about three times the loaded tank loss at 1.2 mA a side
   * - tail
     - w=96u l=0.5u, 48 fingers
     - 2.4 mA, 48 times the bias diode, fingers of the diode's width
   * - enable switch
     - w=20u l=0.13u, in the tail's drain
     - its drop does not reach the mirror's gate-source voltage
   * - tail capacitor
     - cap_cmim 600 fF
     - the pair conducts in pulses and the swing rises by a fifth
   * - injection pair
     - w=80u l=0.13u
     - 0.37 mA a side at vinj, short channel for drain mixing
   * - couplers
     - cap_cmim 384 fF
     - about six times the injection gate
   * - gate bias
     - rppd 5 kohm to vinj
     - corner near 80 MHz
   * - Q-lowering shunt
     - rppd 1.4 kohm across the tank
     - loaded Q near 3 with the injection pair, for lock range
   * - tracking trim
     - cap_cmim 72 fF a side
     - balances the dummy pair and the divider's input on the VCO tank

Tracking
--------

The divider's free-running frequency follows a third of the VCO's at every
band code and control voltage, because both tanks hold the same bank and
varactors and the divider's coil has nine times the inductance. Its lock
range then only has to cover the residual error between the tanks. That
residual has three parts.

* Fixed capacitance that only one tank carries. The VCO tank carries the
  divider's input (66 fF a side at 6 GHz) and a dummy injection pair, and
  the divider tank carries its injection drains, its larger cross-coupled
  pair and the buffer input. The fixed trim in ``ilfd_core`` sets the
  balance at typical, so it sits in the core next to the devices it
  balances. The dummy pair in ``vco_core`` has the injection pair's size
  (w=80u l=0.13u ng=40), and the trim grew from 32 fF to 72 fF a side when
  the dummy and the banks' smaller fixed MIM went in.
* Swing. A MOS varactor's large-signal capacitance depends on the swing,
  so the divider's tail follows I(ILFD) = I(VCO) x Q(VCO) / (3 x Q(ILFD)).
  With a VCO loaded Q of 6.6 at 3.06 mA and a divider loaded Q of 2.7 that
  gives 2.5 mA, and the 2.4 mA used here brings the two swings within 5%
  of each other at code 8. The ratio error then moves by under 0.07% over
  the control window at that code, against 0.16% with a 1.4 mA tail.
* Frequency-dependent bank branches. An off bit's plate is held at the
  supply by a small PMOS, whose resistance is comparable with the plate's
  parasitic reactance, so an off bit adds more capacitance at 2 GHz than at
  6 GHz. Each bank step is then smaller in the divider, and the error moves
  with the code (at typical from -0.12% at code 0 to +0.67% at code 15).
  In a comparison on code 0 and code 7, weak pull-ups (w=0.5u l=4u) cut
  the spread from 0.7% to 0.15%.
  This change belongs in ``vco_bank`` and is not in the current bank.

The lock range is not centred on the free-running frequency. Under
injection the injection pair conducts harder and the divider's tank
frequency drops, so lock reaches further below three times the
free-running frequency than above it. At typical, code 8 and 0.6 V, the
VCO can move from 2.25% below to 1.5% above its own frequency with a
free-running ratio error of +0.83%. The shift grows with the drive, and
at the slow corner the VCO swing falls to 0.40 V on the high codes, where
the window is narrow and nearly centred. A trim of 15 fF, which left the
free-running divider 1.2% fast and centred the typical window, lost lock
on codes 9 to 15 at the slow corner. The trim of 32 fF, with the earlier
4 um dummy pair, held all three corners, as does the present 72 fF with
the full dummy pair.

Bench
-----

Bench ``ilfd`` (``bench/ilfd.py``) drives the divider from the VCO with the
bias block feeding both cores and the CML-to-CMOS buffer loading the
divider. One transient for each band code steps the control voltage through
0.35, 0.6 and 0.85 V and measures a 5 ns window after 5 ns of settling at
each level. A second divider in the same deck, with its inputs held at the
VCO tank's DC level, gives the free-running frequency in the same windows.

A window counts as locked when every divider cycle (rising zero crossings
of outp - outn, 20 mV hysteresis) holds exactly three VCO cycles and the
VCO phase at the divider's edges, less three cycles a divider cycle, moves
by at most 0.04 VCO cycle across the window. The VCO phase is its edge
count interpolated between edges, and a divider cycle's count is the
rounded phase difference across it. A beat faster than about 0.13% of the
VCO frequency fails the drift test within one window. A code is locked when all three
windows are. ``ratio_error_pct`` is the largest magnitude over codes and
voltages of three times the free-running divider frequency against the VCO
frequency. Both swings are differential peaks at code 8 and 0.6 V.

The lock range comes from one more run at code 8 and 0.6 V, with the
divider alone driven through 50 ohm at the VCO's swing by a sine whose
frequency climbs in 33 steps of 0.25% around the VCO's frequency, with
continuous phase. Each step is held for 5 ns and judged over its last
2.5 ns by the same lock test, with at least three divider cycles. The
longest run of locked steps gives ``lock_range_pct``, and its ends give
``lock_below_pct`` and ``lock_above_pct`` relative to the VCO frequency, to
the resolution of one step.

The bench takes 13 to 15 CPU-minutes a corner (45 s a code and 80 s for
the lock-range run) and prints its own ``cpu_s``. For work on one band,
``ILFD_CODES`` (a list of codes) limits the codes and ``ILFD_LOCK_RANGE=0``
skips the lock-range run.

Results
-------

Schematic, bench ``ilfd`` (``signoff sim signoff/rudil.toml ilfd --corner typical,slow,fast``), with the dummy injection pair of the divider's size on the VCO tank and the 72 fF trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - locked_bands
     - 16
     - 16
     - 16
   * - ratio_error_pct (worst magnitude)
     - 0.45
     - 0.48
     - 0.79
   * - ratio error, lowest to highest (%)
     - -0.39 to +0.45
     - -0.48 to +0.27
     - -0.79 to +0.44
   * - swing_vco_v (code 8, 0.6 V)
     - 0.70
     - 0.55
     - 0.76
   * - swing_ilfd_v (code 8, 0.6 V, in lock)
     - 0.69
     - 0.67
     - 0.68
   * - lock_range_pct (code 8, 0.6 V)
     - 4.0
     - 2.5
     - 4.75
   * - lock_below_pct, lock_above_pct
     - 3.5, 0.5
     - 2.25, 0.25
     - 4.0, 0.75
   * - CPU time
     - 16 min
     - 15 min
     - 16 min

Lock holds for ratio errors from about -0.5% to +3.5% at typical (code 8, 0.6 V), and the lock range is lopsided toward a fast divider. The worst errors at typical and slow sit inside it. At the fast corner the most negative error (-0.79%) lies outside the range measured at code 8, yet every band locked, so the lock range on that code must be wider than at code 8, which was not measured. The lock range is measured at code 8 only, so the margin on the other codes is not measured directly, and the margin on the slow side of the divider is thin at every corner.

A trim of 52 fF, which puts the free-running divider about 1.5% fast and so near the middle of the code-8 lock range, was tried. It gave ratio errors of +0.35% to +1.37% and 16 bands at typical and fast, but only 15 at slow, where the lock range fell to 2.75% with a smaller divider swing (0.55 V). The 72 fF trim was kept.
