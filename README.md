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

All figures below are from the schematic (no block is drawn yet), simulated in
ngspice 45 by `signoff run signoff/harvester.toml` in the last CI run with the kit's sky130A models,
the controller in Icarus through d_cosim, and the off-chip parts of
benches/offchip.spice. The corners are tt (3.5 V, 27 C), ss (3.2 V, 0 C, high
resistors and capacitors) and ff (4.1 V, 70 C, low). Mismatch is 8 seeded
samples at tt.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| VC(Final) error at the settled code | at most 100 mV | 24.9 / 33.1 / 26.1 mV | tt / ss / ff | topup |
| VC(Final) error, untrimmed mismatch | at most 100 mV | 22.8 to 57.8 mV | tt, 8 samples | topup |
| Top-up efficiency with gate drive, VBAT 3.5 V | at least 76% (stretch 82%) | 91.1 / 91.6 / 90.9% | tt / ss / ff | topup |
| Harvested energy over dC VBAT^2 | at least 95% | 99.6 / 100.0 / 99.1% | tt / ss / ff | cycle |
| Net energy of one cycle | at least 0 nJ | 0.948 / 0.781 / 1.256 nJ | tt / ss / ff | cycle |
| Average control current | at most 100 nA | 61.3 nA (58.4 at ss, 78.7 at ff) | tt | cycle |
| Energize comparator delay, 100 mV overdrive | at most 6 ns | 3.82 / 3.54 ns | ss, code 0 / 31 | energize |
| Bias start-up from the VBAT ramp | at most 200 us | 44.5 / 50.9 / 38.8 us | tt / ss / ff | bias |
| Peak return ratio of the bias loop | at most 0.8 | 0.31 / 0.30 / 0.32 | tt / ss / ff | bias |

The model rows (net gain at least 0.1 nJ, agreement within 40 mV), the logic
bench, the reset test and the flow are not built yet and stand in
`signoff/pending` with the drawn comparator and the planted faults. The energize
delay and the top-up efficiency are held to the extracted comparator in the
specification, and are shown here on the schematic.

Beside the rows, the benches print the figures that the design review asked
for. At tt the top-up settles at code 15 and 16 with a peak inductor current of
14.7 mA, VC sags by 0.20 mV between the strobe and SH closing, and the empty
first cycle after the ramp returns 126% of dC VBAT^2 at a net gain of 0.50 nJ.

![One top-up at tt](doc/topup_tt.png)

The plot (doc/topup_tt.png, made by tools/plot_topup.py from the tt run of the
topup bench) shows one top-up at the settled code. The wake delay, from WAKE to
SP on, came out at 253 / 484 / 126 ns at tt / ss / ff, against the plan's
150 ns, so the energize comparator stays enabled longer than planned. Its cost
is inside the control current above.

The bias core measured 9.4 / 10.0 / 12.0 nA at ss / tt / ff in the bias bench.
The part sees 0.74 to 1.50 of typical once the resistor's temperature
coefficient, which ngspice drops, is restored, so the energize bench feeds the
comparator's tail from a stand-in set to 0.74 of typical at ss and 1.50 at ff.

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
sizes cite (build/tables), `make topup` runs the top-up bench at typical, and
`make lock` copies the locked limits from the shared lock.

## Repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top `harvester.spice` that only wires them |
| rtl/controller.sv | the calibration controller |
| benches/ | ngspice decks (energize, bias), the whole-macro benches (topup.py, cycle.py), off-chip models and the controller's d_cosim wrapper |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code and the CVAR model, and the controller's Icarus bench |
| tools/ | table generator and the build-time copy of two standard cells from the PDK |
| doc/ | design review findings and the failure log |

## CI time

The last whole `.ci/run` on a fresh clone, with the shared folder beside it and
an empty HOME, took 1815 s (30 minutes) of wall time on this 8-core machine and
ended SIGNOFF OPEN. Its spec check took 1808 s, and pytest and the controller
bench under a minute.

Two benches are slower than the plan's budget. In that run a top-up cost 218 to 271 CPU
seconds against 90, and the cycle bench 925 to 960 CPU seconds against 780
(two top-ups and 10 minutes), as the benches print. The causes:

- ngspice cuts trtol from 7 to 1 whenever XSPICE devices (the controller's
  bridges) are in the circuit. Restoring 7 was 2.7 times faster but gave wrong
  switching (see doc/failures.rst), so the runs keep 1.
- The 1 nH bond wires with their 1 pF pads ring near 5 GHz with a Q of about
  300, which holds the step near 30 ps for the whole top-up.
- The time step is capped at 0.5 ns for 1.2 us after each TRIG_TOP, so that the
  strobe edge is never stepped over.
