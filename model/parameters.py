"""Parameters of the loop model, each taken from a block run at the corner being modelled."""

from dataclasses import asdict, dataclass

from model import blocks, circuit, power_stage


@dataclass
class Parameters:
    vbat: float
    vlogic: float

    # energize comparator and tap
    tap_low: float              # tap at code 0
    tap_high: float             # tap at code 31
    energize_offset: float      # VC trip point less the tap
    energize_noise: float       # rms, .noise estimate
    trip_to_sp_off: float       # tap crossing at the macro's slope to SP off

    # power stage
    r_sp: float
    r_sn: float
    c_sw: float
    v_diode: float
    dead_time: float
    zero_threshold: float       # SW at which ZERO rises
    zero_delay: float           # zero-current comparator at the de-energize slope
    zero_to_sn_off: float
    drive_charge: float         # from VBAT into the gate drivers, one top-up

    # latch
    latch_offset: float         # VC - VBAT at which DECISION flips
    latch_noise: float          # rms, .noise estimate

    # control charge, VBAT_CTL and VLOGIC
    idle_current: float         # always on, VBAT_CTL and VLOGIC
    wake_charge: float          # every block on VBAT_CTL during one top-up, above idle
    shifter_charge: float       # level shifters and logic buffers, one cycle

    def tap(self, code):
        """Tap voltage of a code, from the string's two ends."""
        return self.tap_low + (self.tap_high - self.tap_low) * code / 31

    def as_dict(self):
        return asdict(self)


# Edges a cycle makes: WAKE and HARVEST rise and fall once each through
# level_up, and READY once through level_down. DECISION changes every other
# cycle while the code dithers, and is counted every cycle.
UP_CYCLES = 2
DOWN_CYCLES = 2
SHIFTER_PAIRS = 7           # seven level_up and four level_down, counted as seven pairs for leakage


def from_runs(corner, workdir, log=print):
    """Runs the block benches and the power-stage run at this corner."""
    vdd, vlogic = corner.vdd, corner.vlogic
    cpu = {}
    energize = blocks.energize_comparator(corner, workdir)
    cpu["energize_comparator"] = energize["cpu_s"]
    tap_mid = energize["tap_low_v"] + (energize["tap_high_v"] - energize["tap_low_v"]) * power_stage.CODE / 31
    stage, _ = power_stage.run(vdd, vlogic, tap_mid + energize["offset_v"], workdir)
    cpu["power_stage"] = stage["cpu_s"]

    # SW rises at R_SN times LX's fall, VC / L, with VC near VBAT
    zero = blocks.zero_current_comparator(corner, workdir, slope_v_per_s=stage["r_sn_ohm"] * vdd / circuit.L)
    cpu["zero_current_comparator"] = zero["cpu_s"]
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
        energize_offset=energize["offset_v"], energize_noise=energize["noise_v"],
        trip_to_sp_off=stage["trip_to_sp_off_s"],
        r_sp=stage["r_sp_ohm"], r_sn=stage["r_sn_ohm"], c_sw=stage["c_sw_f"], v_diode=stage["v_diode_v"],
        dead_time=stage["dead_time_s"],
        zero_threshold=zero["threshold_v"], zero_delay=zero["delay_s"],
        zero_to_sn_off=stage["zero_to_sn_off_s"],
        drive_charge=stage["drive_charge_c"],
        latch_offset=latch["offset_v"], latch_noise=latch["noise_v"],
        idle_current=idle, wake_charge=wake, shifter_charge=shifting,
    )
    return parameters, stage, sum(cpu.values())

