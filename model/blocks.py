import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import harvester_bench
import measure
import simcache
from harvester_bench import Corner
from model import circuit

ROOT = Path(__file__).resolve().parent.parent
VIBRATION = 1.3e3               # Hz, lower edge of every noise band
NOISE_TOP = 10e9                # Hz, far above the energize comparator's poles
# The loop settles only after the block runs, so the offset is measured at two
# codes either side of every settled pair seen so far and interpolated in code.
OFFSET_CODES = (8, 24)
NOISE_CODE = 16                 # supply and noise, where the loop starts
ZERO_SLOPE = 1e6                # V/s, SW at about 3 ohm with iL falling at VC/L
ZERO_MAX_STEP = 0.2e-9          # delay within 10 ps of a 20 ps cap
TRIMS = 32
MID_TRIM = 16
ZERO_RAMP = 10e3                # V/s on SW, 0.2 mV behind a DC sweep at code 0, tt
# SW ramps upwards, as it rises in de-energize. Code 0 ramps over the whole
# span, and every later code over a window around the threshold of the code
# before it, because a DC sweep needed gmin stepping at every point.
ZERO_SPAN = (-0.12, 0.03)
ZERO_WINDOW = (-5e-3, 10e-3)
ZERO_APPROACH = 0.1             # V below the threshold where the delay ramp starts
LATCH_OVERDRIVE = 10e-3
LATCH_SPAN = 15e-3              # VC - VBAT staircases run between -span and +span
LATCH_STEP = 1e-3
STROBE_PERIOD = 40e-9           # overdrive strobes, high for the first half
# The latch's memory of its last decision grows with the reset time before the
# next strobe (12.5 mV at ff with 20 ns, 19 mV from 20 us to 200 us), so every
# staircase strobe follows a reset as long as the loop's.
STAIR_PERIOD = 20e-6
STAIR_WIDTH = 50e-9             # about the power stage's strobe
LATCH_MAX_STEP = 1e-6           # the flips and the delay matched those with a 1 ns cap

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NOISE_LINE = re.compile(r"^((onoise|inoise)_total(?:[._]\S+)?)\s*=\s*(\S+)\s*$")


# PARSING

def parse_figures(text, names):
    """Figures printed as `name = number`, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name, [])
        if not values:
            raise measure.MeasureError(f"{name} is missing from the ngspice output")
        if len(values) > 1:
            raise measure.MeasureError(f"{name} is printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise measure.MeasureError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} = {values[0]}")
        figures[name] = value
    return figures


def noise_sources(text, kind="onoise"):
    """Integrated noise of every noise source, in V^2, from `print all` after `set sqrnoise`.

    kind is onoise for the output noise and inoise for the input-referred noise. ngspice prints
    each device's total beside its sources (m.x1.msky130_fd_pr__nfet_g5v0d10v5 beside its .id and
    .1overf, r.x1.rbody beside its _thermal). A name that extends another by a dot or an underscore
    is a source, and the device totals are dropped so that nothing is counted twice.
    """
    values = {}
    total = None
    for line in text.splitlines():
        match = NOISE_LINE.match(line)
        if not match or match.group(2) != kind:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise measure.MeasureError(f"noise line garbled: {line.strip()}") from None
        if match.group(1) == f"{kind}_total":
            total = value
        else:
            values[match.group(1)] = value
    names = sorted(values)
    totals = {name for name, following in zip(names, names[1:])
              if following.startswith(name + ".") or following.startswith(name + "_")}
    sources = {name: value for name, value in values.items() if name not in totals}
    if not sources:
        raise measure.MeasureError(f"no {kind} sources in the ngspice output")
    bad = [name for name, value in sources.items() if not math.isfinite(value)]
    if bad:
        raise measure.MeasureError(f"noise of {bad[0]} is not finite: was sqrnoise set?")
    # the sources must add up to ngspice's own total, or a line was lost
    if total is None:
        raise measure.MeasureError(f"{kind}_total is missing from the ngspice output")
    scale = sum(abs(value) for value in sources.values())
    if abs(sum(sources.values()) - total) > 1e-6 * scale:
        raise measure.MeasureError(f"{kind} sources add up to {sum(sources.values()):.4g}, not {total:.4g}")
    return sources


def positive_noise(sources):
    """Sum of the positive sources, in V^2.

    The kit's nfet_g5v0d10v5 gives a negative channel thermal noise when it is fully on with no
    drain-source voltage, which a switch in its on state is. Those sources are left out, and
    every other source, including the switch's own flicker noise, is kept.
    """
    total = sum(value for value in sources.values() if value > 0)
    if total <= 0:
        raise measure.MeasureError("no positive noise source")
    return total


def input_noise(text, gain):
    """rms input-referred noise: the output noise over the band, referred through the low-frequency gain."""
    if not gain > 0:
        raise measure.MeasureError(f"gain {gain:g} at the noise operating point")
    return math.sqrt(positive_noise(noise_sources(text))) / gain


# RUNS

def header(title, cells=False):
    try:
        lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    except KeyError as missing:
        raise measure.MeasureError(f"{missing} is not set: run the block runs through signoff") from None
    if cells:
        lines.append(f".include {ROOT}/build/spice/sc_hd_cells.spice")
    return "\n".join(lines)


def rails(corner):
    # The cell is a stiff source at these edges, so its 0.2 ohm and 1 uF are
    # replaced by 10 mohm. With the 1 uF, Newton took 14 iterations a time point
    # in the latch run.
    return f"""
* RAILS
Vcell cell 0 {corner.vdd}
Rcell cell vbat 10m noisy=0
Vlogic_src vlogic_src 0 {corner.vlogic}
Rlogic vlogic_src vlogic 10m noisy=0
"""


# The power stage's own output inverter for EN_ENERGIZE, EN_ZERO and STROBE.
DRIVER = """
.subckt bench_driver in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN out in vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
Vi_drive vbat drive_ctl 0
"""


def bias_cell(corner):
    return f"""
* BIAS
Vi_bias vbat bias_ctl 0
Vwake wake_src 0 {corner.vdd}
Rwake wake_src wake 1k noisy=0
Cw_wake wake 0 20f
Xbias bias_ctl 0 wake nbias pbias nfast pfast bias_ready bias
Cw_nfast nfast 0 20f
Cw_pfast pfast 0 20f
Xdown_bias vlogic 0 bias_ready bias_ready_l level_down
"""


CPU = """
* RUN TIME
* user and system ticks of this ngspice process, at 100 a second
let user_ticks = `cut -d ' ' -f 14 /proc/\\$\\$/stat`
let system_ticks = `cut -d ' ' -f 15 /proc/\\$\\$/stat`
let cpu_s = (user_ticks + system_ticks)/100
echo cpu_s = $&cpu_s
"""


def pwl(points):
    return "pwl(" + " ".join(f"{t:.10g} {v:.10g}" for t, v in points) + ")"


def simulate(text, workdir, name, names):
    """Writes and runs one deck, and returns its figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(text)
    files = {"log": log_path, "err": workdir / f"{name}.err"}
    for k, written in enumerate(re.findall(r"^wrdata\s+(\S+)", text, re.MULTILINE)):
        files[f"data{k}"] = Path(written)
    def run():
        # stderr is kept apart because it lands in the middle of stdout lines
        with open(log_path, "w") as log, open(files["err"], "w") as err:
            try:
                result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=err, cwd=workdir)
            except OSError as error:
                raise measure.MeasureError(f"cannot run ngspice: {error}") from None
        if result.returncode != 0:
            raise measure.MeasureError(f"ngspice failed on {deck_path}, see {log_path} and {name}.err")

    if simcache.reuse_or_run(simcache.key(text, workdir), files, workdir, name, run):
        # no CPU was spent here
        log_path.write_text(re.sub(r"^cpu_s = .*$", "cpu_s = 0", log_path.read_text(errors="replace"),
                                   flags=re.MULTILINE))
    output = log_path.read_text(errors="replace")
    try:
        return parse_figures(output, list(names) + ["cpu_s"]), output
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{log_path}: {error}") from None


def trim_sources(vdd, trim):
    """Static ZTRIM bits at VBAT_CTL levels, as level_up drives them, on nodes ztrim4 to ztrim0."""
    return "\n".join(f"Vztrim{bit} ztrim{bit}_src 0 {vdd if trim >> bit & 1 else 0}\n"
                     f"Rztrim{bit} ztrim{bit}_src ztrim{bit} 1k noisy=0" for bit in range(4, -1, -1))


def set_trim(vdd, trim):
    return "\n".join(f"alter vztrim{bit} dc={vdd if trim >> bit & 1 else 0}" for bit in range(4, -1, -1))


TRIM_NODES = "ztrim4 ztrim3 ztrim2 ztrim1 ztrim0"


def check_bias(figures, corner, log_name):
    if figures["bias_ready_v"] < corner.vdd / 2:
        raise measure.MeasureError(f"{log_name}: BIAS_READY low, the bias core is off in its operating point")


def keep(figures, names):
    return {name: figures[name] for name in list(names) + ["cpu_s"]}


# ENERGIZE COMPARATOR

def energize_comparator(corner, workdir):
    vdd = corner.vdd
    half = vdd / 2
    codes = "\n".join(f"Vcode{bit} code{bit}_src 0 0\nRcode{bit} code{bit}_src code{bit} 1k noisy=0"
                      for bit in range(4, -1, -1))

    def set_code(code):
        return "\n".join(f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4, -1, -1))

    ramp = 20e3                 # V/s on VC, 0.2 mV of delay error against a DC sweep at tt
    span = 40e-3
    ramp_end = 0.1e-6 + 2 * span / ramp
    low, high = OFFSET_CODES
    weight = (NOISE_CODE - low) / (high - low)

    # OFFSET
    offsets = []
    for code, side in zip(OFFSET_CODES, ("low", "high")):
        offsets.append(f"""
* OFFSET AT CODE {code}
{set_code(code)}
op
let tap = v(xdut.tap)
set tap = $&tap
let ramp_start = $tap - {span}
let ramp_stop = $tap + {span}
alter @vvc[pwl] = [ 0 $&ramp_start 100n $&ramp_start {ramp_end:.6g} $&ramp_stop ]
tran 1n {ramp_end:.6g} 0 10n
meas tran vc_trip_{side} find v(vc) when v(trip)={half} rise=1
meas tran tap_trip_{side} find v(xdut.tap) when v(trip)={half} rise=1
let offset_{side}_v = vc_trip_{side} - tap_trip_{side}
echo offset_{side}_v = $&offset_{side}_v
set offset_{side} = $&offset_{side}_v""")
    offsets = "\n".join(offsets)
    text = f"""{header("energize comparator block run")}
{rails(corner)}{DRIVER}{bias_cell(corner)}
* ZERO-CURRENT COMPARATOR
* It shares PFAST and is off while VC rises.
Vi_zero vbat zero_ctl 0
Vzero_en zero_en_src 0 {vdd}
Rzero_en zero_en_src zero_en_in 1k noisy=0
Xzero_driver zero_en_in zero_en drive_ctl 0 bench_driver
Rsw sw 0 3 noisy=0
{trim_sources(vdd, MID_TRIM)}
Xzero zero_ctl 0 sw zero_en nfast pfast {TRIM_NODES} zero zero_current_comparator
Czero zero 0 20f

* ENABLE AND CODE
Ven en_src 0 0
Ren en_src en_in 1k noisy=0
Xen_driver en_in en drive_ctl 0 bench_driver
{codes}

* VC
Vvc vc_src 0 dc {0.7 * vdd:.6g} ac 1 {pwl([(0, 0.7 * vdd)])}
Rvc vc_src vc 100 noisy=0
Cvc vc 0 2p

* DUT
Vi_dut vbat dut_ctl 0
Xdut dut_ctl 0 vc code4 code3 code2 code1 code0 en nfast pfast trip energize_comparator
Ctrip trip 0 20f $ sequencer input
Cw_trip trip 0 10f

.control
set num_threads=1
set sqrnoise

* TAPS
op
let bias_ready_v = v(bias_ready)
echo bias_ready_v = $&bias_ready_v
let tap_low_v = v(xdut.tap)
echo tap_low_v = $&tap_low_v
{set_code(31)}
op
let tap_high_v = v(xdut.tap)
echo tap_high_v = $&tap_high_v
{offsets}
{set_code(NOISE_CODE)}
op
let tap = v(xdut.tap)
set tap = $&tap

* SUPPLY
* mean of the two states, VC 100 mV either side of the tap
let vc_below = $tap - 0.1
alter vvc dc=$&vc_below
op
let supply = i(vi_dut)
set supply_below = $&supply
let vc_above = $tap + 0.1
alter vvc dc=$&vc_above
op
let supply_a = ($supply_below + i(vi_dut))/2
echo supply_a = $&supply_a

* NOISE
* VC sits at the trip point and the output is taken at Y, the first node
* after the pair that is still linear there. The output noise is integrated
* from the vibration frequency, below which wander acts as offset that the
* code loop absorbs, to well above the comparator's poles, so the band is set
* by the comparator's own response. Referred through the low-frequency gain,
* this is an estimate of the noise that the comparator adds to its trip point.
let vc_trip = $tap + {1 - weight:.6g} * $offset_low + {weight:.6g} * $offset_high
alter vvc dc=$&vc_trip
op
let noise_y_v = v(xdut.y)
echo noise_y_v = $&noise_y_v
ac lin 1 {VIBRATION:g} {VIBRATION:g}
let noise_gain = mag(v(xdut.y))
echo noise_gain = $&noise_gain
noise v(xdut.y) vvc dec 10 {VIBRATION:g} {NOISE_TOP:g} 1
print all
{CPU}
.endc
.end
"""
    names = ["bias_ready_v", "tap_low_v", "tap_high_v", "supply_a", "offset_low_v", "offset_high_v",
             "noise_y_v", "noise_gain"]
    figures, output = simulate(text, workdir, "block_energize", names)
    check_bias(figures, corner, "block_energize")
    if not 0.1 * vdd < figures["noise_y_v"] < 0.9 * vdd:
        raise measure.MeasureError(f"block_energize: Y at {figures['noise_y_v']:.3f} V at the trip point, "
                                   "outside its linear range")
    figures["noise_v"] = input_noise(output, figures["noise_gain"])
    return keep(figures, ["tap_low_v", "tap_high_v", "offset_low_v", "offset_high_v", "noise_v", "supply_a"])


# ZERO-CURRENT COMPARATOR

def zero_current_comparator(corner, workdir, slope_v_per_s=ZERO_SLOPE):
    vdd = corner.vdd
    half = vdd / 2
    enable = 10e-9
    fast_end = enable + (ZERO_APPROACH + 0.02) / slope_v_per_s + 20e-9
    # driver input, so EN is high where this is low
    fast_en = [(0, vdd), (enable - 1e-9, vdd), (enable, 0)]

    # Each tran opens a new plot, so a threshold is kept as a variable to
    # reach the runs after it.
    ramps = []
    for trim in range(TRIMS):
        if trim == 0:
            low, high = ZERO_SPAN
            bounds = f"let ramp_low = {low}\nlet ramp_high = {high}"
        else:
            bounds = (f"let ramp_low = $threshold_{trim - 1:02d} + {ZERO_WINDOW[0]}\n"
                      f"let ramp_high = $threshold_{trim - 1:02d} + {ZERO_WINDOW[1]}")
        ramps.append(f"""{set_trim(vdd, trim)}
{bounds}
let ramp_end = 100n + (ramp_high - ramp_low) / {ZERO_RAMP:g}
let run_end = ramp_end + 20n
alter @vsw[pwl] = [ 0 $&ramp_low 100n $&ramp_low $&ramp_end $&ramp_high ]
tran 1n $&run_end 0 20n
meas tran sw_trip_{trim:02d} find v(sw) when v(zero)={half} rise=1
let threshold_{trim:02d}_v = sw_trip_{trim:02d}
echo threshold_{trim:02d}_v = $&threshold_{trim:02d}_v
set threshold_{trim:02d} = $&threshold_{trim:02d}_v""")
    ramps = "\n\n".join(ramps)
    start = ZERO_SPAN[0]

    text = f"""{header("zero-current comparator block run")}
.option noinit
{rails(corner)}{DRIVER}{bias_cell(corner)}
* ENABLE
Ven en_src 0 0
Ren en_src en_in 1k noisy=0
Xen_driver en_in en drive_ctl 0 bench_driver

* TRIM
{trim_sources(vdd, MID_TRIM)}

* SW
* SN's 3 ohm and the SW node capacitance
Vsw sw_src 0 dc {start} {pwl([(0, start)])}
Rsw sw_src sw 3 noisy=0
Csw sw 0 6p

* DUT
Vi_dut vbat dut_ctl 0
Xdut dut_ctl 0 sw en nfast pfast {TRIM_NODES} zero zero_current_comparator
Czero zero 0 20f

.control
set num_threads=1
op
let bias_ready_v = v(bias_ready)
echo bias_ready_v = $&bias_ready_v

* THRESHOLD AT EVERY TRIM
{ramps}

* DELAY AND SUPPLY AT MID-TRIM
* enabled at SN turn-on, with SW rising at the de-energize slope
{set_trim(vdd, MID_TRIM)}
let approach_low = $threshold_{MID_TRIM:02d} - {ZERO_APPROACH}
let approach_high = $threshold_{MID_TRIM:02d} + 0.02 + {slope_v_per_s * 20e-9:.6g}
alter @vsw[pwl] = [ 0 $&approach_low {enable:.6g} $&approach_low {fast_end:.6g} $&approach_high ]
alter @ven[pwl] = [ {" ".join(f"{t:.10g} {v:.10g}" for t, v in fast_en)} ]
tran 10p {fast_end:.6g} 0 {ZERO_MAX_STEP:g}
meas tran enabled when v(en)={half} rise=1
* ZERO may pulse as the comparator wakes, inside the power stage's blanking,
* so the trip is the first rise after SW crosses the threshold.
meas tran crossing when v(sw)=$threshold_{MID_TRIM:02d} rise=1
meas tran zero_crossing find v(zero) at=$&crossing
let zero_at_crossing_v = zero_crossing
echo zero_at_crossing_v = $&zero_at_crossing_v
meas tran tripped when v(zero)={half} rise=1 td=$&crossing
meas tran supply avg i(vi_dut) from=$&enabled to=$&tripped
let delay_s = tripped - crossing
echo delay_s = $&delay_s
let supply_a = supply
echo supply_a = $&supply_a
{CPU}
.endc
.end
"""
    figures, _ = simulate(text, workdir, "block_zero", zero_names())
    return zero_figures(figures, corner)


def zero_names():
    return (["bias_ready_v", "delay_s", "supply_a", "zero_at_crossing_v"]
            + [f"threshold_{trim:02d}_v" for trim in range(TRIMS)])


def zero_figures(figures, corner):
    """Threshold at every trim, in trim order, and the delay and supply at mid-trim."""
    check_bias(figures, corner, "block_zero")
    thresholds = [figures[f"threshold_{trim:02d}_v"] for trim in range(TRIMS)]
    if figures["zero_at_crossing_v"] > corner.vdd / 2:
        raise measure.MeasureError("block_zero: ZERO already high as SW crosses the mid-trim threshold")
    if not figures["delay_s"] > 0:
        raise measure.MeasureError(f"block_zero: delay {figures['delay_s']:.3g} s at mid-trim")
    return {"thresholds_v": thresholds, "threshold_v": thresholds[MID_TRIM], "delay_s": figures["delay_s"],
            "supply_a": figures["supply_a"], "cpu_s": figures["cpu_s"]}


# STROBED LATCH

def flip_point(levels, decisions, before):
    """VC - VBAT halfway between the last level that kept DECISION at `before` and the first that flipped it."""
    state = "high" if before else "low"
    if decisions[0] != before:
        raise measure.MeasureError(f"DECISION is not {state} at the start of the staircase, "
                                   f"{1e3 * levels[0]:+.2f} mV")
    for k in range(1, len(levels)):
        if decisions[k] != before:
            return (levels[k - 1] + levels[k]) / 2
    raise measure.MeasureError(f"DECISION stayed {state} from {1e3 * levels[0]:+.2f} to {1e3 * levels[-1]:+.2f} mV")


def latch_offset(up_levels, up_decisions, down_levels, down_decisions):
    """Offset and memory of the latch from an upward and a downward staircase.

    The upward staircase flips DECISION after a low decision and the downward one after a high
    decision. The offset is the mean of the two flip points, and the memory is the flip point
    after a high decision less the one after a low decision (positive when the latch leans away
    from its previous decision).
    """
    after_low = flip_point(up_levels, up_decisions, False)
    after_high = flip_point(down_levels, down_decisions, True)
    return (after_low + after_high) / 2, after_high - after_low


def strobe_schedule():
    """Strobe times, VC - VBAT levels, periods and widths: three decisions at the overdrive, then
    the two staircases."""
    steps = round(2 * LATCH_SPAN / LATCH_STEP)
    up = [-LATCH_SPAN + k * LATCH_STEP for k in range(steps + 1)]
    schedule = []
    t = 20e-9
    for level in [-LATCH_OVERDRIVE, LATCH_OVERDRIVE, -LATCH_OVERDRIVE]:
        schedule.append((t, level, STROBE_PERIOD, STROBE_PERIOD / 2))
        t += STROBE_PERIOD
    for level in up + up[::-1]:
        t += STAIR_PERIOD
        schedule.append((t, level, STAIR_PERIOD, STAIR_WIDTH))
    return schedule, len(up)


def strobed_latch(corner, workdir):
    vdd = corner.vdd
    half = vdd / 2
    schedule, count = strobe_schedule()
    end = schedule[-1][0] + schedule[-1][3] + 20e-9

    # VC moves in the reset phase, a quarter period before the next strobe
    vc_points = [(0, vdd + schedule[0][1])]
    for (_, previous, _, _), (t, level, period, _) in zip(schedule, schedule[1:]):
        vc_points += [(t - period / 4, vdd + previous), (t - period / 4 + 1e-9, vdd + level)]
    # driver input, so STROBE is high where this is low
    strobe_points = [(0, vdd)]
    for t, _, _, width in schedule:
        strobe_points += [(t - 1e-9, vdd), (t, 0), (t + width - 1e-9, 0), (t + width, vdd)]

    rising, falling = schedule[1][0], schedule[2][0]
    before_rise, before_fall = f"{rising - 2e-9:.6g}", f"{falling - 2e-9:.6g}"
    after_fall = f"{falling + STROBE_PERIOD - 2e-9:.6g}"
    data = Path(workdir) / "block_latch.txt"
    # At the default reltol of 1e-3, Newton stops within 3.5 mV on the 3.5 V
    # nodes, and some strobes were decided 6 mV from the flip point. 1e-5 gives
    # the same flips as 1e-4.
    text = f"""{header("strobed latch block run")}
.option reltol=1e-4
{rails(corner)}{DRIVER}
* STROBE
Vstrobe strobe_src 0 dc {vdd} {pwl(strobe_points)}
Rstrobe strobe_src strobe_in 1k noisy=0
Xstrobe_driver strobe_in strobe drive_ctl 0 bench_driver
Cw_strobe strobe 0 10f

* VC
* CVAR at its minimum behind the bond wire
Vvc vc_src 0 dc {vdd} ac 1 {pwl(vc_points)}
Rvc vc_src vc 10 noisy=0
Cvc vc 0 100p

* DUT
Vi_dut vbat dut_ctl 0
Xdut dut_ctl 0 vc vbat strobe decision ready strobed_latch
Xdown_decision vlogic 0 decision decision_l level_down
Xdown_ready vlogic 0 ready ready_l level_down
Cw_decision decision_l 0 10f
Cw_ready ready_l 0 10f
* DP and DN are held near VBAT_CTL for the noise operating point only
Rhold_p dut_ctl xdut.dp 1e12 noisy=0
Rhold_n dut_ctl xdut.dn 1e12 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
tran 0.1n {end:.6g} 0 {LATCH_MAX_STEP:g}
wrdata {data} v(decision) v(vc) v(vbat)

* DELAY
* DECISION flips at both strobes, high then low
meas tran delay_rise trig v(strobe) val={half} rise=1 td={before_rise} targ v(ready) val={half} rise=1 td={before_rise}
meas tran delay_fall trig v(strobe) val={half} rise=1 td={before_fall} targ v(ready) val={half} rise=1 td={before_fall}
meas tran decision_rise find v(decision) at={before_fall}
meas tran decision_fall find v(decision) at={after_fall}
let delay_s = max(delay_rise, delay_fall)
echo delay_s = $&delay_s
let rise_decision_v = decision_rise
echo rise_decision_v = $&rise_decision_v
let fall_decision_v = decision_fall
echo fall_decision_v = $&fall_decision_v

* STROBE CHARGE
meas tran charge_rise integ i(vi_dut) from={before_rise} to={before_fall}
meas tran charge_fall integ i(vi_dut) from={before_fall} to={after_fall}
let strobe_charge_c = (charge_rise + charge_fall)/2
echo strobe_charge_c = $&strobe_charge_c

* INTEGRATION TIME
* CLK rising to OUTN falling through half the supply, at the overdrive
meas tran clock_edge when v(xdut.clk)={half} rise=1 td={before_rise}
meas tran output_edge when v(xdut.outn)={half} fall=1 td={before_rise}
let integration_s = output_edge - clock_edge
echo integration_s = $&integration_s
let band = 1/(2*integration_s)
set band = $&band

* NOISE
* ngspice has no periodic noise analysis. The pair sets the decision while
* it discharges DP and DN from VBAT_CTL, so that phase is held as a DC state:
* STROBE high, VC at VBAT, and DP and DN tied to VBAT_CTL through noiseless
* 100 ohm resistors, which keep the pair in saturation at the tail current.
* Its input-referred density is integrated from the vibration frequency to
* 1/(2 T), the noise bandwidth of an integrator open for T, with T the
* integration time above. T runs into the regeneration, so the estimate errs low.
alter rhold_p 100
alter rhold_n 100
alter vstrobe dc=0
* VC's bench filter would otherwise lift the input-referred density above 160 MHz
alter rvc 1m
op
let balance = v(vbat)
alter vvc dc=$&balance
op
let noise_dp_v = v(xdut.dp)
echo noise_dp_v = $&noise_dp_v
let noise_tail_v = v(xdut.tail)
echo noise_tail_v = $&noise_tail_v
noise v(xdut.dp, xdut.dn) vvc dec 10 {VIBRATION:g} $band 1
print all
{CPU}
.endc
.end
"""
    names = ["delay_s", "rise_decision_v", "fall_decision_v", "strobe_charge_c", "integration_s",
             "noise_dp_v", "noise_tail_v"]
    figures, output = simulate(text, workdir, "block_latch", names)
    if figures["rise_decision_v"] < half or figures["fall_decision_v"] > half:
        raise measure.MeasureError(f"block_latch: DECISION did not follow {1e3 * LATCH_OVERDRIVE:.0f} mV")

    table = measure.load_table(data, ["decision", "vc", "vbat"])
    levels, decisions = [], []
    for t, _, _, width in schedule[3:]:
        vc = measure.value_at(table["time"], table["vc"], t - 1e-9)
        vbat = measure.value_at(table["time"], table["vbat"], t - 1e-9)
        levels.append(vc - vbat)
        decisions.append(measure.value_at(table["time"], table["decision"], t + width - 1e-9) > half)
    figures["offset_v"], figures["memory_v"] = latch_offset(levels[:count], decisions[:count],
                                                            levels[count:], decisions[count:])
    figures["noise_v"] = math.sqrt(positive_noise(noise_sources(output, "inoise")))
    return keep(figures, ["offset_v", "memory_v", "noise_v", "delay_s", "strobe_charge_c"])


# LEVEL SHIFTERS

def shifters(corner, workdir):
    vdd, vlogic = corner.vdd, corner.vlogic
    rise, fall, end = 10e-9, 60e-9, 110e-9
    up = pwl([(0, 0), (rise, 0), (rise + 0.3e-9, vlogic), (fall, vlogic), (fall + 0.3e-9, 0)])
    down = pwl([(0, 0), (rise, 0), (rise + 0.5e-9, vdd), (fall, vdd), (fall + 0.5e-9, 0)])
    text = f"""{header("level shifter block run", cells=True)}
{rails(corner)}
* UP
* the controller's buffer pair, as in the macro
Vi_buffers vlogic buffers_vlogic 0
Vup up_src 0 dc 0 {up}
Rup up_src up_in 1k noisy=0
Xbuf up_in 0 0 buffers_vlogic buffers_vlogic up_true sky130_fd_sc_hd__buf_2
Xinv up_in 0 0 buffers_vlogic buffers_vlogic up_false sky130_fd_sc_hd__inv_2
Vi_up vbat up_ctl 0
Xup up_ctl 0 up_true up_false up_out level_up
Cup up_out 0 20f

* DOWN
Vi_down vlogic down_vlogic 0
Vdown down_src 0 dc 0 {down}
Rdown down_src down_in 1k noisy=0
Xdown down_vlogic 0 down_in down_out level_down
Cdown down_out 0 10f

.control
set num_threads=1

* LEAKAGE
* mean of the two resting states
op
let rest = i(vi_up) + i(vi_down)
set rest_low = $&rest
alter vup dc={vlogic}
alter vdown dc={vdd}
op
let leakage_a = ($rest_low + i(vi_up) + i(vi_down))/2
echo leakage_a = $&leakage_a

* CHARGE
tran 10p {end:.6g} 0 0.1n
meas tran up_out_rise when v(up_out)={vdd / 2} rise=1
meas tran up_out_fall when v(up_out)={vdd / 2} fall=1
meas tran down_out_rise when v(down_out)={vlogic / 2} rise=1
meas tran down_out_fall when v(down_out)={vlogic / 2} fall=1
meas tran up_charge integ i(vi_up) from=5n to={end - 5e-9:.6g}
meas tran logic_charge integ i(vi_buffers) from=5n to={end - 5e-9:.6g}
meas tran down_charge integ i(vi_down) from=5n to={end - 5e-9:.6g}
let up_charge_c = up_charge
echo up_charge_c = $&up_charge_c
let logic_charge_c = logic_charge
echo logic_charge_c = $&logic_charge_c
let down_charge_c = down_charge
echo down_charge_c = $&down_charge_c
let up_width_s = up_out_fall - up_out_rise
echo up_width_s = $&up_width_s
let down_width_s = down_out_fall - down_out_rise
echo down_width_s = $&down_width_s
{CPU}
.endc
.end
"""
    names = ["leakage_a", "up_charge_c", "logic_charge_c", "down_charge_c", "up_width_s", "down_width_s"]
    figures, _ = simulate(text, workdir, "block_shifters", names)
    # both edges of both shifters must have passed, or the charges mean nothing
    for name in ("up_width_s", "down_width_s"):
        if abs(figures[name] - (fall - rise)) > 5e-9:
            raise measure.MeasureError(f"block_shifters: {name} = {figures[name]:.3g}, "
                                       f"the input pulse is {fall - rise:.3g} s")
    return keep(figures, ["up_charge_c", "logic_charge_c", "down_charge_c", "leakage_a"])


# POWER-STAGE LEAKAGE

# Nodes of the leakage run for the power stage's ports, by name
LEAKAGE_NODES = {
    "VBAT": "power", "VBAT_CTL": "stage_ctl", "VSS": "0", "SW": "sw", "VC": "vc", "WAKE": "wake",
    "HARVEST": "harvest", "TRIP": "trip", "ZERO": "zero", "NBIAS": "nbias", "PBIAS": "pbias",
    "BIAS_READY": "bias_ready",
}
LEAKAGE_OUTPUTS = ("EN_ENERGIZE", "EN_ZERO", "STROBE", "SKIP", "VC_LOW", "EARLY")
LEAKAGE_EARLY = (0.5e-6, 1e-6)          # the two windows must agree, or the state has not settled
LEAKAGE_LATE = (1.5e-6, 2e-6)
LEAKAGE_RAMP = (0.2e-6, 1.2e-6)         # VC from VBAT down to the remnant
LEAKAGE_CHARGE = (0.1e-6, 1.7e-6)       # SW charge taken across the ramp
LEAKAGE_SETTLED = 0.02                  # relative, with LEAKAGE_FLOOR
LEAKAGE_FLOOR = 1e-12
# Leakage is pA to tens of nA. A res_xhigh_po that Newton has put in the kit
# model's negative-resistance region gives a steady state too (at ss and
# 3.5 V, early_det at 174 kV and 65 to 137 uA out of VC), so larger currents
# void the run.
LEAKAGE_CEILING = 1e-6
LEAKAGE_STATES = (                      # name, SH closed, VC at VBAT
    ("closed", True, True),
    ("open_high", False, True),
    ("open_low", False, False),
)
LEAKAGE_CURRENTS = (("power", "i(vi_power)"), ("vc", "i(vi_vc)"), ("sw", "i(vi_sw)"))
LEAKAGE_WINDOWS = ("early", "late")


def subckt_ports(text, name):
    """Ports of subcircuit `name` in a netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port for port in ports if "=" not in port]
    raise measure.MeasureError(f"no subcircuit {name} in the netlist")


def netlist_ports(name):
    """Ports of a cell in the netlist of this run."""
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except (KeyError, OSError) as error:
        raise measure.MeasureError(f"cannot read the ports of {name}: {error}") from None
    return subckt_ports(netlist, name)


def instance_nodes(ports, nodes, cell):
    """Nodes of an instance in port order, from a map of port names to nodes."""
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise measure.MeasureError(f"{cell} port {unknown[0]} has no node in this run")
    return [nodes[port.upper()] for port in ports]


def leakage_instance(ports):
    nodes = []
    for port in ports:
        if port.upper() in LEAKAGE_NODES:
            nodes.append(LEAKAGE_NODES[port.upper()])
        elif port.upper() in LEAKAGE_OUTPUTS:
            nodes.append(port.lower())
        else:
            raise measure.MeasureError(f"power_stage port {port} has no node in the leakage run")
    return nodes


def leakage_names():
    """Figures that a leakage run prints."""
    names = []
    for state, _, _ in LEAKAGE_STATES:
        names += [f"{state}_{current}_{window}_a" for current, _ in LEAKAGE_CURRENTS for window in LEAKAGE_WINDOWS]
        names.append(f"{state}_ready_v")
    return names + ["ramp_vc_c", "ramp_sw_c"]


def settled(early, late, name):
    if abs(late - early) > LEAKAGE_SETTLED * abs(late) + LEAKAGE_FLOOR:
        raise measure.MeasureError(f"block_leakage: {name} moved from {early:.4g} to {late:.4g} A, "
                                   "the state has not settled")
    return late


# The bias with WAKE low, as the idle power stage sees it
IDLE_BIAS = """* BIAS
Vi_bias vbat bias_ctl 0
Rwake wake 0 1k noisy=0
Xbias bias_ctl 0 wake nbias pbias nfast pfast bias_ready bias
Cw_nfast nfast 0 20f
Cw_pfast pfast 0 20f
"""


def idle_stage():
    """The power stage behind its own supply ammeters, with its outputs loaded."""
    nodes = leakage_instance(netlist_ports("power_stage"))
    outputs = "\n".join(f"Cw_{node} {node} 0 10f" for node in nodes if node.upper() in LEAKAGE_OUTPUTS)
    return f"""* DUT
Vi_power vbat power 0
Vi_stage vbat stage_ctl 0
Xpower {" ".join(nodes)} power_stage
{outputs}"""


def power_leakage(corner, workdir, remnant=None):
    """Currents from VBAT and out of VC in the two idle states, and the capacitance of VC and of the
    SW node that SD joins to it, as the remnant falls.

    With SH closed, VC is part of VBAT, so its leakage counts as drawn from the cell. With SH
    open, VC falls from VBAT to the remnant over the half period, and the mean of the two ends
    is taken.
    """
    vdd = corner.vdd
    if remnant is None:
        remnant = vdd * (circuit.CVAR_MIN + circuit.C_VC) / (circuit.CVAR_MAX + circuit.C_VC)
    spans = {window: f"from={start:g} to={stop:g}"
             for window, (start, stop) in zip(LEAKAGE_WINDOWS, (LEAKAGE_EARLY, LEAKAGE_LATE))}

    # STATES
    # Each state gets its own operating point, then a transient in which the
    # currents must hold still, because a failed operating point turns into a
    # transient one silently.
    states = []
    for state, closed, high in LEAKAGE_STATES:
        level = vdd if high else remnant
        lines = [f"* {state.upper().replace('_', ' ')}",
                 f"alter vharvest dc={vdd if closed else 0}",
                 f"alter @vvc[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]",
                 f"tran 10n {LEAKAGE_LATE[1]:g} 0 50n"]
        for current, vector in LEAKAGE_CURRENTS:
            for window in LEAKAGE_WINDOWS:
                figure = f"{state}_{current}_{window}_a"
                lines += [f"meas tran {figure} avg {vector} {spans[window]}", f"echo {figure} = $&{figure}"]
        lines += [f"meas tran {state}_ready_v min v(bias_ready) {spans['late']}",
                  f"echo {state}_ready_v = $&{state}_ready_v"]
        states.append("\n".join(lines))
    states = "\n\n".join(states)
    ramp = [(0, vdd), (LEAKAGE_RAMP[0], vdd), (LEAKAGE_RAMP[1], remnant), (LEAKAGE_LATE[1], remnant)]
    ramp = "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in ramp) + " ]"

    text = f"""{header("power-stage leakage block run")}
{rails(corner)}
{IDLE_BIAS}
* CONTROL
* the comparators are off while idle and hold TRIP and ZERO low
Vharvest harvest_src 0 {vdd}
Rharvest harvest_src harvest 1k noisy=0
Rtrip trip 0 1k noisy=0
Rzero zero 0 1k noisy=0

* VC AND SW
* LX and its bond wires join SW to VC at DC. The pads are the only off-chip
* parts besides CVAR that the remnant charges.
Vvc vc_src 0 dc {vdd} {pwl([(0, vdd)])}
Vi_vc vc_src vc 0
Cpad_vc vc 0 {circuit.C_PAD:g}
Vi_sw vc lx 0
Rlx lx sw {circuit.R_L + 2 * circuit.R_BOND:g} noisy=0
Cpad_sw sw 0 {circuit.C_PAD:g}

{idle_stage()}

.control
set num_threads=1

{states}

* VC AND SW CAPACITANCE
alter @vvc[pwl] = {ramp}
tran 10n {LEAKAGE_LATE[1]:g} 0 20n
meas tran ramp_vc_c integ i(vi_vc) from={LEAKAGE_CHARGE[0]:g} to={LEAKAGE_CHARGE[1]:g}
echo ramp_vc_c = $&ramp_vc_c
meas tran ramp_sw_c integ i(vi_sw) from={LEAKAGE_CHARGE[0]:g} to={LEAKAGE_CHARGE[1]:g}
echo ramp_sw_c = $&ramp_sw_c
{CPU}
.endc
.end
"""
    figures, _ = simulate(text, workdir, "block_leakage", leakage_names())
    return leakage_figures(figures, vdd, remnant)


def leakage_figures(figures, vdd, remnant):
    """Leakage and capacitance from the printed figures of a leakage run."""
    for state, _, _ in LEAKAGE_STATES:
        if figures[f"{state}_ready_v"] < vdd / 2:
            raise measure.MeasureError(f"block_leakage: BIAS_READY low in state {state}")
    current = {}
    for state, _, _ in LEAKAGE_STATES:
        for name, _ in LEAKAGE_CURRENTS:
            key = f"{state}_{name}"
            current[key] = settled(figures[f"{key}_early_a"], figures[f"{key}_late_a"], key)
            if abs(current[key]) > LEAKAGE_CEILING:
                raise measure.MeasureError(f"block_leakage: {key} is {current[key]:.3g} A, "
                                           "a false operating point")

    # CAPACITANCE
    # Vi_vc carries SW's current as well, so VC's own charge is the difference.
    # Each node's leakage over the window is taken off its charge.
    window = LEAKAGE_CHARGE[1] - LEAKAGE_CHARGE[0]
    sw_leak = (current["open_high_sw"] + current["open_low_sw"]) / 2
    vc_leak = (current["open_high_vc"] + current["open_low_vc"]) / 2 - sw_leak
    c_sw = -(figures["ramp_sw_c"] - sw_leak * window) / (vdd - remnant)
    c_vc = -(figures["ramp_vc_c"] - figures["ramp_sw_c"] - vc_leak * window) / (vdd - remnant)
    for name, value in (("SW", c_sw), ("VC", c_vc)):
        if not 0 < value < 100e-12:
            raise measure.MeasureError(f"block_leakage: {name} capacitance {value:.3g} F from the ramp")
    return {
        "closed_a": current["closed_power"] + current["closed_vc"],
        "open_a": (current["open_high_power"] + current["open_low_power"]) / 2,
        "drain_a": (current["open_high_vc"] + current["open_low_vc"]) / 2,
        "c_sw_f": c_sw,
        "c_vc_f": c_vc,
        **{f"{key}_a": value for key, value in current.items()},
        "cpu_s": figures["cpu_s"],
    }


# SW CLAMPS AND SD

CLAMP_LOW = -0.9                # V of SW, well onto SN's body diode
CLAMP_ABOVE = 1.2               # V of SW above VBAT, well onto SP's reverse conduction
CLAMP_STEP = 0.02               # V between the points kept
# SW is ramped rather than swept at DC: a DC sweep at ss and 3.5 V jumped
# into the res_xhigh_po model's false solution at some points, with 0.19 mA
# out of the EARLY detector into SW. The operating point there has early_det
# at 176 kV too, and SW's first ramp down to VSS pulls it out, so only the
# ramp up is kept and checked. At 0.3 V/us SW's own capacitance takes about
# 1 uA.
CLAMP_HOLD = 1e-6
CLAMP_DOWN = 5e-6
CLAMP_UP = 20e-6
CLAMP_NAMES = ("sw", "i_sw", "i_vc", "bias_ready")


def sw_clamp(corner, workdir):
    """Currents of the idle power stage with SW ramped from below VSS to above VBAT and VC held at VBAT.

    The current into SW leaves the SW and VC pair through SN's body diode and
    SP, or crosses to VC through SD, which is closed while idle as it is after
    SN opens. With SH open, VC's own leakage is some nA.
    """
    vdd = corner.vdd
    resistors = harvester_bench.resistor_nodes((("xpower", "power_stage"),))
    data = Path(workdir) / "block_clamp.txt"
    ramp = [(0, vdd), (CLAMP_HOLD, vdd), (CLAMP_HOLD + CLAMP_DOWN, CLAMP_LOW),
            (2 * CLAMP_HOLD + CLAMP_DOWN, CLAMP_LOW), (2 * CLAMP_HOLD + CLAMP_DOWN + CLAMP_UP, vdd + CLAMP_ABOVE)]
    text = f"""{header("SW clamp and SD block run")}
{rails(corner)}
{IDLE_BIAS}
* CONTROL
* idle with SH open, as after a top-up until SH closes
Rharvest harvest 0 1k noisy=0
Rtrip trip 0 1k noisy=0
Rzero zero 0 1k noisy=0

* VC AND SW
Vvc vc 0 {vdd}
Vsw sw 0 {pwl(ramp)}

{idle_stage()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sw) i(vsw) i(vvc) v(bias_ready) {" ".join(f"v({node})" for node in resistors)}
tran 10n {ramp[-1][0]:.6g} 0 40n
let i_sw = -i(vsw)
let i_vc = i(vvc)
wrdata {data} v(sw) i_sw i_vc v(bias_ready) {" ".join(f"v({node})" for node in resistors)}
{CPU}
.endc
.end
"""
    figures, _ = simulate(text, workdir, "block_clamp", [])
    table = measure.load_table(data, list(CLAMP_NAMES) + resistors)
    rising = table["time"] >= 2 * CLAMP_HOLD + CLAMP_DOWN
    for node in resistors:
        low, high = table[node][rising].min(), table[node][rising].max()
        if low < -harvester_bench.STRING_MARGIN or high > vdd + harvester_bench.STRING_MARGIN:
            raise measure.MeasureError(f"block_clamp: {node} reached {low:.3g} to {high:.3g} V on the ramp up, "
                                       "the res_xhigh_po model's false solution")
    return {**clamp_figures({name: table[name][rising] for name in CLAMP_NAMES}, vdd), "cpu_s": figures["cpu_s"]}


def clamp_figures(table, vdd):
    """SW, the current that leaves the pair through the clamps and SD's current into VC, at every
    CLAMP_STEP of SW."""
    if np.any(table["bias_ready"] < vdd / 2):
        raise measure.MeasureError("block_clamp: BIAS_READY low, the bias core is off")
    sw = table["sw"]
    if np.any(np.diff(sw) <= 0):
        raise measure.MeasureError("block_clamp: SW does not rise through the ramp")
    if sw[0] > CLAMP_LOW + CLAMP_STEP or sw[-1] < vdd + CLAMP_ABOVE - CLAMP_STEP:
        raise measure.MeasureError(f"block_clamp: the ramp covers {sw[0]:.3g} to {sw[-1]:.3g} V only")
    points = np.arange(sw[0], sw[-1], CLAMP_STEP)
    into_sw, sd = np.interp(points, sw, table["i_sw"]), np.interp(points, sw, table["i_vc"])
    # SD must carry the current of a closed switch, some hundred ohms, across a volt
    above = float(np.interp(vdd + 1.0, points, sd))
    if not 0.1e-3 < above < 10e-3:
        raise measure.MeasureError(f"block_clamp: SD carries {1e3 * above:.3g} mA with SW a volt above VC")
    lost = into_sw - sd
    if np.any(np.diff(lost) < -1e-6) or np.any(np.diff(sd) < -1e-6):
        raise measure.MeasureError("block_clamp: a current falls as SW rises")
    return {"sw_v": points.tolist(), "lost_a": lost.tolist(), "sd_a": sd.tolist()}


# BIAS

def bias(corner, workdir):
    text = f"""{header("bias block run")}
{rails(corner)}{bias_cell(corner)}
.control
set num_threads=1
alter vwake dc=0
op
let bias_ready_v = v(bias_ready)
echo bias_ready_v = $&bias_ready_v
let idle_a = i(vi_bias)
echo idle_a = $&idle_a
set idle = $&idle_a
alter vwake dc={corner.vdd}
op
let wake_a = i(vi_bias) - $idle
echo wake_a = $&wake_a
{CPU}
.endc
.end
"""
    figures, _ = simulate(text, workdir, "block_bias", ["bias_ready_v", "idle_a", "wake_a"])
    check_bias(figures, corner, "block_bias")
    return keep(figures, ["idle_a", "wake_a"])


# COMMAND

BLOCKS = {
    "energize_comparator": energize_comparator,
    "zero_current_comparator": zero_current_comparator,
    "strobed_latch": strobed_latch,
    "shifters": shifters,
    "power_leakage": power_leakage,
    "sw_clamp": sw_clamp,
    "bias": bias,
}


def main():
    corner = Corner.from_environment()
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    total = 0.0
    for name, run in BLOCKS.items():
        if len(sys.argv) > 1 and name not in sys.argv[1:]:
            continue
        figures = run(corner, workdir)
        total += figures["cpu_s"]
        for key, value in figures.items():
            values = value if isinstance(value, list) else [value]
            for index, item in enumerate(values):
                suffix = f".{index}" if isinstance(value, list) else ""
                print(f"{name}.{key}{suffix} = {item:.6g}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
