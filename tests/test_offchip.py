import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def run_deck(name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {k: float(v) for k, v in values.items()}


def test_cvar_reset_gives_remnant_voltage():
    values = run_deck("cvar_reset.sp")
    expected = 3.5 * (100e-12 + 4e-12) / (391.4e-12 + 4e-12)
    assert values["vc_start"] == pytest.approx(3.5, rel=0.01)
    assert values["vc_min"] == pytest.approx(expected, rel=0.01)
