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

The core's tail carries 2.4 mA and mirrors the same vdd/R reference as the
VCO's, so the two swings move together over temperature. The injection
gates sit at vinj, a 2 uA copy of the bias block's constant-gm current
through a long diode (w=0.55u l=2u). The pair then carries 0.37 mA a side
at typical, 0.66 mA at slow, 0.05 mA at slow and -40 C, 0.20 mA at fast and
1.42 mA at fast, 105 C and 1.14 V (operating point with the inputs at the
supply). A diode of the pair's own length on the vdd/R branch holds that
current within 0.84 to 1.10 mA, but it moves the ratio error by corner and
put the divider out of lock at fast (Margin at the slow corner).

The parent cell ``ilfd`` holds a coil from the supply to each output, of
nine times the VCO coil's inductance (6.75 nH) at its own frequency of
2 GHz and with the VCO's topology, the core ``ilfd_core`` and the bank
``ilfd_bank``. The bank is an exact copy of ``vco_bank`` and takes the same
band code and control voltage.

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
     - short channel for drain mixing, 0.37 mA a side at typical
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
     - cap_cmim 67 fF a side
     - sets the free-running ratio error (Margin at the slow corner)

Tracking
--------

The divider's free-running frequency follows a third of the VCO's at every
band code and control voltage, because both tanks hold the same bank and
varactors and the divider's coil has nine times the inductance. Its lock
range then only has to cover the residual error between the tanks, the
free-running ratio error (3 f(divider) / f(VCO) - 1, positive for a fast
divider). That residual has three parts.

* Fixed capacitance that only one tank carries. The VCO tank carries the
  divider's input (66 fF a side at 6 GHz) and a dummy injection pair, and
  the divider tank carries its injection drains, its larger cross-coupled
  pair and the buffer input. The trim in ``ilfd_core`` sets the balance. A
  fixed difference is a larger share of a smaller tank, so the error still
  moves with the band code.
* Swing. A MOS varactor's large-signal capacitance depends on the swing, so
  the divider's tail follows I(ILFD) = I(VCO) x Q(VCO) / (3 x Q(ILFD)), and
  both tails copy the same reference. The VCO's band-weighted tail keeps its
  swing nearly flat over the codes.
* Frequency-dependent bank branches. The off bits' plates are held by weak
  pull-ups (about 70 kOhm), far above the plates' reactance, so that an off
  bit adds the same capacitance at 2 and 6 GHz (within 0.4% of the bank in
  a differential AC run).

The lock range is not centred on the free-running error. Injection lowers
the divider's tank frequency, so the range reaches further toward a fast
divider, and a stronger injection widens it mostly on that side. The low
edge (a slow divider) is the nearer one at the slow corner, where the VCO
swing is least (0.50 to 0.69 V), and the high edge at slow and -40 C, where
the error is largest at the high codes (up to +0.9%).

Bench
-----

Bench ``ilfd`` (``bench/ilfd.py``) decides the divider's lock by holding.
Its decks carry the whole bias block, the VCO and the divider on the same
band code, and the CML-to-CMOS buffer with 20 fF on each output loading the
divider. No lock characteristic is fitted, and no figure depends on one. The
bench runs in three parts at each setting.

Tracking survey
  Each tank runs alone through the 48 points (16 codes at vtune of 0.35,
  0.6 and 0.85 V) in one transient, with the band sources and vtune as PWL
  sources stepped in a snake so that a code step keeps vtune. The VCO is
  loaded by the divider's core with its tail off and its outputs at the
  supply, which is where its tank holds them, so that the VCO carries the
  injection couplers and gates at vinj. The divider runs with its inputs at
  the supply and the buffer on its outputs. A VCO point is held 3 ns and
  measured over its last 1.5 ns, a divider point 4 ns and 2.5 ns. The VCO runs
  at 50 steps a cycle of a 7.2 GHz oscillator and the divider at three times
  the step of the locked runs, and every frequency is carried to the
  circuit's own by the trapezoidal rule's slowing of a resonator,
  f_sim = atan(pi f step) / (pi step). The survey gives the free-running
  ratio error, 3 f(divider) / f(VCO) - 1, at every point.

Hold test
  The VCO drives the divider, both on one vtune as in the loop, through the
  48 points in one transient and in the same snake, at 50 steps a cycle of
  the fastest VCO point of the survey. The first point is held 40 ns from
  start-up and every other point 5 ns before the rule's window, and each is
  judged by the hold rule at the end of its segment. A point that does not
  hold runs again in a second transient, entered from its neighbour by
  10 ns, because a code step that switches every bit (7 to 8) disturbs both
  tanks for longer than 5 ns. The test records each point's settled
  injection phase and the time constant of an exponential fitted to its
  phase after a 1 ns skip. ``locked_bands`` counts the codes that hold at
  all three control voltages.

Margin test
  A point is probed when its settled phase lies within 0.002 VCO cycle of
  the latest phase of all held points, toward the low edge, or of the
  earliest, toward the high edge. A slow divider settles later, so the
  latest phases are the ones nearest the low edge. Both ends of the control
  range at codes 0 and 15 are probed toward both edges, because the phase
  also drifts with the band code (by about 0.04 cycle from code 0 to 15 at
  slow), which can hide their nearer edge. A probe switches a bench capacitor onto
  one tank with an ideal switch, on the divider's tank toward the low edge
  and on the VCO's toward the high edge, sized as dC = 2 C m on each side
  with C = 1 / (w^2 L) from the tank's surveyed frequency and its coil
  (6.75 nH in ``ilfd``, 0.75 nH in ``vco``). The detuning m is the
  circuit's, and the capacitor carries the integration rule's shift of the
  ratio error as well (about +0.10%, the VCO being slowed nine times as
  much as the divider), so that a probe toward the low edge is sized for
  m + 0.10% in the simulation. Each probe is entered from its own nominal
  setting, which must hold again by the rule after 10 ns before the probe
  counts, and is judged by the rule over the eight divider cycles that
  follow 20 ns after the switch closes. The probes run in
  rounds of one transient each, in the snake's order: every probe at 0.5%,
  then the probes that slipped at 0.4, 0.3, 0.2 and 0.1% in turn, or every
  probe at 0.75% when none slipped. A probe whose nominal setting does not
  hold again is repeated in the next round. ``margin_pct`` is the largest detuning held toward the
  edge, least over the probes, with a resolution of 0.1% below 0.5% and
  of 0.25% above it. A figure of 0.75 reads as at least 0.75%. ``margin_slipped_pct`` is the detuning
  that slipped above it, and ``margin_code``, ``margin_vtune_v`` and
  ``margin_edge`` (+1 low, -1 high) name the point.

Hold rule
  A point holds at time t when each of the last eight divider cycles before
  t (``HOLD_CYCLES``) carries exactly three VCO cycles, at the divider's tank
  and at the buffer's output, and the injection phase at the tank moves by
  less than 0.0025 VCO cycle (``HOLD_DRIFT``, peak to peak) over them. The
  injection phase is the VCO's phase (its rising differential zero
  crossings, interpolated) at each rising zero crossing of the divider's
  tank, less three cycles a divider cycle. It is constant in lock and moves
  by a whole VCO cycle in each slip, and a slow beat moves it steadily while
  every divider cycle still counts three. It is taken at the tank because
  the buffer's delay is a share of the VCO cycle that changes with the band
  (the phase at the buffer spread over 0.26 cycle from code 0 to 15 at slow,
  against 0.04 at the tank). The buffer's phase is not bounded, because
  its self-biased inputs settle for some nanoseconds after a code step and
  move its delay by more than the bound. A record whose VCO edges do not span the
  window, or whose edges are not finite and increasing, fails the run. The
  rule is ``hold`` in ``bench/measure_ilfd.py``.

  .. list-table:: Constants of the hold rule and its windows
     :header-rows: 1

     * - Constant
       - Value
       - Set by
     * - HOLD_CYCLES, HOLD_DRIFT
       - 8 divider cycles, 0.0025 VCO cycle
       - the watches at slow (Lock-edge watches): 0.0008 for the held
         probe, 0.0051 and 0.46 for the two that slipped
     * - probe settling (``PROBE_SETTLE``)
       - 20 ns
       - at 10 ns the held probe still moved 0.0040
     * - entry of a probe's nominal setting (``PROBE_ENTRY``)
       - 10 ns
       - re-locks after a slipped probe at the neighbouring point
     * - hold test settling (``HOLD_SETTLE``), first point
       - 5 ns, 40 ns from start-up
       - nominal points move 0.0001 to 0.0014 after 5 ns

The bench prints ``locked_bands``, ``margin_pct`` with its point, the
number of probes (``probes``, ``probed_points``), the free-running ratio
error at its worst magnitude and its range (``ratio_error_pct``,
``ratio_error_min_pct``, ``ratio_error_max_pct``), both swings
(differential peak over the last 1 ns of the point) at code 8 and 0.6 V and
at their least, and ``cpu_s``. It writes ``ilfd.csv`` in its run folder with
every point's ratio error, hold decision, phase, movement, settling time,
swings and probes. ``ILFD_CODES`` narrows a run to some codes while
designing. With ``ILFD_MODE=check`` the bench goes on to the watches of
``make ilfd-check`` at the least probe, and ``ILFD_MODE=watch`` with
``ILFD_WATCHES`` (``code:vtune:edge:percent``, for example
``0:0.85:low:0.30``) runs the survey of those codes and the named watches
only.

A watch enters its point from start-up, holds it nominal for 40 ns and
then closes the probe's switch for 1 us. It has slipped when the injection
phase moves by half a VCO cycle or more over the microsecond, or when any
buffer cycle holds other than three VCO cycles. The hold rule is applied to
the same record at the bench's own window, 20 ns after the switch, and
``watchN_agrees`` says whether the two decisions agree. Each watch writes
its phase after the switch to ``watchN.csv``.

Results
-------

Schematic, with the circuits of commit e2fe63b, which equal those of
9bb6605 (71 fF trim, injection bias on the constant-gm current). Each run
pins its own temperature and supply (for example ``signoff sim
signoff/rudil.toml ilfd --corner slow --at temp=105 --at vdd=1.14``),
because the crossing rows would otherwise add their own runs.

.. list-table:: Bench ilfd at the slow corner (ss, 105 C, 1.14 V, schematic)
   :header-rows: 1

   * - Figure
     - all codes, bench of e2fe63b
     - codes 0, 8 and 15, bench of 4851619
   * - locked_bands
     - 15 of 16
     - 3 of 3
   * - margin_pct (point, edge)
     - not reached
     - under 0.5%: toward the low edge code 0 slipped at 0.5% at every voltage and at 0.4% at 0.85 V, and held 0.4% at 0.35 V
   * - probes
     - none
     - 10 in the first round and 5 in the second, 3 of them repeats whose nominal setting had not held again in the first
   * - ratio error, lowest to highest
     - -0.074 to +0.120%
     - -0.074 to +0.062%
   * - VCO swing at code 8, 0.6 V (least)
     - 0.595 V (0.505 V)
     - 0.594 V (0.506 V)
   * - divider swing at code 8, 0.6 V (least)
     - 0.627 V (0.552 V)
     - 0.626 V (0.553 V)
   * - cpu_s
     - 1217
     - 1371 through the second round (survey 55, hold test 203, retest 80, probes 694 and 339)

In the run of every code, code 8 at 0.35 V failed the rule on its retest
although its phase at the tank moved by only 0.0020 cycle. The bench of
e2fe63b bounded the buffer's phase as well, and the buffer's self-biased
inputs settle for some nanoseconds after the step from code 7, which
switches every bit. The bench of 4851619 asks the buffer for the count of
three alone. With a point not held the bench reports no margin, so that run
reached no probe. The run at codes 0, 8 and 15 stopped in its second
round, because code 15 at 0.35 V, entered 10 ns after a probe at code 0,
twice did not hold again before its probe. The bench of the present
commit enters a point 40 ns after a jump of more than one code, which has
not been run. The watches at code 0 and 0.85 V (Lock-edge watches) place
the low edge there between 0.30 and 0.35%, so the margin at slow is 0.30%.

At slow and -40 C (1.14 V) the circuits of 9bb6605 ran at codes 0 and 15
with the bench as it stood before f6f2d27 (buffer phase bounded, probes
judged 30 ns after the switch, ends probed toward one edge). Every point
held. The ratio error was +0.003 to +0.188% at code 0 and +0.79 to +0.87%
at code 15. Code 0 at 0.6 and 0.85 V held 0.5% toward the low edge, and
code 15 at 0.35 and 0.85 V held 0.5% toward the high edge, but those two
probes did not count, because their nominal setting was not called held
again after the step from code 0. Typical and fast at 105 C and 1.14 V ran
at codes 0 and 15 on the bench of 4851619, and every point held there
(ratio error -0.02 to +0.62% at typical and +0.06 to +0.30% at fast, 105 C
and 1.14 V). Every probe of their first round held 0.5% (codes 0 and 15 at
0.35 and 0.85 V toward both edges, and code 0 at 0.6 V toward the low
edge), and their second round at 0.75% had not ended when this page was
written. Fast did not run on the present circuits with the holding bench.

Lock-edge watches
  ``make ilfd-check`` runs the bench at slow and at slow and -40 C and then
  watches the least probe at its largest held detuning and at the first one
  it slipped at. The watches below ran one at a time with ``ILFD_MODE=watch``
  on the circuits of 9bb6605. The rule of 4851619 (8 cycles, 0.0025 cycle,
  20 ns) was applied to each record at the bench's window, for the slow
  watches from the phase that each watch wrote.

  .. list-table:: Watches of 1 us (schematic)
     :header-rows: 1

     * - Setting, point, probe
       - Watch
       - Movement at the bench's window
       - Rule
     * - slow, code 0, 0.85 V, 0.30% toward the low edge
       - held (phase moved 0.060 cycle to its new lock point)
       - 0.0008
       - held, agrees
     * - slow, code 0, 0.85 V, 0.35% toward the low edge
       - slipped 12 times, first at 70 ns
       - 0.0051
       - slipped, agrees
     * - slow, code 0, 0.85 V, 0.45% toward the low edge
       - slipped 35 times, first at 24 ns
       - 0.46
       - slipped, agrees
     * - slow and -40 C, code 15, 0.85 V, 0.50% toward the high edge
       - held (phase moved 0.057 cycle)
       - 0.0006
       - held, agrees
     * - slow and -40 C, code 15, 0.85 V, 0.75% toward the high edge
       - slipped 22 times, first at 34 ns
       - 0.026
       - slipped, agrees

  The slow watches ran on the bench of 6b707f0, whose own rule (16 cycles,
  0.01 cycle) called the probe at 0.35% held (Hold rule too loose at 16
  cycles), and the cold ones on the bench of e2fe63b. Code 15 at 0.85 V is
  the point of the largest ratio error at slow and -40 C (+0.87%), and the
  watches place its high edge between 0.5 and 0.75% away. The rule agrees
  with all five watches. Each watch took 1467 to 1992 CPU-seconds.

Cost
  The bench at slow took 1217 CPU-seconds before its margin test in the run
  of every code (survey 248, hold test 847, retest 123), against an
  allocation of 13 core-minutes (780 CPU-seconds) a setting. A round of
  probes costs about 41 ns of the locked deck a probe, so the 8 to 12 probes
  of a first round add about 600 to 900 CPU-seconds, and each further round
  about 70 a probe. A setting then needs about 35 CPU-minutes, nearly three
  times its allocation. The locked deck cost 1.7 to 1.9 CPU-seconds a
  simulated nanosecond here, with other runs beside it, against 1.3 on a
  quiet machine. The window cannot be shortened: 10 ns after the switch the
  held probe at 0.30% still moved 0.0040 cycle, and the hold test alone
  needs 48 points of about 10 ns.

Design notes
------------

Lock decided by holding
  The earlier bench fitted error = centre + half x sin(2 pi (phase - centre
  phase)) to settled injection phases at nine windows a code. Its edges moved
  with its own choice of windows by up to 0.2% (a 6% change of the
  detunings moved the slow margin from 0.36 to 0.59%), and the edges found
  by stepping the drive lay 0.5 to 0.8% inside the fitted ones at slow and
  -40 C (commits 1538531 and ae74226). The bench was rebuilt to decide lock
  by holding, and no fit enters a figure (commit 6b707f0).

Hold rule too loose at 16 cycles
  The first hold rule, 0.01 VCO cycle over 16 divider cycles judged 20 ns
  after the switch, called the probe at 0.35% (code 0, 0.85 V, low edge,
  slow, commit 6b707f0) held with a movement of 0.0092, while its 1 us watch
  slipped twelve times. The drift was tightened to 0.0025 over 8 cycles,
  the same window's movement is then 0.0051, and the watch at 0.30% (0.0008)
  still holds (Lock-edge watches).

Phase taken at the buffer
  The first hold test took the injection phase at the buffer's output. Its
  spread over the codes at slow (0.26 cycle) was the buffer's delay in VCO
  cycles, so ranking by phase picked the codes by frequency. The phase is
  now taken at the divider's tank, where the codes spread it by 0.04 cycle,
  and the ends of the control range at codes 0 and 15 are probed toward
  both edges.

Margin at the slow corner
  At the slow corner (ss, 105 C, 1.14 V) the low edge is the nearer one,
  because the VCO swing is least (0.50 to 0.69 V) and the divider runs up to
  0.07% slow at code 0. With the 71 fF trim, code 0 at 0.85 V held a divider
  detuned by 0.30% for 1 us and slipped at 0.35% (Lock-edge watches), so
  the edge lies between them. Attempts on the present measurement, all
  schematic, bench ``ilfd`` with ``ILFD_CODES='0 15'`` unless said:

  #. Injection bias of the pair's own length from the vdd/R reference
     (Design review, Review of the corners, case 32), 71 fF trim. The diode became w=0.5u
     l=0.13u on a 2.5 uA copy of the vdd/R branch (xsrcinj w=0.8u l=2u on
     amp), which holds the pair at 0.84 to 1.10 mA a side over the five
     settings, against 0.05 to 1.42 mA with the long diode (operating
     point, inputs at the supply). At slow, code 0 slipped at 0.5% at all
     three voltages, as before. Its ratio error moved by under 0.03% and
     that of code 15 fell by about 0.08% (bench of commit f6f2d27 with its
     probes judged 30 ns after the switch). A stronger injection lowers the divider's tank
     further and widens the range toward a fast divider, so the low edge
     barely moves.
  #. As 1 with a 67 fF trim (commit f6f2d27, probes judged 30 ns after
     the switch). At slow the error at code 0 rose by 0.25 to 0.30% to
     +0.19 to +0.25%, and every probe of code 0 toward the low edge and of
     code 15 toward the high edge held 0.5%. At slow and -40 C and at
     typical the same probes held 0.75%. At
     fast (ff, -40 C, 1.26 V) no point at codes 0 and 15 held (ratio error
     +1.10 to +1.57%, divider swing 0.57 to 0.63 V). The higher vinj at fast
     (0.51 against 0.41 V) adds gate capacitance that loads the VCO tank
     through the couplers, which the VCO's dummy pair does not copy, and the
     stronger injection lowers the divider's tank, so the error rose by
     more than 1% there. The same failure ended the fit-era attempt with a
     diode of w=0.3u.
  #. The long diode on the constant-gm current and a 67 fF trim (commit
     58e4d2d), so the error rises by the trim alone, about 0.22%. At fast
     every point at codes 0 and 15 held (ratio error -0.53 to +0.55%). At
     slow and -40 C, where the error is largest (+0.27 to +1.07% at codes 0
     and 15), code 0 at 0.35 V did not hold 25 ns after start-up (movement
     0.0067 cycle over the rule's 8 cycles) and code 15 at 0.85 V did not
     hold 10 ns after its entry from code 0 (0.0057). The trim that helps
     slow therefore takes the high edge at slow and -40 C. The entry from
     code 0 is a step of fifteen codes that a full run never makes, so the
     second point is the weaker evidence, and the run was stopped before
     its probes.

  The design is back at the long diode and 71 fF (commit e2fe63b), which
  holds every point that ran at slow and at slow and -40 C and misses 0.5%
  at the slow corner by the watches. Attempt 2 shows that the low edge at slow moves with the error,
  and attempt 3 that the cold high edge limits the trim. A fourth attempt
  would widen the range at slow and -40 C alone, where the constant-gm copy
  gives the pair 0.05 mA a side, so that the trim can fall to 67 fF, without
  raising vinj at fast: for example the
  vdd/R diode of attempt 1 sized for about 0.5 mA (w=0.8u l=0.13u gives
  0.51 to 0.73 mA, vinj 0.48 V at fast) with the trim between 67 and 71 fF.

Earlier records
  The first cut lost bands at both crossings. The oscillator tails now copy
  the vdd/R reference, the bank's off plates have weak pull-ups, and the
  VCO's tail follows the band code. At fast, 105 C
  and 1.14 V the injection pair's 6 GHz current once put a third harmonic on
  the divider's tank that the buffer could count, and the band-weighted tail
  lowered the VCO swing there. A phase-rate fit of the lock characteristic
  from kicked phases was tried and dropped, because its errors depended on
  the direction of the kick.
