import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
import pytest

import guard
import harvester_bench as bench
import measure

VDD, VLOGIC = 4.1, 1.98
CORNER = bench.Corner(VDD, VLOGIC)


def pulse(time, start, end, high=VDD):
    return np.where((time >= start) & (time < end), high, 0.0)


def guard_table(pin_peak=5.3, package_peak=5.2, vc_low_end=2.0e-6, sp_off=1.07e-6):
    """A top-up from an empty CVAR: WAKE at 1 us, SP on from 1.01 us, READY 1.3 to 1.33 us, SH at 1.34 us."""
    time = np.linspace(0, 2e-6, 20001)
    table = {name: np.zeros_like(time) for name in bench.VECTORS}
    table["time"] = time
    table["vbat"] = np.full_like(time, VDD)
    table["wake"] = pulse(time, 1.0e-6, 1.31e-6)
    table["sp_gate"] = VDD - pulse(time, 1.01e-6, sp_off)
    table["ready"] = pulse(time, 1.30e-6, 1.33e-6)
    table["harvest"] = pulse(time, 1.34e-6, 2e-6)
    table["vc_low"] = pulse(time, 1.005e-6, vc_low_end)
    table["i_lx"] = np.interp(time, [1.01e-6, 1.07e-6, 1.2e-6], [0, 0.024, 0]) * (time < 1.2e-6)
    # VC from empty, with a higher reading outside the window that must not count
    table["vc"] = np.interp(time, [1.0e-6, 1.1e-6, 1.2e-6, 1.34e-6, 1.5e-6],
                            [0.0, package_peak, 4.6, 4.4, VDD])
    table["vc_pin"] = np.interp(time, [1.0e-6, 1.12e-6, 1.2e-6, 1.34e-6, 1.5e-6],
                                [0.0, pin_peak, 4.6, 4.4, VDD])
    table["vc"][time > 1.6e-6] = 6.0
    return table


def test_known_answer():
    result = guard.guard_figures(guard_table(), CORNER)
    assert result["vc_peak_v"] == pytest.approx(5.3, abs=1e-3)
    assert result["vc_low"] == 1
    assert result["sp_on_ns"] == pytest.approx(60.0, abs=0.2)
    assert result["peak_il_ma"] == pytest.approx(24.0, abs=0.1)
    assert result["vc_start_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["vbat_v"] == pytest.approx(VDD)


@pytest.mark.parametrize("pin, package", [(5.3, 5.45), (5.45, 5.3)])
def test_peak_is_the_larger_node(pin, package):
    result = guard.guard_figures(guard_table(pin_peak=pin, package_peak=package), CORNER)
    assert result["vc_peak_v"] == pytest.approx(5.45, abs=1e-3)


def test_vc_low_read_at_ready_fall():
    assert guard.guard_figures(guard_table(vc_low_end=1.32e-6), CORNER)["vc_low"] == 0
    assert guard.guard_figures(guard_table(vc_low_end=1.34e-6), CORNER)["vc_low"] == 1


def test_sp_on_time_scales():
    result = guard.guard_figures(guard_table(sp_off=1.13e-6), CORNER)
    assert result["sp_on_ns"] == pytest.approx(120.0, abs=0.2)


def test_missing_harvest_fails():
    table = guard_table()
    table["harvest"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        guard.guard_figures(table, CORNER)


def test_sp_never_on_fails():
    table = guard_table()
    table["sp_gate"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError):
        guard.guard_figures(table, CORNER)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "guard.txt"
    path.write_text("time v(vc_pkg)\n0 0.1\n1e-9 not-a-number\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path, list(bench.VECTORS))
