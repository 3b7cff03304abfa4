Design review of the harvester plan
===================================

The plan was reviewed before any circuit was designed, by reviewers who had no
part in it and were given only the specification and the plan. Each hunted one
kind of fault (ordinary operation; limits, errors and mode changes; the budgets)
and worked concrete cases by hand. Nothing was simulated in the review. The
plan was changed as each fix says and no limit was eased. The last column names
what now covers each finding in this repository, or says that it is still open.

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
       ``vc_final_error_mv``; cycle ``harvest_pct``. The model's share of the
       SW charge is open with the model.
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
     - tests/controller_tb.sv cold-start case. Cycles to settle from power-up
       are open with the model.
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
       typical. cycle prints ``control_current_na`` at ff as well as tt. The
       corner crossings run is open.
   * - 9
     - READY and DECISION leave the latch together, and the code register can
       load a sum formed from the previous decision.
     - high
     - DECISION is held until the next strobe and registered on READY's rising
       edge, the code steps on READY's falling edge, READY is at least 20 ns
       wide.
     - tests/controller_tb.sv case with DECISION changing 2 ns after READY.
       The flow's constraint of DECISION against READY is open with the flow.
   * - 10
     - A missed TRIG_MIN, or a wake before the bias is ready, started a top-up
       with VC at VBAT and a decision on unrelated data.
     - medium
     - A TRIG_TOP that finds SH closed runs no top-up, TRIG_TOP is ignored
       until BIAS_READY, the power stage sets SKIP when TRIP is high at the end
       of the wake delay and the controller keeps code and step.
     - tests/controller_tb.sv cases (missed TRIG_MIN, early TRIG_TOP, SKIP).
       A whole-macro run of a missed TRIG_MIN is open.
