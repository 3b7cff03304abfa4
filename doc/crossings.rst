Corner crossings
================

The signed-off corners tie slow devices to low supply, cold and high passives
(ss) and fast devices to high supply, hot and low passives (ff). The
specification's ranges (VBAT 3.2 to 4.1 V, 0 to 70 C) also allow the other
pairings, and before the corners count as closed each block's shortest bench
has to work there. We ran those benches once at each crossing below. The runs
are not part of CI.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VBAT (V)
     - Temperature (C)
     - R and C
     - VLOGIC (V)
     - Case
   * - ss
     - ss
     - 3.2
     - 0
     - high
     - 1.62
     - slow and cold at low supply (the signed-off slow corner)
   * - ss_4v1
     - ss
     - 4.1
     - 0
     - high
     - 1.62
     - slow and cold at high supply
   * - ff_3v2
     - ff
     - 3.2
     - 70
     - low
     - 1.98
     - fast and hot at low supply
   * - ss_low_rc_hot
     - ss
     - 3.2
     - 70
     - low
     - 1.62
     - slow devices against low passives
   * - ss_low_rc_cold
     - ss
     - 3.2
     - 0
     - low
     - 1.62
     - as above, cold (energize and bias only)
   * - ff_high_rc_cold
     - ff
     - 4.1
     - 0
     - high
     - 1.98
     - fast devices against high passives
   * - ff_high_rc_hot
     - ff
     - 4.1
     - 70
     - high
     - 1.98
     - as above, hot (energize and bias only)

VLOGIC follows the devices, as it does at the signed-off corners. The two
passive crossings take the supply that is worst for the whole macro:

- ss devices with low R and C run at 3.2 V, where the energize phase is longest
  and the switches and drivers are weakest, while the RC timers of the power
  stage are at their shortest. For the top-up we took 70 C, where the switches
  are most resistive. Note that in the real part the timers' resistors also
  lose 11% at 70 C, which ngspice does not show.
- ff devices with high R and C run at 4.1 V, where VC rises fastest and every
  nanosecond of comparator delay costs the most. For the top-up we took 0 C,
  where the bias current is lowest (0.70 of typical simulated, 0.66 restored).

The energize and bias benches take seconds, so they were run at both
temperatures of each passive crossing and at the three signed-off corners for
reference.

How the run is made
-------------------

``make crossings`` runs ``tools/crossings.py``, which calls ``signoff sim`` on
``crossings/crossings.toml``. That configuration includes the sign-off
configuration and adds the crossing corners. It is kept outside ``signoff/``
so that CI does not run it. Each bench is run at one corner per call with
``--samples 0``, at most four simulations at a time, and every row's figure
and verdict come from signoff. The top-up is run with
``--at vdd=`` set to the corner's own supply, because otherwise signoff adds a
second search at 3.5 V for the efficiency row.

The energize bench feeds the comparator from a stand-in for the fast bias line
and picks the stand-in's resistor by supply, taking 3.2 V as ss and 4.1 V as
ff. At a crossing that guess is wrong (in a trial run at ss_4v1 it gave
0.95 uA where the bias bench's fast line gives 0.66 uA). The crossings run therefore sets the feed length (``feed_l``) through
``--at`` and corrects it in up to three runs until the stand-in current is
within 2% of its target. The targets are the fast-line current that the bias
bench prints at that corner, and the same current with the resistor's
temperature coefficient restored.

The script gathers the figures into ``build/crossings/crossings.rst``.

The run
-------

All figures are from the schematic. The run was ``make crossings``, started on
2026-12-21 at 00:35 UTC on commit 2ebc561 (2ebc561ef847134433fabdf8939d3d0316566845)
and finished at 01:17 UTC. These files were modified in the working tree at the
start: ``Makefile``, ``benches/cycle.py``, ``benches/harvester_bench.py``,
``benches/topup.py``, ``requirements.txt``, ``rtl/controller.sv``,
``signoff/harvester.toml``, ``spice/energize_comparator.spice``,
``spice/power_stage.spice`` and ``tests/controller_tb.sv``, and
``benches/skip.py``, ``layout/`` and ``signoff/energize_comparator.toml`` were
new. signoff copies the blocks at the start of each call, so the energize and
bias runs (00:35 to 00:39 UTC) and the top-ups (from 00:39 UTC) used the blocks
as they stood then. Later edits of ``spice/power_stage.spice`` (00:48) and
``spice/energize_comparator.spice`` (01:11) are not in these figures. The
top-up decks read ``spice/harvester.spice`` and ``benches/offchip.spice`` when
each top-up starts, and both were at the committed version until the last
top-up had started (01:05). The tables were written from the run's folders by
``tools/crossings.py --steps table``.

Bias
----

.. list-table:: Bias bench
   :header-rows: 1

   * - Corner
     - Core (nA)
     - Core against tt, simulated / restored
     - Fast line against tt, simulated / restored
     - Core, hand estimate
     - Start-up (us)
     - Verdict
     - Loop gain
     - Verdict
   * - tt
     - 9.99
     - 1.00 / 1.00
     - 1.00 / 1.00
     - 1.00
     - 44.5
     - pass
     - 0.31
     - pass
   * - ss
     - 9.41
     - 0.94 / 0.88
     - 0.79 / 0.74
     - 0.74
     - 50.9
     - pass
     - 0.30
     - pass
   * - ff
     - 12.04
     - 1.20 / 1.35
     - 1.27 / 1.42
     - 1.51
     - 38.8
     - pass
     - 0.32
     - pass
   * - ss_4v1
     - 9.50
     - 0.95 / 0.89
     - 0.65 / 0.61
     - 0.74
     - 55.3
     - pass
     - 0.30
     - pass
   * - ff_3v2
     - 11.37
     - 1.14 / 1.28
     - 1.31 / 1.47
     - 1.51
     - 36.8
     - pass
     - 0.33
     - pass
   * - ss_low_rc_cold
     - 12.82
     - 1.28 / 1.20
     - 1.47 / 1.38
     - 1.00
     - 34.0
     - pass
     - 0.30
     - pass
   * - ss_low_rc_hot
     - 15.04
     - 1.51 / 1.69
     - 1.30 / 1.46
     - 1.51
     - 35.9
     - pass
     - 0.30
     - pass
   * - ff_high_rc_hot
     - 8.91
     - 0.89 / 1.00
     - 0.69 / 0.78
     - 1.11
     - 61.1
     - pass
     - 0.32
     - pass
   * - ff_high_rc_cold
     - 7.01
     - 0.70 / 0.66
     - 0.70 / 0.65
     - 0.74
     - 57.2
     - pass
     - 0.32
     - pass

Start-up stays within 200 us (61.1 us at worst) and the peak return ratio
within 0.8 (0.33 at worst) at every crossing.

The bias spread
---------------

ngspice drops the temperature coefficient of res_xhigh_po (about -2.5e-3/K).
Restoring it multiplies every current set by those resistors by
1 / (1 - 2.5e-3 (T - 27 C)), which is 0.937 at 0 C and 1.120 at 70 C. The
"restored" figures above are the simulated ones times that factor. The hand
estimate takes the core current as T/R with the sheet corners (2300 and
1700 ohm/sq against 2000) and gives the 0.74 to 1.50 of typical that the
design was sized for, or 0.79 to 1.34 without the coefficient.

The bench does not follow the hand estimate:

- At the signed-off corners the core spans only 0.94 to 1.20 of typical
  (0.88 to 1.35 restored), and the fast line 0.79 to 1.27 (0.74 to 1.42
  restored).
- At the crossings the spread is wider than at the corners. The core runs from
  0.70 (ff_high_rc_cold) to 1.51 (ss_low_rc_hot), or 0.66 to 1.69 restored. The
  fast line, which feeds the comparators' tails, runs from 0.65 (ss_4v1) to
  1.47 (ss_low_rc_cold), or 0.61 to 1.47 restored.

The lowest fast-line currents are at 4.1 V, where the fast line falls below
the core at ss_4v1 (0.65 against 0.95) and ff_high_rc_hot (0.69 against 0.89).
We probed ``xdut.nbias_copy`` in copies of the bias bench deck, run with
signoff's start-up file:

- At tt and ss it moves by less than 1 mV at wake. At 4.1 V it is pulled down
  by 4.5 mV (ff), 13 mV (ss_4v1), 14 mV (ff_high_rc_cold) and 26 mV
  (ff_high_rc_hot), and has not recovered 0.45 us later, because the copy is
  fed by a few nanoamperes into 0.2 pF.
- With XCC removed the node is kicked up by 45 mV at tt and 48 mV at ss_4v1.
  The step that XCC cancels hardly grows with VBAT, while XCC injects a share
  of the full VBAT step of ``wake_b``. XCC is balanced at 3.5 V and
  over-cancels at 4.1 V.

No row is missed because of it (the energize delay below is 4.23 ns at worst
with ss devices), but at 4.1 V the comparators' tails get less current than
the sizing assumed. The bias block should cancel the kick with a charge that
does not scale with VBAT, for example a dummy device on the same step, as the
followers already do.

Energize comparator
-------------------

.. list-table:: Energize bench, worse of codes 0 and 31
   :header-rows: 1

   * - Corner
     - Stand-in, simulated bias (uA)
     - Stand-in, restored bias (uA)
     - Delay, simulated bias (ns)
     - Delay, restored bias (ns)
     - Verdict
   * - tt
     - 1.00
     - 1.00
     - 3.14
     - 3.14
     - pass
   * - ss
     - 0.79
     - 0.74
     - 3.69
     - 3.87
     - pass
   * - ff
     - 1.27
     - 1.43
     - 2.98
     - 2.68
     - information
   * - ss_4v1
     - 0.66
     - 0.61
     - 4.01 (void)
     - 4.23 (void)
     - void
   * - ff_3v2
     - 1.32
     - 1.48
     - 2.74
     - 2.62
     - information
   * - ss_low_rc_cold
     - 1.45
     - 1.36
     - 2.61
     - 2.69
     - pass
   * - ss_low_rc_hot
     - 1.30
     - 1.46
     - 2.96
     - 2.76
     - pass
   * - ff_high_rc_hot
     - 0.70
     - 0.79
     - 4.39 (void)
     - 4.02
     - information
   * - ff_high_rc_cold
     - 0.70
     - 0.66
     - 3.67
     - 3.93
     - information

The delay limit (6 ns) is specified at the slow corner, so it is judged at
the crossings with ss devices and shown for information with ff devices. The
longest delay is 4.39 ns (ff_high_rc_hot with the simulated fast line), and
with ss devices 4.23 ns (ss_4v1, restored). No crossing comes near the limit.

Three runs are void in signoff, and the void stands:

- In three runs at 4.1 V with the stand-in at 0.61 to 0.70 uA (ss_4v1 both
  runs, ff_high_rc_hot simulated) the bench's input-range measure
  ``cm_at_high`` finds nothing, because the differential gain never falls
  below 80% of its peak before the common mode reaches VBAT. The range then reaches the supply,
  which is the good case, but signoff voids the run because later lines use
  that measure. The delay was measured and printed (the figures in the table).
  The bench should print a range of 100% when the gain does not fall, or list
  ``cm_at_high`` in the bench's ``may_fail``.

The top of the input range falls to 92.6% of VBAT at ss_low_rc_cold and 92.9
to 93.6% at ff_3v2 and ss_low_rc_hot, below the 0.94 VBAT that the design
review asked for at ss. The code 31 delay, which steps VC to 0.93 VBAT, is
still 2.3 to 2.8 ns there, so no row is missed.

Top-up
------

Each top-up search starts at code 16, predicts the settled code and confirms
it with its neighbour, as the topup bench does at the signed-off corners.

.. list-table:: Whole-macro top-up search
   :header-rows: 1

   * - Corner
     - Settled code
     - VC(Final) error (mV)
     - Verdict
     - Top-up efficiency (%)
     - Verdict
     - Wake delay, simulated / restored estimate (ns)
     - Wake delay estimate at 0.74 / 1.50 of typical (ns)
     - Control current estimate, simulated / restored (nA)
     - Top-ups x CPU s
   * - ss_4v1
     - 14
     - 33.3
     - pass
     - 91.5
     - information
     - 478 / 511
     - 615 / 303
     - 64 / 60
     - 3 x 587
   * - ff_3v2
     - 16
     - 38.6
     - pass
     - 90.2
     - information
     - 130 / 116
     - 200 / 99
     - 60 / 66
     - 2 x 602
   * - ss_low_rc_hot
     - 15
     - 31.6
     - pass
     - 90.3
     - information
     - 162 / 145
     - 330 / 163
     - 59 / 66
     - 2 x 613
   * - ff_high_rc_cold
     - 14
     - 27.0
     - pass
     - 91.8
     - information
     - 362 / 386
     - 343 / 169
     - 62 / 58
     - 3 x 642

The search settled at every crossing and VC(Final) stays within 100 mV
(38.6 mV at worst, ff_3v2). The sag from the strobe to SH closing is below
0.2 mV and the peak inductor current is 13.5 mA at 3.2 V and 17.3 mA at 4.1 V.
The efficiency row is specified at VBAT 3.5 V and none of these runs is at
3.5 V, so the efficiency (90.2 to 91.8%) is for information.

The wake delay is read from the waveforms of the settled code, from WAKE
rising to the inductor current passing 0.2 mA. Its ramp is charged from a
mirror of PBIAS, so it goes inversely with the core current. The restored
estimate divides the simulated delay by the temperature factor above. The
next column scales it by the simulated core current to 0.74 and 1.50 of
typical, the ends of the hand estimate. These are estimates, not runs. The
longest is at ss_4v1, 478 ns simulated, about 510 ns restored and 615 ns at
0.74 of typical, against the plan's 150 ns. The comparators stay enabled for
that time. No row depends on it directly, but it adds to the control current.

The control current is also an estimate. It is the idle current of VBAT_CTL
and VLOGIC before the top-up, plus the charge of one top-up above that idle
current spread over a vibration period (769 us). The harvest phase is left
out. For the restored column the bias bench's idle current and the top-up
share are scaled by the temperature factor, which overstates the hot side
because the comparators' on time shrinks as the current grows. The row (at
most 100 nA) is specified at VBAT 3.5 V and typical only, so the figures are
for information. The highest restored estimate is 66 nA (ff_3v2 and
ss_low_rc_hot). The ff corner itself was not run here. The last CI run's cycle
figure at ff (78.7 nA), scaled as a whole by the 70 C factor of 1.12, gives
88 nA.

The energize phase, from SP on to the inductor current peak, lasts 79 to
80 ns in the code 16 runs of all four crossings. The SP limit timer is sized
at about 1.3 times the energize time with low passives. At ss_low_rc_hot with
the coefficient restored its resistor is about 11% lower, which would leave
about 1.16 times. We did not measure the limit itself.

Outcome
-------

No row is missed at any crossing that was run. What stands:

- Three energize runs at 4.1 V are void in signoff because the bench's
  input-range measure finds nothing when the range reaches VBAT. The delays
  were printed and are within the limit. The fix belongs in the energize
  bench.
- The energize bench's stand-in picks its resistor by supply, which is wrong
  at every crossing. The crossings run sets it through ``--at feed_l``.
- At 4.1 V the fast bias line drops to 0.65 of typical (0.61 restored) at
  ss_4v1, because XCC over-cancels the wake kick on ``nbias_copy``. The fix
  belongs in the bias block.
- The input range of the energize comparator tops out at 92.6 to 93.6% of VBAT
  with low passives and at ff_3v2, below the 94% asked for at ss, with the code
  31 delay unaffected.
- The wake delay reaches 478 ns at ss_4v1 (about 615 ns at 0.74 of typical,
  estimated), three times the plan's 150 ns.

What was not run
----------------

- The top-up was not run at ss (3.2 V, 0 C), which CI runs in full, nor at
  ss_low_rc_cold and ff_high_rc_hot.
- Every top-up crossing runs at 3.2 or 4.1 V, so the efficiency row (VBAT
  3.5 V) was not judged at any crossing.
- The cycle bench (harvest ratio, net gain and the control current) was not
  run at any crossing. The control current above is an estimate from the
  top-up waveforms.
- No mismatch samples were run at the crossings.
