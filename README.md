# pursuit-harvest

pursuit-harvest is a SKY130 hard macro for a wireless vibration-sensor chip. It
tops up a MEMS variable capacitor (CVAR, 391.4 to 100 pF at 1.3 kHz) from a
Li-ion cell through one off-chip 10 uH inductor, returns the charge to the cell
at constant voltage through a synchronous switch as CVAR falls, and leaves the
remnant charge on CVAR for the next cycle. After every top-up a strobed latch
compares VC(Final) with VBAT and a slow calibration loop steps a 5-bit energize
target up or down, so the target tracks losses, corner and CVAR(max). The main
figure is the net energy the cell gains in one vibration cycle.

The design ports the inductor pre-charger and switch harvester of "Energy
Budget and High-Gain Strategies for Voltage-Constrained Electrostatic
Harvesters" (sections III to V) to the g5v0d10v5 devices of sky130A.

```
 VBAT ──┬──────────────┬───────────────────────────┬──────────── SH ───┐
        │              │                           │                   │
     [bias]──fast──>[energize comparator]       SP │                   │
        │  lines       tap 0.5..0.9 VBAT           ├─ SW ── LX ───────┴── VC ── CVAR
        │       ├──>[zero-current comparator]   SN │    \__ SD __/
        │       │                                  │
        │       └──>[strobed latch: VC vs VBAT]   VSS
        │                    │ DECISION, READY
        │             [power stage: drivers, sequencer, timers]
        │                    ^ WAKE, HARVEST          code[4:0]
        └── VLOGIC ── [level_up / level_down] <──> [controller] <── TRIG_TOP, TRIG_MIN, RST_N
```

## Results

The figures below come from one clean-clone CI run (`.ci/run` with an empty
HOME on a fresh clone of commit 2add5b2, 2026-12-21, on this 8-core machine),
simulated in ngspice 45 with the kit's sky130A models by `signoff run` on the
two configurations in signoff/. The energize comparator with its tap is drawn,
and every bench simulates its extracted netlist (capacitance only). The other
blocks are simulated as schematic, with junction areas and estimated wire
loads, and the controller runs in Icarus through d_cosim. The whole-macro
benches use the off-chip parts of benches/offchip.spice, and a top-up starts
from a reset at CVAR(min) half a vibration period earlier. The corners are tt
(3.5 V, 27 C), ss (3.2 V, 0 C, high resistors and capacitors) and ff (4.1 V,
70 C, low). Mismatch is 8 seeded samples at tt. The model rows come from model/
in Python, whose parameters the model bench takes from block runs at the same
corner in the same run.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| VC(Final) error at the settled code | at most 100 mV | 38.2 / 27.1 / 39.7 mV | tt / ss / ff | schematic, extracted comparator | topup |
| VC(Final) error, untrimmed mismatch | at most 100 mV | 29.7 to 38.7 mV | tt, 8 samples | schematic, extracted comparator | topup |
| Top-up efficiency with gate drive, VBAT 3.5 V | at least 76% (stretch 82%) | 91.1 / 91.5 / 90.9% | tt / ss / ff | schematic, extracted comparator | topup |
| Harvested energy over dC VBAT^2 | at least 95% | 99.77 / 98.85 / 98.97% | tt / ss / ff | schematic, extracted comparator | cycle |
| Net energy of one cycle | at least 0 nJ | 0.943 / 0.768 / 1.248 nJ | tt / ss / ff | schematic, extracted comparator | cycle |
| Average control current, with the controller's gates in Icarus (their leakage below) | at most 100 nA | 62.9 nA (64.3 at ss, 80.9 at ff) | tt | schematic, extracted comparator | cycle |
| Energize comparator delay, 100 mV overdrive | at most 6 ns | 5.23 / 4.81 ns | ss, code 0 / 31 | extracted | energize |
| Bias start-up from the VBAT ramp | at most 200 us | 44.3 / 50.9 / 38.7 us | tt / ss / ff | schematic | bias |
| Peak return ratio of the bias loop | at most 0.8 | 0.31 / 0.30 / 0.32 | tt / ss / ff | schematic | bias |
| Net gain per cycle at the settled code, VBAT 3.5 V | at least 0.1 nJ (stretch 0.5 nJ) | 0.932 / 0.934 / 0.873 nJ | tt / ss / ff | model | model |
| VC(Final) of the model against the transistors | at most 40 mV | 1.9 / 1.6 / 0.7 mV | tt / ss / ff | model, schematic | model |
| Failed checks of the logic bench | 0 | 0 of 2517 | | RTL in Icarus | logic |
| Outputs unknown after reset | 0 | 0 | | RTL in Icarus | logic |
| Routing and antenna violations | 0 | 0 | | stock OpenROAD flow, sky130hd | flow |
| Worst slack with a 5% derate, crossings timed | at least 0 ns | 0.860 / 0.259 ns | slow / fast | stock OpenROAD flow, sky130hd | flow |
| Wake length after a skipped top-up (own row) | at most 2 us | 0.31 us | tt | schematic, extracted comparator | skip |
| Control current over a skipped cycle (own row) | at most 100 nA | 41.2 nA | tt | schematic, extracted comparator | skip |
| Code step at a skip after a counted top-up (own row) | exactly 0 | 0 | tt | schematic, controller in Icarus | skip |
| Code step at the top-up after the skip (own row) | exactly 1 | 1 | tt | schematic, controller in Icarus | skip |
| Second top-up after a warm start, against the loaded code (own row) | exactly 0 | 0 / 0 / 0 | tt / ss / ff | schematic, controller in Icarus | cycle |
| Code step at that second top-up (own row) | exactly 1 | 1 / 1 / 1 | tt / ss / ff | schematic, controller in Icarus | cycle |
| VC-low threshold over VBAT (own row) | 0.1 to 0.2 | 0.159 / 0.159 / 0.159 | tt / ss / ff | schematic | vc_low |
| VC-low threshold, untrimmed mismatch (own row) | 0.1 to 0.2 | 0.128 to 0.159 | tt, 8 samples | schematic | vc_low |
| Peak VC, code 31 from an empty CVAR (own row) | at most 5.5 V | 2.80 V | ff | schematic, extracted comparator | guard |
| VC_LOW after that top-up (own row) | 1 | 1 | ff | schematic, extracted comparator | guard |
| VC_LOW after a top-up at code 31 from a reset (own row) | 0 | 0 | ff | schematic, extracted comparator | guard |

The control-current row counts VBAT_CTL and VLOGIC in a transistor run in
which the controller's own gates run in Icarus, so their leakage is not in it.
The flow bench sums that leakage over the 127 cells of the routed netlist from
the kit's Liberty: 0.60 nW at tt (sky130_fd_sc_hd__tt_025C_1v80), which is
0.3 nA from VLOGIC, and 179 nW in sky130_fd_sc_hd__tt_100C_1v80, the hottest
library on this machine (about 99 nA, at 100 C, past the 70 C range).

The VC-low threshold is found by bisection to 0.031 of VBAT, so each figure is
the middle of a bracket of that width. The threshold bench also reports the
guard's charge from VBAT_CTL in a wake from a normal remnant: 0.53 pC at tt
(0.69 nA averaged over a cycle).

Both configurations end SIGNOFF PASS in that run, and each of the five planted
faults is caught: a pair finger on VC and a tail width with a dropped digit in
the drawn comparator (signoff/energize_comparator.toml); DECISION taken at
READY's rise in the controller, the zero-current comparator wired to VC, and
the SKIP hold cleared at wake's fall, which steps the code at the skip
(signoff/harvester.toml). The drawn block (layout/energize_comparator.py, 174
by 58 um) has no DRC error in KLayout's deck or in Magic's full rules and
matches its schematic in LVS. signoff/pending is empty.

The tap string is the kit's sky130_fd_pr__res_xhigh_po_1p41, as the
specification names res_xhigh_po. Its model has a false solution with string
nodes at hundreds of volts, which Newton reached once during the VBAT ramp in
an earlier run. The whole-macro decks therefore cap the time step through the
VBAT ramp and for 1 us after the reset release, where the code first switches
the tree, and a run is void once any of the 82 string nodes leaves VSS - 1 V
to VBAT + 1 V. In the run above the string nodes stayed between -0.01 and
4.74 V (VBAT + 0.64 V at ff, the junction-clamped kick of a code change while
the string is idle). The cap is a numerical aid against a defect of the kit
model, not part of the design, and costs about 10% of a top-up run
(doc/failures.rst, attempt 4).

The model's net gain at the cycle bench's own code, beside the cycle bench
(same run):

| Corner | Code | Cycle bench (schematic) | Model |
|---|---|---|---|
| tt | 14 | 0.943 nJ | 0.934 nJ |
| ss | 13 | 0.768 nJ | 0.759 nJ |
| ff | 14 | 1.248 nJ | 1.237 nJ |

The model settles on the topup bench's pair at every corner (14-15, 13-14 and
14-15 at tt, ss and ff). It counts the power stage's VBAT leakage with SH closed and open for
its half period each (0.60 / 0.05 nA at tt, 21.5 / 0.54 nA at ff, 34.7 pJ a
cycle at ff), the latch's memory of its previous decision as hysteresis (7 /
-1 / 19 mV), and starts each cycle from the remnant of the measured VC and SW
capacitance (1.2 and 1.85 pF), 0.914 V at tt.

Top-up efficiency and the current left in LX when SN opens, for each mismatch
sample at its settled pair (topup bench, same run, schematic with the
extracted comparator):

| Sample | Settled pair | VC(Final) error | Efficiency | LX at SN off |
|---|---|---|---|---|
| nominal | 14-15 | 38.2 mV | 91.09% | 1.49 mA |
| 1 | 13-14 | 29.7 mV | 91.45% | -0.10 mA |
| 2 | 25-26 | 33.5 mV | 82.78% | -5.90 mA |
| 3 | 15-16 | 37.9 mV | 90.50% | -2.11 mA |
| 4 | 13-14 | 33.2 mV | 91.43% | 0.29 mA |
| 5 | 15-16 | 32.8 mV | 87.62% | 4.87 mA |
| 6 | 18-19 | 29.3 mV | 82.48% | 8.40 mA |
| 7 | 14-15 | 34.6 mV | 91.37% | -0.73 mA |
| 8 | 13-14 | 38.7 mV | 91.33% | 0.92 mA |

The efficiency is the lower and the current the larger of the pair's two
top-ups. A positive current is still flowing towards VC (an early trip), a
negative one has reversed (a late trip). Samples 2, 5 and 6 lose 3.5 to 8.6
points, which is the case the zero-current trim loop is planned to mend. In
sample 2 the late trip also lets SW ring into SP's drain diode, VC sags by
22 mV between the strobe and SH closing, and VC(Final) moves by only 22 mV a
code, so the search takes five top-ups. No row holds this figure yet.

Beside the rows, the benches print the figures that the design review asked
for. At tt the top-up settles at codes 14 and 15 with a peak inductor current
of 14.8 mA, VC moves by under 0.1 mV between the strobe and SH closing, and the
first cycle after the ramp, from an empty CVAR and limited by the VC-low guard,
returns 86% of dC VBAT^2 at a net gain of 0.71 nJ. The model settles from
mid-code in 4 cycles at every corner. In the skip run the remnant starts at
2.69 V, above the tap, the wake lasts 0.31 us before READY ends it, the code is
kept, and VC peaks 11 mV above VBAT in the full swing that follows, with SH
closed. The guard's top-up from an empty CVAR at ff ends SP after 45.5 ns with
16.7 mA in LX, and the top-up at code 31 from a reset peaks at 4.91 V with the
guard off.

![One top-up at tt](doc/topup_tt.png)

The plot (doc/topup_tt.png, made by tools/plot_topup.py from the tt run of the
topup bench in the CI run above) shows one top-up at the settled code 14.

![Energize comparator layout](doc/energize_comparator_layout.png)

The layout plot (doc/energize_comparator_layout.png, made by
tools/plot_layout.py from build/gds/energize_comparator.gds) shows the tap
string along the bottom, the switch tree to the right, and the comparator core
to the left with the input pair in its own ring. The string is 86 units of
sky130_fd_pr__res_xhigh_po_1p41, so the block is now 174 by 58 um.

The corner crossings of the specification's ranges (slow and cold at both
supplies, fast and hot at low supply, and passives against devices) were run
once outside CI by `make crossings`, on the schematic with the res_xhigh_po
string of the second attempt. No block missed a row there. doc/crossings.rst has the table, the run that made it, and the bias
spread with res_xhigh_po's temperature coefficient restored (0.74 to 1.50 of
typical) beside the simulated one, for the energize delay, the wake delay and
the control current. The wake delay reaches 478 ns at ss and 4.1 V against the
plan's 150 ns. The crossings run now also measures SP's on-time limit against
the longest energize phase (code 31, CVAR(max) 450 pF). That showed the limit
ending the code 31 top-up at ff, and the limit was lengthened (margin 1.14 at
ff with the resistor's temperature coefficient restored, 2.07 at ss hot).

## Getting started

Two commands set up a fresh machine and run the work. The first runs one whole
cycle of the macro at typical and prints its figures, the second runs every test
and the sign-off (the command that CI runs):

    make setup cycle
    make setup test

`make setup` installs the Debian and Python packages that the project imports.
The machine must already have ngspice 45 with d_cosim and its Icarus bridge,
Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, and `signoff`.

`signoff` is the project's sign-off tool and is required. `make test` runs
`signoff run` on every configuration in `signoff/`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which CI prints first.

Other targets: `make tables` writes the gm/ID and inverter delay tables that the
sizes cite (build/tables), `make layout` draws the energize comparator
(build/gds), `make topup` runs the top-up bench at typical, `make logic` runs
the controller's Icarus benches, `make flow` takes the controller through the
stock OpenROAD flow (build/flow), `make crossings` runs each block's shortest
bench at the corner crossings, `make records` runs the model's long records
(cold start at each corner, CVAR(max) from 300 to 450 pF, VBAT from 3.2 to
4.1 V) and redraws their plots in doc/, and `make lock` copies the locked limits
from the shared lock. `make crossings` and `make records` are not part of CI.

## Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top `harvester.spice` that only wires them |
| rtl/controller.sv | the calibration controller |
| benches/ | ngspice decks (energize, bias, vc_low), the whole-macro benches (topup.py, cycle.py, skip.py, guard.py, and on_time.py outside CI), the model bench (loop_model.py), the logic bench and reset test (logic.py), off-chip models and the controller's d_cosim wrapper |
| model/ | the loop model: block runs for its parameters, the power-stage run, one top-up, the loop over cycles and the long records |
| flow/ | the stock OpenROAD flow of the controller on sky130hd, its SDC and timing script |
| layout/ | the gdstk script of the drawn energize comparator with its tap |
| crossings/ | the corner-crossing configuration used by `make crossings` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the model, the block runs, the flow and logic report readers and the CVAR model, the controller's short Icarus bench, and the planted faults (tests/faults) |
| tools/ | table generator, the build-time copy of two standard cells from the PDK, the crossings runner and the plot scripts |
| doc/ | the datasheet, design review findings, the failure log, the corner crossings and the plots |

## CI time

The last whole `.ci/run` (the run named under Results) took 1401 s (23
minutes) of wall time on this 8-core machine, with 7814 CPU seconds (130
CPU-minutes) of user and system time, and ended SIGNOFF PASS for both
configurations. The run before the VC-low guard, the xhigh_po tap and the new
skip and warm-start rows took 1437 s and 147 CPU-minutes. Since then the
guard bench (140 s at ff), the threshold deck (34 to 62 s a run, eleven runs),
a counted top-up in the skip run and the planted fault on SKIP's hold (168 s
more) were added, and the step cap through the VBAT ramp costs about 10% of
every whole-macro run. The top-up search now starts at code 14, next to every
corner's pair, and extrapolates from its two nearest runs, so most searches
take two top-ups instead of three, and the cycle bench predicts its code from
one top-up instead of two and stops at the third TRIG_TOP. The benches print
their CPU time: the model bench 199 to 300 s a run (six runs, about half of it
the transistor top-up), the flow 173 s, the logic bench under 1 s, and the
planted fault that the model bench catches three more model runs. Spread over
two cores the 130 CPU-minutes come to about 65 minutes, inside CI's 120. No
run on a 2-core machine was made.

A top-up costs 84 to 107 CPU seconds in that run (`cpu_per_topup_s` of each
search, with the other benches beside it), against 218 to 271 s in the CI run
before the run-time changes. Alone on this machine the same top-up at tt went from
385 to 90 s. The changes, each checked against the figures at tt, ss and ff
(doc/failures.rst, Benches):

- A 20 ohm resistor across each bond wire's 1 nH damps the pad resonance, which
  rang near 5 GHz at a Q of 300 and held the step near 16 ps.
- The step cap's PWL corners are 2 ns apart instead of 0.5 ns. ngspice cuts the
  step to a tenth of the corner spacing after each corner, so the cap itself
  held the step near 80 ps.
- The longest step outside the top-ups is 1 us instead of 100 ns.
- A top-up run ends 0.1 us after SH closes instead of 1 us.

ngspice still cuts trtol from 7 to 1 whenever XSPICE devices are present, and
the runs keep it at 1, because 7 gave wrong switching.
