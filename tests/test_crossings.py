import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402
import measure  # noqa: E402

ROWS = {
    "energize_delay": {"about": "energize comparator delay at 100 mV overdrive"},
    "vc_final_error": {"about": "|VC(Final) - VBAT| at the settled code, transistors"},
}


# BIAS SPREAD

def test_hand_ratio_gives_the_spread_at_the_corners():
    ss = {"temp": 0, "res": "high"}
    ff = {"temp": 70, "res": "low"}
    tt = {"temp": 27}
    assert crossings.hand_ratio(ss) == pytest.approx(0.74, abs=0.01)
    assert crossings.hand_ratio(ff) == pytest.approx(1.50, abs=0.02)
    assert crossings.hand_ratio(tt) == pytest.approx(1.0)


def test_tc_factor_lowers_the_cold_current_and_raises_the_hot():
    assert crossings.tc_factor(0) == pytest.approx(1 / 1.0675)
    assert crossings.tc_factor(70) == pytest.approx(1 / 0.8925)
    assert crossings.tc_factor(27) == pytest.approx(1.0)


def test_on_time_margin_adds_the_slower_delay_and_shortens_the_hot_limit():
    longest, limit = crossings.on_time_margin(108.5, 5.0, 7.0, 189.3, 70)
    assert longest == pytest.approx(110.5)
    assert limit == pytest.approx(189.3 * 0.8925)
    cold_longest, cold_limit = crossings.on_time_margin(108.5, 7.0, 5.0, 189.3, 0)
    assert cold_longest == pytest.approx(106.5)
    assert cold_limit == pytest.approx(189.3 * 1.0675)


def test_on_time_margin_rejects_a_missing_figure():
    with pytest.raises(crossings.CrossingError):
        crossings.on_time_margin(108.5, 0.0, 7.0, 189.3, 70)


# SIGNOFF OUTPUT

def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "energize_delay,ss code=0,3.85,ns,schematic\n"
                    "energize_delay,ss code=31,3.56,ns,schematic\n")
    values = crossings.read_values(path)
    assert values == {("energize_delay", "ss code=0"): 3.85, ("energize_delay", "ss code=31"): 3.56}


def test_read_values_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nenergize_delay,ss,three\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(path)
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path / "absent.csv")


def test_read_status_by_row(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                    "|---|---|---|---|---|---|---|---|\n"
                    "| energize comparator delay at 100 mV overdrive | at most 6 | 4.2 | ns | ss | 3.9 | 4.2 "
                    "| met on the schematic |\n"
                    "| \\|VC(Final) - VBAT\\| at the settled code, transistors | at most 100 | 120 | mV | ss |"
                    " 120 | 120 | missed |\n")
    status = crossings.read_status(path, ROWS)
    assert status == {"energize_delay": "met on the schematic", "vc_final_error": "missed"}
    assert crossings.verdict(status["energize_delay"]) == "pass"
    assert crossings.verdict(status["vc_final_error"]) == "FAIL"
    assert crossings.verdict("not measured: 2 of 2 runs gave no value") == "void"


def test_read_status_without_a_known_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Status |\n| something else | met |\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_status(path, ROWS)


def test_read_printed_takes_the_first_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("delay_ns = 3.07034\nbias_ua = 0.95286\nnoise\ndelay_ns = 9.9\n")
    assert crossings.read_printed(path, ["delay_ns", "bias_ua"]) == {"delay_ns": 3.07034, "bias_ua": 0.95286}


def test_read_printed_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("delay_ns = 3.1.2\nbias_ua =\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_printed(path, ["delay_ns"])
    with pytest.raises(crossings.CrossingError):
        crossings.read_printed(path, ["bias_ua"])
    with pytest.raises(crossings.CrossingError):
        crossings.read_printed(tmp_path / "absent.log", ["delay_ns"])


def test_worst_of_in_both_orders():
    assert crossings.worst_of([3.5, 4.2]) == 4.2
    assert crossings.worst_of([4.2, 3.5]) == 4.2
    assert crossings.worst_of([76.5, 91.0], largest=False) == 76.5
    assert crossings.worst_of([91.0, 76.5], largest=False) == 76.5
    with pytest.raises(crossings.CrossingError):
        crossings.worst_of([])


# TOP-UP WAVEFORMS

def topup_table(wake_after=0.1e-6, lx_after=0.35e-6):
    start = crossings.TOPUP_START
    time = start + np.linspace(-10e-6, 2e-6, 120001)
    vdd = 3.5
    wake = np.where(time > start + wake_after, vdd, 0.0)
    i_lx = np.clip((time - start - lx_after) * 0.25e6, 0, 15e-3)           # 0.25 mA/ns from SP on
    i_ctl = np.full_like(time, 20e-9) + np.where((time > start) & (time < start + 1e-6), 10e-6, 0.0)
    return {"time": time, "wake": wake, "i_lx": i_lx, "i_ctl": i_ctl, "i_logic": np.zeros_like(time)}, vdd


def test_wake_delay_of_a_known_waveform():
    table, vdd = topup_table()
    assert crossings.wake_delay_ns(table, vdd) == pytest.approx(250.8, abs=0.2)


def test_wake_delay_without_sp_on_fails():
    table, vdd = topup_table()
    table["i_lx"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        crossings.wake_delay_ns(table, vdd)
    table, vdd = topup_table()
    table["wake"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        crossings.wake_delay_ns(table, vdd)


def test_topup_control_charge_above_idle():
    table, _ = topup_table()
    charge_pc, idle_na = crossings.topup_control_pc(table)
    assert idle_na == pytest.approx(20.0, rel=1e-3)
    assert charge_pc == pytest.approx(10.0, rel=1e-3)


# RUNS

def test_signoff_runs_the_schematic(tmp_path, monkeypatch):
    calls = []
    def run(command, **kwargs):
        calls.append(command)
        return crossings.subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(crossings.subprocess, "run", run)
    crossings.signoff_sim("bias", "ss_4v1", tmp_path / "bias" / "ss_4v1", ["vdd=4.1"])
    command = calls[0]
    assert "--schematic" in command
    assert command[command.index("--corner") + 1] == "ss_4v1"
    assert command[command.index("--at") + 1] == "vdd=4.1"
