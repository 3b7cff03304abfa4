import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from harvester_bench import Corner  # noqa: E402
from model import blocks, power_stage  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

NOISE = """\
onoise_total = 3.0e-09
onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5 = -1.0e-09
onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.id = -1.5e-09
onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.1overf = 0.5e-09
onoise_total.m.xdut.xin.msky130_fd_pr__nfet_g5v0d10v5 = 3.0e-09
onoise_total.m.xdut.xin.msky130_fd_pr__nfet_g5v0d10v5.id = 3.0e-09
onoise_total_r.xdut.xr1.rbody = 1.0e-09
onoise_total_r.xdut.xr1.rbody_thermal = 1.0e-09
onoise_total_r.xdut.xr1.rbody_1overf = 0.0
inoise_total = 7.0e-07
inoise_total.m.xdut.xin.msky130_fd_pr__nfet_g5v0d10v5 = 7.0e-07
inoise_total.m.xdut.xin.msky130_fd_pr__nfet_g5v0d10v5.id = 7.0e-07
"""


def log(name):
    return (CASES / name).read_text()


# FIGURES

def test_figures_of_a_zero_current_run():
    figures = blocks.parse_figures(log("block_zero.log"), blocks.zero_names() + ["cpu_s"])
    zero = blocks.zero_figures(figures, Corner(3.5, 1.8))
    assert len(zero["thresholds_v"]) == 32
    assert zero["thresholds_v"][0] == -0.041729 and zero["thresholds_v"][31] == 0.00397206
    assert zero["threshold_v"] == zero["thresholds_v"][16] == -0.0123558
    assert zero["delay_s"] == 1.30944e-8 and zero["cpu_s"] == 25.3
    # a higher trim trips later, at every step of this run
    assert all(later > earlier for earlier, later in zip(zero["thresholds_v"], zero["thresholds_v"][1:]))


def test_zero_current_run_with_a_missing_trim_fails():
    text = log("block_zero.log").replace("threshold_17_v = -0.0109092\n", "threshold_17_v =\n")
    with pytest.raises(measure.MeasureError, match="threshold_17_v is missing"):
        blocks.parse_figures(text, blocks.zero_names() + ["cpu_s"])


def test_zero_high_as_sw_crosses_fails():
    figures = blocks.parse_figures(log("block_zero.log"), blocks.zero_names() + ["cpu_s"])
    figures["zero_at_crossing_v"] = 3.4
    with pytest.raises(measure.MeasureError, match="already high"):
        blocks.zero_figures(figures, Corner(3.5, 1.8))


def test_negative_figures_keep_their_sign():
    figures = blocks.parse_figures(log("block_latch.log"), ["fall_decision_v"])
    assert figures["fall_decision_v"] == -6.43869e-6
    assert blocks.parse_figures("offset_v = -1.5E-03\n", ["offset_v"]) == {"offset_v": -1.5e-3}


def test_missing_figure_fails():
    with pytest.raises(measure.MeasureError, match="offset_v is missing"):
        blocks.parse_figures(log("block_zero.log"), ["threshold_00_v", "offset_v"])


def test_empty_figure_fails():
    # ngspice echoes an undefined vector as nothing
    with pytest.raises(measure.MeasureError, match="delay_s is missing"):
        blocks.parse_figures("Error: &delay_s: no such variable.\ndelay_s =\n", ["delay_s"])


@pytest.mark.parametrize("value", ["8.37O57E-09", "$&delay_s", "nan", "-inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(measure.MeasureError, match="delay_s"):
        blocks.parse_figures(f"delay_s = {value}\n", ["delay_s"])


def test_offset_at_one_code_missing_fails():
    # a failed meas at the second code leaves its let undefined and the echo empty
    text = "offset_low_v = 0.014988\nError: no such vector vc_trip_high\noffset_high_v =\n"
    with pytest.raises(measure.MeasureError, match="offset_high_v is missing"):
        blocks.parse_figures(text, ["offset_low_v", "offset_high_v"])


def test_figure_printed_twice_fails():
    with pytest.raises(measure.MeasureError, match="printed 2 times"):
        blocks.parse_figures("delay_s = 1e-9\ndelay_s = 2e-9\n", ["delay_s"])


# NOISE

def test_noise_sources_leave_out_device_totals():
    sources = blocks.noise_sources(NOISE)
    assert sources == {
        "onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.id": -1.5e-9,
        "onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.1overf": 0.5e-9,
        "onoise_total.m.xdut.xin.msky130_fd_pr__nfet_g5v0d10v5.id": 3.0e-9,
        "onoise_total_r.xdut.xr1.rbody_thermal": 1.0e-9,
        "onoise_total_r.xdut.xr1.rbody_1overf": 0.0,
    }
    assert blocks.noise_sources(NOISE, "inoise") == {"inoise_total.m.xdut.xin.msky130_fd_pr__nfet_g5v0d10v5.id": 7e-7}


def test_negative_sources_are_dropped():
    assert blocks.positive_noise(blocks.noise_sources(NOISE)) == pytest.approx(4.5e-9)
    assert blocks.input_noise(NOISE, 2.0) == pytest.approx(math.sqrt(4.5e-9) / 2)


def test_latch_noise_of_a_run():
    sources = blocks.noise_sources(log("block_latch.log"), "inoise")
    assert "inoise_total.m.xdut.xmip.msky130_fd_pr__nfet_g5v0d10v5.id" in sources
    assert "inoise_total.m.xdut.xmip.msky130_fd_pr__nfet_g5v0d10v5" not in sources
    assert math.sqrt(blocks.positive_noise(sources)) == pytest.approx(458.173e-6, rel=1e-5)


def test_lost_noise_line_fails():
    text = NOISE.replace("onoise_total.m.xdut.xsw.msky130_fd_pr__nfet_g5v0d10v5.1overf = 0.5e-09\n", "")
    with pytest.raises(measure.MeasureError, match="add up"):
        blocks.noise_sources(text)


def test_noise_without_sqrnoise_fails():
    text = NOISE.replace("= -1.5e-09", "= -nan")
    with pytest.raises(measure.MeasureError, match="not finite"):
        blocks.noise_sources(text)


def test_garbled_noise_line_fails():
    with pytest.raises(measure.MeasureError, match="garbled"):
        blocks.noise_sources(NOISE.replace("= 0.5e-09", "= 0.5e-0x9"))


def test_missing_noise_fails():
    with pytest.raises(measure.MeasureError):
        blocks.noise_sources("onoise_total = 1e-9\n")
    with pytest.raises(measure.MeasureError, match="onoise_total is missing"):
        blocks.noise_sources(NOISE.replace("onoise_total = 3.0e-09\n", ""))
    with pytest.raises(measure.MeasureError, match="gain"):
        blocks.input_noise(NOISE, 0.0)


# LATCH FLIPS

def staircase_decisions(levels, previous, after_low, after_high):
    """Decisions of a latch whose threshold depends on its previous decision."""
    decisions = []
    for level in levels:
        previous = level > (after_high if previous else after_low)
        decisions.append(previous)
    return decisions


def test_offset_and_memory_of_a_latch():
    up = [k * 0.5e-3 for k in range(-4, 5)]
    down = up[::-1]
    up_decisions = staircase_decisions(up, False, -0.4e-3, 0.8e-3)
    down_decisions = staircase_decisions(down, True, -0.4e-3, 0.8e-3)
    assert up_decisions == [False] * 4 + [True, False, True, True, True]
    offset, memory = blocks.latch_offset(up, up_decisions, down, down_decisions)
    assert offset == pytest.approx(0.25e-3)
    assert memory == pytest.approx(1.0e-3)


def test_memory_of_a_latch_that_keeps_its_decision():
    up = [k * 0.5e-3 for k in range(-4, 5)]
    down = up[::-1]
    up_decisions = staircase_decisions(up, False, 0.8e-3, -0.4e-3)
    down_decisions = staircase_decisions(down, True, 0.8e-3, -0.4e-3)
    offset, memory = blocks.latch_offset(up, up_decisions, down, down_decisions)
    assert offset == pytest.approx(0.25e-3)
    assert memory == pytest.approx(-1.0e-3)


def test_staircase_strobes_follow_a_long_reset():
    schedule, count = blocks.strobe_schedule()
    assert count == 31 and len(schedule) == 3 + 2 * count
    times = [t for t, _, _, _ in schedule]
    gaps = [later - earlier for earlier, later in zip(times[2:], times[3:])]
    assert min(gaps) > 0.999 * blocks.STAIR_PERIOD and max(gaps) < blocks.STAIR_PERIOD + 0.1e-6
    assert [width for _, _, _, width in schedule[3:]] == [blocks.STAIR_WIDTH] * (2 * count)
    levels = [level for _, level, _, _ in schedule[3:]]
    assert levels[0] == pytest.approx(-15e-3) and levels[count - 1] == pytest.approx(15e-3)
    assert levels[count:] == levels[count - 1::-1]


def test_staircase_that_starts_flipped_fails():
    levels = [-1e-3, 0.0, 1e-3]
    with pytest.raises(measure.MeasureError, match="not low"):
        blocks.flip_point(levels, [True, True, True], False)


def test_staircase_that_never_flips_fails():
    levels = [-1e-3, 0.0, 1e-3]
    with pytest.raises(measure.MeasureError, match="stayed low"):
        blocks.flip_point(levels, [False, False, False], False)


# LEAKAGE

def leakage_log():
    return blocks.parse_figures(log("block_leakage.log"), blocks.leakage_names() + ["cpu_s"])


def test_leakage_of_a_run():
    result = blocks.leakage_figures(leakage_log(), 3.5, 0.9206)
    # SH closed: the VBAT pin and everything VC draws
    assert result["closed_a"] == pytest.approx(3.76151e-11 + 5.5789e-10)
    assert result["open_a"] == pytest.approx((3.9334e-11 + 5.78289e-11) / 2)
    assert result["drain_a"] == pytest.approx((5.60065e-10 + 1.69765e-10) / 2)
    # 4.78 pC leaves SW across the 2.58 V ramp, pad included
    assert result["c_sw_f"] == pytest.approx(1.854e-12, rel=1e-3)
    assert result["c_vc_f"] == pytest.approx(1.071e-12, rel=1e-3)


def test_leakage_that_has_not_settled_fails():
    for late in (1.0e-10, 3.0e-11):
        figures = leakage_log()
        figures["open_low_power_late_a"] = late
        with pytest.raises(measure.MeasureError, match="open_low_power.*not settled"):
            blocks.leakage_figures(figures, 3.5, 0.9206)


def test_leakage_without_bias_fails():
    figures = leakage_log()
    figures["closed_ready_v"] = 0.02
    with pytest.raises(measure.MeasureError, match="BIAS_READY low in state closed"):
        blocks.leakage_figures(figures, 3.5, 0.9206)


def test_leakage_of_a_false_operating_point_fails():
    # the open state at ss and 3.5 V once settled with 137 uA out of VC
    figures = leakage_log()
    figures["open_high_vc_early_a"] = figures["open_high_vc_late_a"] = -1.369568e-4
    with pytest.raises(measure.MeasureError, match="open_high_vc is -0.000137 A, a false operating point"):
        blocks.leakage_figures(figures, 3.5, 0.9206)


def test_leakage_ramp_with_the_wrong_sign_fails():
    figures = leakage_log()
    figures["ramp_sw_c"] = 4.78222e-12
    with pytest.raises(measure.MeasureError, match="SW capacitance"):
        blocks.leakage_figures(figures, 3.5, 0.9206)


def test_leakage_log_with_a_missing_figure_fails():
    text = log("block_leakage.log").replace("open_high_vc_late_a = 5.60065E-10\n", "")
    with pytest.raises(measure.MeasureError, match="open_high_vc_late_a is missing"):
        blocks.parse_figures(text, blocks.leakage_names())


# EARLY THRESHOLD

def test_early_threshold_of_a_run():
    early = power_stage.early_figures(log("block_early.log"), 3.5)
    # clear at 0.503 mA, set at 0.654 mA
    assert early["threshold_a"] == pytest.approx((0.502855e-3 + 0.65354e-3) / 2)
    assert early["bracket_a"] == pytest.approx(0.65354e-3 - 0.502855e-3)
    assert [run["early"] for run in early["runs"]] == [True, False, False, True]
    assert early["runs"][1]["sw_min_v"] == -0.218447


def test_early_set_below_a_clear_current_fails():
    # EARLY set at 0.20 mA and clear at 0.50 mA
    text = log("block_early.log").replace("-0.218447 -1.41351E-06", "-0.218447 3.49")
    with pytest.raises(measure.MeasureError, match="clear at 0.50 mA but set at 0.20 mA"):
        power_stage.early_figures(text, 3.5)


def test_early_never_set_fails():
    text = log("block_early.log")
    text = text.replace("-0.447439 3.49985", "-0.447439 0.0").replace("-0.370195 3.49949", "-0.370195 0.0")
    with pytest.raises(measure.MeasureError, match="clear in every run"):
        power_stage.early_figures(text, 3.5)


def test_early_run_missing_or_garbled_fails():
    text = log("block_early.log")
    with pytest.raises(measure.MeasureError, match="3 bisection runs"):
        power_stage.early_figures(text.replace("early_run 2 ", "early_rnu 2 "), 3.5)
    # a failed meas leaves its echo empty, which the line pattern does not take
    with pytest.raises(measure.MeasureError, match="3 bisection runs"):
        power_stage.early_figures(text.replace("0.000502855 3.43636", "3.43636"), 3.5)
    with pytest.raises(measure.MeasureError, match="garbled"):
        power_stage.early_figures(text.replace("0.000502855", "0.0005O2855"), 3.5)
    with pytest.raises(measure.MeasureError, match="not finite"):
        power_stage.early_figures(text.replace("0.000502855", "nan"), 3.5)


def test_ports_of_a_netlist():
    text = log("model_ports.spice")
    ports = blocks.subckt_ports(text, "power_stage")
    assert len(ports) == 18 and ports[:2] == ["VBAT", "VBAT_CTL"] and ports[-3:] == ["SKIP", "VC_LOW", "EARLY"]
    assert blocks.subckt_ports(text, "bias")[-1] == "BIAS_READY"
    nodes = blocks.leakage_instance(ports)
    assert nodes[:5] == ["power", "stage_ctl", "0", "sw", "vc"] and nodes[-2:] == ["vc_low", "early"]


def test_power_stage_instance_follows_its_ports():
    ports = blocks.subckt_ports(log("model_ports.spice"), "power_stage")
    line = power_stage.stage_instance(ports)
    assert line.split()[1:4] == ["vbat_pin", "ctl_stage", "0"]
    assert line.split()[-3:] == ["vc_low_h", "early_h", "power_stage"]
    # the old power stage, without EARLY, and one with a port these runs do not know
    with pytest.raises(measure.MeasureError, match="no port EARLY"):
        power_stage.stage_instance(ports[:-1])
    with pytest.raises(measure.MeasureError, match="port ZTRIM0"):
        power_stage.stage_instance(ports + ["ZTRIM0"])


def test_missing_cell_or_unknown_port_fails():
    with pytest.raises(measure.MeasureError, match="no subcircuit power_switches"):
        blocks.subckt_ports(log("model_ports.spice"), "power_switches")
    with pytest.raises(measure.MeasureError, match="port ZTRIM0"):
        blocks.leakage_instance(["VBAT", "ZTRIM0"])


# RUNS

def test_runs_need_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(measure.MeasureError, match="SIGNOFF_HEADER"):
        blocks.header("title")


# SW CLAMPS AND SD
def clamp_ramp(vdd=3.5, r_sd=650.0, drop=0.7, r_on=10.0):
    """A ramp of SW with SD of r_sd to VC at VBAT and two diodes of a fixed drop and on-resistance."""
    sw = np.linspace(blocks.CLAMP_LOW, vdd + blocks.CLAMP_ABOVE, 400)
    sd = (sw - vdd) / r_sd
    lost = np.maximum(sw - vdd - drop, 0) / r_on + np.minimum(sw + drop, 0) / r_on
    return {"sw": sw, "i_sw": sd + lost, "i_vc": sd, "bias_ready": np.full_like(sw, vdd)}


def test_clamp_figures_split_sd_from_the_clamps():
    figures = blocks.clamp_figures(clamp_ramp(), 3.5)
    sw, lost, sd = (np.array(figures[name]) for name in ("sw_v", "lost_a", "sd_a"))
    assert np.all(np.diff(sw) == pytest.approx(blocks.CLAMP_STEP))
    assert np.interp(4.5, sw, sd) == pytest.approx(1.0 / 650, rel=1e-3)
    assert np.interp(4.5, sw, lost) == pytest.approx(0.3 / 10, rel=1e-3)
    assert np.interp(-0.8, sw, lost) == pytest.approx(-0.1 / 10, rel=1e-3)
    assert np.interp(2.0, sw, lost) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.update(bias_ready=np.zeros_like(t["sw"])), "BIAS_READY low"),
    (lambda t: t.update({name: t[name][:200] for name in t}), "covers"),
    (lambda t: t.update(i_vc=t["i_vc"] * 1e-3, i_sw=t["i_sw"] - 0.999 * t["i_vc"]), "SD carries"),
    (lambda t: t.update(i_sw=t["i_sw"] - np.where(t["sw"] > 2.0, 1e-4, 0.0)), "falls as SW rises"),
    (lambda t: t.update(sw=t["sw"][::-1]), "does not rise"),
])
def test_clamp_figures_refuse_a_broken_ramp(change, message):
    table = clamp_ramp()
    change(table)
    with pytest.raises(measure.MeasureError, match=message):
        blocks.clamp_figures(table, 3.5)
