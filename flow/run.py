#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "controller.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
LEAKAGE_SCRIPT = ROOT / "flow" / "leakage.tcl"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
RC_RULES = {"slow": "max", "fast": "min"}     # extraction rules for each corner
CLOCKS = ("trig_top", "trig_min", "ready")
LEAKAGE_LIBERTY = {                           # 100 C is the hottest view in the kit
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "hot": "sky130_fd_sc_hd__tt_100C_1v80.lib",
}


class FlowError(Exception):
    pass


# REPORT READING

def count_drc(report):
    """Violations in a detailed-routing DRC report (-output_drc)."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith("\t"):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return count


def count_antenna_nets(report):
    """Nets with at least one violated ratio in a check_antennas report."""
    violating = set()
    net = None
    for line in report.splitlines():
        if line.startswith("Net: "):
            net = line.split(None, 1)[1]
        elif "(VIOLATED)" in line:
            if net is None:
                raise FlowError("antenna violation before any net in the report")
            violating.add(net)
    return len(violating)


def last_count(log, pattern, what):
    """The last integer captured by pattern (one group) in a log."""
    found = re.findall(pattern, log, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} in the log")
    return int(found[-1])


def worst_slack(output):
    """Worst of the setup and hold slack that report_worst_slack printed, in ns."""
    slack = {}
    for kind, text in re.findall(r"^worst slack (max|min) (\S+)\s*$", output, re.MULTILINE):
        if kind in slack:
            raise FlowError(f"worst slack {kind} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"worst slack {kind} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {text}: no path was timed")
        slack[kind] = value
    missing = {"max", "min"} - slack.keys()
    if missing:
        raise FlowError(f"no worst slack {' or '.join(sorted(missing))} in the timing output")
    return min(slack.values()), slack


def crossing_slack(output):
    """Worst setup slack of each crossing between the clock domains, in ns."""
    slack = {}
    for launch, capture, text in re.findall(r"^crossing (\S+) (\S+) (\S+)\s*$", output, re.MULTILINE):
        if (launch, capture) in slack:
            raise FlowError(f"crossing {launch} to {capture} printed twice")
        if text == "none":
            raise FlowError(f"no constrained path from {launch} to {capture}")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"crossing {launch} to {capture}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"crossing {launch} to {capture} has slack {text}")
        slack[launch, capture] = value
    expected = {(launch, capture) for launch in CLOCKS for capture in CLOCKS if launch != capture}
    missing = expected - slack.keys()
    if missing:
        raise FlowError("no crossing " + ", ".join(f"{a} to {b}" for a, b in sorted(missing))
                        + " in the timing output")
    return slack


def worst_crossing(slack):
    """The crossing with the least slack, as (launch, capture, slack)."""
    launch, capture = min(slack, key=slack.get)
    return launch, capture, slack[launch, capture]


def leakage_nw(report):
    """Total leakage of report_power's JSON, in nW."""
    try:
        value = json.loads(report)["Total"]["leakage"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no total leakage in the power report ({error})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"total leakage {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"total leakage is {value} W")
    return value * 1e9


def leakage_cells(output):
    """Count of cells with a Liberty view that leakage.tcl summed."""
    missing = re.findall(r"^no view (\S+)", output, re.MULTILINE)
    if missing:
        raise FlowError("cells without a Liberty view: " + ", ".join(sorted(set(missing))))
    return last_count(output, r"^cells (\d+)\s*$", "cell count")


def constraint_warnings(output):
    """Lines that check_setup printed between the markers of timing.tcl."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", output, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("check_setup did not run")
    return [line for line in match.group(1).splitlines() if line.strip()]


# FLOW

def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def flow_environment():
    environment = dict(os.environ)
    environment.update({
        "OPENROAD_EXE": tool("openroad"),
        "OPENSTA_EXE": tool("sta"),
        "YOSYS_EXE": tool("yosys"),
        # Yosys's abc can hang with a long TMPDIR when TERM is unset, as under signoff.
        "TMPDIR": "/tmp",
    })
    return environment


def make(work, *targets, capture=False):
    # Run from the work folder, so that files the flow writes into its
    # current folder stay out of both the kit and the repository.
    command = ["make", "-f", str(Path(setting("FLOW_HOME")) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1", *targets]
    environment = flow_environment()
    if capture:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
        if result.returncode:
            raise FlowError(f"make {' '.join(targets)} failed: {result.stderr.strip()[-500:]}")
        return result.stdout
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow failed (exit {result.returncode}), {work / 'flow.log'} ends:\n"
                        + "\n".join(tail))


def flow_variable(work, name):
    output = make(work, f"print-{name}", capture=True)
    match = re.search(rf"^{name}: (.*)$", output, re.MULTILINE)
    if not match or not match.group(1).strip():
        raise FlowError(f"the flow does not set {name}")
    return match.group(1).split()


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def violations(folders):
    route_log = read(folders["logs"] / "5_2_route.log")

    # The last detailed_route call, after antenna repair, rewrites this report.
    drc = count_drc(read(folders["reports"] / "5_route_drc.rpt"))
    logged = last_count(route_log, r"Number of violations = (\d+)\.", "routing violation count")
    if drc != logged:
        raise FlowError(f"the DRC report holds {drc} violations but the router's last count is {logged}")

    # grt_antennas.log precedes detailed routing, so the final count is here.
    antenna = count_antenna_nets(read(folders["reports"] / "drt_antennas.log"))
    logged = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations", "antenna count")
    if antenna != logged:
        raise FlowError(f"the antenna report holds {antenna} nets but the last check found {logged}")
    return drc, antenna


def corner_slack(work, corner, liberty, odb):
    rules = (Path(setting("PDK_ROOT")) / "sky130A/libs.tech/openlane"
             / f"rules.openrcx.sky130A.{RC_RULES[corner]}.calibre")
    if not rules.is_file():
        raise FlowError(f"missing {rules}")
    if len(liberty) != 1:
        raise FlowError(f"{corner} has {len(liberty)} Liberty files, timing.tcl reads one")
    environment = dict(os.environ, TIMING_LIBERTY=liberty[0], TIMING_ODB=str(odb),
                       TIMING_SDC=str(SDC), TIMING_RC_RULES=str(rules),
                       TIMING_SPEF=str(work / f"timing_{corner}.spef"))
    log_path = work / f"timing_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run([tool("openroad"), "-exit", "-no_init", "-threads", "1", str(TIMING_SCRIPT)],
                                cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    output = log_path.read_text(errors="replace")
    if result.returncode:
        raise FlowError(f"timing at {corner} failed (exit {result.returncode}), see {log_path}")
    warnings = constraint_warnings(output)
    if warnings:
        raise FlowError(f"check_setup at {corner}: " + "; ".join(warnings[:5]))
    return worst_slack(output) + (crossing_slack(output),)


def leakage(work, name, odb):
    liberty = Path(setting("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LEAKAGE_LIBERTY[name]
    if not liberty.is_file():
        raise FlowError(f"missing {liberty}")
    report = work / f"leakage_{name}.json"
    if report.exists():
        report.unlink()
    environment = dict(os.environ, LEAKAGE_LIBERTY=str(liberty), LEAKAGE_ODB=str(odb),
                       LEAKAGE_JSON=str(report))
    log_path = work / f"leakage_{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run([tool("openroad"), "-exit", "-no_init", "-threads", "1", str(LEAKAGE_SCRIPT)],
                                cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"leakage at {name} failed (exit {result.returncode}), see {log_path}")
    cells = leakage_cells(log_path.read_text(errors="replace"))
    return leakage_nw(read(report)), cells


def cell_count(folders):
    metrics = json.loads(read(folders["logs"] / "6_report.json"))
    try:
        return (metrics["finish__design__instance__count"],
                metrics["finish__design__instance__count__class:tap_cell"])
    except KeyError as error:
        raise FlowError(f"6_report.json has no {error}") from None


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        setting(name)
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        if (work / name).exists():
            shutil.rmtree(work / name)

    make(work)

    design = "sky130hd/controller/base"
    folders = {name: work / name / design for name in FLOW_FOLDERS}
    odb = folders["results"] / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    drc, antenna = violations(folders)
    cells, taps = cell_count(folders)

    slack = {}
    for corner in flow_variable(work, "CORNERS"):
        if corner not in RC_RULES:
            raise FlowError(f"no extraction rules for corner {corner}")
        liberty = flow_variable(work, f"{corner.upper()}_LIB_FILES")
        slack[corner], checks, crossings = corner_slack(work, corner, liberty, odb)
        launch, capture, worst = worst_crossing(crossings)
        print(f"# {corner}: setup {checks['max']:.3f} ns, hold {checks['min']:.3f} ns, "
              f"crossings {worst:.3f} ns ({launch} to {capture})", flush=True)
    if set(slack) != set(RC_RULES):
        raise FlowError(f"the flow's corners are {sorted(slack)}, not slow and fast")

    power = {}
    for name in LEAKAGE_LIBERTY:
        power[name], summed = leakage(work, name, odb)
        if summed != cells - taps:
            raise FlowError(f"leakage at {name} summed {summed} cells of {cells - taps}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {cells} cells with {taps} taps, {drc} routing and {antenna} antenna violations")
    print(f"violations = {drc + antenna}")
    print(f"slack_slow_ns = {slack['slow']:.3f}")
    print(f"slack_fast_ns = {slack['fast']:.3f}")
    print(f"# leakage of {cells - taps} cells from {LEAKAGE_LIBERTY['tt'].removesuffix('.lib')}"
          f" and {LEAKAGE_LIBERTY['hot'].removesuffix('.lib')}")
    print(f"leakage_tt_nw = {power['tt']:.4g}")
    print(f"leakage_hot_nw = {power['hot']:.4g}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
