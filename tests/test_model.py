import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop_model  # noqa: E402
import measure  # noqa: E402
from model import circuit, loop, power_stage  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.topup import BLANKING, after_sn_off, early, ideal_slope, topup  # noqa: E402

VBAT = 3.5
MID = 16
# 1 mV a trim code from -20 mV, so with R_SN at 2 ohm each code leaves 0.5 mA less in LX
RAMP = [-0.020 + 0.001 * trim for trim in range(32)]


def clamps(vbat=VBAT, r_sd=650.0, drop=0.7, r_on=5.0):
    """SW clamp tables of an SD resistor and two diodes of a fixed drop and on-resistance."""
    sw = np.arange(-1.0, vbat + 1.5, 0.01)
    lost = np.maximum(sw - vbat - drop, 0) / r_on + np.minimum(sw + drop, 0) / r_on
    return {"clamp_sw": sw.tolist(), "clamp_lost": lost.tolist(), "clamp_sd": ((sw - vbat) / r_sd).tolist()}


def lossless():
    return Parameters(
        vbat=VBAT, vlogic=1.8, tap_low=0.5 * VBAT, tap_high=0.9 * VBAT, offset_code_low=8, offset_code_high=24,
        energize_offset_low=0.0, energize_offset_high=0.0,
        energize_noise=0.0, trip_to_sp_off=0.0, r_sp=0.0, r_sn=1e-3, c_sw=1e-15, v_diode=0.7,
        dead_time=0.0, zero_thresholds=[0.0] * 32, zero_delay=0.0, zero_to_sn_off=0.0, early_current=0.8e-3,
        drive_charge=0.0, sn_off_to_sd=4e-9, sn_off_to_strobe=50e-9, **clamps(),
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
    result = topup(p, code, MID, v0)
    assert result.vc_final == pytest.approx(expected, abs=1e-3)
    assert result.vc_sp_off == pytest.approx(v_trip, abs=1e-4)


def test_delay_overshoot_follows_the_slope(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossless(), trip_to_sp_off=2e-9)
    v0, code = 0.92, 16
    slope = ideal_slope(VBAT, v0, p.tap(code))
    result = topup(p, code, MID, v0)
    assert result.vc_sp_off - p.tap(code) == pytest.approx(slope * 2e-9, rel=0.05)
    assert result.vc_final > topup(lossless(), code, MID, v0).vc_final


def test_sw_charge_is_shared_with_vc(monkeypatch):
    without_esr(monkeypatch)
    c = circuit.CVAR_MAX + circuit.C_VC
    no_sw = topup(replace(lossless(), dead_time=2e-9), 12, MID, 0.9)
    with_sw = topup(replace(lossless(), dead_time=2e-9, c_sw=4e-12), 12, MID, 0.9)
    assert with_sw.vc_final < no_sw.vc_final
    assert with_sw.vc_final > no_sw.vc_final * c / (c + 4e-12) - 0.005


def test_pair_keeps_its_charge_less_what_returns_to_the_cell(monkeypatch):
    without_esr(monkeypatch)
    # SD closes long before the strobe, so SW ends at VC
    p = replace(lossy(), sn_off_to_strobe=300e-9)
    c = circuit.CVAR_MAX + circuit.C_VC
    for current in (-4e-3, -1e-3):
        vc, returned = after_sn_off(p, c, VBAT, current)
        assert returned > 0
        sw = -current * p.r_sn
        assert vc == pytest.approx((c * VBAT + p.c_sw * sw - returned) / (c + p.c_sw), abs=0.2e-3)


def test_reversed_current_returns_its_energy_over_the_clamp(monkeypatch):
    without_esr(monkeypatch)
    # VC is stiff and SD stays open, so LX rings SW up from VSS to the clamp
    # at VBAT + 0.7 V and then empties into the cell across 0.7 V
    p = replace(lossy(), sn_off_to_sd=300e-9, sn_off_to_strobe=300.001e-9, **clamps(r_on=1.0))
    current = -4e-3
    sw = -current * p.r_sn
    at_clamp = current ** 2 + p.c_sw / circuit.L * ((sw - VBAT) ** 2 - 0.7 ** 2)
    vc, returned = after_sn_off(p, 1e-6, VBAT, current)
    assert returned == pytest.approx(circuit.L * at_clamp / (2 * 0.7), rel=0.03)
    assert vc == pytest.approx(VBAT - returned / 1e-6, abs=1e-4)


def test_late_trip_lowers_the_final_by_the_returned_charge(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossy(), zero_thresholds=RAMP, r_sn=2.0, sn_off_to_strobe=300e-9)
    on_time, late = topup(p, 12, 20, 0.9), topup(p, 12, 28, 0.9)
    assert on_time.returned_charge < 1e-12 < late.returned_charge
    assert late.residual_current == pytest.approx(-4e-3, abs=0.2e-3)
    # without the clamps the pair keeps that charge
    kept = topup(replace(p, **clamps(drop=100.0)), 12, 28, 0.9)
    assert kept.returned_charge == 0.0
    c = circuit.CVAR_MAX + circuit.C_VC + p.c_sw
    assert kept.vc_final - late.vc_final == pytest.approx(late.returned_charge / c, rel=0.01)


def test_zero_threshold_sets_the_residual_current(monkeypatch):
    without_esr(monkeypatch)
    # SW = -i R_SN reaches -20 mV at 10 mA, so SN opens early with that current left
    early = topup(replace(lossless(), zero_thresholds=[-0.02] * 32, r_sn=2.0), 12, MID, 0.9)
    assert early.residual_current == pytest.approx(0.01, rel=0.05)
    assert early.vc_final < topup(lossless(), 12, MID, 0.9).vc_final - 0.1


def test_remnant_above_the_tap_skips():
    p = lossless()
    result = topup(p, 0, MID, p.tap(0) + 0.05)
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
    assert topup(p, 14, MID, 0.9).vc_sp_off - p.tap(14) == pytest.approx(0.013, abs=1e-4)
    assert topup(p, 24, MID, 0.9).vc_sp_off - p.tap(24) == pytest.approx(0.018, abs=1e-4)


def test_higher_code_gives_higher_final():
    p = replace(lossless(), r_sp=5.0, r_sn=2.5, trip_to_sp_off=5e-9, dead_time=2e-9, c_sw=3e-12)
    finals = [topup(p, code, MID, 0.92).vc_final for code in (10, 11, 12)]
    steps = np.diff(finals)
    assert np.all(steps > 0)
    tap_step = 0.4 * VBAT / 31
    assert np.all(steps > 0.5 * tap_step) and np.all(steps < 2 * tap_step)


# CONTROLLER
def test_cold_controller_ignores_first_decision_and_halves():
    controller = loop.Controller.cold()
    codes = []
    for above in (True, False, True, True, False, False):
        controller.decide(above, early=False)
        codes.append(controller.code)
    assert codes == [16, 24, 20, 18, 19, 20]


def test_controller_skip_keeps_code_and_saturates():
    controller = loop.Controller.warm(30)
    controller.decide(False, early=False)
    controller.decide(False, early=False, skipped=True)
    assert controller.code == 30
    for _ in range(3):
        controller.decide(False, early=False)
    assert controller.code == 31
    low = loop.Controller(code=1, step=4, started=True)
    low.decide(True, early=False)
    assert low.code == 0 and low.step == 2


def test_cold_trim_steps_from_the_first_top_up_and_halves():
    # the trim steps at the ignored first decision too, later with EARLY
    controller = loop.Controller.cold()
    trims = []
    for early in (True, False, False, True, False, True):
        controller.decide(False, early)
        trims.append(controller.trim)
    assert trims == [24, 20, 18, 19, 18, 19]
    assert controller.trim_step == 1
    # the code counts five of the six decisions, 8 + 4 + 2 + 1 + 1 up, and saturates
    assert controller.code == 31


def test_warm_trim_loads_with_a_unit_step():
    controller = loop.Controller.warm(14, trim=9)
    assert (controller.code, controller.step, controller.trim, controller.trim_step) == (14, 1, 9, 1)
    controller.decide(True, early=True)
    assert (controller.code, controller.trim) == (14, 10)
    controller.decide(True, early=False)
    assert (controller.code, controller.trim) == (13, 9)


def test_skip_and_vc_low_keep_trim_and_step():
    controller = loop.Controller.cold()
    controller.decide(False, early=True, skipped=True)
    assert (controller.trim, controller.trim_step, controller.started) == (16, 8, False)
    # a VC-low top-up is the ignored first decision, and the trim waits for the next top-up
    controller.decide(False, early=True, vc_low=True)
    assert (controller.code, controller.trim, controller.trim_step, controller.started) == (16, 16, 8, True)
    controller.decide(False, early=True)
    assert (controller.code, controller.trim, controller.trim_step) == (24, 24, 4)
    controller.decide(False, early=False, skipped=True, vc_low=True)
    assert (controller.code, controller.trim, controller.trim_step) == (24, 24, 4)


def test_trim_saturates_at_both_ends():
    late = loop.Controller(trim=29, trim_step=4, started=True)
    late.decide(False, early=True)
    assert (late.trim, late.trim_step) == (31, 2)
    early = loop.Controller(trim=2, trim_step=8, started=True)
    early.decide(False, early=False)
    assert (early.trim, early.trim_step) == (0, 4)
    early.decide(False, early=False)
    assert early.trim == 0


def record_of(codes, trims=None):
    trims = trims or [16] * len(codes)
    record = loop.Record()
    record.cycles = [loop.Cycle(code, trim, 0, 0, False, False, False, False, 0, 0, 0, 0, 0, 0, 0)
                     for code, trim in zip(codes, trims)]
    return record


def test_settled_pair_and_settling():
    record = record_of([16, 16, 8, 12, 14, 13] + [14, 13] * 10)
    assert record.settled_pair() == (13, 14)
    assert record.cycles_to_settle() == 4
    assert record_of([16, 8] + [12, 14] * 10).settled_pair() is None


def test_settled_trims_and_settling():
    trims = [16, 24, 20, 18, 19] + [18, 19] * 10
    record = record_of([16] * len(trims), trims)
    assert record.settled_trims() == (18, 19)
    assert record.trim_cycles_to_settle() == 3
    # a trim held at one value has saturated
    assert record_of([16] * 20, [31] * 20).settled_trims() is None
    assert record_of([16] * 20, [0] * 20).settled_trims() is None
    assert record_of([16] * 20, [17, 19] * 10).settled_trims() is None


# ZERO-CURRENT TRIM
def test_residual_follows_the_threshold_of_the_trim(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossless(), zero_thresholds=RAMP, r_sn=2.0)
    for trim, expected in ((0, 10e-3), (10, 5e-3), (20, 0.0), (26, -3e-3)):
        assert topup(p, 12, trim, 0.9).residual_current == pytest.approx(expected, abs=0.05e-3), trim
    residuals = [topup(p, 12, trim, 0.9).residual_current for trim in range(32)]
    assert np.all(np.diff(residuals) < 0)


def test_delay_lowers_the_residual_at_the_de_energize_slope(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossless(), zero_thresholds=RAMP, r_sn=2.0)
    delayed = replace(p, zero_delay=6e-9, zero_to_sn_off=2e-9)
    # VC is near 2.3 V at code 12 from 0.9 V, so LX loses about 0.23 mA a ns
    start = topup(p, 12, 0, 0.9)
    slope = start.vc_final / circuit.L
    assert topup(delayed, 12, 0, 0.9).residual_current == pytest.approx(10e-3 - slope * 8e-9, abs=0.1e-3)


def test_early_uses_the_threshold_and_not_the_sign(monkeypatch):
    without_esr(monkeypatch)
    p = replace(lossless(), zero_thresholds=RAMP, r_sn=2.0, early_current=0.8e-3)
    # trim 18 leaves 1 mA, trim 19 leaves 0.5 mA: positive, yet under the threshold
    assert topup(p, 12, 18, 0.9).residual_current == pytest.approx(1e-3, abs=0.05e-3)
    assert early(p, topup(p, 12, 18, 0.9))
    assert not early(p, topup(p, 12, 19, 0.9))
    assert not early(p, topup(p, 12, 25, 0.9))
    assert not early(p, topup(p, 0, 18, p.tap(0) + 0.05))


def test_threshold_passed_while_blanked_is_seen_at_the_end_of_blanking(monkeypatch):
    without_esr(monkeypatch)
    # -0.2 V is 100 mA at 2 ohm, past the peak current, so ZERO is high as SN turns on
    p = replace(lossless(), zero_thresholds=[-0.2] * 32, r_sn=2.0)
    top = topup(p, 12, MID, 0.9)
    at_sn_on = topup(replace(p, zero_thresholds=[-1e-9] * 32), 12, MID, 0.9)
    assert top.deenergize_time == pytest.approx(BLANKING, rel=1e-6)
    assert top.residual_current > 5e-3 and at_sn_on.residual_current < 1e-4


def ramp_params():
    """Lossy parameters with a 1 mV trim step and EARLY at 0.8 mA."""
    return replace(lossy(), zero_thresholds=RAMP, zero_delay=6e-9, zero_to_sn_off=2e-9, early_current=0.8e-3)


def test_both_loops_settle_together_from_a_cold_start():
    p = ramp_params()
    record = loop.run(p, 40, noise=False)
    assert record.settled_pair() is not None and record.cycles_to_settle() < 20
    low, high = record.settled_trims()
    assert record.trim_cycles_to_settle() < 12
    # the later trim leaves under the EARLY threshold, the earlier one over it
    settled = record.cycles[-loop.SETTLE_WINDOW:]
    assert all(c.early == (c.trim == low) for c in settled)
    assert all(c.residual < p.early_current for c in settled if c.trim == high)
    assert all(p.early_current < c.residual < p.early_current + 0.6e-3 for c in settled if c.trim == low)
    assert abs(record.settled_residual()) < 1.5e-3


def test_swapped_early_sense_saturates_the_trim(monkeypatch):
    p = ramp_params()
    monkeypatch.setattr(loop, "early", lambda p, top: not early(p, top))
    record = loop.run(p, 40, noise=False)
    assert record.trims[-1] in (0, 31)
    assert record.settled_trims() is None


def test_reversed_trim_curve_saturates_the_trim():
    p = replace(ramp_params(), zero_thresholds=RAMP[::-1])
    record = loop.run(p, 40, noise=False)
    assert record.settled_trims() is None


def test_bench_fails_when_either_loop_has_not_settled():
    p = ramp_params()
    pair, settle, trims, trim_settle = loop_model.settling(loop.run(p, 40, noise=False))
    assert trims[1] == trims[0] + 1 and settle < 20 and trim_settle < 12
    with pytest.raises(measure.MeasureError, match="the trim did not settle"):
        loop_model.settling(loop.run(replace(p, zero_thresholds=RAMP[::-1]), 40, noise=False))
    codes = [16, 8] + [12, 14] * 10
    with pytest.raises(measure.MeasureError, match="the code did not settle"):
        loop_model.settling(record_of(codes, [12, 13] * 11))


def test_empty_cvar_is_a_vc_low_top_up_that_keeps_the_trim():
    record = loop.run(ramp_params(), 3, v_start=0.0, noise=False)
    first, second, _ = record.cycles
    assert first.vc_low and not second.vc_low
    assert first.trim == second.trim == MID
    assert record.cycles[2].trim != MID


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
    assert loop.net_at_code(p, 14, MID) - loop.net_at_code(leaky, 14, MID) == pytest.approx(loop.leakage_energy(leaky))
    record = loop.run(leaky, 6, controller=loop.Controller.warm(14), noise=False)
    assert all(c.leakage == pytest.approx(29.6e-12, rel=1e-2) for c in record.cycles)


def test_net_at_code_is_the_loop_cycle_at_that_code():
    p = lossy()
    record = loop.run(p, 12, noise=False)
    for entry in record.cycles:
        assert entry.net == pytest.approx(loop.net_at_code(p, entry.code, entry.trim), rel=1e-9)
    assert loop.net_at_code(p, 12, MID) != loop.net_at_code(p, 13, MID)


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
             "ready": step(t_ready), "skip": zeros, "early": step(t_sn_off + 3e-9),
             "sp_gate": vdd - step(t_sp_on, t_sp_off), "sn_gate": step(t_sn_on, t_sn_off),
             "sd_gate": vdd - step(t_sn_off + 3e-9), "i_spa": i_sp / 2,
             "i_spb": i_sp / 2, "i_sn": zeros}
    for name in power_stage.DRIVERS_FROM_VBAT:
        table[f"i_{name}"] = np.full_like(t, 1e-6)
    for name in power_stage.SUPPLIES:
        table[f"i_ctl_{name}"] = np.full_like(t, 2e-6)
    known = {"trip_to_sp_off_s": t_sp_off - t_cross, "dead_time_s": t_sn_on - t_sp_off,
             "zero_to_sn_off_s": t_sn_off - t_zero, "sn_off_to_sd_s": 3e-9, "r_sp_ohm": r_sp, "r_sn_ohm": r_sn, "c_sw_f": c_sw,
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
    assert result["wake_to_sn_off_s"] == pytest.approx(197e-9, rel=0.01)
    assert result["early"] is True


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
