VCO
===

Design
------

The VCO is an NMOS cross-coupled LC oscillator. Its tank is two coils of
0.75 nH, one from vdd to each output, with about 940 fF on each side at
6.0 GHz. The pair draws its current through an enable switch from a tail that
mirrors the bias block's 50 uA diode. The outputs sit at vdd and swing about
0.5 V peak on each side. The tank carries a dummy injection pair (drains on the
outputs, gates and sources at vss) of the divider's injection pair size, so
the two tanks carry the same drain capacitance.

The tail is made of a fixed part of 2.8 mA and four segments of 0.1, 0.2, 0.4
and 0.8 mA, each switched in by its band bit. The tank loses Q as the band code
adds capacitance, because the coil's parallel resistance falls with frequency
and the on switches add loss. With a fixed tail the swing fell by a third from
code 0 to code 15, and with it the drive into the divider. The segments hold
the swing within 1% over the codes at typical.

The bias block feeds the tail's diode from the same vdd/R reference as the
pump (a copy of its servo-driven PMOS), not from the constant-gm core. The
constant-gm current falls by a third from 105 C to -40 C, and the VCO swing
fell with it to 0.39 V at slow and -40 C. The vdd/R current moves by the
supply and the rppd corner only.

The capacitance is set by the bank, a 4-bit binary set of cap_cmim pairs.
Each bit places a capacitor from each output onto a plate, and an NMOS switch
joins the two plates when the band bit is high. Small NMOS devices pull the
plates to vss when the bit is high. When it is low, a weak PMOS of about
70 kOhm holds each plate at vdd, so an open switch sees 1.2 V of reverse bias
and the plate floats at the tank frequencies. A band bit high adds
capacitance, so a higher code gives a lower frequency. A fixed cap_cmim on
each output makes up the rest of the tank.

Fine tuning uses sg13_lv_nmos devices with rfmode=1 as inversion-mode
varactors. Source, drain and bulk of every varactor sit on one node, fed from
vtune through 2 kOhm of rppd and bypassed by 96 fF of cap_cmim. A single
varactor group with its gate on the tank tunes steeply near vtune = 0.8 V and
hardly at 0.35 V, so the varactors are split into three groups. The first has
its gate on the tank (at vdd). The other two are coupled to the tank through
125 fF of cap_cmim, and their gates are held 0.28 V and 0.55 V below vdd by an
rppd ladder through 20 kOhm resistors. Their steep parts fall lower in the
window. The ladder follows vdd as the tank level does, and vtune feeds only
capacitance, so it draws no DC current from the loop filter.

The parent cell vco instantiates vco_core, vco_bank and the two coils from
analog/coil.spice (q of 10 at 6 GHz, cpar 20 fF). The divider's bank
ilfd_bank is an exact copy of vco_bank.

Ports
-----

======= ========= ===================================================
Port    Cell      Function
======= ========= ===================================================
vdd     all       1.2 V supply, also the coil centre
vss     all       ground
outp    all       tank, positive side
outn    all       tank, negative side
nbias   core, vco gate of the bias block's 50 uA diode of w=2u l=0.5u
en      core, vco enable, active high
vtune   bank, vco control voltage, 0.35 to 0.85 V in lock
band0-3 all       band code, LSB first, CMOS levels
======= ========= ===================================================

Sizes
-----

================= ========================= ====================================================
Device            Size                      Reason
================= ========================= ====================================================
pair              w=20u l=0.13u ng=10       gm well above the tank loss at 2 mA a side
enable            w=40u l=0.13u ng=10       in the tail's drain, so it does not upset the mirror
tail              w=112u l=0.5u ng=28       56 times the 50 uA diode, 2.8 mA
tail segments     w=4u to 32u l=0.5u        2, 4, 8 and 16 times the diode, one for each band bit
segment switches  w=2u to 12u l=0.13u       under 20 mV at the segment's current
dummy pair        w=80u l=0.13u ng=40       the divider's injection pair, about 37 fF a side
coil              0.75 nH a side, q of 10   about 1 V differential swing from 3 to 4.3 mA
fixed cap_cmim    19.24 um square           puts code 0 near 6.4 GHz with the dummy and the divider load
bits 0 to 3       3.77 to 9.95 um square    17.6 fF a step, binary after the switch parasitics
switches          w=3.6u to 25.6u l=0.13u   width follows the capacitor, on-state q near 20
plate pull-ups    w=0.15u l=1u              about 70 kOhm, far above the plate's reactance at 2 GHz
plate pull-downs  w=0.5u l=0.13u            hold an on plate at vss
direct varactor   w=4.9u l=0.5u ng=2        gate on the tank
offset varactors  two of w=3.1u l=0.5u ng=2 gates 0.28 V and 0.55 V below vdd, 125 fF couplers
isolation         rppd of 2 kOhm, 96 fF     vtune to the varactor node, pole near 270 MHz
================= ========================= ====================================================

Bench
-----

bench/vco.py runs one transient for each band code, with the bias block
feeding nbias and 66 fF of cap_cmim on each output standing for the
divider's injection input. vtune steps through 0.35, 0.475, 0.6, 0.725 and
0.85 V. The run starts at 0.225 V, and every level is entered by the same
0.125 V step and measured over 1.4 ns after 1.5 ns of settling, so every
level lags its step alike and the gains between levels are not biased by the
varactor node's settling. A 0.2 pC current kick across the tank starts the
oscillator. The first code runs at 2.9 ps a step (50 steps a cycle at
6.9 GHz), and each later code at 50 steps a cycle of the highest frequency of
the code before it. Trapezoidal integration slows a resonator by
(pi f step)^2 / 3, about 0.13%, so each frequency is corrected to
tan(pi f step)/(pi step); ``trap_correction_pct`` prints the correction at the
band nearest 6.0 GHz.

The frequency is the count of rising zero crossings of outp - outn in the
window, less one, over the time between the first and last of them, and at
least seven crossings are needed. The swing is half the peak-to-peak of
outp - outn in the window. The overlap of two adjacent bands is the shared
part of their spans inside the window, as a share of their distance at
0.6 V. Kvco is given at the band nearest 6.0 GHz at 0.6 V, between 0.475
and 0.725 V, with the least and greatest gain over the four steps of that
band and over every band. The bench exits with an error when a higher band
code does not lower the frequency at every control voltage, or a higher
vtune does not raise it in every band, and when a swing stays below 50 mV.
It writes tuning.csv. The measurement functions are in bench/measure_vco.py
and are tested in tests/test_measure_vco.py, the trapezoidal correction
against an ideal tank simulated in ngspice (tests/cases/trap_lc.sp).
``VCO_LEVELS`` replaces the control voltages for the drift run.

The bench takes 240 to 300 CPU-seconds a corner, about 17 s a code.

Results
-------

Schematic, bench ``vco``, ``signoff sim signoff/rudil.toml vco --corner
CORNER -j 1``, and at the crossings with ``--at``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - slow, -40 C
     - fast, 105 C, 1.14 V
   * - fmin_ghz (0.35 V, code 15)
     - 5.549
     - 5.335
     - 5.759
     - 5.353
     - 5.773
   * - fmax_ghz (0.85 V, code 0)
     - 6.491
     - 6.276
     - 6.698
     - 6.301
     - 6.716
   * - overlap_pct (least)
     - 50.2
     - 44.8
     - 51.8
     - 45.7
     - 66.3
   * - kvco at the band nearest 6.0 GHz (MHz/V)
     - 200 (code 7)
     - 221 (code 3)
     - 173 (code 11)
     - 210 (code 4)
     - 202 (code 11)
   * - least swing (V)
     - 1.01
     - 0.58
     - 1.28
     - 0.78
     - 0.99
   * - current at the band nearest 6.0 GHz (mA)
     - 3.40
     - 2.42
     - 4.61
     - 2.63
     - 3.71
   * - cpu_s
     - 242
     - 241
     - 304
     - 268
     - 270

Every corner run covers 5.85 to 6.15 GHz with at least 44.8% overlap. The tuning
curves at the three corners are plotted in ``doc/plots/tuning.png`` by
``doc/plots/plot_tuning.py``.

.. image:: ../plots/tuning.png

