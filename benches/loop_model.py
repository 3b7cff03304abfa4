#!/usr/bin/env python3
"""Model bench: block runs for the parameters, both loops from a cold start, and one transistor top-up for agreement."""

import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import harvester_bench as bench  # noqa: E402
import measure  # noqa: E402
from model import circuit, loop, parameters, power_stage, topup  # noqa: E402
from topup import START_CODE, corner_start_trim  # noqa: E402

CYCLES = 40
NEIGHBOURS = 2              # codes either side of the settled pair with their own net gain line


def settling(record):
    """Settled code pair and trims with the cycles each loop took, or an error if either has not settled."""
    pair, settle = record.settled_pair(), record.cycles_to_settle()
    trims, trim_settle = record.settled_trims(), record.trim_cycles_to_settle()
    if pair is None or settle is None:
        raise measure.MeasureError(f"the code did not settle in {len(record.cycles)} cycles: {record.codes}")
    if trims is None or trim_settle is None:
        raise measure.MeasureError(f"the trim did not settle in {len(record.cycles)} cycles: {record.trims}")
    return pair, settle, trims, trim_settle


def main():
    start = time.process_time()
    corner = bench.Corner.from_environment()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model"))
    workdir.mkdir(parents=True, exist_ok=True)

    def log(text):
        print(f"# {text}", flush=True)

    # PARAMETERS
    p, runs, cpu_blocks = parameters.from_runs(corner, workdir, log)
    (workdir / "parameters.json").write_text(json.dumps({"parameters": p.as_dict(), **runs}, indent=1))
    log(f"energize offset {1e3 * p.energize_offset_low:.2f} mV at code {p.offset_code_low}, "
        f"{1e3 * p.energize_offset_high:.2f} mV at code {p.offset_code_high}")
    log("zero-current threshold by trim (mV) " + " ".join(f"{1e3 * v:.1f}" for v in p.zero_thresholds))
    for run in runs["early"]["runs"]:
        log(f"EARLY {'set' if run['early'] else 'clear'} at {1e3 * run['residual_a']:.3f} mA at SN off, "
            f"SW down to {run['sw_min_v']:.3f} V, VC {run['vc_v']:.3f} V")
    log(f"SD closes {1e9 * p.sn_off_to_sd:.2f} ns and the strobe comes {1e9 * p.sn_off_to_strobe:.1f} ns "
        f"after SN opens; SD carries {1e3 * p.sd_current(1.0):.2f} mA with SW 1 V above VC, and SP "
        f"{1e3 * p.clamp_current(p.vbat + 0.8):.2f} mA back to the cell with SW 0.8 V above VBAT")
    stage = runs["power_stage"]
    beside = topup.topup(p, power_stage.CODE, power_stage.TRIM, stage["v_start_v"])
    log(f"power-stage run at code {power_stage.CODE}, trim {power_stage.TRIM}: "
        f"{1e3 * stage['residual_il_a']:.2f} mA at SN off, EARLY {'set' if stage['early'] else 'clear'}; "
        f"model {1e3 * beside.residual_current:.2f} mA, EARLY {'set' if topup.early(p, beside) else 'clear'}")

    # BOTH LOOPS FROM A COLD START
    # after power-up CVAR is empty, and the guarded first top-up steps neither loop
    record = loop.run(p, CYCLES, v_start=0.0)
    log("codes " + " ".join(str(code) for code in record.codes))
    log("trims " + " ".join(str(trim) for trim in record.trims))
    pair, settle, trims, trim_settle = settling(record)
    settled = record.cycles[-loop.SETTLE_WINDOW:]
    trim = trims[1]
    for code in range(max(pair[0] - NEIGHBOURS, 0), min(pair[1] + NEIGHBOURS, loop.CODE_MAX) + 1):
        log(f"net gain at code {code}, trim {trim}: {1e9 * loop.net_at_code(p, code, trim):.4f} nJ")
    for value in range(max(trims[0] - NEIGHBOURS, 0), min(trims[1] + NEIGHBOURS, loop.TRIM_MAX) + 1):
        top = topup.topup(p, pair[1], value, settled[-1].v_start)
        log(f"trim {value} at code {pair[1]}: {1e3 * top.residual_current:.3f} mA at SN off, "
            f"EARLY {'set' if topup.early(p, top) else 'clear'}")

    # AGREEMENT
    # The transistor top-up is the topup bench's first, at its start code and
    # trim, which lie next to the settled pair and trim at every corner, so the
    # run is shared. The model starts from the VC that the transistors have at
    # wake.
    code, trim = START_CODE, corner_start_trim(corner)
    transistors = bench.topup_run(corner, code, workdir, trim=trim)
    predicted = topup.topup(p, code, trim, transistors["vc_start"])
    log(f"code {code}, trim {trim}: model {predicted.vc_final:.4f} V, transistors {transistors['vc_final']:.4f} V, "
        f"from VC {transistors['vc_start']:.4f} V at wake, cpu {transistors['cpu_s']:.0f} s")
    log(f"remnant of the loop {settled[-1].v_start:.4f} V")

    # FIGURES
    delivered = sum(c.delivered for c in settled)
    drawn = sum(c.drawn for c in settled)
    returned = sum(c.returned for c in settled)
    ideal = (circuit.CVAR_MAX - circuit.CVAR_MIN) * corner.vdd ** 2 * len(settled)
    print(f"net_gain_nj = {1e9 * record.settled_net():.4f}")
    print(f"settled_code = {pair[0]}")
    print(f"cycles_to_settle = {settle}")
    print(f"settled_trim = {trim}")
    print(f"trim_cycles_to_settle = {trim_settle}")
    print(f"residual_ma = {1e3 * record.settled_residual():.3f}")
    print(f"early_threshold_ma = {1e3 * p.early_current:.3f}")
    print(f"zero_delay_ns = {1e9 * p.zero_delay:.2f}")
    print(f"vc_final_error_mv = {1e3 * max(abs(c.vc_final - corner.vdd) for c in settled):.2f}")
    print(f"efficiency_pct = {100 * delivered / drawn:.2f}")
    print(f"harvest_pct = {100 * returned / ideal:.2f}")
    print(f"control_current_na = {1e9 * loop.control_energy(p) / corner.vdd / circuit.PERIOD:.2f}")
    print(f"leakage_closed_na = {1e9 * p.leakage_closed:.3f}")
    print(f"leakage_open_na = {1e9 * p.leakage_open:.3f}")
    print(f"vc_drain_open_na = {1e9 * p.drain_open:.3f}")
    print(f"leakage_pj = {1e12 * loop.leakage_energy(p):.2f}")
    print(f"vc_node_pf = {1e12 * p.c_vc:.3f}")
    print(f"sw_node_pf = {1e12 * p.c_sw_reset:.3f}")
    print(f"remnant_v = {settled[-1].v_start:.4f}")
    print(f"latch_memory_mv = {1e3 * p.latch_memory:.2f}")
    print(f"agreement_code = {code}")
    print(f"agreement_trim = {trim}")
    print(f"vc_final_model_v = {predicted.vc_final:.4f}")
    print(f"vc_final_transistor_v = {transistors['vc_final']:.4f}")
    print(f"vc_final_agreement_mv = {1e3 * abs(predicted.vc_final - transistors['vc_final']):.2f}")
    print(f"overshoot_mv = {1e3 * (predicted.vc_sp_off - p.tap(code)):.1f}")
    print(f"residual_il_ma = {1e3 * predicted.residual_current:.2f}")
    print(f"residual_transistor_ma = {transistors['lx_at_sn_off_ma']:.2f}")
    print(f"early_model = {int(topup.early(p, predicted))}")
    print(f"early_transistor = {int(transistors['early'])}")
    cpu = time.process_time() - start + cpu_blocks + transistors["cpu_s"]
    print(f"cpu_blocks_s = {cpu_blocks:.0f}")
    print(f"cpu_topup_s = {transistors['cpu_s']:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, RuntimeError) as error:
        sys.exit(f"model: {error}")
