# pursuit-harvest

pursuit-harvest is a SKY130 hard macro for a wireless vibration-sensor chip. It
tops up a MEMS variable capacitor (CVAR, 391.4 to 100 pF at 1.3 kHz) from a
Li-ion cell through one off-chip 10 uH inductor, returns the charge to the cell
at constant voltage through a synchronous switch as CVAR falls, and leaves the
remnant charge on CVAR for the next cycle. After every top-up a strobed latch
compares VC(Final) with VBAT and a slow calibration loop steps a 5-bit energize
target up or down, so the target tracks losses, corner and CVAR(max). A second
slow loop trims the zero-current comparator's anticipation from a flag (EARLY)
that the power stage sets when SN opened with current still flowing, so the
current left in the inductor stays near zero across mismatch and corners. The
main figure is the net energy the cell gains in one vibration cycle.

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
        │                    │ DECISION, READY, EARLY
        │             [power stage: drivers, sequencer, timers]
        │                    ^ WAKE, HARVEST          code[4:0], ztrim[4:0]
        └── VLOGIC ── [level_up / level_down] <──> [controller] <── TRIG_TOP, TRIG_MIN, RST_N
```

## Results

The figures below come from one clean-clone CI run (`.ci/run` with an empty
HOME on a fresh clone of commit 49da8a3, 2026-12-23, on this 8-core machine),
simulated in ngspice 45 with the kit's sky130A models by `signoff run` on the
three configurations in signoff/. The energize comparator with its tap and the
zero-current comparator with its trim are drawn, and every bench simulates
their extracted netlists (capacitance only). The other blocks are simulated as
schematic, with junction areas and estimated wire loads, and the controller
runs in Icarus through d_cosim. The whole-macro benches use the off-chip parts
of benches/offchip.spice, and a top-up starts from a reset at CVAR(min) half a
vibration period earlier. The corners are tt (3.5 V, 27 C), ss (3.2 V, 0 C,
high resistors and capacitors) and ff (4.1 V, 70 C, low). Mismatch is 8 seeded
samples at tt. The model rows come from model/ in Python, whose parameters the
model bench takes from block runs at the same corner in the same run. Runs
before 06f3e93 drew the energize comparator's spine in an order that changed
from run to run, so each earlier run's figures belong to the wiring that it
drew (doc/failures.rst, Energize comparator layout). One earlier case of the
same deck giving different figures in two runs is in doc/failures.rst,
Benches.

| Row | Limit | Result | Where | Source | Bench |
|---|---|---|---|---|---|
| VC(Final) error at the settled code and trim, each code of the pair on one trim of EARLY's boundary; the loops can also settle with the trims swapped, which this figure does not cover | at most 100 mV | 43.9 / 19.9 / 30.8 mV | tt / ss / ff | schematic, extracted comparators | topup |
| VC(Final) error, untrimmed offsets, trimmed zero-current comparator | at most 100 mV | 21.9 to 52.5 mV | tt, 8 samples | schematic, extracted comparators | topup |
| Top-up efficiency with gate drive, VBAT 3.5 V | at least 76% (stretch 82%) | 91.43 / 91.47 / 91.15% | tt / ss / ff | schematic, extracted comparators | topup |
| Top-up efficiency at each sample's settled code and trim (own row) | at least 90% | 91.28 to 91.42% | tt, 8 samples | schematic, extracted comparators | topup |
| LX current when SN opens, settled code and trim (own row) | -1.5 to 1.5 mA | 0.81 / 1.16 / 1.19 mA | tt / ss / ff | schematic, extracted comparators | topup |
| ZTRIM after each top-up is the loaded trim stepped towards EARLY (own row) | 1 | 1 | tt, ss, ff, 8 samples | schematic, controller in Icarus | topup |
| Upper trim of the settled pair (own row) | 2 to 30 | 14 / 17 / 9 (9 to 17 over the samples) | tt / ss / ff | schematic, extracted comparators | topup |
| CODE after each top-up of the search equals the loaded code (own row) | 1 | 1 | tt, ss, ff, 8 samples | schematic, controller in Icarus | topup |
| EARLY with 0 mA, 1 mA and -3 mA left in LX (own rows) | 0, 1, 0 | 0, 1, 0 | tt | schematic | early |
| Harvested energy over dC VBAT^2 | at least 95% | 100.00 / 99.23 / 98.40% | tt / ss / ff | schematic, extracted comparators | cycle |
| Net energy of one cycle | at least 0 nJ | 0.941 / 0.777 / 1.232 nJ | tt / ss / ff | schematic, extracted comparators | cycle |
| Average control current, with the controller's gates in Icarus (their leakage below) | at most 100 nA | 67.0 nA (65.2 at ss, 84.4 at ff) | tt | schematic, extracted comparators | cycle |
| VC_LOW after the first top-up of the cycle run, from an empty CVAR (own row) | 1 | 1 / 1 / 1 | tt / ss / ff | schematic, extracted comparators | cycle |
| Energize comparator delay, 100 mV overdrive | at most 6 ns | 5.24 / 4.81 ns | ss, code 0 / 31 | extracted | energize |
| Zero-current trip at mid-trim, macro's slope (own row) | -6 to 2 mA | -0.35 mA | ss | extracted | ztrim |
| Smallest step of the static trip between adjacent trims (own row) | at least 0.1 mA | 0.19 to 0.28 mA | tt / ss / ff | extracted | ztrim |
| Bias start-up from the VBAT ramp | at most 200 us | 44.3 / 50.9 / 38.7 us | tt / ss / ff | schematic | bias |
| Peak return ratio of the bias loop | at most 0.8 | 0.31 / 0.30 / 0.32 | tt / ss / ff | schematic | bias |
| BIAS_READY after the bias core has settled within 5% (own row) | at least 0 us | 27.8 / 32.5 / 22.9 us | tt / ss / ff | schematic | bias |
| Net gain per cycle at the settled code and trim, VBAT 3.5 V | at least 0.1 nJ (stretch 0.5 nJ) | 0.936 / 0.927 / 0.882 nJ | tt / ss / ff | model | model |
| VC(Final) of the model against the transistors, at the topup bench's start code and trim | at most 40 mV | 2.55 / 1.29 / 8.01 mV | tt / ss / ff | model, schematic | model |
| The same at code 16 and trim 16 from a reset at CVAR(min), where the first counted decision after power-up is taken (own row) | at most 40 mV | 2.73 / 0.96 / 13.81 mV | tt / ss / ff | model, schematic | model_mid |
| Failed checks of the logic bench | 0 | 0 of 5234 | | RTL in Icarus | logic |
| Outputs unknown after reset | 0 | 0 | | RTL in Icarus | logic |
| Routing and antenna violations | 0 | 0 | | stock OpenROAD flow, sky130hd | flow |
| Worst slack with a 5% derate, crossings timed | at least 0 ns | 0.987 / 0.313 ns | slow / fast | stock OpenROAD flow, sky130hd | flow |
| Wake length after a skipped top-up (own row) | at most 2 us | 0.31 us | tt | schematic, extracted comparators | skip |
| Control current over a skipped cycle (own row) | at most 100 nA | 42.0 nA | tt | schematic, extracted comparators | skip |
| Code step at a skip after a counted top-up (own row) | exactly 0 | 0 | tt | schematic, controller in Icarus | skip |
| Code step at the top-up after the skip (own row) | exactly 1 | 1 | tt | schematic, controller in Icarus | skip |
| Second top-up after a warm start, against the loaded code (own row) | exactly 0 | 0 / 0 / 0 | tt / ss / ff | schematic, controller in Icarus | cycle |
| Code step at that second top-up (own row) | exactly 1 | 1 / 1 / 1 | tt / ss / ff | schematic, controller in Icarus | cycle |
| VC-low threshold over VBAT, lower and upper edge of its bracket (own rows) | at least 0.1, at most 0.2 | 0.12 and 0.18 at tt, ss and ff | tt / ss / ff | schematic | vc_low |
| The same, untrimmed mismatch (own rows) | at least 0.1, at most 0.2 | 0.12 and 0.18 in every sample | tt, 8 samples | schematic | vc_low |
| Peak VC, code 31 from an empty CVAR (own row) | at most 5.5 V | 2.79 V | ff | schematic, extracted comparators | guard |
| VC_LOW after that top-up (own row) | 1 | 1 | ff | schematic, extracted comparators | guard |
| VC_LOW after a top-up at code 31 from a reset (own row) | 0 | 0 | ff | schematic, extracted comparators | guard |

The control-current row counts VBAT_CTL and VLOGIC in a transistor run in
which the controller's own gates run in Icarus, so their leakage is not in it.
The flow bench sums that leakage over the 234 logic cells of the routed
netlist (the trim loop doubled the controller) from the kit's Liberty: 1.05 nW
at tt (sky130_fd_sc_hd__tt_025C_1v80), which is 0.6 nA from VLOGIC, and 307 nW
in sky130_fd_sc_hd__tt_100C_1v80, the hottest library on this machine (about
170 nA, at 100 C, past the 70 C range).

The control current at tt rose from 62.9 to 66.1 nA with the trim (cycle
bench of the CI runs of 2add5b2 and edcefd4). The new parts are the EARLY detector (about 1 uA
from the start of the wake until SD closes, 0.36 pC a top-up, about 0.5 nA),
the comparator's larger current sources, five more level shifters with their
buffers for ZTRIM, and the larger controller, whose leakage is not in the row.

The VC-low threshold deck runs two trials, at 0.12 and 0.18 of VBAT, and
steps outwards only from a side that misses, so each figure is an edge of the
bracket that holds the threshold. It also reports the guard's charge from
VBAT_CTL in the trial that leaves VC_LOW clear: 0.55 pC at tt (0.72 nA
averaged over a cycle). The bias bench shows BIAS_READY rising 27.8 / 32.5 /
22.9 us after the bias core has settled within 5%: the ready detector trips
during the start-up overshoot, and its 30 us RC sets the order.

In that run all three configurations end SIGNOFF PASS. Each of the six planted faults is caught: a pair finger
on VC and a tail width with a dropped digit in the drawn energize comparator
(signoff/energize_comparator.toml); two trim bits swapped in the drawn
zero-current comparator, caught by its monotonic-step row
(signoff/zero_current_comparator.toml); DECISION taken at READY's rise in the
controller, the zero-current comparator wired to VC, and the SKIP hold cleared
at wake's fall, which steps the code at the skip (signoff/harvester.toml). Both
drawn blocks (layout/energize_comparator.py, 174 by 58 um, and
layout/zero_current_comparator.py, 40 by 52 um) have no DRC error in KLayout's
deck or in Magic's full rules and match their schematics in LVS.
signoff/pending is empty.

The tap string is the kit's sky130_fd_pr__res_xhigh_po_1p41, as the
specification names res_xhigh_po. Its model has a false solution with string
nodes at hundreds of volts, which Newton reached once during the VBAT ramp in
an earlier run. The whole-macro decks therefore cap the time step through the
VBAT ramp and for 1 us after the reset release, where the code first switches
the tree, and a run is void once any inner node of a res_xhigh_po resistor
(122 nodes: the tap string, the power stage's guard divider, timers and EARLY
detector, and the bias core and its ready detector) leaves VSS - 1 V to
VBAT + 1 V. In the run above those nodes stayed between -0.51 and
4.65 V. The cap is a numerical aid against a defect of the kit model, not
part of the design. With corners 500 ns apart a faulted top-up stalled where
the reset switch closes (doc/failures.rst, Benches).

The model's net gain at the cycle bench's own code and the model's settled
trim, beside the cycle bench at its loaded code and trim (same run):

| Corner | Code | Cycle bench (schematic) | Model |
|---|---|---|---|
| tt | 14 | 0.941 nJ (trim 14) | 0.940 nJ (trim 14) |
| ss | 13 | 0.777 nJ (trim 17) | 0.764 nJ (trim 18) |
| ff | 14 | 1.232 nJ (trim 10) | 1.232 nJ (trim 8) |

The model bench starts both loops as the chip starts after power-up, from an
empty CVAR whose guarded top-up steps neither loop, so the first counted
decision is taken at code 16 and mid trim. In the same run the code stays in
its settled pair after 4 / 4 / 7 cycles and the trim after 4 / 4 / 5 at tt /
ss / ff, the guarded top-up included, with the code pair 14-15 / 13-14 /
14-15 and the trim pair 13-14 / 17-18 / 7-8, against 14-15 / 13-14 / 14-15
and 13-14 / 16-17 / 8-9 in the topup bench. At tt and ss both loops settle
together. At ff the mid trim trips about eight codes late, and the first
counted decision says below, so the code steps up to 24 and walks back one
code at a time while the trim settles: codes 16 (guarded), 16, 24, 20, 18,
17, 16, 15, 14 and trims 16, 16, 8, 4, 6, 7, 8, 7, 8.

The model takes the current at which EARLY sets (0.73 / 0.59 / 1.03 mA) from
its own run of the power stage with the comparator, and the comparator's
threshold at all 32 trims from one block run. After SN opens it rings SW
through SN's body diode, SP's reverse conduction and SD until the strobe,
with their currents from a block run of the idle power stage (SW ramped from
-0.9 V to VBAT + 1.2 V, VC at VBAT) and SD's closing and the strobe timed
from the power-stage run (SD closes 3.7 / 4.9 / 2.8 ns after SN opens). A
late trip returns charge from CVAR to the cell there: at code 16 and trim 16
at ff, with -4.5 mA left in LX, 67 pC in the model and VC(Final) 148 mV
below VBAT. It counts the power stage's VBAT leakage with SH closed and open
for its half period each, the latch's memory of its previous decision as
hysteresis (7 / -1 / 19 mV), and starts each cycle from the remnant of the
measured VC and SW capacitance (1.2 and 1.85 pF), 0.914 V at tt. The first
agreement row compares the model with the topup bench's first top-up (code
14 at the start trim 14 / 17 / 8), which lies next to the settled pair and
trim at every corner, so that run is shared. The second, in a bench of its
own (model_mid) that reuses the model bench's block runs, compares it with a
top-up at code 16 and trim 16 from the same reset, paced by that first
top-up.

Top-up efficiency and the current left in LX when SN opens, for each mismatch
sample at its settled code and trim (topup bench, same run; the current is a
row only at tt, ss and ff), beside the same
sample in the run of 2add5b2 before the zero-current trim (untrimmed, then
with its fixed anticipation). The seeds are the same, but the comparator was
redesigned between the two runs, so a sample's offset is not the same part's:

| Sample | Settled codes | Settled trims | VC(Final) error | Efficiency | LX at SN off | Untrimmed efficiency | Untrimmed LX |
|---|---|---|---|---|---|---|---|
| nominal | 14-15 | 13-14 | 43.9 mV | 91.43% | 0.81 mA | 91.09% | 1.49 mA |
| 1 | 13-14 | 15-16 | 35.4 mV | 91.30% | 1.47 mA | 91.45% | -0.10 mA |
| 2 | 12-13 | 8-9 | 32.6 mV | 91.39% | 1.64 mA | 82.78% | -5.90 mA |
| 3 | 14-15 | 9-10 | 52.5 mV | 91.40% | 0.96 mA | 90.50% | -2.11 mA |
| 4 | 13-14 | 13-14 | 29.6 mV | 91.34% | 0.78 mA | 91.43% | 0.29 mA |
| 5 | 14-15 | 16-17 | 32.3 mV | 91.42% | 0.81 mA | 87.62% | 4.87 mA |
| 6 | 14-15 | 13-14 | 21.9 mV | 91.39% | 0.77 mA | 82.48% | 8.40 mA |
| 7 | 13-14 | 14-15 | 51.8 mV | 91.28% | 1.22 mA | 91.37% | -0.73 mA |
| 8 | 12-13 | 13-14 | 49.3 mV | 91.38% | 0.73 mA | 91.33% | 0.92 mA |

The settled trims are the pair at which EARLY turns from set (the lower
trim) to clear, and the settled codes are a pair of adjacent codes with both
decisions among the top-ups on those two trims. That is the cycle the two
loops settle into: each top-up steps the trim towards EARLY's boundary and
the code towards VBAT. A trim step near the boundary also moves VC(Final), so
the error at the settled pair depends on which trim each code settles on. The
efficiency is the lowest and the current the largest in
magnitude of the top-ups of the code pair and the top-up with EARLY set at the
lower trim. A positive current is still flowing towards VC (an early trip), a
negative one has reversed (a late trip). The worst current is always that of
the lower trim, where EARLY is set: about EARLY's threshold (0.43 to 0.75 mA)
plus one trim step (0.5 to 1.2 mA, largest at the early end of the range,
where ff settles). The top-up with EARLY set at the lower trim can lie a few
codes from the pair, where the LX current falls at another rate (in sample 2,
1.64 mA at code 16 on trim 8, against 0.52 and 0.57 mA at codes 13 and 12 on
trim 9). In sample 8 the latch decided above with VC(Final) 4.1 mV below VBAT
at code 13, inside its offset and memory, so the pair settled one code lower
(12-13) and its VC(Final) error reads 49.3 mV, against 36.7 mV at code 14.

Beside the rows, the benches print the figures that the design review asked
for. At tt the top-up settles at codes 14 and 15 and trims 13 and 14 with a
peak inductor current of 14.8 mA, VC moves by 0.18 mV (1.04 mV at ff)
between the strobe and SH closing, and the first cycle after the ramp, from an
empty CVAR and limited by the VC-low guard, returns 86% of dC VBAT^2 at
a net gain of 0.72 nJ. In the skip run the remnant starts above the tap, the
wake lasts 0.31 us before READY ends it, and the code is kept. The top-up
at code 31 from a reset peaks at 4.91 V with the guard off.

![One top-up at tt](doc/topup_tt.png)

The plot (doc/topup_tt.png, made by tools/plot_topup.py from the tt run of the
topup bench in the CI run above) shows one top-up at the settled code 14 and
trim 14. After SN opens, LX reverses to about 1.5 mA in the 3.7 ns before SD
closes, and that current then lifts SW to 4.2 V (0.7 V above VBAT, onto SP's
drain diode); SW stays more than 0.5 V above VBAT for about 13 ns while SD
damps it.

![Energize comparator layout](doc/energize_comparator_layout.png)

The layout plot (doc/energize_comparator_layout.png, made by
tools/plot_layout.py from build/gds/energize_comparator.gds) shows the tap
string along the bottom, the switch tree to the right, and the comparator core
to the left with the input pair in its own ring. The string is 86 units of
sky130_fd_pr__res_xhigh_po_1p41, so the block is now 174 by 58 um.

![Zero-current comparator layout](doc/zero_current_comparator_layout.png)

The layout plot (doc/zero_current_comparator_layout.png, made by
`python3 tools/plot_layout.py zero_current_comparator` from
build/gds/zero_current_comparator.gds) shows the reference halves on either side
of the sense device and its five trim segments along the bottom, with SW on its
own met2 track under that row between two VSS taps, the trim switches and the
gain stages' NMOS to the right, and the current sources in their n-well above.

![SW in the EARLY window](doc/early_window.png)

The window plot (doc/early_window.png, made by tools/plot_early.py from the
early bench at tt on 4cbbf56, schematic) shows SW after SN opens with 0, 1 and
3 mA left in LX, until SD closes about 3.7 ns later.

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
sizes cite (build/tables), `make layout` draws the energize and zero-current
comparators (build/gds), `make topup` runs the top-up bench at typical, `make logic` runs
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
| benches/ | ngspice decks (energize, bias, vc_low, ztrim for the zero-current comparator's trim, early for EARLY in its window), the whole-macro benches (topup.py, cycle.py, skip.py, guard.py, and on_time.py outside CI), the model bench (loop_model.py) and its mid-code agreement (model_mid.py), the logic bench and reset test (logic.py), off-chip models and the controller's d_cosim wrapper |
| model/ | the loop model: block runs for its parameters, the power-stage run, one top-up, the loop over cycles and the long records |
| flow/ | the stock OpenROAD flow of the controller on sky130hd, its SDC and timing script |
| layout/ | the gdstk scripts of the drawn energize comparator with its tap and of the zero-current comparator with its trim |
| crossings/ | the corner-crossing configuration used by `make crossings` |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, the model, the block runs, the flow and logic report readers and the CVAR model, the controller's short Icarus bench, and the planted faults (tests/faults) |
| tools/ | table generator, the build-time copy of two standard cells from the PDK, the crossings runner and the plot scripts |
| doc/ | the datasheet, design review findings, the failure log, the corner crossings and the plots |

## CI time

The whole `.ci/run` of 49da8a3 on a clean clone took 1698 s (28.3 minutes) of
wall time on this 8-core machine, with 11069 CPU seconds (184 CPU-minutes) of
user and system time, and exited 0. That is past the 170 CPU-minutes that the
run of 4bbc39a met (1261 s, 129 CPU-minutes), and inside its 30 minutes. The
benches' own CPU figures, in CPU-minutes: topup 90, model 23, cycle 12,
vc_low 8, flow 6, skip 6, model_mid 5, early 5, guard 4, energize 2, bias
and logic under 1. The searches made 42 top-ups (two reused), and one of
them, the first at ss and 3.5 V, was made again with finer corners after its
latch decided against VC(Final) (499 CPU seconds for both tries). The others
took 96 to 169 CPU seconds each, against 70 to 112 in the run of 4bbc39a, so
the same work costs this machine about 1.4 times the CPU time now. The clamp
run and the mid-code agreement add about 7 CPU-minutes (model_mid 5, and 11
to 16 s for each of the model bench's five clamp runs).
The planted faults took 5.2 minutes of wall time, and the drawn blocks' two
configurations ran beside the whole macro's. The run of 817dfbc, before
4bbc39a, made the same 44 top-ups in 29.7 minutes and 162 CPU-minutes while two layout
jobs shared the machine: a run's CPU time grows with the load beside it. The
run of edcefd4 took 34.6 minutes and 187 CPU-minutes (topup 103), and the
zero-current trim had taken the run of a19b648 to 80 minutes and 413
CPU-minutes (topup 256, model 47, cycle 41). These changes brought it down,
each checked against the figures at tt, ss and ff (doc/failures.rst,
Benches):

- XSPICE cuts ngspice's trtol from 7 to 1 for the whole circuit once a code
  model is present, which held the time step near 10 to 100 ps through every
  top-up. The whole-macro runs now keep trtol at 7 (`set xtrtol=7`), as the
  block decks do. Against trtol 1, VC(Final) moved by 1.6 / 4.6 / 5.6 mV at tt
  / ss / ff and the residual current by under 0.2 mA.
- The step cap's PWL corners are 1.5 ns apart only around the decisions (the
  end of the wake delay, TRIP, ZERO with EARLY's window, and the strobe), as
  the nearest earlier run of the same search showed them, and 10 ns apart in
  the rest of the top-up. With 3 ns corners throughout, the energize
  comparator's delay came out 1.8 ns short and VC(Final) 75 mV low.
- The longest step outside the top-ups is 5 us instead of 1 us.
- The search starts at a trim predicted from the process and VBAT and ends
  once the top-ups on the two trims of EARLY's boundary hold both decisions of
  adjacent codes: 2 to 5 top-ups, 44 in all (two reused) in the run of
  4bbc39a, against 56.
- A run whose deck and included files match one already made reuses its
  output: tt at 3.5 V repeats the tt corner, the cycle bench's first top-up
  and the model bench's agreement top-up are the topup bench's first, and the
  planted fault on the comparator's sense input repeats the model bench's
  block runs.
- The threshold deck starts its bracket from the design value (CPU halved),
  and the power-stage block run of the model bench steps at up to 0.5 ns.
- The VBAT and VLOGIC ramps take 2.5 us instead of 10 us. Their 100 ns
  step-cap corners had cost about 12% of a top-up run, and VC(Final) moved by
  1.2 mV at tt.
- The controller's flow runs on a 60 um core instead of 50 um. At 92%
  utilisation routing took 324 of the flow's 419 CPU seconds.
- The energize and zero-current comparators' configurations run beside the
  harvester's instead of after it.
- The skip and guard benches, each one long whole-macro run, start before the
  many short runs of the threshold and EARLY decks, because signoff starts
  the runs in the order of the rows.

Four runs in three CI runs stepped without end: three first top-ups, which
then stopped at SH's closing and resumed, and a faulted top-up at the end of
the VBAT ramp, whose corners had been put 500 ns apart. A top-up run now ends
at a fixed time and the ramp's corners are 100 ns apart again. The cause
inside ngspice was not found.

No run on a 2-core machine was made. At the 184 CPU-minutes of the run of
49da8a3 a 2-core machine would need about 92 minutes for the simulations
alone, which leaves little of CI's 120.
