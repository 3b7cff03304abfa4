"""Long records of the loop model, from the parameters that model bench runs saved.

    python3 -m model.records FOLDER --out DIR

FOLDER holds one parameters.json for each run, under any depth of folders
named after the run (tt, ss_vdd_3.5, ...). The records and their plots go to DIR.
"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from model import circuit, loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402

COLD_CYCLES = 30
TRACK_CYCLES = 240
CVAR_SWEEP = np.arange(300e-12, 451e-12, 25e-12)
SWEEP_CYCLES = 40
FIGURE = {"figsize": (5.6, 3.4), "dpi": 100}


def load(folder):
    """Parameters of every run below folder, keyed by the run folder's name."""
    runs = {}
    for path in sorted(Path(folder).rglob("parameters.json")):
        data = json.loads(path.read_text())
        runs[path.parent.name] = Parameters(**data["parameters"])
    if not runs:
        raise SystemExit(f"no parameters.json under {folder}")
    return runs


def corner_runs(runs):
    return {name: p for name, p in runs.items() if name in ("tt", "ss", "ff")}


def vbat_runs(runs):
    """Runs at the typical process with their VBAT, from names tt and tt_vdd_X."""
    sweep = {}
    for name, p in runs.items():
        if name == "tt" or name.startswith("tt_vdd_"):
            sweep[round(p.vbat, 3)] = p
    return dict(sorted(sweep.items()))


# COLD START
def cold_start(runs, out):
    lines = ["corner  code settles  settled pair  trim settles  settled trims  net gain (nJ)"]
    figure, (codes, trims, errors) = plt.subplots(3, 1, sharex=True, figsize=(5.6, 4.8), dpi=FIGURE["dpi"])
    styles = iter(["-", "--", ":"])
    for name, p in corner_runs(runs).items():
        record = loop.run(p, COLD_CYCLES, v_start=0.0)
        lines.append(f"{name:6}  {record.cycles_to_settle()!s:12}  {record.settled_pair()!s:12}  "
                     f"{record.trim_cycles_to_settle()!s:12}  {record.settled_trims()!s:13}  "
                     f"{1e9 * record.settled_net():.3f}")
        cycles = np.arange(1, COLD_CYCLES + 1)
        style = next(styles)
        codes.step(cycles, record.codes, where="post", linestyle=style, label=f"{name}, {p.vbat:.1f} V")
        trims.step(cycles, record.trims, where="post", linestyle=style)
        errors.plot(cycles, [1e3 * (c.vc_final - p.vbat) for c in record.cycles], marker=".", linewidth=0.8)
    codes.set_ylabel("code")
    codes.legend(fontsize=7)
    trims.set_ylabel("ZTRIM")
    for axis in (codes, trims):
        axis.yaxis.set_major_locator(MaxNLocator(integer=True))
    errors.set_ylabel("VC(Final) - VBAT (mV)")
    errors.set_xlabel("cycle after power-up")
    errors.set_ylim(-400, 400)
    figure.tight_layout()
    figure.savefig(out / "model_settling.png")
    plt.close(figure)
    return lines


# CVAR(MAX) TRACKING
def tracking(p, out):
    """CVAR(max) ramps from 300 to 450 pF and back while the loop runs."""
    half = TRACK_CYCLES // 2
    ramp = np.concatenate([np.linspace(300e-12, 450e-12, half), np.linspace(450e-12, 300e-12, half)])
    record = loop.run(p, TRACK_CYCLES, cvar_max=ramp)
    codes = record.codes
    errors = [1e3 * (c.vc_final - p.vbat) for c in record.cycles]

    lines = ["CVAR(max) (pF)  settled pair  error (mV)  net gain (nJ)"]
    gains = []
    for cvar in CVAR_SWEEP:
        record = loop.run(p, SWEEP_CYCLES, cvar_max=cvar)
        settled = record.cycles[-loop.SETTLE_WINDOW:]
        worst = max(abs(c.vc_final - p.vbat) for c in settled)
        gains.append(1e9 * record.settled_net())
        lines.append(f"{1e12 * cvar:14.0f}  {record.settled_pair()!s:12}  {1e3 * worst:10.1f}  {gains[-1]:.3f}")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, **FIGURE)
    cycles = np.arange(1, TRACK_CYCLES + 1)
    top.step(cycles, codes, where="post")
    top.set_ylabel("code")
    twin = top.twinx()
    twin.plot(cycles, 1e12 * ramp, color="grey", linewidth=0.8)
    twin.set_ylabel("CVAR(max) (pF)", color="grey")
    bottom.plot(cycles, errors, linewidth=0.8)
    bottom.set_ylabel("VC(Final) - VBAT (mV)")
    bottom.set_xlabel("cycle")
    figure.tight_layout()
    figure.savefig(out / "model_tracking.png")
    plt.close(figure)
    return lines, gains


# VBAT SWEEP
def vbat_sweep(sweep, out, cvar_gains):
    lines = ["VBAT (V)  settled pair  cycles to settle  error (mV)  net gain (nJ)"]
    gains = []
    for vbat, p in sweep.items():
        record = loop.run(p, SWEEP_CYCLES, v_start=0.0)
        settled = record.cycles[-loop.SETTLE_WINDOW:]
        worst = max(abs(c.vc_final - p.vbat) for c in settled)
        gains.append(1e9 * record.settled_net())
        lines.append(f"{vbat:8.2f}  {record.settled_pair()!s:12}  {record.cycles_to_settle()!s:16}  "
                     f"{1e3 * worst:10.1f}  {gains[-1]:.3f}")

    figure, (left, right) = plt.subplots(1, 2, sharey=True, **FIGURE)
    left.plot(list(sweep), gains, marker="o")
    left.set_xlabel("VBAT (V)")
    left.set_ylabel("net gain per cycle (nJ)")
    right.plot(1e12 * CVAR_SWEEP, cvar_gains, marker="o")
    right.set_xlabel("CVAR(max) at 3.5 V (pF)")
    for axis in (left, right):
        axis.axhline(0.1, color="grey", linewidth=0.5)
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_net_gain.png")
    plt.close(figure)
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--out", default="build/model/records")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = load(arguments.folder)
    if "tt" not in runs:
        sys.exit("the records need the tt run")

    report = ["COLD START"] + cold_start(runs, out)
    lines, cvar_gains = tracking(runs["tt"], out)
    report += ["", "CVAR(MAX)"] + lines
    report += ["", "VBAT"] + vbat_sweep(vbat_runs(runs), out, cvar_gains)
    (out / "records.txt").write_text("\n".join(report) + "\n")
    print("\n".join(report))


if __name__ == "__main__":
    main()
