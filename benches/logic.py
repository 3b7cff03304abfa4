#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "controller.sv"
BENCHES = {
    "logic_tb": ["checks", "failures"],
    "reset_tb": ["failures", "reset_unknowns"],
}
TIMEOUT = 300               # s, each bench runs in well under a second


class BenchError(Exception):
    pass


def counts(log, names):
    """The count on the single line `name = N` of the log, for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} =(.*)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines '{name} = ...' in the log, expected one")
        text = found[0].strip()
        if not re.fullmatch(r"[0-9]+", text):
            raise BenchError(f"'{name} = {text}' is not a count")
        values[name] = int(text)
    return values


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} still running after {TIMEOUT} s") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)

    results = {}
    for bench, names in BENCHES.items():
        image = workdir / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(ROOT / "benches" / f"{bench}.sv")],
            workdir / f"{bench}_compile.log")
        log = run(["vvp", "-n", str(image)], workdir / f"{bench}.log")
        for line in log.splitlines():
            if line.startswith("FAIL"):
                print(f"{bench}: {line}", file=sys.stderr)
        results[bench] = counts(log, names)

    # A bench that stopped before its first check must not read as a pass
    if results["logic_tb"]["checks"] == 0:
        raise BenchError("logic_tb ran no checks")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {results['logic_tb']['failures'] + results['reset_tb']['failures']}")
    print(f"reset_unknowns = {results['reset_tb']['reset_unknowns']}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic: {error}")
