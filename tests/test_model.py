import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
from model import circuit, loop, power_stage  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.topup import ideal_slope, topup  # noqa: E402

VBAT = 3.5


def lossless():
    return Parameters(
        vbat=VBAT, vlogic=1.8, tap_low=0.5 * VBAT, tap_high=0.9 * VBAT, offset_code_low=8, offset_code_high=24,
        energize_offset_low=0.0, energize_offset_high=0.0,
        energize_noise=0.0, trip_to_sp_off=0.0, r_sp=0.0, r_sn=1e-3, c_sw=1e-18, v_diode=0.7,
        dead_time=0.0, zero_threshold=0.0, zero_delay=0.0, zero_to_sn_off=0.0, drive_charge=0.0,
        latch_offset=0.0, latch_noise=0.0, latch_memory=0.0, idle_current=0.0, wake_charge=0.0,
        shifter_charge=0.0, leakage_closed=0.0, leakage_open=0.0, drain_open=0.0, c_vc=circuit.C_VC,
        c_sw_reset=0.0)


def lossy():
    return replace(lossless(), r_sp=5.0, r_sn=2.5, trip_to_sp_off=6e-9, dead_time=2e-9, c_sw=3e-12,
                   c_sw_reset=2e-12, drive_charge=20e-12, idle_current=20e-9)


def without_esr(monkeypatch):
    monkeypatch.setattr(circuit, "R_L", 0.0)
    monkeypatch.setattr(circuit, "R_BOND", 0.0)


# TOP-UP
def test_lossless_topup_keeps_energy(monkeypatch):
    without_esr(monkeypatch)
    p = lossless()
    c = circuit.CVAR_MAX + circuit.C_VC
    v0, code = 0.9, 10
    v_trip = p.tap(code)
    # energy from the cell at VBAT less the energy on C gives LX's energy at the trip
    inductor = c * (VBAT * (v_trip - v0) - 0.5 * (v_trip ** 2 - v0 ** 2))
    expected = np.sqrt(v_trip ** 2 + 2 * inductor / c)
    result = topup(p, code, v0)
    assert result.vc_final == pytest.approx(expected, abs=1e-3)
    assert result.vc_sp_off == pytest.approx(v_trip, abs=1e-4)


def test_delay_overshoot_follows_the_slope(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossless(), trip_to_sp_off=2e-9)
    v0, code = 0.92, 16
    slope = ideal_slope(VBAT, v0, p.tap(code))
    result = topup(p, code, v0)
    assert result.vc_sp_off - p.tap(code) == pytest.approx(slope * 2e-9, rel=0.05)
    assert result.vc_final > topup(lossless(), code, v0).vc_final


def test_sw_charge_is_shared_with_vc(monkeypatch):
    without_esr(monkeypatch)
    c = circuit.CVAR_MAX + circuit.C_VC
    no_sw = topup(replace(lossless(), dead_time=2e-9), 12, 0.9)
    with_sw = topup(replace(lossless(), dead_time=2e-9, c_sw=4e-12), 12, 0.9)
    assert with_sw.vc_final < no_sw.vc_final
    assert with_sw.vc_final > no_sw.vc_final * c / (c + 4e-12) - 0.005


def test_zero_threshold_sets_the_residual_current(monkeypatch):
    without_esr(monkeypatch)
    # SW = -i R_SN reaches -20 mV at 10 mA, so SN opens early with that current left
    early = topup(replace(lossless(), zero_threshold=-0.02, r_sn=2.0), 12, 0.9)
    assert early.residual_current == pytest.approx(0.01, rel=0.05)
    assert early.vc_final < topup(lossless(), 12, 0.9).vc_final - 0.1


def test_remnant_above_the_tap_skips():
    p = lossless()
    result = topup(p, 0, p.tap(0) + 0.05)
    assert result.skipped
    assert result.vc_final == pytest.approx(p.tap(0) + 0.05)


def test_offset_is_interpolated_in_code(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossless(), energize_offset_low=0.010, energize_offset_high=0.018)
    assert p.energize_offset(8) == pytest.approx(0.010)
    assert p.energize_offset(24) == pytest.approx(0.018)
    assert p.energize_offset(14) == pytest.approx(0.013)
    assert p.energize_offset(0) == pytest.approx(0.006)
    # the trip point moves up by the offset at its own code
    assert topup(p, 14, 0.9).vc_sp_off - p.tap(14) == pytest.approx(0.013, abs=1e-4)
    assert topup(p, 24, 0.9).vc_sp_off - p.tap(24) == pytest.approx(0.018, abs=1e-4)


def test_higher_code_gives_higher_final():
    p = replace(lossless(), r_sp=5.0, r_sn=2.5, trip_to_sp_off=5e-9, dead_time=2e-9, c_sw=3e-12)
    finals = [topup(p, code, 0.92).vc_final for code in (10, 11, 12)]
    steps = np.diff(finals)
    assert np.all(steps > 0)
    tap_step = 0.4 * VBAT / 31
    assert np.all(steps > 0.5 * tap_step) and np.all(steps < 2 * tap_step)


# CONTROLLER
def test_cold_controller_ignores_first_decision_and_halves():
    controller = loop.Controller.cold()
    codes = []
    for above in (True, False, True, True, False, False):
        controller.decide(above, skipped=False)
        codes.append(controller.code)
    assert codes == [16, 24, 20, 18, 19, 20]


def test_controller_skip_keeps_code_and_saturates():
    controller = loop.Controller.warm(30)
    controller.decide(False, skipped=False)
    controller.decide(False, skipped=True)
    assert controller.code == 30
    for _ in range(3):
        controller.decide(False, skipped=False)
    assert controller.code == 31
    low = loop.Controller(code=1, step=4, ignore_next=False)
    low.decide(True, skipped=False)
    assert low.code == 0 and low.step == 2


def record_of(codes):
    record = loop.Record()
    record.cycles = [loop.Cycle(code, 0, 0, False, False, 0, 0, 0, 0, 0, 0) for code in codes]
    return record


def test_settled_pair_and_settling():
    record = record_of([16, 16, 8, 12, 14, 13] + [14, 13] * 10)
    assert record.settled_pair() == (13, 14)
    assert record.cycles_to_settle() == 4
    assert record_of([16, 8] + [12, 14] * 10).settled_pair() is None


# REMNANT AND LEAKAGE
def test_remnant_includes_the_sw_node():
    p = replace(lossless(), c_sw_reset=2e-12)
    _, remnant = loop.harvest(p, VBAT, circuit.CVAR_MAX, circuit.CVAR_MIN)
    assert remnant == pytest.approx(VBAT * 106e-12 / 397.4e-12, rel=1e-9)
    # 6.86 pF on SW lifts the remnant 44 mV above VBAT (Cmin + Cp) / (Cmax + Cp), 0.9206 V
    assert loop.remnant(VBAT, 4e-12 + 6.86e-12, 0.0) - 0.92058 == pytest.approx(0.044, abs=1e-3)
    smaller = replace(p, c_vc=1.2e-12)
    assert loop.harvest(smaller, VBAT, circuit.CVAR_MAX, circuit.CVAR_MIN)[1] == pytest.approx(
        VBAT * 103.2e-12 / 394.6e-12, rel=1e-9)


def test_drain_lowers_the_remnant_over_half_a_period():
    p = replace(lossless(), c_sw_reset=2e-12, drain_open=10e-9)
    _, remnant = loop.harvest(p, VBAT, circuit.CVAR_MAX, circuit.CVAR_MIN)
    lost = 10e-9 * circuit.PERIOD / 2 / 397.4e-12
    assert remnant == pytest.approx(VBAT * 106e-12 / 397.4e-12 - lost, rel=1e-9)
    assert lost == pytest.approx(9.68e-3, rel=1e-3)


def test_leakage_counts_each_state_for_half_a_period():
    closed = replace(lossless(), leakage_closed=20e-9)
    assert loop.leakage_energy(closed) == pytest.approx(3.5 * 20e-9 * 384.6e-6, rel=1e-3)
    both = replace(closed, leakage_open=2e-9)
    assert loop.leakage_energy(both) == pytest.approx(3.5 * 22e-9 * 384.6e-6, rel=1e-3)
    assert loop.leakage_energy(both) == pytest.approx(29.6e-12, rel=1e-2)


def test_leakage_comes_off_the_net_gain():
    p = lossy()
    leaky = replace(p, leakage_closed=20e-9, leakage_open=2e-9)
    assert loop.net_at_code(p, 14) - loop.net_at_code(leaky, 14) == pytest.approx(loop.leakage_energy(leaky))
    record = loop.run(leaky, 6, controller=loop.Controller.warm(14), noise=False)
    assert all(c.leakage == pytest.approx(29.6e-12, rel=1e-2) for c in record.cycles)


def test_net_at_code_is_the_loop_cycle_at_that_code():
    p = lossy()
    record = loop.run(p, 12, noise=False)
    for entry in record.cycles:
        assert entry.net == pytest.approx(loop.net_at_code(p, entry.code), rel=1e-9)
    assert loop.net_at_code(p, 12) != loop.net_at_code(p, 13)


# LATCH MEMORY
def test_latch_threshold_moves_with_the_last_decision():
    p = replace(lossless(), latch_offset=1e-3, latch_memory=12e-3)
    assert loop.latch_threshold(p, True) == pytest.approx(7e-3)
    assert loop.latch_threshold(p, False) == pytest.approx(-5e-3)


def test_memory_away_from_the_last_decision_alternates():
    # a memory of 2 V swamps VC(Final), so the memory alone decides
    p = replace(lossy(), latch_memory=2.0)
    assert [c.above for c in loop.run(p, 6, noise=False).cycles] == [True, False, True, False, True, False]
    sticky = replace(lossy(), latch_memory=-2.0)
    assert [c.above for c in loop.run(sticky, 6, noise=False).cycles] == [False] * 6
    assert [c.above for c in loop.run(sticky, 6, noise=False, previous_above=True).cycles] == [True] * 6


# POWER-STAGE RUN FIGURES
def synthetic_run():
    """A top-up with known switch resistances, SW capacitance and delays."""
    wake = power_stage.WAKE_TIME
    end = wake + 600e-9
    t = np.arange(0, end, 0.05e-9)
    vdd, c_sw, r_sp, r_sn, i_peak = 3.5, 3e-12, 5.0, 2.5, 0.015
    t_sp_on, t_cross, t_sp_off, t_sn_on, t_zero, t_sn_off = wake + np.array([80, 150, 157, 160, 195, 197]) * 1e-9
    t_strobe, t_ready = wake + 247e-9, wake + 248e-9
    il = np.interp(t, [0, t_sp_on, t_sp_off, t_sn_on, t_sn_off + 1e-9, end],
                   [0, 0, i_peak, i_peak, 0.001, 0])
    i_sp = np.where((t > t_sp_on) & (t < t_sp_off), il, 0.0)
    fall = t_sp_off + np.arange(0, 3.5, 0.01) * c_sw / i_peak
    sw = np.where(t < t_sp_on, 0.9, vdd - il * r_sp)
    sw = np.where(t >= t_sp_off, np.interp(t, fall, vdd - np.arange(0, 3.5, 0.01)), sw)
    sw = np.where(t >= fall[-1], -0.75, sw)
    sw = np.where(t >= t_sn_on, -il * r_sn, sw)
    sw = np.where(t >= t_sn_off, 3.5, sw)
    vc = np.interp(t, [0, t_sp_on, t_cross, wake + 280e-9, end], [0.9, 0.9, 2.4, 3.5, 3.5])

    def step(at, until=1.0):
        return np.where((t >= at) & (t < until), vdd, 0.0)

    zeros = np.zeros_like(t)
    table = {"time": t, "vc": vc, "sw": sw, "vbat": np.full_like(t, vdd), "i_lx": il,
             "wake": step(wake), "trip": step(t_cross + 5e-9), "zero": step(t_zero, t_sn_off + 2e-9),
             "en_energize": step(wake, wake + 210e-9), "en_zero": step(t_sn_on, t_sn_off), "strobe": step(t_strobe),
             "ready": step(t_ready), "skip": zeros, "sp_gate": vdd - step(t_sp_on, t_sp_off),
             "sn_gate": step(t_sn_on, t_sn_off), "i_spa": i_sp / 2, "i_spb": i_sp / 2, "i_sn": zeros}
    for name in power_stage.DRIVERS_FROM_VBAT:
        table[f"i_{name}"] = np.full_like(t, 1e-6)
    for name in power_stage.SUPPLIES:
        table[f"i_ctl_{name}"] = np.full_like(t, 2e-6)
    known = {"trip_to_sp_off_s": t_sp_off - t_cross, "dead_time_s": t_sn_on - t_sp_off,
             "zero_to_sn_off_s": t_sn_off - t_zero, "r_sp_ohm": r_sp, "r_sn_ohm": r_sn, "c_sw_f": c_sw,
             "v_diode_v": 0.75}
    return table, known


def test_power_stage_figures_of_a_known_run():
    table, known = synthetic_run()
    result = power_stage.figures(table, 3.5, 2.4)
    for name, value in known.items():
        assert result[name] == pytest.approx(value, rel=0.05), name
    assert result["drive_charge_c"] == pytest.approx(7e-6 * 600e-9, rel=0.01)
    assert result["idle_bias_a"] == pytest.approx(2e-6)
    assert result["wake_to_ready_s"] == pytest.approx(248e-9, rel=0.01)


def test_power_stage_figures_refuse_a_run_without_zero():
    table, _ = synthetic_run()
    table["zero"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        power_stage.figures(table, 3.5, 2.4)


def test_power_stage_figures_refuse_a_run_without_current():
    table, _ = synthetic_run()
    table["i_lx"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        power_stage.figures(table, 3.5, 2.4)
