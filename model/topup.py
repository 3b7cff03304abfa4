"""One top-up: the energize and de-energize phases of LX and CVAR, then SW's ring through its clamps and SD until the strobe."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from model import circuit

MAX_STEP = 0.5e-9
TOLERANCES = {"rtol": 1e-9, "atol": 1e-13}
BLANKING = 5e-9             # the power stage ignores ZERO this long after SN turns on


@dataclass
class TopUp:
    vc_final: float         # VC at the strobe
    skipped: bool           # VC was above the tap at the end of the wake delay
    vc_sp_off: float
    peak_current: float
    residual_current: float  # LX current when SN opens
    sp_charge: float        # through SP from the cell, SW charging included
    returned_charge: float  # back to the cell through SP after SN opens
    energize_time: float
    deenergize_time: float


def phase(equations, state, duration=None, event=None, method="RK45"):
    """Integrates one phase, until `duration` has passed or `event` crosses zero."""
    if event is not None:
        event.terminal = True
    span = duration if duration is not None else 2e-6
    result = solve_ivp(equations, (0, span), state, events=event, max_step=MAX_STEP, method=method, **TOLERANCES)
    if not result.success:
        raise RuntimeError(f"phase did not integrate: {result.message}")
    if event is not None and duration is None:
        if result.status != 1:
            raise RuntimeError("phase ended without its event")
        return result.y_events[0][0], result.t_events[0][0]
    return result.y[:, -1], result.t[-1]


def topup(p, code, trim, v_start, cvar=circuit.CVAR_MAX, trip_noise=0.0):
    """Top-up at `code` and zero-current `trim` from VC = v_start, with SW joined to VC through SD
    beforehand."""
    c = cvar + p.c_vc
    r_loop = circuit.R_L + 2 * circuit.R_BOND
    v_trip = p.tap(code) + p.energize_offset(code) + trip_noise
    if v_start >= v_trip:
        return TopUp(v_start, True, v_start, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)

    # ENERGIZE
    # SP charges SW from VC to VBAT, then LX and CVAR ring up from the cell
    # until VC crosses the trip point. SP opens after the whole delay from the
    # crossing to its gate, measured at the slope VC has in the macro.
    def energize(t, y):
        vc, i = y
        return [i / c, (p.vbat - i * (p.r_sp + r_loop) - vc) / circuit.L]

    def tap_reached(t, y):
        return y[0] - v_trip
    tap_reached.direction = 1

    state, t_cross = phase(energize, [v_start, 0.0], event=tap_reached)
    state, _ = phase(energize, state, duration=p.trip_to_sp_off)
    vc, i = state
    sp_charge = p.c_sw * (p.vbat - v_start) + c * (vc - v_start)
    vc_sp_off, peak = vc, i
    energize_time = t_cross + p.trip_to_sp_off

    # SWING AND DEAD TIME
    # LX sweeps SW's charge into CVAR as SW falls to SN's body diode, which
    # carries the current until SN's gate is up.
    sw = p.vbat - i * p.r_sp

    def swing(t, y):
        vc, i, sw = y
        return [i / c, (sw - i * r_loop - vc) / circuit.L, -i / p.c_sw]

    def at_diode(t, y):
        return y[2] + p.v_diode
    at_diode.terminal = True
    at_diode.direction = -1

    result = solve_ivp(swing, (0, p.dead_time), [vc, i, sw], events=at_diode, max_step=MAX_STEP / 10,
                       **TOLERANCES)
    vc, i, sw = result.y[:, -1]
    spent = result.t[-1]
    if result.status == 1:
        def diode(t, y):
            vc, i = y
            return [i / c, (-p.v_diode - i * r_loop - vc) / circuit.L]
        (vc, i), _ = phase(diode, [vc, i], duration=p.dead_time - spent)

    # DE-ENERGIZE
    # SN grounds SW. ZERO rises when SW = -i R_SN comes up to the comparator's
    # threshold at this trim, and SN opens after the comparator's and the
    # sequencer's delays. A ZERO that rises while it is blanked is seen at the
    # end of the blanking.
    threshold = p.zero_threshold(trim)

    def deenergize(t, y):
        vc, i = y
        return [i / c, (-i * (p.r_sn + r_loop) - vc) / circuit.L]

    def zero_reached(t, y):
        return -y[1] * p.r_sn - threshold
    zero_reached.direction = 1

    t_zero = 0.0
    if zero_reached(0, [vc, i]) < 0:
        (vc, i), t_zero = phase(deenergize, [vc, i], event=zero_reached)
    t_seen = max(t_zero + p.zero_delay, BLANKING)
    (vc, i), _ = phase(deenergize, [vc, i], duration=t_seen - t_zero + p.zero_to_sn_off)
    deenergize_time = p.dead_time + t_seen + p.zero_to_sn_off

    # AFTER SN OPENS
    vc_final, returned = after_sn_off(p, c, vc, i)
    return TopUp(float(vc_final), False, float(vc_sp_off), float(peak), float(i), float(sp_charge),
                 float(returned), float(energize_time), float(deenergize_time))


def after_sn_off(p, c, vc, i):
    """VC at the strobe and the charge returned to the cell, from SN opening with i in LX.

    LX's current rings SW up from VSS until SD closes and joins it to VC. SN's
    body diode holds SW above about -0.7 V, and SP conducts from SW back into
    the cell once SW is near a threshold above VBAT, so a reversed current (a
    late trip) returns charge from CVAR to the cell until it dies in SP and SD.
    """
    r_loop = circuit.R_L + 2 * circuit.R_BOND

    def ring(closed):
        def equations(t, y):
            vc, i, sw, _ = y
            sd = p.sd_current(sw - vc) if closed else 0.0
            lost = p.clamp_current(sw)
            to_cell = lost if sw > p.vbat / 2 else 0.0
            return [(i + sd) / c, (sw - vc - i * r_loop) / circuit.L, -(i + sd + lost) / p.c_sw, to_cell]
        return equations

    state, _ = phase(ring(False), [vc, i, -i * p.r_sn, 0.0], duration=p.sn_off_to_sd, method="LSODA")
    state, _ = phase(ring(True), state, duration=p.sn_off_to_strobe - p.sn_off_to_sd, method="LSODA")
    return state[0], state[3]


def early(p, top):
    """EARLY as the power stage sets it: the current left in LX at SN off above its threshold."""
    return not top.skipped and top.residual_current > p.early_current


def drawn_energy(p, top):
    """Energy from the cell for one top-up: SP's charge and the gate drive less what SP returns, all at VBAT."""
    if top.skipped:
        return 0.0
    return p.vbat * (top.sp_charge + p.drive_charge - top.returned_charge)


def delivered_energy(p, top, v_start, cvar=circuit.CVAR_MAX):
    """Energy added to CVAR alone."""
    return 0.5 * cvar * (top.vc_final ** 2 - v_start ** 2)


def ideal_slope(vbat, v_start, v_tap, cvar=circuit.CVAR_MAX):
    """dVC/dt at the tap for a lossless LC from v_start, for the datasheet's overshoot figure."""
    omega = 1 / np.sqrt(circuit.L * (cvar + circuit.C_VC))
    return omega * np.sqrt((vbat - v_start) ** 2 - (vbat - v_tap) ** 2)
