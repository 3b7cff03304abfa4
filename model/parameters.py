"""Parameters of the loop model, each taken from a block run at the corner being modelled."""

from dataclasses import asdict, dataclass
from functools import cached_property

import numpy as np

from model import blocks, circuit, loop, power_stage


def between(x, x_low, y_low, x_high, y_high):
    """Linear interpolation, and extrapolation, through two points."""
    return y_low + (y_high - y_low) * (x - x_low) / (x_high - x_low)


def extended(x, xs, ys):
    """Linear interpolation in a table, extended past its ends along the end segments."""
    if x < xs[0]:
        return between(x, xs[0], ys[0], xs[1], ys[1])
    if x > xs[-1]:
        return between(x, xs[-2], ys[-2], xs[-1], ys[-1])
    return float(np.interp(x, xs, ys))


@dataclass
class Parameters:
    vbat: float
    vlogic: float

    # energize comparator and tap
    tap_low: float              # tap at code 0
    tap_high: float             # tap at code 31
    offset_code_low: int
    offset_code_high: int
    energize_offset_low: float  # VC trip point less the tap, at offset_code_low
    energize_offset_high: float
    energize_noise: float       # rms, .noise estimate
    trip_to_sp_off: float       # tap crossing at the macro's slope to SP off

    # power stage
    r_sp: float
    r_sn: float
    c_sw: float
    v_diode: float
    dead_time: float
    zero_thresholds: list       # SW at which ZERO rises, at every trim
    zero_delay: float           # zero-current comparator at mid-trim and the de-energize slope
    zero_to_sn_off: float
    early_current: float        # LX current at SN off above which EARLY sets
    drive_charge: float         # from VBAT into the gate drivers, one top-up
    sn_off_to_sd: float         # SN off to SD closing
    sn_off_to_strobe: float

    # SW clamps and SD, idle power stage with VC at VBAT
    clamp_sw: list              # SW of each point
    clamp_lost: list            # out of SW to the cell through SP (positive) or from VSS through SN (negative)
    clamp_sd: list              # through SD into VC

    # latch
    latch_offset: float         # VC - VBAT at which DECISION flips
    latch_noise: float          # rms, .noise estimate
    latch_memory: float         # flip point after a high decision less after a low one

    # control charge, VBAT_CTL and VLOGIC
    idle_current: float         # always on, VBAT_CTL and VLOGIC
    wake_charge: float          # every block on VBAT_CTL during one top-up, above idle
    shifter_charge: float       # level shifters and logic buffers, one cycle

    # power stage between top-ups
    leakage_closed: float       # from VBAT with SH closed, VC at VBAT
    leakage_open: float         # from VBAT with SH open
    drain_open: float           # out of VC with SH open
    c_vc: float                 # VC pad and macro, from the remnant to VBAT
    c_sw_reset: float           # SW with its pad, joined to VC by SD, over the same swing

    def tap(self, code):
        """Tap voltage of a code, from the string's two ends."""
        return self.tap_low + (self.tap_high - self.tap_low) * code / 31

    def zero_threshold(self, trim):
        return self.zero_thresholds[trim]

    @cached_property
    def clamp_table(self):
        return np.array(self.clamp_sw), np.array(self.clamp_lost), np.array(self.clamp_sd)

    def clamp_current(self, sw):
        """Current out of SW through SP and SN's body diode."""
        points, lost, _ = self.clamp_table
        return extended(sw, points, lost)

    def sd_current(self, across):
        """Current through SD into VC with SW `across` above VC."""
        points, _, sd = self.clamp_table
        return extended(across + self.vbat, points, sd)

    def energize_offset(self, code):
        """Offset at a code, linear in code between the two measured ones."""
        return between(code, self.offset_code_low, self.energize_offset_low,
                       self.offset_code_high, self.energize_offset_high)

    def as_dict(self):
        return asdict(self)


# Edges a cycle makes: WAKE and HARVEST rise and fall once each through
# level_up, and READY once through level_down. DECISION changes every other
# cycle while the code dithers, and is counted every cycle.
UP_CYCLES = 2
DOWN_CYCLES = 2
SHIFTER_PAIRS = 7           # seven level_up and four level_down, counted as seven pairs for leakage


def from_runs(corner, workdir, log=print):
    """Runs the block benches and the power-stage runs at this corner, and returns the parameters,
    the figures of the power-stage runs and the CPU time."""
    vdd, vlogic = corner.vdd, corner.vlogic
    cpu = {}
    energize = blocks.energize_comparator(corner, workdir)
    cpu["energize_comparator"] = energize["cpu_s"]
    leakage = blocks.power_leakage(corner, workdir)
    cpu["power_leakage"] = leakage["cpu_s"]
    clamp = blocks.sw_clamp(corner, workdir)
    cpu["sw_clamp"] = clamp["cpu_s"]

    # the power-stage run starts from the loop's own remnant
    low, high = blocks.OFFSET_CODES
    code = power_stage.CODE
    v_trip = (between(code, 0, energize["tap_low_v"], 31, energize["tap_high_v"])
              + between(code, low, energize["offset_low_v"], high, energize["offset_high_v"]))
    c_vc = leakage["c_vc_f"]
    v_start = loop.remnant(vdd, c_vc + leakage["c_sw_f"], leakage["drain_a"])
    stage, _ = power_stage.run(vdd, vlogic, v_trip, v_start, circuit.CVAR_MAX + c_vc, workdir)
    stage.update(v_start_v=v_start, v_trip_v=v_trip)
    cpu["power_stage"] = stage["cpu_s"]

    # SW rises at R_SN times LX's fall, VC / L, with VC near VBAT
    zero = blocks.zero_current_comparator(corner, workdir, slope_v_per_s=stage["r_sn_ohm"] * vdd / circuit.L)
    cpu["zero_current_comparator"] = zero["cpu_s"]
    early = power_stage.early_threshold(vdd, vlogic, v_trip, v_start, circuit.CVAR_MAX + c_vc,
                                        stage["wake_to_sn_off_s"], stage["zero_to_sn_off_s"], workdir)
    cpu["early"] = early["cpu_s"]
    latch = blocks.strobed_latch(corner, workdir)
    cpu["strobed_latch"] = latch["cpu_s"]
    shifters = blocks.shifters(corner, workdir)
    cpu["shifters"] = shifters["cpu_s"]

    for name, seconds in cpu.items():
        log(f"{name} run: {seconds:.0f} s")

    idle = sum(stage[f"idle_{name}_a"] for name in power_stage.SUPPLIES) + SHIFTER_PAIRS * shifters["leakage_a"]
    wake = sum(stage[f"charge_{name}_c"] for name in power_stage.SUPPLIES) - idle * stage["wake_span_s"]
    shifting = (UP_CYCLES * (shifters["up_charge_c"] + shifters["logic_charge_c"])
                + DOWN_CYCLES * shifters["down_charge_c"])
    parameters = Parameters(
        vbat=vdd, vlogic=vlogic,
        tap_low=energize["tap_low_v"], tap_high=energize["tap_high_v"],
        offset_code_low=low, offset_code_high=high,
        energize_offset_low=energize["offset_low_v"], energize_offset_high=energize["offset_high_v"],
        energize_noise=energize["noise_v"],
        trip_to_sp_off=stage["trip_to_sp_off_s"],
        r_sp=stage["r_sp_ohm"], r_sn=stage["r_sn_ohm"], c_sw=stage["c_sw_f"], v_diode=stage["v_diode_v"],
        dead_time=stage["dead_time_s"],
        zero_thresholds=zero["thresholds_v"], zero_delay=zero["delay_s"],
        zero_to_sn_off=stage["zero_to_sn_off_s"], early_current=early["threshold_a"],
        drive_charge=stage["drive_charge_c"],
        sn_off_to_sd=stage["sn_off_to_sd_s"], sn_off_to_strobe=stage["sn_off_to_strobe_s"],
        clamp_sw=clamp["sw_v"], clamp_lost=clamp["lost_a"], clamp_sd=clamp["sd_a"],
        latch_offset=latch["offset_v"], latch_noise=latch["noise_v"], latch_memory=latch["memory_v"],
        idle_current=idle, wake_charge=wake, shifter_charge=shifting,
        leakage_closed=leakage["closed_a"], leakage_open=leakage["open_a"], drain_open=leakage["drain_a"],
        c_vc=leakage["c_vc_f"], c_sw_reset=leakage["c_sw_f"],
    )
    return parameters, {"power_stage": stage, "power_leakage": leakage, "early": early}, sum(cpu.values())

