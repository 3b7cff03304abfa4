"""Power-stage run: the sequencer with its comparators and latch, VC driven through the tap at the macro's slope."""

import os
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

import harvester_bench
import measure
from model import circuit

ROOT = Path(__file__).resolve().parent.parent
CODE = 16                   # mid-code, where the loop starts
WAKE_TIME = 100e-9          # after the latch has left its operating point and settled
IDLE_FROM = 50e-9
DRIVE_STEP = 1e-9           # PWL spacing of the VC drive
AFTER_READY = 30e-9
RUN_LIMIT = 1.5e-6
DRIVE_OVERSHOOT = 4e-9      # the drive turns into de-energize this long after the tap

DRIVERS_FROM_VBAT = ["xdp1p", "xdp2p", "xdp3p", "xdp4p", "xdn1p", "xdn2p", "xdn3p"]
SUPPLIES = ["bias", "energize", "zero", "latch", "stage"]

VECTORS = {
    "vc": "v(vc_pin)",
    "sw": "v(sw_pin)",
    "vbat": "v(vbat_pin)",
    "i_lx": "i(l.xlx.lx)",
    "wake": "v(wake_h)",
    "trip": "v(trip)",
    "zero": "v(zero)",
    "en_energize": "v(en_energize)",
    "en_zero": "v(en_zero)",
    "strobe": "v(strobe)",
    "ready": "v(ready_h)",
    "skip": "v(skip_h)",
    "sp_gate": "v(xpower.sp_gate)",
    "sn_gate": "v(xpower.sn_gate)",
    "i_spa": "@m.xpower.xspa.msky130_fd_pr__pfet_g5v0d10v5[id]",
    "i_spb": "@m.xpower.xspb.msky130_fd_pr__pfet_g5v0d10v5[id]",
    "i_sn": "@m.xpower.xsn.msky130_fd_pr__nfet_g5v0d10v5[id]",
    **{f"i_{name}": f"@m.xpower.{name}.msky130_fd_pr__pfet_g5v0d10v5[id]" for name in DRIVERS_FROM_VBAT},
    **{f"i_ctl_{name}": f"i(vi_{name})" for name in SUPPLIES},
}


def drive(vbat, v_start, v_trip, capacitance, t_start):
    """VC of a lossless LC from t_start: SW at VBAT until DRIVE_OVERSHOOT past the trip, then at 0 V.

    The drive only sets the slope at which VC crosses the tap and the current
    that LX carries, so the lossless trajectory is close enough.
    """
    omega = 1 / np.sqrt(circuit.L * capacitance)

    def energize(t, y):
        return [y[1] / capacitance, (vbat - y[0]) / circuit.L]

    def deenergize(t, y):
        return [y[1] / capacitance, -y[0] / circuit.L]

    def at_trip(t, y):
        return y[0] - v_trip
    at_trip.terminal = True

    def empty(t, y):
        return y[1]
    empty.terminal = True
    empty.direction = -1

    span = 4 / omega
    first = solve_ivp(energize, (0, span), [v_start, 0.0], events=at_trip, max_step=DRIVE_STEP,
                      rtol=1e-9, atol=1e-12, dense_output=True)
    if first.status != 1:
        raise measure.MeasureError("the drive never reaches the trip point")
    t_trip = first.t_events[0][0]
    t_turn = t_trip + DRIVE_OVERSHOOT
    state = first.sol(t_turn)
    second = solve_ivp(deenergize, (t_turn, t_turn + span), state, events=empty, max_step=DRIVE_STEP,
                       rtol=1e-9, atol=1e-12, dense_output=True)
    if second.status != 1:
        raise measure.MeasureError("the drive never empties LX")
    t_end = second.t_events[0][0]

    times = np.arange(0, t_end, DRIVE_STEP)
    values = np.where(times < t_turn, first.sol(np.minimum(times, t_turn))[0],
                      second.sol(np.maximum(times, t_turn))[0])
    points = [(0.0, v_start), (t_start, v_start)]
    points += [(t_start + t, v) for t, v in zip(times[1:], values[1:])]
    points.append((t_start + t_end, float(second.sol(t_end)[0])))
    return points, t_start + t_trip


def deck(vdd, vlogic, code, drive_points, end, data_file, stop_at_sp=False):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    bits = [(code >> b) & 1 for b in (4, 3, 2, 1, 0)]
    codes = "\n".join(f"Vcode{4 - i} code{4 - i} 0 {vdd * bit}" for i, bit in enumerate(bits))
    pwl = " ".join(f"{t:.10g} {v:.6g}" for t, v in drive_points)
    saves = " ".join(VECTORS.values())
    string = harvester_bench.string_nodes()
    string_saves = " ".join(f"v(xenergize.{node})" for node in string)
    # the same lines as the whole-macro runs print, so that harvester_bench voids a false solution here too
    string_lines = "\n".join(f"let string_low = vecmin(v(xenergize.{node}))\n"
                             f"let string_high = vecmax(v(xenergize.{node}))\n"
                             f'echo "string_node {node} $&string_low $&string_high"' for node in string)
    if stop_at_sp:
        run = f"stop when v(sw_pin) > {vdd / 2}\ntran 0.1n {end:.9g} 0 0.5n"
    else:
        run = f"tran 0.1n {end:.9g} 0 0.2n"
    return f"""power stage, comparators and latch, VC driven at the macro's slope
.include {header}
.include {netlist}
.include {ROOT}/benches/offchip.spice

* CELL AND SUPPLIES
Vcell emf 0 {vdd}
Rcell emf bat 0.2
Cdecouple bat 0 1u
Vi_power bat vbat_pin 0
{chr(10).join(f"Vi_{name} bat ctl_{name} 0" for name in SUPPLIES)}
Vlogic vlogic 0 {vlogic}

* INDUCTOR AND VC DRIVE
Xbond_sw sw_pin sw_pkg 0 bondwire
Xbond_vc vc_pin vc_pkg 0 bondwire
Xlx sw_pkg vc_pkg inductor
Vvc vc_drive 0 PWL({pwl})
Rvc vc_drive vc_pkg 0.1

* CONTROL
Vwake wake_src 0 PWL(0 0 {WAKE_TIME:.9g} 0 {WAKE_TIME + 1e-9:.9g} {vdd})
Rwake wake_src wake_h 1k
Rharvest harvest_h 0 1k
{codes}

* BLOCKS
Xbias ctl_bias 0 wake_h nbias pbias nfast pfast bias_ready_h bias
Xenergize ctl_energize 0 vc_pin code4 code3 code2 code1 code0 en_energize nfast pfast trip energize_comparator
Xzero ctl_zero 0 sw_pin en_zero nfast pfast zero zero_current_comparator
Xlatch ctl_latch 0 vc_pin vbat_pin strobe decision_h ready_h strobed_latch
Xpower vbat_pin ctl_stage 0 sw_pin vc_pin wake_h harvest_h trip zero nbias pbias bias_ready_h
+ en_energize en_zero strobe skip_h vc_low_h power_stage

* LOADS
Xdown_ready vlogic 0 ready_h ready_l level_down
Xdown_decision vlogic 0 decision_h decision_l level_down
Xdown_skip vlogic 0 skip_h skip_l level_down
Xdown_bias vlogic 0 bias_ready_h bias_ready_l level_down
Xdown_vc_low vlogic 0 vc_low_h vc_low_l level_down
Cw_wake wake_h 0 20f
Cw_trip trip 0 10f
Cw_zero zero 0 10f
Cw_strobe strobe 0 10f
Cw_nfast nfast 0 20f
Cw_pfast pfast 0 20f
Cw_ready ready_l 0 10f
Cw_decision decision_l 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves} {string_saves}
{run}
wrdata {data_file} {saves}
{string_lines}
.endc
.end
"""


def simulate(text, workdir, name):
    return harvester_bench.simulate(text, workdir, name, VECTORS, cosim=False)


def first_level(time, signal, level, edge, after):
    return measure.crossing(time, signal, level, edge, after=after)


def figures(table, vdd, v_trip):
    """Timing, resistances, SW capacitance and charges of one top-up of the power-stage run."""
    t, half = table["time"], vdd / 2
    i_sp = table["i_spa"] + table["i_spb"]
    i_lx = table["i_lx"]
    i_peak = float(np.max(i_lx))
    if i_peak < 1e-3:
        raise measure.MeasureError("SP never ran: no current in LX")

    t_sp_on = first_level(t, i_sp, 0.5e-3, "rise", WAKE_TIME)
    t_trip_crossing = first_level(t, table["vc"], v_trip, "rise", t_sp_on)
    t_peak = float(t[np.argmax(i_lx)])
    t_sp_off = first_level(t, i_sp, 0.5 * measure.value_at(t, i_lx, t_peak), "fall", t_trip_crossing)
    t_sn_on = first_level(t, table["sn_gate"], half, "rise", t_sp_off)
    t_zero = first_level(t, table["zero"], half, "rise", t_sn_on)
    t_sn_off = first_level(t, table["sn_gate"], half, "fall", t_zero)
    t_strobe = first_level(t, table["strobe"], half, "rise", t_sn_off)
    t_ready = first_level(t, table["ready"], half, "rise", t_strobe)
    t_en_off = first_level(t, table["en_energize"], half, "fall", t_sp_on)
    t_wake_on = first_level(t, table["wake"], half, "rise", 0)
    if not t_wake_on < t_sp_on < t_trip_crossing < t_sp_off < t_sn_on < t_zero < t_sn_off < t_strobe < t_ready:
        raise measure.MeasureError("power-stage events out of order")

    # SP resistance near the current peak
    near_peak = (t > t_peak - 5e-9) & (t < t_peak + 1e-9) & (i_sp > 0.5 * i_peak)
    r_sp = float(np.median((table["vbat"][near_peak] - table["sw"][near_peak]) / i_sp[near_peak]))

    # SW capacitance from the fall after SP opens, where LX carries nearly constant current
    t_high = first_level(t, table["sw"], 0.8 * vdd, "fall", t_sp_on + 1e-9)
    t_low = first_level(t, table["sw"], 0.2 * vdd, "fall", t_high)
    i_fall = measure.value_at(t, i_lx, 0.5 * (t_high + t_low))
    c_sw = i_fall * (t_low - t_high) / (0.6 * vdd)

    # SN body diode, then SN resistance
    diode = (t > t_low) & (t < t_sn_on) & (table["sw"] < -0.3)
    if not np.any(diode):
        raise measure.MeasureError("SW never reached the SN body diode")
    v_diode = -float(np.median(table["sw"][diode]))
    on = (t > t_sn_on + 3e-9) & (t < t_zero) & (i_lx > 0.3 * i_peak)
    if np.count_nonzero(on) < 3:
        raise measure.MeasureError("too few samples with SN on")
    r_sn = float(np.median(-table["sw"][on] / i_lx[on]))

    # charges drawn from the cell
    drivers = sum(table[f"i_{name}"] for name in DRIVERS_FROM_VBAT)
    t_end = t[-1]
    drive_charge = measure.integral(t, drivers, WAKE_TIME, t_end)
    supply = {name: measure.integral(t, table[f"i_ctl_{name}"], WAKE_TIME, t_end) for name in SUPPLIES}
    # averages, because trapezoidal integration rings in the supply currents
    idle = {name: measure.integral(t, table[f"i_ctl_{name}"], IDLE_FROM, WAKE_TIME) / (WAKE_TIME - IDLE_FROM)
            for name in SUPPLIES}

    return {
        "wake_delay_s": t_sp_on - t_wake_on,
        "trip_to_sp_off_s": t_sp_off - t_trip_crossing,
        "dead_time_s": t_sn_on - t_sp_off,
        "zero_to_sn_off_s": t_sn_off - t_zero,
        "sn_off_to_strobe_s": t_strobe - t_sn_off,
        "strobe_to_ready_s": t_ready - t_strobe,
        "wake_to_ready_s": t_ready - t_wake_on,
        "energize_enabled_s": t_en_off - t_wake_on,
        "residual_il_a": measure.value_at(t, i_lx, t_sn_off),
        "r_sp_ohm": r_sp,
        "r_sn_ohm": r_sn,
        "c_sw_f": c_sw,
        "v_diode_v": v_diode,
        "peak_il_a": i_peak,
        "drive_charge_c": drive_charge,
        "wake_span_s": t_end - WAKE_TIME,
        **{f"charge_{name}_c": supply[name] for name in SUPPLIES},
        **{f"idle_{name}_a": idle[name] for name in SUPPLIES},
    }


def run(vdd, vlogic, v_trip, v_start, capacitance, workdir, code=CODE):
    """Two passes: the first finds when SP turns on, the second drives VC from v_start there, as LX
    would drive `capacitance`."""
    workdir = Path(workdir)
    hold = [(0.0, v_start), (RUN_LIMIT, v_start)]
    probe, cpu_probe = simulate(deck(vdd, vlogic, code, hold, RUN_LIMIT, "DATA_FILE", stop_at_sp=True),
                                workdir, "power_stage_start")
    t_sp = measure.crossing(probe["time"], probe["sw"], vdd / 2, "rise", after=WAKE_TIME)

    points, _ = drive(vdd, v_start, v_trip, capacitance, t_sp)
    end = points[-1][0] + 250e-9
    table, cpu = simulate(deck(vdd, vlogic, code, points, end, "DATA_FILE"), workdir, "power_stage")
    result = figures(table, vdd, v_trip)
    result["cpu_s"] = cpu_probe + cpu
    return result, table
