pursuit-harvest datasheet
=========================

pursuit-harvest is a SKY130 hard macro that harvests vibration energy with a
MEMS variable capacitor (CVAR). At the top of each vibration cycle it tops CVAR
up from a Li-ion cell through one off-chip 10 uH inductor (LX) until VC equals
VBAT. As the plates separate, CVAR falls and pushes its charge back into the
cell through a synchronous switch at constant voltage. The cell gains the
difference between that charge and what the top-up and the control circuits
cost, about 0.9 nJ a cycle at 3.5 V and 1.3 kHz.

A strobed latch compares VC(Final) with VBAT after every top-up, and a slow
calibration loop steps a 5-bit energize target (a tap from 0.5 to 0.9 VBAT) up
or down. The target therefore tracks the comparator's delay and offset, the
switch losses, the corner and CVAR(max), with no trimming.

Block diagram
-------------

::

   VBAT ──┬─────────────────┬───────────────────────────┬──────────── SH ─────┐
          │                 │                           │ SP                  │
       [bias]──fast lines─>[energize comparator]        ├── SW ── LX ──────────┴── VC ── CVAR
          │                 tap 0.5 to 0.9 VBAT         │ SN    \__ SD __/
          │         ├──────>[zero-current comparator]  VSS
          │         └──────>[strobed latch: VC against VBAT]
          │                        │ DECISION, READY, SKIP
          │                 [power stage: drivers, sequencer, timers]
          │                        ^ WAKE, HARVEST           CODE[4:0]
          └─ VLOGIC ─ [level shifters] <──> [controller] <── TRIG_TOP, TRIG_MIN, RST_N

The macro holds seven blocks, one SPICE subcircuit each under spice/, and the
controller in rtl/controller.sv.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Function
   * - bias
     - Subthreshold beta multiplier with start-up, always on (20 nA). A 1 uA
       branch, enabled with WAKE, sets the comparators' mirror gates.
   * - energize_comparator
     - Two-stage comparator of VC against a tap of a 5-bit resistor string
       (0.5 to 0.9 VBAT) with a PMOS switch tree. Ends energize (SP) when VC
       reaches the tap. Drawn (layout/energize_comparator.py).
   * - zero_current_comparator
     - Common-gate comparator on SW that ends de-energize (SN) as the inductor
       current reaches zero. Its anticipation is set by a 5-bit trim (ZTRIM) of
       sense-device segments, which the controller calibrates. Drawn
       (layout/zero_current_comparator.py).
   * - strobed_latch
     - StrongARM latch of VC against VBAT with a set-reset output stage. DECISION
       is held until the next strobe and READY is at least 20 ns wide.
   * - power_stage
     - SP, SN, the back-to-back PMOS harvest switch SH and the damping switch SD
       (SW to VC), their drivers, and the sequencer on VBAT_CTL (wake delay,
       break-before-make, blanking, strobe after SW settles, on-time limits, skip),
       the VC-low guard, and the EARLY detector on SW in the window before SD
       closes.
   * - level_up, level_down
     - Level shifters between VLOGIC and VBAT_CTL.
   * - controller
     - Clockless calibration logic on VLOGIC: wake and harvest sequencing, the
       code search and the zero-current trim loop.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Function
   * - VBAT
     - supply
     - Cell, for SP, SN, SH and their drivers.
   * - VBAT_CTL
     - supply
     - Cell, for the bias, comparators, latch, sequencer and shifters. Tied to
       VBAT outside the macro and kept apart so that control energy can be
       measured.
   * - VLOGIC
     - supply
     - 1.8 V logic rail of the controller.
   * - VSS
     - ground
     -
   * - SW
     - analog
     - Switching node, to LX.
   * - VC
     - analog
     - CVAR and the other end of LX.
   * - TRIG_TOP
     - input
     - Rises when CVAR is largest. Starts a top-up.
   * - TRIG_MIN
     - input
     - Rises when CVAR is smallest. Opens SH.
   * - RST_N
     - input
     - Asynchronous reset, active low.
   * - CODE_LOAD
     - input
     - High at reset release for a warm start from CODE_IN.
   * - CODE_IN[4:0]
     - input
     - Warm-start code. Static while RST_N is high.
   * - CODE[4:0]
     - output
     - Present energize code. Reads 16 while RST_N is low, and CODE_IN after a
       warm release.
   * - ZTRIM_IN[4:0]
     - input
     - Warm-start trim of the zero-current comparator, loaded with CODE_IN.
       Static while RST_N is high.
   * - ZTRIM[4:0]
     - output
     - Present zero-current trim. Reads 16 while RST_N is low, and ZTRIM_IN
       after a warm release. A higher trim ends SN later.

Operation
---------

One cycle at 3.5 V runs as follows.

#. TRIG_TOP rises and the controller asserts WAKE. The energize comparator, its
   tap and the fast bias branch are enabled and SD opens.
#. After the wake delay (about 250 ns at tt), SP connects SW to VBAT. LX and
   CVAR ring up from VC(min) (0.91 V) until VC crosses the tap. SP opens about
   7 ns after the crossing, so VC overshoots the tap by about 260 mV.
#. SN turns on after a dead time of about 2 ns, during which LX sweeps SW's
   charge into CVAR and SN's body diode carries the current.
#. The zero-current comparator ends SN as the current reaches zero. SD joins
   SW to VC about 4 ns later, and SW settles at VC within 50 ns. In that
   window the power stage sets EARLY if SW dips below about -0.24 V, which
   means that SN opened with current still flowing towards VC.
#. The power stage strobes the latch. READY ends the wake, and at READY's fall
   the controller closes SH, steps the code and steps the trim.
#. CVAR falls and returns charge to the cell through SH. At TRIG_MIN SH opens,
   and CVAR rises to its maximum with VC floating down to VC(min).

The search starts at code 16 with a step of 8 and halves the step after each
decision, and then dithers between the settled pair of neighbouring codes. A
decision taken before the trim has settled can send the code the wrong way,
and the search then walks back one code at a time. The first decision after
every reset is ignored, because the remnant before it is unknown (an empty
CVAR after power-up overshoots to about 1.22 VBAT). A warm start (CODE_LOAD
high) begins at CODE_IN with a step of 1.

A top-up from an empty CVAR (after power-up, or after a pause of the vibration
in which SN's leakage drains VC through SD) would overshoot, because LX holds
its full current when VC reaches the tap. Without a guard, code 31 from an
empty CVAR at ff (4.1 V, 70 C) drove VC to 5.60 V, past the 5.5 V gate rating
of the devices whose gate is VC. As the wake delay ends, a clocked PMOS-input
comparator in the power stage compares VC with 0.15 VBAT (from a resistor
string that is on only while it decides). When VC is below it, SP's on-time is
cut to about 45 ns at ff (80 ns at ss) by a timer of its own, VC_LOW is held
like SKIP until the next wake, and the controller ignores that decision and
keeps code and step. CODE keeps the real code. The next top-up starts from the
remnant of a real reset, so its decision counts. A normal remnant (about
0.26 VBAT) leaves the guard off, and a warm start from one runs its loaded code
at once.

The guard's timer is an RC on res_xhigh_po, so its pulse is longest with slow
devices, high passives and cold, and the peak it allows grows with VBAT. The
sign-off holds the guarded peak at ff only (2.79 V in the CI run under
Electrical characteristics). The guard bench (code 31 from an empty CVAR) was
also run at the two crossings of the specification's ranges that bound it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 18 18

   * - Crossing
     - Conditions
     - Guarded SP pulse
     - VC peak
     - VC peak, restored estimate
   * - ss_4v1
     - ss, 4.1 V, 0 C, high R and C
     - 75.2 ns
     - 4.42 V
     - 4.67 V
   * - ff_3v2
     - ff, 3.2 V, 70 C, low R and C
     - 49.6 ns
     - 2.35 V
     - 2.11 V

Both figures are from the schematic with the drawn energize and zero-current
comparators extracted, as the sign-off simulates them, in one ``signoff sim``
run of the guard bench at each crossing on commit 21d965a. The peak is the
higher of the VC pin and package from WAKE to SH closing, and it comes as LX
empties after the pulse. The restored column lengthens the timer by the
resistor's temperature coefficient, which ngspice drops, and scales the peak
by the lossless LC swing, so it is an estimate. At ss_4v1 SN opens late after
the guarded pulse (the bench loads the mid-range trim, and a guarded top-up
does not step it), so LX reverses to -4.9 mA and lifts SW to 5.14 V, onto SP's
drain diode, for about 60 ns (Corner crossings, VC-low guard).

Zero-current trim
~~~~~~~~~~~~~~~~~

SN has about 2.5 ohm, so each millivolt of the zero-current comparator's
threshold moves the current left in LX when SN opens by about 0.4 mA, and the
comparator's offset, its delay and the corner spread of both together come to
more than 15 mA. A current left flowing towards VC (an early trip) rides SN's
body diode and dies in SD; a reversed one (a late trip) lifts SW into SP's
drain diode. Either costs top-up efficiency, so the anticipation is calibrated
by a second slow loop beside the energize loop.

- The comparator's sense device has five binary segments (1, 2, 4, 8 and 19 um
  beside a 20 um base), switched at their drains by ZTRIM. A higher trim adds
  sense width and trips later. From code 0 to 31 the static trip spans about
  15 mA at tt (18 mA at ff, 13 mA at ss).
- SD closes about 4 ns after SN opens (3.7 ns at tt, 4.8 ns at ss, 2.8 ns at
  ff). A current still flowing towards VC pulls SW below VSS inside that
  window, and a common-gate detector in the power stage sets EARLY when SW
  dips below about -0.24 V, which is about 0.43 mA of residual current at tt
  and ss and 0.75 mA at ff (model bench runs of the power stage).
  EARLY is held until the next wake, like SKIP.
- At READY's fall, after every top-up that is neither a skip nor limited by
  the VC-low guard, the controller steps ZTRIM up (later) when EARLY is set and
  down when not. The step halves from 8 to 1 after a cold start, and is 1
  after a warm start, which loads ZTRIM_IN with CODE_IN. The trim does not
  ignore the first top-up after a reset.
- Settled, the trim dithers between the trim at which EARLY clears and the
  next earlier one, so the residual stays between about one trim step below
  EARLY's threshold and one step above it. The energize loop absorbs each trim
  step, which also moves VC(Final), so the settled error depends on which
  trim each code of the settled pair sits on.

A top-up that finds VC already above the tap at the end of the wake delay is
skipped: SP and SN do not run, the latch is still strobed so that READY ends
the wake, and code and step are kept. A TRIG_TOP that finds SH still closed (a
missed TRIG_MIN) runs no top-up. TRIG_TOP is ignored until the bias is ready
and while READY is high.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - VBAT, VBAT_CTL
     - 3.2 V
     - 3.5 V
     - 4.1 V
   * - VLOGIC
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Vibration frequency
     -
     - 1.3 kHz
     -
   * - CVAR(max), CVAR(min)
     -
     - 391.4 pF, 100 pF
     -
   * - LX
     -
     - 10 uH, Q of 30 at 2.5 MHz
     -

The sign-off corners are tt (3.5 V, 27 C), ss (3.2 V, 0 C, high resistors and
capacitors, VLOGIC 1.62 V) and ff (4.1 V, 70 C, low resistors and capacitors,
VLOGIC 1.98 V).

Electrical characteristics
--------------------------

Every figure below comes from one CI run (``.ci/run`` on a clean clone of
commit 49da8a3, 2026-12-23), in which ``signoff run`` simulated the benches in
ngspice 45 with the kit's sky130A models. Runs before 06f3e93 drew the
energize comparator's spine in an order that changed from run to run, so an
earlier run's figures belong to the wiring that it drew (doc/failures.rst,
Energize comparator layout). The latch's decision can differ from VC(Final)
within about 20 mV of VBAT (Known limitations). "Extracted" means the drawn
energize comparator
with its tap and the drawn zero-current comparator with its trim, extracted
with capacitance. "Schematic" means the
other blocks as schematics with junction areas and estimated wire loads, the
controller running in Icarus through d_cosim, and the off-chip parts of the
application circuit below. "Model" means model/ in Python with every parameter
taken from block runs at the same corner in the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 26 16 14

   * - Row of the specification
     - Limit
     - tt / ss / ff
     - Source
     - Bench
   * - abs(VC(Final) - VBAT) at the settled code and trim, each code of the
       pair on one trim of EARLY's boundary; the loops can also settle with
       the trims swapped, which this figure does not cover
     - at most 100 mV
     - 43.9 / 19.9 / 30.8 mV
     - schematic, extracted comparator
     - topup
   * - The same, untrimmed offsets, 8 samples at tt
     - at most 100 mV
     - 21.9 to 52.5 mV
     - schematic, extracted comparator
     - topup
   * - Top-up efficiency with gate drive, VBAT 3.5 V
     - at least 76% (stretch 82%)
     - 91.43 / 91.47 / 91.15%
     - schematic, extracted comparator
     - topup
   * - Harvested energy over dC VBAT^2
     - at least 95%
     - 100.00 / 99.23 / 98.40%
     - schematic, extracted comparator
     - cycle
   * - Average control current over one cycle, VBAT 3.5 V
     - at most 100 nA
     - 67.0 nA at tt
     - schematic, extracted comparator
     - cycle
   * - Net energy of one whole cycle
     - above 0 nJ
     - 0.941 / 0.777 / 1.232 nJ
     - schematic, extracted comparator
     - cycle
   * - Energize comparator delay, 100 mV overdrive, slow corner
     - at most 6 ns
     - 5.24 / 4.81 ns (code 0 / 31), at ss
     - extracted
     - energize
   * - Bias start-up from the VBAT ramp
     - at most 200 us
     - 44.3 / 50.9 / 38.7 us
     - schematic
     - bias
   * - Peak return ratio of the bias loop
     - at most 0.8
     - 0.31 / 0.30 / 0.32
     - schematic
     - bias
   * - Net gain per cycle at the settled code, VBAT 3.5 V
     - at least 0.1 nJ (stretch 0.5 nJ)
     - 0.936 / 0.927 / 0.882 nJ
     - model
     - model
   * - abs(VC(Final) of the model - VC(Final) of the transistors)
     - at most 40 mV
     - 2.55 / 1.29 / 8.01 mV at the topup bench's start code and trim
     - model against schematic, extracted comparator
     - model
   * - Failed checks of the logic bench
     - 0
     - 0 of 5234
     - RTL in Icarus
     - logic
   * - Outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus
     - logic
   * - Routing and antenna violations after the stock flow
     - 0
     - 0
     - sky130hd, OpenROAD
     - flow
   * - Worst setup or hold slack, 5% derate, slow / fast
     - at least 0 ns
     - 0.987 / 0.313 ns (both hold), with every clock-domain crossing bounded
     - sky130hd, OpenROAD
     - flow

The project adds rows of its own, all met in that run:

- a skipped top-up at tt: the wake lasts 0.31 us (at most 2 us) and the
  control current over that cycle is 42.0 nA (at most 100 nA); the skip
  follows a first top-up, keeps the code (step 0) and the next top-up steps
  it by exactly 1;
- a warm start at tt, ss and ff: the second top-up runs at the loaded code
  and steps it by exactly 1;
- the VC-low guard: the edges of its threshold's bracket are 0.12 and 0.18 of
  VBAT at tt, ss and ff and in every mismatch sample (at least 0.1 and at most
  0.2), code 31 from an empty CVAR at ff peaks at 2.79 V (at most 5.5 V)
  with VC_LOW set, and code 31 from a reset leaves VC_LOW clear;
- the bias: BIAS_READY rises 27.8 / 32.5 / 22.9 us after the bias core has
  settled within 5% (at least 0 us);
- the zero-current trim: top-up efficiency at each tt mismatch sample's
  settled code and trim is 91.28 to 91.42% (at least 90%; 82.48% at worst untrimmed
  in the run of 2add5b2), the current left in LX when SN opens at the settled
  code and trim is 0.81 / 1.16 / 1.19 mA at tt / ss / ff (within 1.5 mA), ZTRIM steps by
  one towards EARLY after every top-up of every search, and the upper settled
  trim is 9 to 17 over the corners and samples (2 to 30);
- the first decision after a warm reset is ignored in every top-up of every
  search, and the cycle run's first top-up, from an empty CVAR, sets VC_LOW at
  tt, ss and ff;
- EARLY is clear with no current left in LX, set with 1 mA and clear after a
  late trip of -3 mA (early bench at tt);
- the drawn zero-current comparator trips at -0.35 mA at mid-trim at ss
  (-6 to 2 mA), and its static trip steps by at least 0.19 mA between
  adjacent trims at tt, ss and ff (at least 0.1 mA);
- the model agrees with the transistors on VC(Final) within 2.73 / 0.96 /
  13.81 mV at code 16 and trim 16 from a reset at CVAR(min), where the first
  counted decision after power-up is taken (at most 40 mV, model_mid bench).

In that run all three configurations end SIGNOFF PASS. The six planted faults (a pair finger on VC and a tail
width in the drawn energize comparator, two trim bits swapped in the drawn
zero-current comparator, DECISION taken at READY's rise in the controller, the
zero-current comparator wired to VC, and the SKIP hold cleared at wake's fall)
are each caught.

The benches also print the following figures, which no row holds.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Figure
     - tt / ss / ff
     - Source
   * - Settled code pair, on the two trims of EARLY's boundary
     - 14-15 / 13-14 / 14-15
     - schematic (topup)
   * - Settled trim pair
     - 13-14 / 16-17 / 8-9
     - schematic (topup)
   * - VC at the start of a top-up, from a reset at CVAR(min)
     - 0.914 / 0.836 / 1.060 V
     - schematic (topup)
   * - LX current when SN opens, upper settled trim (EARLY clear)
     - 0.81 / 1.16 / 1.19 mA (-0.20 to 1.22 over the tt samples)
     - schematic (topup)
   * - Power-stage leakage from VBAT, SH closed / open
     - 0.60 / 0.05 nA at tt, 21.5 / 0.54 nA at ff
     - schematic (model bench leakage run)
   * - Latch memory of the previous decision
     - 7 / -1 / 19 mV
     - schematic (model bench)
   * - Cycles from power-up until the code and the trim stay in their pairs,
       the guarded top-up included
     - 4 / 4 / 7 and 4 / 4 / 5
     - model
   * - VC past the tap when SP opens
     - 261 / 267 / 282 mV
     - model
   * - Delay from the tap crossing to SP off
     - about 7 ns at tt
     - schematic (power-stage run)
   * - LX current left when SN opens, worst of the settled trim pair
     - 1.07 / 0.76 / 1.51 mA
     - model
   * - Average control current
     - 59.5 / 63.8 / 75.1 nA
     - model
   * - Peak inductor current
     - 14.8 mA at tt
     - schematic (topup)

The model's control current at tt is 7.5 nA below the cycle bench's (67.0 nA
in the same run). It counts the bias, each block's charge during the wake
from the power-stage run, and the shifters' charge from their own run. The
controller's own gates run in Icarus and are not counted, in the cycle bench
either.

Typical curves
--------------

.. figure:: early_window.png

   SW and the inductor current after SN opens at tt, with 0, 1 and 3 mA left in
   LX. SD closes at the dotted line, and EARLY is set where SW has crossed the
   dashed line inside the window. Made by tools/plot_early.py from the early
   bench on 4cbbf56 (schematic).

.. figure:: zero_current_comparator_layout.png

   The drawn zero-current comparator, 40 by 52 um, from
   layout/zero_current_comparator.py (plotted by tools/plot_layout.py).

.. figure:: topup_tt.png

   One top-up at tt, code 14, from a reset at CVAR(min): VC, SW, the tap and
   STROBE after WAKE, and the inductor current. Made by tools/plot_topup.py
   from the tt run of the topup bench in the CI run above (schematic,
   extracted comparator).

.. figure:: model_settling.png

   Both loops from power-up with an empty CVAR at tt, ss and ff: the code
   (its first decision ignored) and the zero-current trim, each from 16 with a
   halving step. Model, from the commands of ``make records``.

.. figure:: model_tracking.png

   The loop while CVAR(max) ramps from 300 to 450 pF and back over 240 cycles
   at tt. After the search the code follows one step at a time, and VC(Final)
   stays within about one tap step of VBAT. Model, from ``make records``.

.. figure:: model_net_gain.png

   Net gain per cycle at the settled code against VBAT (tt devices) and
   against CVAR(max) at 3.5 V. Model, from ``make records``.

.. figure:: energize_comparator_layout.png

   The drawn energize comparator, 174 by 58 um: the tap string along the
   bottom, the switch tree to the right and the core to the left with the input
   pair in its own ring. Made by tools/plot_layout.py from
   build/gds/energize_comparator.gds.

The records were made by ``make records`` on the tree of commit 49da8a3,
which ran the model bench at tt, ss and ff and at VBAT 3.2, 3.5, 3.8 and
4.1 V (tt devices and temperature), and model.records wrote records.txt. Each
cold start and each VBAT record starts from power-up with an empty CVAR, whose
guarded top-up steps neither loop. The cycles to settle count the top-ups
before the code (or the trim) stays inside its pair, the guarded one
included.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Record
     - Settled code pair, trim pair
     - Cycles to settle, code / trim
     - Net gain
   * - Cold start at tt, ss, ff
     - 14-15, 14-15 / 13-14, 17-18 / 14-15, 7-8
     - 4 / 4, 4 / 4, 7 / 5
     - 0.936 / 0.761 / 1.228 nJ
   * - VBAT 3.2 / 3.5 / 3.8 / 4.1 V
     - 14-15 / 14-15 / 13-14 / 13-14
     - 4 / 4 / 4 / 8 (code)
     - 0.772 / 0.936 / 1.108 / 1.318 nJ
   * - CVAR(max) 300 / 375 / 450 pF at 3.5 V
     - 17-18 / 14-15 / 12-13
     -
     - 0.482 / 0.855 / 1.237 nJ

The first counted decision is taken at code 16 and mid trim. At tt and ss,
and at 3.2 to 3.8 V, it says above and the code settles within four cycles.
At ff, and at tt and 4.1 V, the mid trim trips late, SP returns charge from
CVAR to the cell after SN opens, and the model's VC(Final) ends 148 mV (ff,
model_mid bench in the CI run above) and 30 mV (tt and 4.1 V, the same bench
run alone on that tree) below VBAT. The code then steps up to 24 and walks back one code
at a time while the trim settles, through codes 16, 16, 24, 20, 18, 17, 16,
15 and 14 at ff, where the trim settles two cycles before the code. In the
settled cycles of every record, abs(VC(Final) - VBAT) stays under 47 mV.

Application circuit
-------------------

::

        Li-ion cell                           VLOGIC 1.8 V
        ──┬── 0.2 ohm ──┬── VBAT ────┐         │
          │             ├── VBAT_CTL ┤    ┌────┴────┐
          │            1 uF          │    │         │── TRIG_TOP  (CVAR largest)
         ─┴─            │            │    │ pursuit │── TRIG_MIN  (CVAR smallest)
                       VSS           └────│ harvest │── RST_N, CODE_LOAD, CODE_IN[4:0]
                                          │         │── CODE[4:0]
                          ┌── 10 uH ──┐   │         │
                  SW ─────┤  5.24 ohm ├───│ VC      │
                          └───────────┘ │ └─────────┘
                                      CVAR 391.4 to 100 pF
                                        │
                                       VSS

The benches use exactly these parts (benches/offchip.spice): a 1 nH and
0.1 ohm bond wire with a 1 pF pad on SW and on VC, the inductor with 5.24 ohm
and 1 pF of winding capacitance, a charge-based CVAR model, and a cell that
ramps to VBAT in 2.5 us through 0.2 ohm with 1 uF at the pins.

- Tie VBAT_CTL to VBAT at the cell. The pins are separate only so that the
  control energy can be measured.
- TRIG_TOP and TRIG_MIN come from the system's sensing of the vibration. A
  TRIG_MIN during a top-up lets the top-up finish, and glitches on TRIG_TOP are
  ignored once a wake has started.
- A warm start with CODE_LOAD high and the last settled code on CODE_IN skips
  the search after a reset.
- The macro adds at most 3 pF to VC and 4 pF to SW. Every picofarad on VC
  lowers VC(min) and costs top-up energy, and capacitance on SW adds to the
  charge shared through SD.

Changes from the published design
---------------------------------

The macro ports the inductor pre-charger and switch harvester of "Energy
Budget and High-Gain Strategies for Voltage-Constrained Electrostatic
Harvesters" (sections III to V). We changed the following, each for the reason
given.

- **Energize target from a calibrated tap.** The paper's pre-charger ends
  energize at a target (section III, Fig. 5) and its conclusion proposes a slow
  loop that regulates the target to VBAT. We built that loop as a 5-bit tap with
  a halving search and a latch that compares VC(Final) with VBAT after every
  top-up. The comparator, sequencer and driver let VC run about 260 mV past
  the tap at 38 mV/ns, which no fixed target could absorb over corners and
  CVAR(max) without trimming.
- **External triggers.** The paper senses CVAR(max) from the remnant voltage
  during reset (section V). The macro takes TRIG_TOP and TRIG_MIN from the
  system, and detection from the remnant is left for later work.
- **Damping switch SD.** Without it, SW rings through LX after SN opens, is
  clamped by SP's drain diode and pulls VC 165 to 235 mV low after the decision.
  SD joins SW to VC from SN off to the next wake, and the latch is strobed once
  SW has settled.
- **Early zero-current trip.** The comparator trips with SW 10 to 14 mV below
  VSS, because a late trip reverses LX's current and sends SW into SP's drain
  diode.
- **Harvest switch.** The back-to-back PMOS switch of the paper's Fig. 8 is
  kept, with both gates tied to the common source when off, so that neither
  device conducts with VC above VBAT.
- **Skipped top-ups.** A top-up that finds VC above the tap is skipped, and SH
  still closes. With SH open, the next full swing would drive about 0.6 nC
  through SP's drain junction.
- **First decision ignored.** The first decision after a reset comes from an
  unknown remnant (an empty CVAR after power-up) and is not counted.
- **VC-low guard.** A top-up from a near-empty CVAR is limited by a short SP
  on-time, so that VC stays inside the 5.5 V rating of the g5v0d10v5 gates at
  every code, and its decision is not counted.
- **Devices and parasitics.** All analog devices are 5 V g5v0d10v5, because VC
  reaches 1.22 VBAT (5.0 V at 4.1 V) in the first top-up from an empty CVAR.
  The model bench's leakage run measures about 1.2 pF on VC and 1.85 pF on SW
  over the reset swing (pads included) against the paper's 10 pF, and with SD
  joining SW to VC, VC(min) is 0.914 V at 3.5 V (tt) against 1.05 V.
- **Tap resistor.** The tap string is the kit's fixed-width
  sky130_fd_pr__res_xhigh_po_1p41 (l = 3.28 um a unit), the device that Magic
  extracts for a 1.41 um unit. Its model has a false solution with string nodes
  at hundreds of volts, which Newton once reached during the VBAT ramp. The
  whole-macro benches therefore hold the time step near a tenth of 100 ns
  through the VBAT ramp and for 1 us after the reset release, where the code
  first switches the tree, and void any run in which a string node leaves
  VSS - 1 V to VBAT + 1 V. This is a numerical aid against a defect of the kit
  model, not part of the design. It costs about 10% of a top-up run (79 against
  88 CPU seconds for one run at tt, mismatch sample 2, on this machine), and
  the saved string nodes cost nothing measurable (doc/failures.rst, attempt 4).

Known limitations
-----------------

- **Bias spread.** ngspice drops res_xhigh_po's temperature coefficient, so the
  simulated bias spread is 0.79 to 1.34 of typical, against 0.74 to 1.50 with
  the coefficient restored. doc/crossings.rst states the delay, wake and
  current figures at the restored spread.
- **Zero-current comparator.** It draws 30 to 74 uA while enabled (ss to ff,
  trim deck on the schematic) against the plan's 40 uA, for about 40 ns a top-up.
  The trim absorbs its delay, and the settled residual is held by the row
  ``lx_at_sn_off``. Its LSB is one 1 um finger and matches poorly: 3 of the 8
  tt mismatch samples step the wrong way by 0.03 to 0.05 mA at a carry, across
  which the slow loop dithers.
- **Drawn zero-current comparator.** The reference and the sense and trim
  devices are not one continuous diffusion, and the segments are not
  interdigitated (doc/failures.rst, Zero-current comparator layout). The
  reference halves sit either side of them in common centroid with dummies.
- **EARLY.** The detector trips at about -0.24 V of SW (DC, tt), not the
  plan's -0.15 V, because SN's own turn-off pulls SW to about -0.18 V at tt and
  -0.23 V at ss with no current left in LX; at ss the margin is small. SD
  closing about 4 ns after SN lets SW ring from 40 mV (tt) to 220 mV (ff) away
  from VC at the strobe, against 9 mV before. VC moves by under 1.1 mV between
  the strobe and SH closing. In that window LX reverses to 1.0 to 1.9 mA, and
  once SD closes that current returns through SD and lifts SW 0.5 to 0.8 V
  above VBAT, onto SP's drain diode, for 12 to 28 ns (more than 0.3 V above
  VBAT, settled top-ups at tt, ss and ff in the CI run above). The reversed
  current carries 19 to 43 pC a top-up in all, against the 0.6 nC of a full
  swing with SH open (design review case 16).
- **Latch.** After a high decision its threshold lies 19 mV above its
  threshold after a low one at ff, 7 mV at tt and within 1 mV at ss (model
  bench, 20 us of reset before each strobe), so it leans away from its last
  decision. The model carries this as hysteresis.
- **Tap string kick.** A code change while the string is idle kicks the string
  nodes up to about 0.6 V above VBAT_CTL for some 20 ns, until the tree's drain
  junctions clamp them.
- **SP on-time limit.** SP's on-time limit is a watchdog against a hung SP. It
  does not keep VC inside its rating if TRIP never comes. The limit must spare
  the longest energize (code 31 at CVAR(max) 450 pF, 105 to 107 ns at ss and
  ff), and its RC timer spreads by about 2.2 from ff to ss, so at ss, 3.2 V and
  0 C it lasts 250 ns simulated and about 267 ns with the resistor's
  coefficient restored (237 and 253 ns at 4.1 V). That is 1.3 times the LC half
  period (198 ns at 391.4 pF with the 4 pF on VC). With TRIP missing, SP stays
  on through VC's resonant peak, 2 VBAT - V0 less the losses, and then carries
  reversed current until the limit ends it. From the normal remnant, with the
  inductor's loss alone, that peak is about 5.4 V at 3.2 V and 7.0 V at 4.1 V
  (hand estimate). From the same remnant at 4.1 V any pulse longer than 110 ns
  takes VC past 5.5 V (lossless LC), so no RC length both spares the longest
  energize and holds the rating. A missing TRIP must be treated as a fault that
  can overstress the gates on VC. The limit's figures are from the on-time
  bench, schematic with the drawn comparators extracted, on commit 21d965a
  (Corner crossings, SP on-time limit).
- **Wake delay.** It is about 250 ns at tt (power-stage run) against the plan's
  150 ns, and reaches 478 ns at ss and 4.1 V (doc/crossings.rst). It lengthens
  the comparators' enabled time, which the control current includes. Every tt
  mismatch sample's wake delay ends later than nominal (287 to 396 ns against
  271 ns in the threshold deck's runs).
- **Cold start at high VBAT.** A guarded top-up leaves the trim where it is, and
  a cold start loads mid-range. At ss and 4.1 V the settled trim lies about
  five codes earlier, so the first top-ups trip late: in the guard bench at
  that crossing (code 31 from an empty CVAR, trim 16) LX reverses to -4.9 mA
  and lifts SW to 5.14 V, onto SP's drain diode, for about 60 ns (about
  150 pC), and -5.9 mA (about 320 pC) from a normal remnant, until the trim
  loop has moved (doc/crossings.rst).
- **Simulation spread.** The controller runs in Icarus beside ngspice. One
  deck, run twice, once gave SP's turn-on 13 ns apart and VC(Final) a few mV
  apart (doc/failures.rst, Benches), while two runs of the model_mid bench at
  ff from empty caches gave the same figures. Until 06f3e93 each run also drew
  its own spine in the energize comparator, which moved every figure that
  uses its extracted netlist. At trtol 7 the latch can decide against
  VC(Final) by some tens of mV (31.4 mV in the first top-up at ss and 3.5 V
  of the CI run above, which the bench made again with finer corners). A
  wrong decision inside the bench's 25 mV margin can move a settled code pair
  by one code, and the VC(Final) error figure with it.
- **Controller leakage.** The controller's gates run in Icarus, so no
  transistor run counts their leakage. The flow bench sums it over the 234
  logic cells of the routed netlist from the kit's Liberty: 1.05 nW in
  sky130_fd_sc_hd__tt_025C_1v80 (0.6 nA from VLOGIC) and 307 nW in
  sky130_fd_sc_hd__tt_100C_1v80, the hottest library on this machine (about
  170 nA, at 100 C, past the 70 C range). The 100 C libraries at other process
  corners were not summed again for the larger controller (572 nW at ss and
  1616 nW at ff for the 127 cells before the trim loop).
- **Noise.** ngspice has no periodic noise analysis, so the comparator and latch
  noise in the model (0.3 and 0.5 mV rms at tt) are estimates from .noise.

