import numpy as np
import pytest

import harvester_bench as bench
import measure
import skip

VDD, VLOGIC = 3.5, 1.8
TOPS = [10e-6, 90e-6]
MIN_TIME = 50e-6


def pulse(time, start, end, high=VDD):
    return np.where((time >= start) & (time < end), high, 0.0)


def skip_table(code_after=15, skip_end=90.15e-6, il_peak=0.2e-3):
    time = np.linspace(0, 100e-6, 200001)
    table = {name: np.zeros_like(time) for name in bench.VECTORS}
    table["time"] = time
    table["vbat"] = np.full_like(time, VDD)
    table["wake"] = pulse(time, 10.1e-6, 10.5e-6) + pulse(time, 90.1e-6, 90.6e-6)
    table["ready"] = pulse(time, 10.495e-6, 10.535e-6)
    table["skip"] = pulse(time, 10.35e-6, skip_end)
    table["harvest"] = pulse(time, 10.54e-6, 50.05e-6)
    table["i_lx"] = pulse(time, 10.2e-6, 10.3e-6, il_peak)
    # VC charged from 2.69 V to VBAT by SH, then 20 mV above it at the fastest fall of CVAR
    table["vc"] = np.interp(time, [0, 10.54e-6, 11e-6, 30e-6, 50e-6, 51e-6, 100e-6],
                            [2.69, 2.69, VDD, VDD + 0.02, VDD, 0.92, 0.92])
    table["vc"][time > 95e-6] = 4.0          # outside the swing, must not count
    # 50 nA from VBAT_CTL and 10 nA from VLOGIC inside the cycle, 1 uA outside it
    inside = (time >= TOPS[0]) & (time <= TOPS[1])
    table["i_ctl"] = np.where(inside, 50e-9, 1e-6)
    table["i_logic"] = np.where(inside, 10e-9, 1e-6)
    for bit in range(5):
        before = (15 >> bit) & 1
        after = (code_after >> bit) & 1
        table[f"code{bit}"] = np.where(time < 10.56e-6, before * VLOGIC, after * VLOGIC)
    return table


def figures(table):
    return skip.skip_figures(table, bench.Corner(VDD, VLOGIC), TOPS, MIN_TIME, 15)


def test_skip_figures_known_answer():
    result = figures(skip_table())
    assert result["wake_after_skip_us"] == pytest.approx(0.4, abs=1e-3)
    assert result["control_current_na"] == pytest.approx(60.0, rel=1e-3)
    assert result["vc_peak_v"] == pytest.approx(VDD + 0.02, abs=1e-4)
    assert result["vc_peak_above_vbat_mv"] == pytest.approx(20.0, abs=0.1)
    assert result["vc_at_skip_v"] == pytest.approx(2.69, abs=1e-6)
    assert result["sh_closing_us"] == pytest.approx(0.44, abs=1e-3)
    assert result["code_after_skip"] == 15
    assert result["code_kept"] == 1
    assert result["skip_held"] == 1


def test_skip_cleared_at_wake_fall_is_seen():
    result = figures(skip_table(skip_end=10.507e-6))
    assert result["skip_held"] == 0


def test_stepped_code_is_seen():
    result = figures(skip_table(code_after=16))
    assert result["code_after_skip"] == 16
    assert result["code_kept"] == 0


def test_topup_that_ran_is_not_a_skip():
    with pytest.raises(measure.MeasureError):
        figures(skip_table(il_peak=12e-3))


def test_missing_ready_fails():
    table = skip_table()
    table["ready"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        figures(table)


def test_sh_closing_before_ready_falls_fails():
    table = skip_table()
    table["harvest"] = pulse(table["time"], 10.5e-6, 50.05e-6)
    with pytest.raises(measure.MeasureError):
        figures(table)


def test_peak_stays_in_its_window():
    time = np.linspace(0, 1, 1001)
    signal = np.sin(2 * np.pi * time)
    assert measure.peak(time, signal, 0.0, 1.0) == pytest.approx((0.25, 1.0), abs=1e-3)
    assert measure.peak(time, signal, 0.3, 0.6) == pytest.approx((0.3, np.sin(0.6 * np.pi)), abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, signal, 0.6, 0.6)


def test_window_keeps_every_vector():
    table = skip_table()
    later = skip.window(table, 80e-6)
    assert set(later) == set(table)
    assert later["time"][0] >= 80e-6
    assert len(later["vc"]) == len(later["time"])
