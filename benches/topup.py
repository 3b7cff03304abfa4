#!/usr/bin/env python3
"""Top-up bench: finds the settled code pair and prints VC(Final) error and efficiency there."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harvester_bench as bench  # noqa: E402
import measure  # noqa: E402

# The settled pair lay between codes 13 and 15 at every corner, so a search
# from 14 usually ends in two top-ups. The prediction covers any other pair.
START_CODE = 14
MAX_TOPUPS = 5


def search(corner, workdir, log):
    runs = {}
    code = START_CODE
    while True:
        if len(runs) == MAX_TOPUPS:
            raise measure.MeasureError(f"no settled pair in {MAX_TOPUPS} top-ups")
        figures = bench.topup_run(corner, code, workdir)
        runs[code] = figures
        log(f"code {code}: VC(Final) {figures['vc_final']:.4f} V, VBAT {figures['vbat']:.4f} V, "
            f"decision {'above' if figures['decision'] else 'below'}, "
            f"efficiency {figures['efficiency_pct']:.2f} %, LX at SN off {figures['lx_at_sn_off_ma']:.2f} mA, "
            f"VC at wake {figures['vc_start']:.4f} V, next code {figures['code_after']}, "
            f"cpu {figures['cpu_s']:.0f} s")
        decisions = {c: r["decision"] for c, r in runs.items()}
        pair = measure.settled_pair(decisions)
        if pair:
            return runs, pair
        if len(runs) == 1:
            code = measure.predict_code(code, figures["vc_final"], figures["vbat"])
            if code in runs:
                code += -1 if figures["decision"] else 1
        else:
            code = measure.next_code(decisions, {c: r["vc_final"] for c, r in runs.items()},
                                     figures["vbat"])


def main():
    start = time.process_time()
    corner = bench.Corner.from_environment()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    runs, pair = search(corner, workdir, lambda text: print(f"# {text}", flush=True))
    at_pair = [runs[c] for c in pair]

    # each run is the first decision after a warm reset, which the controller ignores
    steps_ok = all(r["code_after"] == r["loaded_code"] for r in runs.values())
    print(f"settled_code = {pair[0]}")
    print(f"vc_final_error_mv = {max(abs(r['error_mv']) for r in at_pair):.2f}")
    print(f"efficiency_pct = {min(r['efficiency_pct'] for r in at_pair):.2f}")
    print(f"vc_sag_mv = {measure.worst([r['sag_mv'] for r in at_pair]):.2f}")
    print(f"peak_il_ma = {max(r['peak_il_ma'] for r in at_pair):.2f}")
    print(f"lx_at_sn_off_ma = {measure.worst([r['lx_at_sn_off_ma'] for r in at_pair]):.2f}")
    print(f"vc_start_v = {at_pair[0]['vc_start']:.4f}")
    print(f"code_step_ok = {int(steps_ok)}")
    print(f"topups = {len(runs)}")
    cpu = time.process_time() - start + sum(r["cpu_s"] for r in runs.values())
    print(f"cpu_s = {cpu:.0f}")
    print(f"cpu_per_topup_s = {cpu / len(runs):.0f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"topup: {error}")
