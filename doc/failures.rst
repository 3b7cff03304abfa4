Design failures
===============

Each failure met while building the macro, with its cause and the fix. They
were found in ngspice runs of the schematic unless the entry says otherwise.

Bias
----

- The core stalled with NBIAS at 0.35 V after the start-up kick. The start-up
  device ran from the PMOS cascode gate to the NMOS cascode gate and formed a
  diode stack. It now pulls the PMOS cascode gate to VSS.
- The core took over 250 us to grow after the kick, because a 2 pF filter hung
  on NBIAS through 2 Mohm. The fast branch now takes separate copies of the core
  nodes.
- BIAS_READY rose at 35% of the final current. The detector's pull-up was a
  PBIAS copy, which runs ahead of NBIAS while the core grows. Both sides of the
  detector now come from NBIAS.
- The core current rose 50 to 70% at each wake, because the followers' and the
  source device's drain steps coupled into the core nodes. The followers are
  switched at their sources and fed from copies.
- The cascoded core collapsed after the kick, because slow RC hold capacitors on
  the cascode nodes starved the wide device. Those loads were removed.
- The NFAST tail current was 40% high and settled in 33 ns, because the followers
  kept conducting near their final voltage. An 8 ns boost pulse now cuts them
  off, with half-size dummy switches to absorb the charge.
- The copies took 150 us to settle after being charged to the overshoot level.
  The NMOS copy now runs at a full branch with a cascode and BIAS_READY is delayed
  by about 30 us.
- A pfet longer than 20 um gave "could not find a valid modelname", because the
  kit's bins stop there. The long devices are L = 20 um with a narrower W.

- In one tt mismatch sample of the whole-macro sign-off run, BIAS_READY fell
  at 240 us and the top-up at 405 us never woke. From about 60 us the ready
  detector's node sat near 1.5 V and its minimum-length inverter drew 20 to
  56 uA from VBAT_CTL. The detector's pull-up was half a branch against a
  degenerated pull-down that carries about 0.42 of a branch at the final
  current, a margin of 1.2 times, which that sample's mismatch used up. A
  pull-up W of 2 um moved the sample the wrong way, because W = 1 and 2 um fall
  in different model bins. The pull-up is now three W = 1 um units over a
  two-unit diode (0.75 of a branch, a margin of 1.8 times, the trip near 0.2 of
  the final current), and the same sample's detector sits at 3.48 V.
  Start-up stays at 44.3 / 50.9 / 38.7 us and the bias draws about 1 nA more.

Energize comparator
-------------------

- The tap was kicked by about 40 mV at each VC step, because the tail follows VC
  and couples into the high-impedance tap through the pair's gate capacitance. A
  cancelling capacitor from the NMOS mirror node to the tap removes most of it.
  A plain capacitor on the tap slowed settling past 185 ns.
- The tap took 190 to 240 ns to settle, loaded by wide segments and W = 4 to 8 um
  tree switches. Segments of w = 1.41 um, W = 1 um switches and 381 kohm in all
  bring it to 141 ns at ss, code 0.
- TRIP went high at wake, because the first cancelling capacitor was taken from
  the pull-up side and the falling tap pulled that node down while the tail was
  still small. It is now taken from the NMOS mirror node.
- The offset was 19 mV fixed plus 12.9 mV sigma with every mirror at L = 0.5 um.
  The PMOS mirrors moved to L = 1 um (7.2 mV sigma).
- The first cut had delays of 4.8 and 7.0 ns at ss, from large capacitance on the
  diode and output nodes. The L = 0.5 um pair, two-finger devices, a small first
  inverter and the cancelling capacitor bring the worse edge to 3.8 ns.

- In the whole macro the res_xhigh_po tap string fell into a false solution
  when it was switched on at wake, with string nodes at -180 V, the tap stuck
  near code 0 and SP ended early (VC(Final) 2.74 V at tt, code 16). Slowing the
  string switch's gate and capping the time step at 10 ps did not help. The
  string was moved to the linear res_high_po model (w = 0.35 um, l = 3.95 um a
  unit, the same 4.9 kohm), and the whole-macro benches now void a run whose tap
  is more than 10% of VBAT away from its code.
- res_xhigh_po was then tried again, as the specification names it, with
  w = 1.41 um and l = 3.28 um a unit (4.89 kohm at tt). The model's body factor
  1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) turns negative near bq2 V Efac = 9,
  which is about 25 V across one such unit, far above the 0.1 V that a unit
  carries, but Newton can still throw string nodes to hundreds of volts when
  the tree's gates switch. The attempts:

  1. The string as first drawn, with only the bottom switch, so the idle string
     floated up to VBAT_CTL through 380 kohm. It fell into the false solution in
     the first whole-macro runs (above). With the damped bond wires it passed
     one top-up at tt, code 16 (VC(Final) 3.5262 V against 3.5254 V with
     res_high_po).
  2. XSTRING_HOLD added, a minimum PMOS that drives the string's bottom to
     VBAT_CTL while EN is low, so that the string is never left floating when
     it is switched. One top-up at code 16 passed at tt, ss and ff (within 1 mV
     of res_high_po), and the drawn block passed DRC, LVS and its extracted
     delay (5.24 / 4.81 ns at ss). The whole sign-off then failed: in mismatch
     sample 4 at tt, under signoff's start-up file (ngbehavior=hsa), the string
     fell into the false solution during the VBAT ramp, when the code's level
     shifters switched the tree (S15 at -333 V, S8 at -144 V, the bottom at
     +4.2 V), and the tap sat at 1.92 V instead of 2.43 V for the rest of the
     run. The run repeats exactly.
  3. The same circuit with the longest time step held at 100 ns, as before the
     benches were made faster: that sample passed (tap at 3.42 V at 10 us, as
     with res_high_po). Only a time-step cap then keeps the solver out of the
     false solution, no feature of the circuit does, and the whole set would
     cost about 1.4 times the CPU time. Not kept.

  After attempt 3 the string went back to res_high_po (w = 0.35 um,
  l = 3.95 um), with XSTRING_HOLD kept, and the res_xhigh_po tap stood open in
  signoff/pending.
  4. The kit's fixed-width sky130_fd_pr__res_xhigh_po_1p41 (l = 3.28 um) in the
     schematic as in the extraction. Its body term turns negative only near
     280 V across a unit. The whole-macro decks hold the time step to about a
     tenth of 100 ns with PWL corners through the VBAT ramp and for 1 us after
     the reset release, where the code first switches the tree, and a run is
     void once a string node leaves VSS - 1 V to VBAT + 1 V. This is a
     numerical aid against a defect of the kit model, not part of the design.
     Every string node is labelled in the layout, so the extracted netlist
     keeps its name. The step cap costs about 10% of a top-up run (88
     against 79 CPU seconds, one run at tt, mismatch sample 2); saving the
     82 string nodes costs nothing measurable. The result is under Benches
     below and in the README.

Energize comparator layout
--------------------------

These were met while drawing layout/energize_comparator.py and were found by
signoff's extraction, DRC and LVS, and by the energize deck on the extracted
netlist at ss.

- The first extracted delay was 9.5 ns at ss, about 0.25 ns for each fF on Y.
  The small NMOS sat at the bottom of the 10 um pair row, so their stubs crossed
  its full height, and the gate and drain stubs of inverting stages ran side by
  side. Those NMOS moved to the top of the row under the output PMOS, the loads
  share a middle drain, gate pins sit over the source column, drain columns keep
  to li with met1 only under the via, stubs are 0.14 um wide, TRIP rises
  straight to the top edge, and C and Y are a track apart.
- Two parallel channel tracks coupled 5 fF from VC into TAP, so the VC step
  kicked the tap. A spare track now lies between them, with the VC spine
  nearest the core.
- The first DRC pass failed on mcon spacing (0.19 um, not 0.17), nsdm and psdm
  spacing of 0.38 um between neighbouring islands, licon spacing broken by
  rounding, via1 enclosure on the well straps, and poly contact to p-tap
  spacing (0.235 um).
- The first LVS failed because the CODE1 to CODE4 gate buses stopped short of
  their spines.
- With the res_xhigh_po string restored the extracted delay was still about
  5.7 ns at ss, code 0, with layout alone. By added capacitance, Y to YB and Y
  to C cost 0.29 ns/fF, Y to B 0.25, Y to ground 0.15, VC to TAP 0.055 and A to
  B 0.06, and TAP to ground almost nothing. The first inverter was mirrored so
  that its Y gate stub no longer runs between two YB stubs (1.30 to 0.66 fF),
  XOUT1_P went from W = 1 to 1.5 um so that Y trips near mid-rail, and the tail
  from W = 50 to 55 um. The extracted delay came to 5.24 / 4.81 ns at codes
  0 / 31, and is 5.26 / 4.82 ns with the res_high_po string.
- Gaps of one track between A and B, and around Y, made the delay worse (5.93
  to 5.96 ns), because every stub that crossed the gap grew longer. They were
  dropped.
- A met3 track pitch of 0.62 um broke the met3 spacing rule (13 errors in
  KLayout's deck and 16 in Magic's), because 0.34 um via pads on neighbouring
  tracks came 0.28 um apart. The pitch is 0.64 um.
- The script drew a different layout in each run. It ordered the spine
  columns by one key, VC first, and left the other nets in the order of a
  Python set, which changes with the process's hash seed. Under seeds 0, 1 and
  2 it drew three different sets of shapes, and two runs of the same commit's
  extracted netlist differed in every coupling capacitor. The model bench at ff
  read 20.7 mV on one tree and 19.5 mV on the next for the mid-code agreement,
  with no change to any circuit, against 17.07 mV in an earlier CI run. The
  clean-clone CI run of 06d25a7 failed on the CI machine in the whole macro's
  configuration, and the same commit passed here; the tail of that log did not
  show which check failed. The spine now orders the other nets by name, a test
  draws both comparators under two hash seeds and compares their shapes, and
  the signoff step ends with each configuration's verdict and its failed
  checks. Earlier runs' figures each came from one of those layouts. With
  the spine fixed, the whole-macro runs at ss fell into the res_xhigh_po
  model's false solution (Benches).

Zero-current comparator
-----------------------

- The first cut tripped 11 mV above VSS instead of below it, because channel-length
  modulation of the L = 0.5 um devices outweighed the 0.8 width ratio that sets the
  anticipation. The common-gate pair moved to L = 1 um, which puts the trip at
  -4.5 mV at tt.
- At ff the comparator tripped with SW 2.4 mV above VSS, so SN opened with the
  inductor current reversed. SW then rang up into SP's drain diode (4.85 V at
  the strobe) and pulled VC down while the latch decided. The sense device went
  from 0.8 to 0.72 of the reference, which moves the trip to -13 mV at tt and
  -7 mV at ff. An early trip is the safe side, because the forward residual
  current reaches VC through SN's drain diode.
- With 10x mirrors of the W = 5 um, L = 1 um unit the PFAST load was 0.5 pF against
  0.08 pF. The mirrors are W = 10 um, L = 0.5 um, which also lets the reference
  node settle inside the blanking time.

Zero-current comparator layout
------------------------------

These were met while drawing layout/zero_current_comparator.py, found by
``signoff run signoff/zero_current_comparator.toml`` and its extraction.

- The reference (source on VSS) and the sense and trim devices (source on SW)
  share no source or drain net, so one continuous diffusion needs an extra
  device at each junction, which LVS refuses unless the schematic has it, and
  end dummies on SW were refused too. The reference is drawn in two halves on
  either side of the sense and trim devices, each half with a VSS dummy at
  each end, in diffusions of their own. This departs from the plan's one
  continuous row, and the trim segments (one finger each, for the width bins
  above) sit side by side rather than interdigitated.
- The extracted wiring (138 fF in all, 18 fF on SENSE and 20 fF on GATE)
  delays ZERO by about 6 ns at ss, which moves the trip at mid-trim from
  -0.08 mA on the schematic to -2.13 mA. Much of SENSE's load is local li
  beside the gates. The trim absorbs the shift, and the row
  ``zero_trip_mid_extracted`` (-6 to +2 mA at ss) keeps it in reach of the trim.

Zero-current trim
-----------------

These were met while adding the 5-bit trim (ZTRIM) and its EARLY detector,
in block decks of the comparator and the power stage and in whole-macro
top-ups.

- With the enable switch at the source of the larger current sources, PFAST
  was kicked by 150 mV at enable and GATE was short of current for 30 ns, so
  the stage tripped at 7 mA. The switch moved to the drain of the reference
  side's source.
- With the pair at L = 1 um, GATE loaded the start-up so much that ZERO rose
  falsely at 7 to 8 mA about 20 ns after enable. The pair is at L = 0.5 um,
  which widens the corner spread of the trip that the trim must cover.
- A device whose fingers fall in another width bin of the kit's models from
  its total width carried up to half its true current in ngspice. Every
  finger is kept in the bin of its whole device, so each trim segment is one
  finger, and the largest segment is 19 um, not 16, because the 15 to 20 um
  bin is 15% weaker per um at L = 0.5 um.
- The old offset (5.4 mV sigma) came mostly from the current sources
  (4.1 mV). They went from W = 10, L = 0.5 to W = 40, L = 0.75.
- The one-finger LSB matches poorly: 3 of the 8 tt mismatch samples step the
  wrong way by 0.03 to 0.05 mA at the carries of bit 2 and at 15 to 16. A
  larger LSB slowed the comparator's start-up. The slow loop dithers across
  such a step, so the row ``zero_trim_monotonic`` holds the steps at the three
  corners only, where it catches a swap of two bits.
- EARLY at the planned -0.15 V set with no current left in LX, because SN's own
  turn-off pulls SW to about -0.18 V (tt) to -0.23 V (ss) through its gate.
  The window also opened too late when it followed SN's gate sensed low, and
  it now opens with the end of de-energize.
- A short res_xhigh_po in the SD delay fell into the kit model's false
  operating point (about 4 kV) in an idle run. The delay is a weak PMOS
  charging 30 fF.
- The EARLY detector's pull-up, a generic res_xhigh_po of w = 0.35, l = 30 um,
  fell into the same false solution in the model bench's leakage run at ss
  and 3.5 V (its node at 104 to 174 kV, 65 to 137 uA out of VC). It is now
  the fixed-width sky130_fd_pr__res_xhigh_po_1p41 at l = 150 um, whose DC trip
  equals the old one to 0.3 mV at tt, ss and ff (own deck of the detector).

Current left in LX at SN off (row ``lx_at_sn_off``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop dithers between the trim at which EARLY clears and the next earlier
one, so the worst residual is about EARLY's threshold plus one trim step.

- Attempt 1: the detector tripped at -0.30 V at tt (-0.28 ss, -0.34 ff, DC),
  an EARLY threshold of about 0.5 to 0.8 mA. At ff (4.1 V) the settled pair was
  trims 6 and 7 with 1.53 and 0.38 mA, because the trim step is largest
  (1.15 mA) where ff settles, near the early end of the range. The row failed
  at ff by 0.03 mA.
- Attempt 2: the sense device doubled and the pull-up weakened (W = 3.36,
  l = 30), for a DC trip of -0.18 V at tt and -0.20 V at ff. That is inside
  the dip of SN's own turn-off at ss, so it was not kept; no top-up was run
  with it.
- Attempt 3: the sense device as in attempt 1 with the weaker pull-up
  (W = 1.68, l = 30), a DC trip of -0.24 V at tt, -0.23 V at ss and -0.27 V at
  ff, 40 to 60 mV beyond the turn-off dip at tt and ff and at its edge at ss.
  The early bench still reads EARLY clear with no residual and set at 1 mA at
  all three corners. With the zero-current comparator's reference also grown
  from 92 to 104 um, so that the extracted block settles its trim away from
  the large steps at the early end (on the extracted 92 um block ff's first
  top-up at trim 13 left -5.2 mA, which points to a settled trim near 6; that
  search was stopped), the CI run of a19b648 gave 0.87 / 1.11 / 1.01 mA at tt / ss /
  ff, and 0.49 to 1.48 mA over the tt samples. The row is met.

Power stage
-----------

- SP as one W = 1200 um device gave "could not find a valid modelname", because
  the model bins stop below that width. SP is two W = 600 um halves.
- The strobe fired continuously in idle, because the settle timer ran on the
  inverse of its own enable. The inverter pair was swapped.
- The wake delay was 437 ns at tt and PBIAS was kicked by 30 to 100 mV, because
  the switched mirror dumped charge on the 10 nA line. The mirror gate is now
  filtered, the cascode has its own well and charging stops at the trip.
- Once filtered, the wake delay fell to 46 ns, set by parasitics alone. A 4 fF
  capacitor was restored on the ramp.
- The end of the wake delay drew 100 uA of crowbar current from minimum-size
  gates on a slow ramp. The detector switches its own load off and long-L
  inverters follow it.
- The sequencer drew 5.4 pC a top-up from VBAT_CTL, from 0.2 pF timer capacitors
  and slow edges. 50 fF capacitors with four times the resistance bring it to 2.6 pC.
- Idle VBAT_CTL leakage was 5.5 nA at ff, from L = 0.5 um NMOS at 70 C. Logic
  NMOS moved to L = 0.8 um (0.93 nA).
- A shared SP and SN limit timer ended SN as soon as an SP limit had fired,
  because its detector was still high. The two limits have separate timers.
- STROBE oscillated from power-up at ff, because the symmetric NOR latch came up
  with both outputs high. The strobe latch is also reset by BIAS_READY.
- An SP limit of 80 ns at ff cut into the 80 ns energize phase, because the RC
  timers spread 1.84 times over the corners. The limit is sized at ff (101 ns).
- SP's on-time limit ended the top-up at code 31 with CVAR(max) 450 pF at ff
  (101.7 ns against a tap reached at about 105 ns), because the RC timer is
  shortest at ff while the LC time hardly moves with the corner. The margin
  was 1.56 at ss hot, the case first checked. The timer's resistor went from
  440 to 580 um (135 ns at ff, 120.6 ns with the resistor's temperature
  coefficient restored).

Latch and controller interface
------------------------------

- The empty first cycle stepped the code up although VC(Final) was 540 mV above
  VBAT. READY came from one NAND of the latch outputs and DECISION from the
  set-reset latch a gate later, so the controller registered the previous
  decision on READY's edge. READY is now formed from the latch outputs agreeing
  with DECISION, and rises about 0.5 ns after it.
- The code stepped twice for each decision. The input bridges had two thresholds,
  a level between them reached Icarus as x, and 0 to x to 1 is two edges there.
  The bridges have one threshold at VLOGIC/2.
- The code stepped on a skip. The skip latch was cleared by wake's fall, about
  3 ns after READY rose and before the controller takes SKIP at READY's fall.
  A second latch now holds SKIP until the wake delay of the next wake starts,
  and BIAS_READY clears it too.
- SKIP sat at 0.46 V with 104 uA drawn from VBAT_CTL once the port was driven
  from the hold latch. ngspice ignores the case of net names, so the internal
  latch output ``skip`` and the port ``SKIP`` were one net with two drivers.
  The internal net is now ``skip_run``.
- The same clash stood on WAKE: the wake gate's inverter drove the WAKE input
  itself (``wake``), so BIAS_READY gated nothing and the gate would have fought
  the level shifter with WAKE high and BIAS_READY low. The internal net is now
  ``wake_on``.

Benches
-------

- A remnant VC set at t = 0 leaked from 0.92 to 0.41 V through LX and SP's drain
  diode while VBAT ramped up from 0 V. The topup bench puts the remnant charge on
  CVAR with a current pulse after the ramp.
- The CVAR reset test read 0.135 V instead of 3.5 V with ``uic``, because the
  charge node started at zero and the first step moved charge off VC. The test
  starts from an operating point.
- Restoring ngspice's default trtol of 7 (it is cut to 1 when XSPICE devices are
  present) made a top-up 2.7 times faster, but SP ended 70 mV early and the latch
  gave a wrong decision with 258 mV across its inputs. The runs then kept
  trtol = 1, so a top-up cost about 230 CPU seconds instead of 90. The trtol of
  7 came back later with a finer step cap (see the CI time entry below).
- At ff ngspice stepped over the strobe's rising edge in one 8 ns step and the
  latch settled to the wrong side with 39 mV across its inputs. The whole-macro
  benches cap the time step at 0.5 ns for 1.2 us after each TRIG_TOP with the
  corners of a PWL source.
- ``$`` starts an inline comment for signoff, so ``awk '{print $ 14}'`` in a
  deck lost its field and ``cpu_s`` printed nothing. The decks read
  ``/proc/$$/stat`` with ``cut`` instead.
- ``.meas ... param=`` lines printed "failed" under signoff, because ngspice
  evaluates them again after the control section. The energize deck measures
  everything inside the control section.
- The energize deck's DC offset sweep took over 120 s under signoff's start-up
  file, because points near the trip point converged slowly. The trip point is
  taken from a transient ramp.
- A top-up cost 218 to 271 CPU seconds in CI, and 385 s on this machine with
  other runs beside it (tt, code 16). The time step sat at 14 to 34 ps for the
  0.5 us around the top-up. The attempts, each one top-up at code 16 on the
  same netlist:

  1. Gear integration: 352 s, VC(Final) within 0.2 mV. Not kept.
  2. 20 ohm across the 1 nH of each bond wire, which damps the 2 to 5 GHz pad
     resonance from a Q of 300 to 1 or 2: 256 s, VC(Final) within 0.02 mV and
     efficiency within 0.001%. The step in the top-up grew to 55 to 85 ps.
  3. With 2, the step cap's PWL corners 1 ns apart instead of 0.5 ns: 173 s.
     ngspice cuts the step to a tenth of the corner spacing after each corner,
     so the cap itself held the step near 80 ps. With 2 ns spacing: 129 s at
     tt, 106 s at ss and 99 s at ff, against 385, 375 and 408 s. VC(Final)
     moved by 0.5 to 0.8 mV and efficiency by under 0.01%.
  4. With 3, the longest step outside the paced windows raised from 100 ns to
     1 us: 90 s at tt and 85 s at ff, VC(Final) within 0.8 mV of the first
     figures. A whole two-cycle run went from 370 to 214 s with harvest and net
     gain unchanged to 0.001%.

  5. With 4, the run ended 0.1 us after SH closes instead of 1 us: a third of
     a top-up's time points had come after SH closed, under the step cap. In
     CI, with the other benches beside it, a top-up then cost 92 to 132 s.
  6. With 5, corners 4 ns apart: 5 to 11% less CPU time at tt, ss and ff, with
     VC(Final) within 0.7 mV. Not kept, because the cap was put in against an
     8 ns step over the strobe.

  2, 3 (at 2 ns), 4 and 5 are kept. trtol stays at 1 (see above).
- CI took 80 minutes and 413 CPU-minutes on 8 cores after the zero-current
  trim, against 30 minutes and 170 CPU-minutes. The topup bench alone took 256
  CPU-minutes: 56 top-ups of 230 to 280 s each, with the other benches beside
  it. One top-up at tt (code 14, trim 13) cost 147 s alone, 13904 Newton
  iterations, of which 4612 were in the VBAT ramp and the reset release and
  6875 in the top-up. The attempts, each against that run:

  1. KLU instead of Sparse: the ramp's factor time fell by a quarter, but the
     idle stretch crawled (77 us of 405 us in 5.6 CPU minutes). Not kept.
  2. ``.option bypass=1``: 28 us in 3 CPU minutes. Not kept.
  3. The cell and VLOGIC at their final values from an operating point instead
     of the 10 us ramp: 8961 iterations, but VC(Final) 6.4 mV higher and the
     control current 7 nA higher at 400 us. The disabled comparators' inner
     nodes (for example the energize comparator's tail, the zero-current
     comparator's mirror and the latch's input node) float, and the operating
     point leaves them elsewhere than the ramp does. Not kept.
  4. Corners 500 ns apart in the ramp and the release, corners 4 ns apart in
     the top-up and a longest step of 5 us elsewhere: 11968 iterations, a 14%
     gain, with VC(Final) within 0.7 mV. The ramp's corners went back to
     100 ns later (see the runs that stepped without end, below).
  5. trtol 7 (``set xtrtol=7``) with 4: 5814 iterations, but VC(Final) 59 mV
     low and a wrong decision. The energize comparator's delay from VC
     crossing the tap to SP off came out 5.0 ns instead of 6.8 ns. With
     corners 3 ns apart it was 75 mV low, with 2 ns 3.0 mV high and with 1 ns
     1.6 mV high, against trtol 1 with 2 ns and with 1 ns corners, which agree
     to 0.2 mV. At ss (code 14, trim 13) 1.5 ns corners gave 4.6 mV high and
     at ff 5.6 mV high, where 1 ns gave 4.9 mV. The residual current in LX
     moved by under 0.2 mA.
  6. With 5 at 1.5 ns: the fine corners only from SP's turn-on to SH's
     closing (with 30 ns either side) as the search's first top-up showed them,
     and corners 10 ns apart in the rest of the top-up. A search's first
     top-up keeps the fine corners from 100 ns after TRIG_TOP, before SP's
     earliest turn-on (129 ns at ff).
  7. The search starts at a trim predicted from the process and VBAT (the
     settled trims of the CI run) and predicts with EARLY's threshold and the
     trim step that those runs showed (0.5 mA and 0.6 mA a code instead of the
     design values 0.8 and 0.8), so that most searches end in three top-ups.

  4 to 7 are kept. A top-up now costs 98 to 157 CPU seconds with eight
  searches side by side. A latch decision against VC(Final) by more than
  25 mV now voids a run.
- After those, the clean-clone CI run of edcefd4 took 34.6 minutes and 187
  CPU-minutes, against 30 minutes and 170. One top-up at tt, mismatch sample
  5 (code 15, trim 17), was timed by part: 15.5 CPU seconds of ngspice's
  parsing and subcircuit expansion (it grows faster than the device count:
  800 kit devices alone took 11 s, 400 took 3 s), about 20 s in the 10 us
  VBAT ramp with its 100 ns corners, about 10 s from the reset release to the
  reset switch opening, and the rest in the idle stretch and the top-up. The
  attempts, each checked on the same decks:

  8. The VBAT and VLOGIC ramps in 2.5 us with the same 100 ns corners, the
     remnant and the reset switch 1 us after the ramp and the reset release
     4 us after that. The first top-up at tt (code 14, trim 14) took 105 CPU
     seconds against 117 and 122 s for two runs with the 10 us ramp, with
     VC(Final) 1.2 mV higher, VC at wake unchanged and every phase within
     0.2 ns. Kept.
  9. The controller's flow on a 60 um core instead of 50 um: the cells filled
     92% of the old core, and pin access and routing took 324 of the flow's
     419 CPU seconds. At 67% the flow took 265 s, with the slacks within
     0.04 ns. Kept.
  10. The energize and zero-current comparators' configurations, about two
      minutes each, run beside the harvester's instead of after it. Kept.

  11. The rows of the skip and guard benches, each one long whole-macro run,
      come first among the harvester's own rows: the runs start in the order
      of the rows, and the skip run had started last and ended 130 s after
      every other run. Kept.

  With 8 to 10 the clean-clone CI run of 817dfbc took 29.7 minutes and 162
  CPU-minutes, with two layout jobs sharing the machine for part of it. A
  search took 2 to 5 top-ups (44 in all, two reused). With 11 as well, the
  run of 4bbc39a took 21.0 minutes and 129 CPU-minutes on a quiet machine,
  with the same 44 top-ups at 70 to 112 CPU seconds each.
- The first clean-clone CI run with the narrow fine pace failed three ways.
  The fine windows then covered only TRIP, ZERO and the strobe. A later ff
  top-up, paced at 10 ns at the end of the wake delay, took VC_LOW with VC at
  0.26 VBAT and cut its energize short, and the tap check voided it. The cycle
  run's second top-up at ff did the same and returned -0.49 nJ. In tt sample 2
  a run seven trims from the search's first (a late trip of -3.3 mA) opened SN
  and strobed 19 ns sooner, the strobe fell 4 ns before its window, and the
  latch decided below with VC(Final) 33 mV above VBAT, which the new check
  voided. The windows now cover SP's turn-on too, reach 45 ns before ZERO and
  the strobe, and come from the run nearest in trim, and a VC_LOW taken with
  VC above 0.22 VBAT at wake voids a top-up or a cycle.
- In the same run one top-up of tt sample 5 ran for 15.7 CPU minutes without
  ending, and was stopped. Its deck, run again alone from the same files,
  ended in about 100 s with the figures of the other runs. In the next CI run
  the first top-ups of samples 3 and 7 did the same (9.4 and 5.3 CPU minutes
  when stopped). A backtrace showed ngspice loading devices while Icarus
  waited for the next time step, so the run was stepping, not locked. The
  same deck of sample 3 without the stop at SH's closing and the resume after
  it ended in the usual time. All three were first top-ups, and each run then
  stopped at SH's closing and resumed for 0.1 us. The runs now end at a fixed
  time instead (1 us after TRIG_TOP, or 0.2 us after the strobe of the
  nearest run). In the CI run after that change, the planted fault on the
  zero-current comparator's input stepped without end in the model bench's
  tt top-up. Run again alone, that deck reached only 11 us (the end of the VBAT
  ramp, where the reset switch closes) in 30000 steps. With the ramp's PWL
  corners 100 ns apart, as before attempt 4 above, it ran to its end in the
  usual time, so the corners are 100 ns apart again. Whether the three
  earlier runs stalled at the same place was not found.
- The whole-macro runs are not exactly repeatable. The same deck of the ss
  search (code 13, trim 16), with the same included files, ran twice: SP
  turned on 487.8 ns after TRIG_TOP in one run and 475.1 ns in the other, and
  the strobe came 13 ns apart. The controller runs in Icarus beside ngspice,
  and the two exchange events as the analog steps fall. With trtol 7 the latch
  decided above with VC(Final) 20 mV below VBAT in the first of those runs and
  below in the second. Over the three CI runs with trtol 7 the largest
  decision against VC(Final) was 19.3 mV, against 5.7 mV with trtol 1, which
  the latch's offset and memory explain. A decision more than 25 mV against
  VC(Final) voids a run. A wrong decision inside that margin can move a settled
  code pair by one code, which moves the VC(Final) error figure by up to about
  40 mV and stays inside its 100 mV limit. In the next CI run the first
  top-up at ss and 3.5 V decided below with VC(Final) 31.7 mV above VBAT,
  which voided it and failed the run. Such a top-up is now made once more with
  the fine corners 0.5 ns apart, and the topup bench prints how many were
  (``topups_made_again``). Finer corners throughout were not tried, for their
  CPU time, and no repeatable case was found to test them on.
- A run folder with capitals in its path gave a controller that never loaded.
  ngspice lowers the case of d_cosim's sim_args, Icarus could not open the
  file, and ngspice went on with warnings and every controller output at 0 (one
  such run hung at its first step). The controller is now linked into each run
  folder under a lower-case name and the deck names that link.
- The energize deck's input-range sweep voided the run at two corner crossings
  (ss at 4.1 V, and ff devices with high resistors), because the gain never
  fell below its limit before the sweep ended at VBAT. The sweep now runs to
  1.1 VBAT.
- The first string check used a margin of 0.5 V and voided the tt top-up at
  code 15. A code change while the string is idle (16 to 15 at the reset
  release) kicks the string nodes up to 4.03 to 4.07 V for about 20 ns at
  VBAT = 3.5 V, until the tree's drain junctions clamp them. The same kick
  reached 4.08 V with the res_high_po string, so it is real and not the
  model's false solution, which lies at tens to hundreds of volts. The margin
  is 1 V.
- The topup bench's first reset opened at CVAR(min) 190 us before the top-up,
  with CVAR swinging at 2.6 kHz. At ff SN's leakage drains VC for half a period
  in a real cycle, so that start was about 7 mV high. The reset now opens half
  a vibration period before the top-up, with CVAR at 1.3 kHz.
- The real reset starts a top-up 7 mV below the old injected remnant at tt
  (0.9137 V against 0.9206 V), not 44 mV above it as estimated with 6 pF on
  SW. The junctions on VC and SW hold less charge over the reset swing than
  their small-signal capacitance suggests (about 1.2 pF on VC and 1.85 pF on
  SW, from the model bench's leakage run).
- The topup search found no pair in four top-ups in one tt mismatch sample.
  Its zero-current comparator tripped late, SN opened with LX's current
  reversed by 5.4 mA, and VC(Final) moved by only 22 mV a code instead of
  44 mV. The search had stepped one code at a time after its first prediction
  (16, 20, 21, 22). It now extrapolates the crossing from the two nearest runs
  on one side and interpolates inside a gap, and may run five top-ups.
- In the clean-clone CI run the tt top-ups, the tt cycle and the guard run
  stopped with "timestep too small" at the TRIG_TOP of 404.615 us. The top-up
  time was RESET_OPEN plus half a period, and the trigger pulse and the step
  cap's PWL printed it to 9 and 10 digits, which put two corners 0.4 ps
  apart. The top-up is at 405 us, the reset opens half a period before it,
  and every PWL prints its times to the same 9 digits.
- In the clean-clone CI run of 42b6856, ngspice exited with 1 on the model
  bench's ff top-up (code 14, trim 8) under the planted fault that wires the
  zero-current comparator to VC, and the fault's check failed for want of a
  figure. The log stayed on the CI machine, and the bench's message named only
  the log. The same deck ran six times here, each ending in about 105 s with
  the fault's figures (model agreement 338 mV). The bench's message now
  carries the line of the log that says why ngspice stopped, and a top-up or
  cycle run that stopped with "timestep too small", as the earlier such
  failures did, is made once more with the fine corners 0.5 ns apart. Any other
  ngspice failure still fails the bench.
- With the energize comparator's spine fixed (Energize comparator layout), the
  first clean-clone CI run failed 16 rows. Every whole-macro run at ss (topup,
  cycle, model and model_mid, at 3.2 and 3.5 V) started with the guard
  divider's guard_ref at 1396 V and guard_top at 1.65 V, from the operating
  point at t = 0, where every supply is at 0 V, so the string check voided them.
  Run by hand without signoff's start-up file (.spiceinit), the same deck
  started at 0 V; with it, each of six runs started at 1396 V. Which line of
  that file makes the difference was not looked for. Every whole-macro deck
  now sets each res_xhigh_po node to 0 V with a nodeset for the operating
  point, and the first two ss top-ups then started at 0 V.
- In the same run, tt mismatch sample 8 of the VC-low deck printed "Error:
  2.50479e+199, 2 out of range for ^" in its first operating point, and
  signoff took the run as failed, though Newton went on to converge and the
  bracket read 0.12 and 0.18 as in the other samples. Again and alone, the
  deck gave the same line. With noopiter, which starts the operating point
  with gmin stepping, it prints no error and its figures move by under 0.1%.

Model
-----

- The delay from the tap crossing to SP off read 0.4 ns in the first
  power-stage run, because SP's current spike as it charges SW at turn-on
  crossed the half-peak threshold. The search for SP's turn-off now starts at
  the tap crossing.
- The model's control current came out at -166 nA at ss and -1.8 uA at ff,
  because the idle currents were read at one instant 10 ns after the operating
  point. The latch is still leaving its operating-point state there (159 uA at
  ff) and trapezoidal integration rings by 2.6 uA in its supply current. The
  wake now starts at 100 ns and the idle currents are averages from 50 to
  100 ns.
- An early latch noise estimate read 49 mV rms, and the model's loop wandered
  over codes 14 to 16 at tt instead of settling. The estimate now holds the
  latch's integration phase as a DC state and reads 0.46 mV.
- The planted fault first chosen for the model rows swapped the two top code
  bits at the energize comparator. It moves the tap at the agreement code by
  eight codes (360 mV), and the top-up bench voids such a run as a string in a
  false operating point before it prints any figure. The fault that stands
  wires the zero-current comparator to VC, which moves VC(Final) by 270 mV and
  leaves the tap alone.
- The latch's memory of its previous decision read 6.3 mV at ff from a
  staircase strobed every 20 ns. The memory grows with the reset time before
  the strobe (12.5 mV with 20 ns, 19 mV with 20 us to 200 us at ff). The
  staircase now waits 20 us before each strobe, with a 1 us step cap.
- The model's remnant was 25 mV high at tt, because it assumed 4 pF on VC and
  took an SW capacitance that included the inductor's winding, which SD
  shorts out at reset. The leakage run now measures the capacitance that the
  remnant charges, and the model's remnant is within 0.5 mV of the real reset
  at tt and ss.
- The model's top-up for the agreement row started from a formula, 13.5 mV
  below the transistor run's own VC at wake. It now starts from that VC.
- The leakage run's settling check first allowed 5% plus 10 pA, which let a
  15% drift at tt's 50 pA pass. It allows 2% plus 1 pA.
- At ff the model read VC(Final) 197.5 mV above the transistors at code 16
  and trim 16 from a reset at CVAR(min), where the first counted decision
  after power-up is taken (3.932 V against 4.129 V, ``signoff sim`` of the
  model bench on caeb516; 12.9 mV at tt, 0.7 mV at ss). The mid trim trips
  about eight codes late at ff, SN opens with -4.7 mA in LX, and that current
  lifts SW to about 5.0 V, where SP conducts back into the cell, for some
  40 ns. The model shared only SW's charge with VC and spent the current's
  energy in SD. It now rings SW after SN opens through SN's body diode, SP's
  reverse conduction and SD, from a block run of the idle power stage with SW
  ramped past both rails, with SD closing and the strobe at the power-stage
  run's times. The agreement there is 3.3 / 3.2 / 21.1 mV at tt / ss / ff
  (``make records`` on the tree of 617635a, schematic).
- The first clamp run swept SW at DC. At ss and 3.5 V some points fell into
  the res_xhigh_po model's false solution, with early_det at 176 kV and
  0.19 mA out of the EARLY detector into SW, and the run failed its check that
  every current rises with SW. The operating point itself was false there.
  SW is now ramped down to -0.9 V and back up to VBAT + 1.2 V in a transient,
  the ramp down pulls early_det out, and only the ramp up is kept, with every
  res_xhigh_po node of the power stage checked on it.

Controller
----------

- The reset test counted 5955 unknown output bits, all on CODE: with RST_N low
  and CODE_LOAD unknown, CODE followed the unknown mux. CODE_LOAD now counts
  only once RST_N is released.
- A TRIG_TOP glitch while READY was high started a second top-up in the logic
  bench, and wake and harvest were then high together. TRIG_TOP is now ignored
  while READY is high.

Flow
----

- ``set_max_delay -datapath_only`` is rejected by the installed OpenSTA
  (STA-0563). ``-ignore_clock_latency`` stands in for it.
- With ``set_clock_groups -asynchronous`` in place no crossing path was timed,
  even with the bounds set, because the groups outrank ``set_max_delay``. The
  groups were removed, each crossing is bounded, and hold is cut between the
  clocks.
- Without the groups, SKIP's two input delays reached the other clock's
  registers (-386 us of slack against TRIG_MIN, -0.7 ns against READY's fall
  at ``wake_abort``). Each reference is cut from the other clock's registers.
