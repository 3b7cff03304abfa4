#!/usr/bin/env python3
"""Model against the transistors at mid-code and mid-trim, from a reset at CVAR(min)."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import harvester_bench as bench  # noqa: E402
import measure  # noqa: E402
from model import loop, parameters, topup  # noqa: E402
from topup import START_CODE, corner_start_trim  # noqa: E402


def main():
    start = time.process_time()
    corner = bench.Corner.from_environment()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_mid"))
    workdir.mkdir(parents=True, exist_ok=True)

    # PARAMETERS
    # the model bench's block runs, reused where it has made them
    p, _, cpu_blocks = parameters.from_runs(corner, workdir, lambda text: print(f"# {text}", flush=True))

    # TOP-UPS
    # After power-up the guarded first top-up steps neither loop, so the first
    # counted decision is taken here, where the trim is furthest from settled.
    # The topup bench's first top-up is shared and paces this one.
    first = bench.topup_run(corner, START_CODE, workdir, trim=corner_start_trim(corner))
    middle = bench.topup_run(corner, loop.MID_CODE, workdir, trim=loop.MID_TRIM, phases=first["phases"])
    predicted = topup.topup(p, loop.MID_CODE, loop.MID_TRIM, middle["vc_start"])
    print(f"# code {loop.MID_CODE}, trim {loop.MID_TRIM}: from VC {middle['vc_start']:.4f} V at wake, "
          f"cpu {middle['cpu_s']:.0f} s")
    if "retried" in middle:
        print(f"#   made again with {1e9 * bench.RETRY_STEP:.1f} ns corners after: {middle['retried']}")

    # FIGURES
    print(f"vc_final_model_v = {predicted.vc_final:.4f}")
    print(f"vc_final_transistor_v = {middle['vc_final']:.4f}")
    print(f"vc_final_agreement_mv = {1e3 * abs(predicted.vc_final - middle['vc_final']):.2f}")
    print(f"residual_model_ma = {1e3 * predicted.residual_current:.2f}")
    print(f"residual_transistor_ma = {middle['lx_at_sn_off_ma']:.2f}")
    print(f"returned_model_pc = {1e12 * predicted.returned_charge:.1f}")
    print(f"model_from_vbat_mv = {1e3 * (predicted.vc_final - p.vbat):.1f}")
    print(f"transistor_from_vbat_mv = {1e3 * (middle['vc_final'] - middle['vbat']):.1f}")
    cpu = time.process_time() - start + cpu_blocks + first["cpu_s"] + middle["cpu_s"]
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError) as error:
        sys.exit(f"model_mid: {error}")
