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

RESULTS_TABLE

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

CI_TIME
