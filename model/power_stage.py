"""Power-stage run: the sequencer with its comparators and latch, VC driven through the tap at the macro's slope."""

import os
import re
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

import harvester_bench
import measure
from model import blocks, circuit

ROOT = Path(__file__).resolve().parent.parent
CODE = 16                   # mid-code, where the loop starts
TRIM = 16                   # mid-trim, where the trim loop starts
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
    "early": "v(early_h)",
    "sp_gate": "v(xpower.sp_gate)",
    "sn_gate": "v(xpower.sn_gate)",
    "sd_gate": "v(xpower.sd_gate)",
    "i_spa": "@m.xpower.xspa.msky130_fd_pr__pfet_g5v0d10v5[id]",
    "i_spb": "@m.xpower.xspb.msky130_fd_pr__pfet_g5v0d10v5[id]",
    "i_sn": "@m.xpower.xsn.msky130_fd_pr__nfet_g5v0d10v5[id]",
    **{f"i_{name}": f"@m.xpower.{name}.msky130_fd_pr__pfet_g5v0d10v5[id]" for name in DRIVERS_FROM_VBAT},
    **{f"i_ctl_{name}": f"i(vi_{name})" for name in SUPPLIES},
}

# Nodes of the power stage's ports in this run, by port name
STAGE_NODES = {
    "VBAT": "vbat_pin", "VBAT_CTL": "ctl_stage", "VSS": "0", "SW": "sw_pin", "VC": "vc_pin", "WAKE": "wake_h",
    "HARVEST": "harvest_h", "TRIP": "trip", "ZERO": "zero", "NBIAS": "nbias", "PBIAS": "pbias",
    "BIAS_READY": "bias_ready_h", "EN_ENERGIZE": "en_energize", "EN_ZERO": "en_zero", "STROBE": "strobe",
    "SKIP": "skip_h", "VC_LOW": "vc_low_h", "EARLY": "early_h",
}


def stage_instance(ports):
    """The power stage's instance line; every port must be one that these runs drive or read."""
    missing = sorted(set(STAGE_NODES) - {port.upper() for port in ports})
    if missing:
        raise measure.MeasureError(f"power_stage has no port {missing[0]}")
    return "Xpower " + " ".join(blocks.instance_nodes(ports, STAGE_NODES, "power_stage")) + " power_stage"


def trim_sources(vdd, trim):
    return "\n".join(f"Vztrim{bit} ztrim{bit} 0 {vdd if trim >> bit & 1 else 0}" for bit in range(4, -1, -1))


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


def deck(vdd, vlogic, code, drive_points, end, data_file, stop_at_sp=False, trim=TRIM):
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
        # against 0.2 ns at tt, 0.5 ns moved the delays by under 25 ps and the
        # residual current by 7 uA, at 0.7 times the CPU time
        run = f"tran 0.1n {end:.9g} 0 0.5n"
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
{trim_sources(vdd, trim)}

* BLOCKS
Xbias ctl_bias 0 wake_h nbias pbias nfast pfast bias_ready_h bias
Xenergize ctl_energize 0 vc_pin code4 code3 code2 code1 code0 en_energize nfast pfast trip energize_comparator
Xzero ctl_zero 0 sw_pin en_zero nfast pfast {blocks.TRIM_NODES} zero zero_current_comparator
Xlatch ctl_latch 0 vc_pin vbat_pin strobe decision_h ready_h strobed_latch
{stage_instance(blocks.netlist_ports("power_stage"))}

* LOADS
Xdown_ready vlogic 0 ready_h ready_l level_down
Xdown_decision vlogic 0 decision_h decision_l level_down
Xdown_skip vlogic 0 skip_h skip_l level_down
Xdown_bias vlogic 0 bias_ready_h bias_ready_l level_down
Xdown_vc_low vlogic 0 vc_low_h vc_low_l level_down
Xdown_early vlogic 0 early_h early_l level_down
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
    return harvester_bench.simulate(text, workdir, name, VECTORS, cosim=False, nodes=harvester_bench.string_nodes())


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
    t_sd_on = first_level(t, table["sd_gate"], half, "fall", t_sn_off)
    t_strobe = first_level(t, table["strobe"], half, "rise", t_sn_off)
    t_ready = first_level(t, table["ready"], half, "rise", t_strobe)
    t_en_off = first_level(t, table["en_energize"], half, "fall", t_sp_on)
    t_wake_on = first_level(t, table["wake"], half, "rise", 0)
    if not (t_wake_on < t_sp_on < t_trip_crossing < t_sp_off < t_sn_on < t_zero < t_sn_off < t_sd_on < t_strobe
            < t_ready):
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
        "wake_to_sn_off_s": t_sn_off - t_wake_on,
        "sn_off_to_sd_s": t_sd_on - t_sn_off,
        "sn_off_to_strobe_s": t_strobe - t_sn_off,
        "strobe_to_ready_s": t_ready - t_strobe,
        "wake_to_ready_s": t_ready - t_wake_on,
        "energize_enabled_s": t_en_off - t_wake_on,
        "residual_il_a": measure.value_at(t, i_lx, t_sn_off),
        "early": bool(measure.value_at(t, table["early"], t_ready + 2e-9) > half),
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


# EARLY THRESHOLD

# The bracket holds the EARLY threshold with its trim step (under 1.2 mA by
# design) at every corner, and four runs narrow it to 0.15 mA.
EARLY_STEPS = 4             # runs after the timing run
EARLY_BRACKET = (-0.4e-3, 2e-3)     # A of LX current at SN off
EARLY_REFERENCE = 1.5e-3    # A, the LX current whose time the timing run takes
EARLY_WAKE = 20e-9          # the bias's fast lines settle within 25 ns of wake
EARLY_MARGIN = 30e-9        # past the power-stage run's SN off, for the timing run
# EARLY can only set in the window before SD closes, about 4 ns after SN off,
# and is held until the next wake, so a run reads it some 20 ns after SN off
# rather than at READY's fall.
EARLY_AFTER = 30e-9
EARLY_SPARE = 0.5e-3        # A below the bracket that a run may still reach
EARLY_MAX_STEP = 1e-9       # the same EARLY and SW dip as 0.2 ns
EARLY_WINDOW = 6e-9         # SN off to past SD closing, for the lowest SW
EARLY_LINE = re.compile(r"^early_run (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def early_deck(vdd, vlogic, v_trip, v_start, capacitance, sn_off, zero_to_sn_off):
    """sn_off is the time from wake to SN off and zero_to_sn_off the delay from ZERO to SN off, both
    from the power-stage run."""
    half = vdd / 2

    # A timing run without ZERO gives the time at which the LX current falls
    # through EARLY_REFERENCE and its slope there. Each later run raises ZERO
    # from a source where the current at SN off would reach the middle of the
    # bracket, timed from the run before it. A ZERO raised by the current itself
    # falls between time points, and its current at SN off came out 0.16 mA
    # off. The current at SN off is the inductor's own, because the current
    # through its pins carries spikes of the winding capacitance as SN's gate
    # falls. Each tran opens a new plot, so what later runs need is kept in
    # variables.
    steps = [f"""* TIMING
tran 0.1n {EARLY_WAKE + sn_off + EARLY_MARGIN:.9g} 0 {EARLY_MAX_STEP:g}
meas tran reference when i(l.xlx.lx)={EARLY_REFERENCE:g} fall=1
let fall_start = reference - 2.5n
let fall_end = reference + 2.5n
meas tran current_start find i(l.xlx.lx) at=$&fall_start
meas tran current_end find i(l.xlx.lx) at=$&fall_end
let fall = (current_start - current_end) / 5n
let zero_last = reference - {zero_to_sn_off:.6g}
let run_end = reference + {EARLY_REFERENCE - EARLY_BRACKET[0] + EARLY_SPARE:g} / fall + {EARLY_AFTER:g}
echo early_fall = $&fall
set fall = "$&fall"
set zero_last = "$&zero_last"
set residual_last = {EARLY_REFERENCE:g}
set run_end = "$&run_end\""""]
    for step in range(EARLY_STEPS):
        k = f"{step:02d}"
        steps.append(f"""* RUN {step}
let target_{k} = ($low + $high) / 2
let zero_{k} = $zero_last + ($residual_last - target_{k}) / $fall
let rise_{k} = zero_{k} + 0.1n
set zero_time = "$&zero_{k}"
alter @vzero_at[pwl] = [ 0 0 $&zero_{k} 0 $&rise_{k} {vdd} ]
tran 0.1n $run_end 0 {EARLY_MAX_STEP:g}
meas tran sn_off_{k} when v(xpower.sn_gate)={half} fall=1
meas tran residual_{k} find i(l.xlx.lx) at=$&sn_off_{k}
meas tran vc_{k} find v(vc_pin) at=$&sn_off_{k}
let window_{k} = sn_off_{k} + {EARLY_WINDOW:g}
meas tran sw_min_{k} min v(sw_pin) from=$&sn_off_{k} to=$&window_{k}
let sample_{k} = sn_off_{k} + {EARLY_AFTER * 0.8:g}
meas tran early_{k} find v(early_h) at=$&sample_{k}
echo early_run {step} $zero_time $&residual_{k} $&vc_{k} $&sw_min_{k} $&early_{k}
if early_{k} > {half}
  set high = "$&residual_{k}"
else
  set low = "$&residual_{k}"
end
set zero_last = $zero_time
set residual_last = "$&residual_{k}\"""")
    steps = "\n\n".join(steps)
    return f"""EARLY threshold of the power stage, as LX current at SN off
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {ROOT}/benches/offchip.spice
.option noinit

* CELL AND SUPPLIES
Vcell emf 0 {vdd}
Rcell emf bat 0.2
Cdecouple bat 0 1u
Vi_power bat vbat_pin 0
Vi_stage bat ctl_stage 0
Vi_blocks bat ctl_blocks 0
Vlogic vlogic 0 {vlogic}

* INDUCTOR AND CVAR
* CVAR at its maximum with the VC pad and macro, from the loop's remnant
Xbond_sw sw_pin sw_pkg 0 bondwire
Xbond_vc vc_pin vc_pkg 0 bondwire
Xlx sw_pkg vc_pkg inductor
Ccvar vc_pkg 0 {capacitance:.6g}
.ic v(vc_pkg)={v_start:.6g}

* CONTROL
Vwake wake_src 0 PWL(0 0 {EARLY_WAKE:.9g} 0 {EARLY_WAKE + 1e-9:.9g} {vdd})
Rwake wake_src wake_h 1k
Rharvest harvest_h 0 1k
{trim_sources(vdd, TRIM)}

* COMPARATOR STAND-INS
* TRIP rises when VC reaches the trip point of the loop's start code, and ZERO
* at the time that each run sets, each only while the power stage enables that
* comparator. The real zero-current comparator stays on SW as its load.
Vzero_at zero_at 0 dc 0 pwl(0 0 1 0)
Btrip trip_src 0 V = v(en_energize) > {half} && v(vc_pin) > {v_trip:.6g} ? {vdd} : 0
Rtrip trip_src trip 1k
Bzero zero_src 0 V = v(en_zero) > {half} && v(zero_at) > {half} ? {vdd} : 0
Rzero zero_src zero 1k
Cw_trip trip 0 10f
Cw_zero zero 0 10f

* BLOCKS
Xbias ctl_blocks 0 wake_h nbias pbias nfast pfast bias_ready_h bias
Xzero ctl_blocks 0 sw_pin en_zero nfast pfast {blocks.TRIM_NODES} zero_own zero_current_comparator
{stage_instance(blocks.netlist_ports("power_stage"))}

* LOADS
Xdown_skip vlogic 0 skip_h skip_l level_down
Xdown_bias vlogic 0 bias_ready_h bias_ready_l level_down
Xdown_vc_low vlogic 0 vc_low_h vc_low_l level_down
Xdown_early vlogic 0 early_h early_l level_down
Cw_zero_own zero_own 0 10f
Cw_wake wake_h 0 20f
Cw_strobe strobe 0 10f
Cw_nfast nfast 0 20f
Cw_pfast pfast 0 20f

.control
set num_threads=1
save v(xpower.sn_gate) i(l.xlx.lx) v(vc_pin) v(sw_pin) v(early_h) v(zero)
set low = {EARLY_BRACKET[0]:g}
set high = {EARLY_BRACKET[1]:g}

{steps}
{blocks.CPU}
.endc
.end
"""


def early_figures(text, vdd):
    """LX current at SN off at which EARLY sets: halfway between the largest current that left it
    clear and the smallest that set it."""
    runs = []
    for match in EARLY_LINE.finditer(text):
        try:
            values = [float(value) for value in match.groups()[1:]]
        except ValueError:
            raise measure.MeasureError(f"block_early: garbled line: {match.group(0).strip()}") from None
        if not all(np.isfinite(values)):
            raise measure.MeasureError(f"block_early: line not finite: {match.group(0).strip()}")
        zero, residual, vc, sw_min, early = values
        runs.append({"zero_s": zero, "residual_a": residual, "vc_v": vc, "sw_min_v": sw_min,
                     "early": early > vdd / 2})
    if len(runs) != EARLY_STEPS:
        raise measure.MeasureError(f"block_early: {len(runs)} bisection runs printed, not {EARLY_STEPS}")
    clear = [run["residual_a"] for run in runs if not run["early"]]
    fired = [run["residual_a"] for run in runs if run["early"]]
    if not clear or not fired:
        state = "set" if fired else "clear"
        raise measure.MeasureError(f"block_early: EARLY {state} in every run, from "
                                   f"{1e3 * min(r['residual_a'] for r in runs):.2f} to "
                                   f"{1e3 * max(r['residual_a'] for r in runs):.2f} mA at SN off")
    if max(clear) >= min(fired):
        raise measure.MeasureError(f"block_early: EARLY clear at {1e3 * max(clear):.2f} mA but set at "
                                   f"{1e3 * min(fired):.2f} mA")
    return {"threshold_a": (max(clear) + min(fired)) / 2, "bracket_a": min(fired) - max(clear), "runs": runs}


def early_threshold(vdd, vlogic, v_trip, v_start, capacitance, sn_off, zero_to_sn_off, workdir):
    """Bisection on the LX current at SN off between EARLY clear and set, in one ngspice run."""
    text = early_deck(vdd, vlogic, v_trip, v_start, capacitance, sn_off, zero_to_sn_off)
    figures, output = blocks.simulate(text, workdir, "block_early", [])
    return {**early_figures(output, vdd), "cpu_s": figures["cpu_s"]}
