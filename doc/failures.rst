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
  gave a wrong decision with 258 mV across its inputs. The runs keep trtol = 1,
  so a top-up costs about 230 CPU seconds instead of 90.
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
