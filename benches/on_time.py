#!/usr/bin/env python3
"""SP on-time bench: the longest energize phase against SP's on-time limit, outside CI."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harvester_bench as bench  # noqa: E402
import measure  # noqa: E402

CODE = 31
CVAR_MAX = 450e-12          # largest CVAR(max) of the tracking record
# With 5 nF the tap lies about 320 ns away and the limit ends SP first. CVAR(min)
# leaves the usual remnant, so the VC-low guard stays off.
LIMIT_CMAX = 5e-9
LIMIT_CMIN = 1.3e-9


def sp_on_time(table, corner):
    """Length of the first SP pulse after wake, from its gate crossing VBAT / 2."""
    t, half = table["time"], corner.vdd / 2
    t_wake = measure.crossing(t, table["wake"], half, "rise")
    t_on = measure.crossing(t, table["sp_gate"], half, "fall", after=t_wake)
    t_off = measure.crossing(t, table["sp_gate"], half, "rise", after=t_on)
    return t_off - t_on


def run(corner, cmax, cmin, workdir, name):
    text = bench.deck(corner, CODE, [bench.TOPUP_START], [], bench.TOPUP_END, 0.0, 1 / bench.PERIOD, bench.TOPUP_START,
                      "DATA_FILE", stop_after=bench.STOP_AFTER, reset_open=bench.RESET_OPEN, cmax=cmax, cmin=cmin)
    table, cpu = bench.simulate(text, workdir, name)
    window = table["time"] > bench.TOPUP_START
    return {
        "on_ns": 1e9 * sp_on_time(table, corner),
        "peak_il_ma": 1e3 * float(np.abs(table["i_lx"][window]).max()),
        "vc_start_v": measure.value_at(table["time"], table["vc"], bench.TOPUP_START),
        "cpu_s": cpu,
    }


def main():
    start = time.process_time()
    corner = bench.Corner.from_environment()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))

    energize = run(corner, CVAR_MAX, bench.CMIN, workdir, "energize_longest")
    limit = run(corner, LIMIT_CMAX, LIMIT_CMIN, workdir, "sp_limit")
    if limit["on_ns"] <= energize["on_ns"]:
        print(f"# the limit ended the {1e12 * CVAR_MAX:.0f} pF top-up, or came first", flush=True)

    print(f"energize_ns = {energize['on_ns']:.2f}")
    print(f"energize_peak_il_ma = {energize['peak_il_ma']:.2f}")
    print(f"energize_vc_start_v = {energize['vc_start_v']:.4f}")
    print(f"sp_limit_ns = {limit['on_ns']:.2f}")
    print(f"limit_vc_start_v = {limit['vc_start_v']:.4f}")
    print(f"limit_margin = {limit['on_ns'] / energize['on_ns']:.3f}")
    print(f"cpu_s = {time.process_time() - start + energize['cpu_s'] + limit['cpu_s']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"on_time: {error}")
