Design review of the harvester plan
===================================

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and were given only the specification and the plan. Each hunted one
kind of fault (ordinary operation; limits, errors and mode changes; the budgets)
and worked concrete cases by hand. Nothing was simulated in the review. The
plan was changed as each fix says and no limit was eased. The last column names
what now covers each finding in this repository, or says that it is still open.

Cases 11 and 12 come from a second reading of the plan against the
specification, after the first circuits were built, and case 13 was met in the
whole-macro runs. Cases 14 to 18 come from a further review of the changed plan
and the locked limits, again worked by hand. Cases 19 to 22 were met while the
model, the logic bench and the flow were built.

Cases 23 to 31 come from a third review, made after the specification was
signed off. Two reviewers who had no part in the design read the netlists,
benches, model, controller, flow and datasheet, and the saved waveforms of
every corner and mismatch sample of that CI run were read. Cases 32 to 35 come
from a reading of the plan as changed for cases 23 and 24 and for the drawn
blocks. Case 31 is still open, and the last column names the work that will
cover it. Cases 23, 32 and 33 are covered by the zero-current trim.

Cases 36 to 38 and the lesser points after them come from a fourth review.
One reviewer who had no part in the design read the landed netlists, benches
and README, and the top-up waveforms of every corner and sample of that CI run
were read again. Cases 39 to 43 come from a reading of the plan as changed for
the self-timed top-up and the amplitude readout, worked by hand. They are open,
and the last column names the work that will cover each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - SW rings through LX after SN opens, is clamped by SP's drain diode and
       pulls VC 165 to 235 mV low, up to 110 mV of it after the strobe.
     - high
     - Damping switch SD (SW to VC) from SN off to the next wake, strobe after
       SW settles, VC at the strobe within 10 mV of VC when SH closes.
     - topup prints ``vc_sag_mv`` and takes the worse of the two readings as
       ``vc_final_error_mv``; cycle ``harvest_pct``. The model shares SW's
       charge and the residual LX current with VC through SD (model/topup.py),
       with the SW capacitance from the power-stage run, and the model bench's
       ``vc_final_agreement_mv`` holds it against a transistor top-up.
   * - 2
     - The delay row at ss, 3.2 V, code 31 steps VC to 0.93 VBAT, above the
       planned 0.85 VBAT input range.
     - high
     - Input range 0.47 to 0.94 VBAT at ss, 3.2 V, 0 C.
     - energize bench: ``range_low_pct`` and ``range_high_pct`` from a DC sweep,
       ``delay_ns`` at codes 0 and 31.
   * - 3
     - A search from mid-code takes about six top-ups, so CI would run about
       57 minutes on 8 cores.
     - high
     - Predict the settled code from one mid-code run, confirm with neighbours,
       at most 4 top-ups a search.
     - topup prints ``topups`` and ``cpu_s``; every bench prints its CPU time.
       The README records the wall time of the last whole CI run.
   * - 4
     - Loading a code through CODE_LOAD reset the step to 8, so the search
       stopped 4 codes away.
     - high
     - A warm start sets the step to 1.
     - tests/controller_tb.sv warm-start cases; topup prints ``code_step_ok``.
   * - 5
     - The first top-up after a cold reset overshoots from an empty CVAR and
       sends the search from 16 to 8.
     - medium
     - The first decision after a cold reset is ignored.
     - tests/controller_tb.sv cold-start case and the logic bench's cold start
       from an empty CVAR. The model bench prints ``cycles_to_settle`` from
       mid-code, and ``make records`` records the settling from power-up with an
       empty CVAR at each corner (doc/datasheet.rst).
   * - 6
     - The cycle bench measured the first cycle after the ramp, from an empty
       CVAR (harvest 127% at tt, negative gain at ss below 81% top-up
       efficiency).
     - high
     - Measure the second cycle, from the remnant of a real reset, and print the
       first as its own figures.
     - cycle bench (``first_cycle_*`` figures and the measured second cycle).
   * - 7
     - Tails of tens of microamperes mirrored from a 20 nA line settle in 3 us
       and are kicked by the tail's drain step.
     - high
     - A 1 uA intermediate branch, enabled with wake, sets the comparators'
       mirror gates within 25 ns.
     - bias bench ``fast_settle_ns``; cycle ``control_current_na``.
   * - 8
     - The bias spread (0.74 to 1.50 of typical with the resistor's temperature
       coefficient) was left out of the delay and current budgets.
     - medium
     - Size every current and delay from the bias at ss, check at ff, and state
       the restored spread beside the simulated one.
     - energize ``delay_ns`` at ss, with the bench's tail bias at 0.74 of
       typical. cycle prints ``control_current_na`` at ff as well as tt.
       doc/crossings.rst states the restored spread beside the simulated one.
   * - 9
     - READY and DECISION leave the latch together, and the code register can
       load a sum formed from the previous decision.
     - high
     - DECISION is held until the next strobe, the code steps on READY's
       falling edge, READY is at least 20 ns wide. The rising-edge register
       was later removed (case 12).
     - See case 12.
   * - 10
     - A missed TRIG_MIN, or a wake before the bias is ready, started a top-up
       with VC at VBAT and a decision on unrelated data.
     - medium
     - A TRIG_TOP that finds SH closed runs no top-up, TRIG_TOP is ignored
       until BIAS_READY, the power stage sets SKIP when TRIP is high at the end
       of the wake delay and the controller keeps code and step.
     - tests/controller_tb.sv cases (missed TRIG_MIN, early TRIG_TOP, SKIP) and
       the logic bench (row ``logic_bench``). A whole-macro run of a missed
       TRIG_MIN is not made.
   * - 11
     - A skipped top-up never strobes the latch, so READY never comes and the
       wake, the fast bias branch and both comparators stay on until TRIG_MIN,
       about 3 uA over that cycle. A weak swing to 300 pF leaves 2.69 V at
       3.5 V, above the settled tap, so the next top-up is skipped.
     - high
     - On a skip the power stage omits SP and SN and still strobes the latch,
       so READY ends the wake. Code and step are kept.
     - tests/controller_tb.sv skip case; the skip bench (rows
       ``skip_wake_end`` and ``skip_control_current`` at tt).
   * - 12
     - DECISION and READY cross separate level shifters and bridges, so the
       register on READY's rising edge can take the previous decision. The
       code then walks over four codes instead of dithering, up to 106 mV plus
       the latch offset at 4.1 V.
     - high
     - DECISION and SKIP are taken at READY's falling edge, after the whole
       READY pulse.
     - tests/controller_tb.sv and the logic bench with DECISION reaching the
       controller 5 ns after READY rises, in both directions, and the planted
       fault tests/faults/decision_at_ready_rise.patch. flow/controller.sdc
       times DECISION and SKIP against READY's fall with the shortest READY
       pulse (rows ``flow_slack_slow`` and ``flow_slack_fast``).
   * - 13
     - The res_xhigh_po tap string fell into the model's false solution at
       -180 V when switched on, and was moved to res_high_po, which the
       specification does not name.
     - medium
     - Three attempts to restore res_xhigh_po (doc/failures.rst). The string
       stays on res_high_po, with XSTRING_HOLD driving its bottom while idle,
       and the departure is listed as ``tap_resistor`` in signoff/pending.
     - Every whole-macro run voids a top-up whose tap is off its code.
   * - 14
     - The model would end energize at the comparator's delay alone and miss
       the sequencer, the driver and the SW charge, about 50 mV of VC(Final).
     - high
     - The model bench measures the delay from the tap crossing to SP off at
       the macro's slope, the SW capacitance and the dead time at each corner.
     - The model bench's power-stage run (model/power_stage.py) and the row
       ``model_agreement``.
   * - 15
     - SKIP is cleared by wake's fall about 7 ns after READY rises, so at
       READY's fall the controller would step on a comparison of the remnant.
     - medium
     - SKIP is held, like DECISION, until the next wake.
     - tests/controller_tb.sv skip case; the skip bench prints the code after
       the skip.
   * - 16
     - With SH left open after a skip, the next full swing lifts VC to about
       VBAT + 0.6 V and drives 0.64 nC through SP's drain junction.
     - medium
     - SH closes after a skip as after a top-up.
     - The skip bench prints ``vc_peak_v`` in the full swing after the skip.
   * - 17
     - The CI budget assumed 1.5 CPU minutes a top-up against a measured 3.6
       to 4.5, 300 to 360 CPU minutes for the whole set.
     - medium
     - The bond wires' pad resonance is damped, the step cap's PWL corners
       are 2 ns apart, the idle step is 1 us and a top-up run ends 0.1 us
       after SH closes (doc/failures.rst, Benches). Faults are aimed at the
       shortest benches.
     - topup prints ``cpu_per_topup_s``. The README records CI's wall time and
       total CPU time.
   * - 18
     - A warm start counted its first decision, which comes from an empty CVAR
       after power-up, so the code stepped down once.
     - low
     - The first decision after every reset is ignored, warm or cold.
     - tests/controller_tb.sv warm and cold reset cases; topup prints
       ``code_step_ok``.
   * - 19
     - With RST_N low and CODE_LOAD unknown, CODE was unknown, because it
       followed CODE_LOAD and CODE_IN until the first counted decision.
     - medium
     - CODE_LOAD counts only once RST_N is released, so CODE reads 16 in reset.
     - The reset test (row ``logic_reset``).
   * - 20
     - A TRIG_TOP glitch while READY is high, after wake has fallen and before
       harvest rises, started a second wake, and wake and harvest were then
       high together.
     - medium
     - TRIG_TOP is ignored while READY is high. READY is read as a level in
       TRIG_TOP's domain, so an edge within about a nanosecond of READY's fall
       can still get through. The flow does not time that read, because the
       clocks are asynchronous.
     - The logic bench's case of a glitch under READY.
   * - 21
     - The latch's decision depends on the one before it by up to 6.3 mV at ff
       (the output logic loads OUTN and OUTP unequally), and at ngspice's
       default tolerance its decisions near VBAT are set partly by numerical
       error (about 3.5 mV).
     - low
     - None. Both are far inside the 100 mV row, and the loop absorbs them as
       offset. The model's block run measures the offset at reltol 1e-4 as the
       mean of both directions.
     - model/blocks.py (``strobed_latch``); not a row.
   * - 22
     - The zero-current comparator takes 7.3 to 9.4 ns at the macro's slope
       against its 5 ns design, and draws 53 to 96 uA on average while enabled
       against 40 uA, so up to 1.4 mA is left in LX when SN opens.
     - low
     - None yet. The residual current is shared through SD and costs about
       10 pJ a cycle, and the model carries it.
     - The model bench prints ``residual_il_ma``; not a row.
   * - 23
     - In two of eight tt mismatch samples the zero-current comparator tripped
       about 5 mA early, SW rode SN's body diode for 6 to 9 ns, and top-up
       efficiency fell to 85.3 and 86.4% against 91.1%.
     - high
     - A zero-current trim loop, with EARLY read on SW in a window before SD
       closes (cases 32 and 33 shaped it).
     - Rows ``topup_efficiency_trimmed_mismatch`` (at least 90% at each tt
       mismatch sample's settled code and trim) and ``lx_at_sn_off`` (within
       1.5 mA at tt, ss and ff); ``trim_step_in_macro`` and
       ``settled_trim_inside`` at every corner and sample; the logic bench's
       trim cases; the model bench's ``settled_trim``.
   * - 24
     - A warm start at code 31 from an empty CVAR at ff (4.1 V, 70 C) drove VC
       to 5.60 V, past the 5.5 V gate rating of the VC devices.
     - high
     - The VC-low guard (case 35 gives its form).
     - guard bench at ff: ``vc_peak_v`` at code 31 from an empty CVAR, row
       ``vc_peak_empty`` (at most 5.5 V), and ``vc_low_set_empty``.
   * - 25
     - The skip run was the first wake after a warm reset, whose decision is
       ignored anyway, so its code check could not fail, and no run took a
       counted step after a warm start.
     - medium
     - The skip run starts after one counted top-up; a cycle run takes two
       top-ups after a warm start.
     - Rows ``skip_code_kept``, ``skip_next_step``, ``warm_second_code`` and
       ``warm_counted_step``; the planted fault
       ``skip_hold_cleared_at_wake_fall`` is caught by ``skip_code_kept``.
   * - 26
     - The topup bench started from VBAT (Cmin + Cp) and left out the SW charge
       that SD holds at CVAR(min).
     - medium
     - A top-up run starts from a reset: a bench switch holds VC at the cell
       at CVAR(min) with SD closed, and CVAR then rises for half a vibration
       period.
     - topup at every corner prints ``vc_start_v``; the model's remnant uses the
       VC and SW capacitance measured by its leakage run. The real start is
       below the old injected one (see the datasheet), not 44 mV above it.
   * - 27
     - The model counted only the VBAT_CTL leakage, not SN's leakage from VBAT
       (13.5 nA at ff), and took the energize offset at a fixed code.
     - medium
     - The model bench measures the power stage's VBAT current with SH closed
       and open, each counted for its half period, and interpolates the offset
       between codes 8 and 24.
     - model bench ``leakage_closed_na``, ``leakage_open_na``,
       ``leakage_pj``; the README sets the model's net gain beside the cycle
       bench's at the same code.
   * - 28
     - The latch's decision depends on the previous one, and no run printed it.
     - low
     - The model bench measures it and the loop carries it as hysteresis.
     - model bench ``latch_memory_mv``.
   * - 29
     - SP's on-time limit was never measured against the longest energize
       phase (ss hot, bias at 0.74 of typical, code 31, CVAR(max) 450 pF).
     - medium
     - Measure it in the corner crossings. At ss hot the margin was 1.56,
       but at ff the limit ended the code 31 top-up, so the limit's resistor
       was lengthened (margin 1.14 at ff with the coefficient restored).
     - The on-time table of doc/crossings.rst (benches/on_time.py), outside
       CI.
   * - 30
     - The SDC cut every path between the clock groups, so the handshakes were
       never timed.
     - low
     - Each register-to-register crossing is bounded by the shortest gap
       between its events, without clock latency; VC_LOW joins DECISION and
       SKIP against READY's fall.
     - Rows ``flow_slack_slow`` and ``flow_slack_fast``; flow/run.py fails if
       any crossing has no constrained path.
   * - 31
     - The energize comparator's input-pair dummies are separate diffusion
       islands, so the TAP and VC fingers see different stress.
     - low
     - One continuous diffusion per pair row with the dummies at its ends.
     - Open. It will be redrawn with the other drawn blocks.
   * - 32
     - SD closes as SN opens and drives 2 to 5 mA into SW, which hides any
       smaller residual from EARLY.
     - high
     - SD closes a fixed window of about 4 ns after SN opens, and EARLY reads
       SW inside that window.
     - The early bench's rows ``early_clear_at_zero``, ``early_set_at_1ma``
       and ``early_clear_after_late_trip``; ``lx_at_sn_off``. The detector
       trips at about -0.24 V, not -0.15 V, because SN's own turn-off pulls SW
       to about -0.2 V with no current left (doc/failures.rst).
   * - 33
     - A 3-bit trim spans 7 mA against about 25 mA of offset and corner
       spread.
     - high
     - A 5-bit trim from mid-range with a halving step.
     - Rows ``settled_trim_inside`` (the settled trim at least 2 and at most
       30, every corner and sample), ``zero_trim_monotonic`` on the drawn
       comparator and ``topup_efficiency_trimmed_mismatch``.
   * - 34
     - A safe code tied to RST_N would make every warm-started top-up of the
       benches run at the safe code with its decision ignored.
     - high
     - The guard keys on VC at wake, not on reset.
     - The topup search at every corner (``code_step_ok``) and the row
       ``vc_low_clear_normal`` (the guard bench's run at code 31 from the
       remnant of a reset).
   * - 35
     - CVAR empties in a pause of the vibration through SN's leakage, and a
       code settled near 31 then reaches about 5.5 to 5.6 V.
     - high
     - VC is compared with about 0.15 VBAT as the wake delay ends; that top-up
       is limited, VC_LOW is held like SKIP, and the controller ignores the
       decision and keeps code and step.
     - Rows ``vc_low_threshold_low`` and ``vc_low_threshold_high`` at every corner and over the mismatch
       samples; the logic bench's pause cases; the guard bench.
   * - 36
     - The warm-start rows cannot fail for the slip they guard. The cycle
       bench's first top-up starts from an empty CVAR, so VC_LOW is set and the
       controller keeps the code whether or not it ignores the first decision
       after a warm reset, and a broken VC_LOW path is hidden the same way.
     - medium
     - ``code_step_ok`` of the topup bench becomes a row at every corner and
       sample, and VC_LOW after the cycle bench's first top-up becomes a row.
     - Rows ``topup_first_decision_ignored``,
       ``topup_first_decision_ignored_mismatch`` and ``first_cycle_vc_low``.
   * - 37
     - The guarded peak is a row only at ff. At ss with VBAT 4.1 V and 0 C the
       guard's timer runs about 88 ns, and nothing keeps the peak there.
     - low
     - The guard and threshold benches join the crossings run at ss with
       4.1 V and at ff with 3.2 V, and the datasheet gives the guarded peak at
       both.
     - The crossings table of doc/crossings.rst (``make crossings``, outside
       CI) and the datasheet's VC-low guard section.
   * - 38
     - SP's on-time limit lasts about 269 ns at ss cold, past the LC half
       period (198 ns at 391 pF). With TRIP missing, SP stays on through VC's
       resonant peak.
     - medium
     - The limit is a watchdog against a hung SP, not a protection of VC's
       rating, and the datasheet says so. The crossings run prints its length
       against the LC half period at ss cold.
     - The on-time table of doc/crossings.rst and the datasheet.
   * - 39
     - A valley detector armed as SH opens fires at once when TRIG_MIN leads
       CVAR(min), because VC is still rising slowly at its flat top. The wake
       then skips and the cycle is lost.
     - high
     - The event is blanked until VC has fallen well clear of VBAT (for
       example below 0.7 VBAT).
     - Open: a self-timed run with TRIG_MIN 10 us early, with the self-timed
       top-up.
   * - 40
     - A detector that lost its event is never re-armed, so SH stays open and
       VC heads for about 10 V when the swing grows again.
     - high
     - The detector is armed at RST_N's release, at BIAS_READY and at every
       TRIG_MIN, and disarmed only by a wake.
     - Open: logic bench cases and a self-timed run after a warm start.
   * - 41
     - An amplifier driving a pull-down that charges the hold is two
       integrators, with about 1 degree of phase margin at the fastest fall.
     - high
     - A sink-only transconductor charges the hold directly (one integrator),
       with at least 45 degrees in a return-ratio run at the fastest fall and
       at the valley.
     - Open: a row on the detector's phase margin.
   * - 42
     - A backstop TRIG_TOP ORed with the event can land at any phase, skip, or
       end a top-up 0.34 V low and send a cold search from 16 to 24.
     - medium
     - With SELF_TOP high TRIG_TOP is ignored, and an empty CVAR restarts from
       TRIG_MIN alone.
     - Open: a self-timed run from power-up.
   * - 43
     - The amplitude code could not preset the energize code: it tracks a jump
       of CVAR(max) more slowly than the energize loop does.
     - medium
     - AMP presets nothing. It is converted inside the wake delay and
       discarded after a VC-low top-up, a restart or a top with SH closed.
     - Open: the amplitude bench.
   * - 44
     - Model bench, ff: at code 16 and trim 16 the model kept charge that
       SP returns after a late trip, 197 mV above the transistors.
     - medium
     - The model rings SW through its clamps and SD.
     - Row model_agreement_mid.

The lesser points of the fourth review are covered as follows.

- The threshold deck's bracket: the VC-low threshold rows judge the edges of
  the bisection's last bracket, not its middle.
- BIAS_READY against the bias core: the bias bench prints how long after the
  core has settled BIAS_READY rises, as a row at every corner.
- Nodes of res_xhigh_po outside the tap string: every whole-macro run is void
  when any inner node of a res_xhigh_po resistor in the energize comparator,
  the power stage or the bias (guard divider, timers, detector, bias core)
  leaves VSS to VBAT by more than 1 V.
- The guard timer's comment gives its length as 0.31 of the SP limit.
- The skip run's counted top-up is the first after a warm reset, whose
  decision is ignored. It sets the controller going, which is what the row
  needs, and the comment in benches/skip.py says so.
