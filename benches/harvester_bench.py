"""Whole-macro runs of the harvester in ngspice, for the topup and cycle benches."""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import measure
import simcache

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 1.3e3          # vibration period
CMAX, CMIN = 391.4e-12, 100e-12
CP = 4e-12                  # pad and macro capacitance on VC
TOPUP_START = 405e-6        # a round time, so that every source puts its corner at the same instant
TOPUP_END = 410e-6
RESET_OPEN = TOPUP_START - PERIOD / 2   # the reset switch opens at CVAR(min), half a period before the top-up
CYCLE_START = 220e-6        # first CVAR maximum of a cycle run
PACE_STEP = 1.5e-9          # PWL corner spacing while the comparators and the latch decide
COARSE_STEP = 10e-9         # PWL corner spacing in the rest of a top-up
PACE_LENGTH = 1.2e-6
FINE_LEAD = 100e-9          # fine spacing from this long after TRIG_TOP, before SP's first turn-on (129 ns at ff)
# Fine spacing around each decision that an earlier run of the same corner
# showed: the end of the wake delay, where VC_LOW is decided and SP turns on,
# TRIP ending SP, ZERO ending SN with EARLY's window, and the strobe. After a
# late trip, a run seven trims earlier opened SN and strobed 19 ns sooner, and
# with the strobe 4 ns outside its window the latch decided against 33 mV.
# Without the first window an ff run took VC_LOW with VC at 0.26 VBAT.
DECISION_WINDOWS = ((-30e-9, 15e-9), (-30e-9, 15e-9), (-45e-9, 20e-9), (-45e-9, 30e-9))
SWITCHING_STEP = 100e-9     # PWL corner spacing while the code first switches the tap tree
# The VBAT and VLOGIC ramps only bring the macro to its idle state, 400 us
# before the top-up. With 100 ns corners through them, a 10 us ramp cost about
# 12 % of a top-up run's CPU time; at 2.5 us VC(Final) moved 1.2 mV (tt, code
# 14, trim 14).
RAMP = 2.5e-6
RAMP_END = RAMP + 1e-6      # the ramps, with a margin
RELEASE_WINDOW = 1e-6       # after RST_N rises and CODE_IN reaches the tree
IDLE_STEP = 5e-6            # longest time step elsewhere
# XSPICE lowers trtol from 7 to 1 for the whole circuit once a code model is
# present. The analog blocks' own decks run at 7, and so do these runs; the
# pace holds the step near the comparators' and the latch's decisions.
TRTOL = 7
TAP_SETTLED = 140e-9        # after WAKE, the slowest tap settling (ss, code 0)
REMNANT_START = RAMP_END    # after the VBAT ramp
RESET_RELEASE = REMNANT_START + 4e-6
# A code change while the string is idle kicks its nodes up to about 0.6 V past
# VBAT_CTL for some 20 ns, until the tree's drain junctions clamp them, with
# either poly resistor. The kit model's false solution lies at tens to hundreds
# of volts, so a run is void only past a full volt.
STRING_MARGIN = 1.0         # V outside VSS and VBAT that voids a run
# A decision against VC(Final) by more than the latch's offset and memory
# (under 10 mV at every corner) voids a run. Time steps of several ns over the
# strobe once gave a wrong decision with 258 mV across the inputs.
DECISION_SLACK = 25e-3
# Such a run is made once more with the fine corners this far apart. With
# trtol 7 and 1.5 ns corners the latch decided against 31.7 mV once in some
# 40 top-ups of a CI run, and the same deck does not always repeat it.
RETRY_STEP = 0.5e-9
# VC_LOW with VC above this share of VBAT at wake voids a run (the threshold's
# bracket is 0.12 to 0.18 VBAT)
VC_LOW_CLEAR = 0.22
COSIM_LINK = "controller_cosim.vvp"
STOP_AFTER = 0.1e-6         # run on after SH closes, past the reading of the code pins 50 ns after READY falls
# A top-up run ends at a fixed time: 1 us after TRIG_TOP when no earlier run
# of the corner is known (SH closed 0.76 us after it at ss, and the code pins
# are read 50 ns after READY falls), or 0.2 us after the strobe of the nearest
# run. Ending 0.1 us after SH closes with ngspice's stop and resume left three
# of some 30 first top-ups of two CI runs stepping for over 7 CPU minutes.
TOPUP_LENGTH = 1.0e-6
AFTER_STROBE = 0.2e-6
# The fine pace of such a first run ends past the latest strobe and SH closing
# seen at the process (ff 0.34 us, tt 0.62 us over the samples, ss 0.76 us)
FIRST_FINE_END = {"ff": 0.45e-6, "tt": 0.75e-6, "ss": 0.90e-6}
MID_TRIM = 16               # zero-current trim loaded by default

class PaceError(measure.MeasureError):
    """A whole-macro run that finer step-cap corners may mend; cpu_s is what the run spent."""
    cpu_s = 0.0


class LatchError(PaceError):
    """The latch's decision contradicts VC(Final) by more than DECISION_SLACK."""


class StepError(PaceError):
    """ngspice stopped the transient with its time step below the minimum."""


def failure_line(log_text):
    """The line of an ngspice log that says why the run stopped, or its last line."""
    lines = [line.strip() for line in log_text.splitlines() if line.strip()]
    said = [line for line in lines if re.search(r"too small|error|abort|fatal", line, re.IGNORECASE)]
    return (said or lines or ["(empty log)"])[0]


VECTORS = {
    "vc": "v(vc_pkg)",
    "vc_pin": "v(vc_pin)",
    "sw": "v(sw_pin)",
    "vbat": "v(vbat_pin)",
    "i_bat": "i(vi_bat)",
    "i_ctl": "i(vi_ctl)",
    "i_logic": "i(vi_logic)",
    "i_cvar": "i(v.xcvar.vsense)",
    "i_lx": "i(l.xlx.lx)",
    "wake": "v(xdut.wake_h)",
    "strobe": "v(xdut.strobe)",
    "harvest": "v(xdut.harvest_h)",
    "decision": "v(xdut.decision_h)",
    "ready": "v(xdut.ready_h)",
    "skip": "v(xdut.skip_h)",
    "vc_low": "v(xdut.vc_low_h)",
    "bias_ready": "v(xdut.bias_ready_h)",
    "tap": "v(xdut.xenergize.tap)",
    "sn_gate": "v(xdut.xpower.sn_gate)",
    "sp_gate": "v(xdut.xpower.sp_gate)",
    "code4": "v(code4)",
    "code3": "v(code3)",
    "code2": "v(code2)",
    "code1": "v(code1)",
    "code0": "v(code0)",
    "early": "v(xdut.early_h)",
    "ztrim4": "v(ztrim4)",
    "ztrim3": "v(ztrim3)",
    "ztrim2": "v(ztrim2)",
    "ztrim1": "v(ztrim1)",
    "ztrim0": "v(ztrim0)",
}


@dataclass
class Corner:
    vdd: float
    vlogic: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VLOGIC"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def pulses(times, vlogic, width=1e-6, edge=1e-9):
    points = ["0 0"]
    for t in times:
        points += [f"{t:.9g} 0", f"{t + edge:.9g} {vlogic}", f"{t + width:.9g} {vlogic}",
                   f"{t + width + edge:.9g} 0"]
    return "PWL(" + " ".join(points) + ")"


def level(value, vlogic):
    return f"{vlogic if value else 0}"


def string_nodes(schematic=ROOT / "spice/energize_comparator.spice"):
    """Inner nodes of the energize comparator's tap string, from its schematic."""
    nodes = []
    for line in Path(schematic).read_text().splitlines():
        match = re.match(r"XR\w*\s+(\S+)\s+(\S+)\s", line, re.I)
        if match:
            nodes += [n.lower() for n in match.groups() if n.upper() not in ("VSS", "VBAT_CTL") and n.lower() not in nodes]
    if not nodes:
        raise measure.MeasureError(f"no string units in {schematic}")
    return nodes


# blocks of the macro with res_xhigh_po resistors, by instance
RESISTOR_BLOCKS = (("xenergize", "energize_comparator"), ("xpower", "power_stage"), ("xbias", "bias"))


def subckt_ports(text):
    """Port names of the first subcircuit in a netlist, upper case."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return {port.upper() for port in ports if "=" not in port}
    raise measure.MeasureError("no .subckt line")


def resistor_nodes(blocks=RESISTOR_BLOCKS, folder=ROOT / "spice"):
    """Inner nodes of every res_xhigh_po resistor in the blocks, as instance.node, from their schematics."""
    nodes = []
    for instance, cell in blocks:
        text = (Path(folder) / f"{cell}.spice").read_text()
        ports = subckt_ports(text)
        found = 0
        for line in text.splitlines():
            match = re.match(r"X\w*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\w*\s", line, re.I)
            if match:
                found += 1
                for node in match.groups():
                    name = f"{instance}.{node.lower()}"
                    if node.upper() not in ports and name not in nodes:
                        nodes.append(name)
        if not found:
            raise measure.MeasureError(f"no res_xhigh_po resistor in {cell}")
    return nodes


def pace(tops, length=PACE_LENGTH, fine=None, step=PACE_STEP):
    """PWL corners that cap the time step: every PACE_STEP inside the fine windows,
    every COARSE_STEP in the rest of each top-up (length after each top), and
    every SWITCHING_STEP through the VBAT ramp and the reset release.

    The sequencer's timers and the latch switch between two quiet stretches,
    and without a cap ngspice stepped over the strobe edge in one 8 ns step
    and let the latch settle to an arbitrary side. The energize comparator's
    delay also needs the cap: with corners 3 ns apart it came out 1.8 ns short
    at tt and VC(Final) 75 mV low. ngspice cuts the step to a tenth of the
    corner spacing after every corner, so the steps stay under about 0.6 ns.
    fine defaults to each top's window from FINE_LEAD on.

    In the ramp and the release the code's level shifters first switch the
    tap tree, and with long steps Newton once threw the res_xhigh_po string
    into the kit model's negative-resistance region (a node at -333 V), which
    no real string reaches. This is a numerical aid, not part of the design.
    """
    if fine is None:
        fine = [(top + FINE_LEAD, top + length) for top in tops]
    times = [k * SWITCHING_STEP for k in range(1, int(RAMP_END / SWITCHING_STEP) + 1)]
    times += [RESET_RELEASE + k * SWITCHING_STEP for k in range(int(RELEASE_WINDOW / SWITCHING_STEP) + 1)]
    for start, end in fine:
        times += [start + k * step for k in range(int((end - start) / step) + 1)]
    for top in tops:
        times += [time for time in (top + k * COARSE_STEP for k in range(int(length / COARSE_STEP) + 1))
                  if not any(start - COARSE_STEP / 2 < time < end + COARSE_STEP / 2 for start, end in fine)]
    # Every PWL of a deck prints its times to 9 digits, so that a corner here
    # lands on the trigger's own corner; one a few picoseconds from another
    # would cut the step to nothing.
    kept = []
    for time in sorted({float(f"{time:.9g}") for time in times}):
        if not kept or time - kept[-1] > step / 2:
            kept.append(time)
    points = ["0 0"] + [f"{time:.9g} {1e-3 * (k % 2)}" for k, time in enumerate(kept)]
    return "PWL(" + " ".join(points) + ")"


def string_lines(nodes):
    """Control lines that print the lowest and highest voltage of every resistor node."""
    lines = []
    for node in nodes:
        lines += [f"let string_low = vecmin(v(xdut.{node}))",
                  f"let string_high = vecmax(v(xdut.{node}))",
                  f'echo "string_node {node} $&string_low $&string_high"']
    return "\n".join(lines)


def check_string(log, vbat, nodes):
    """The run is void when any string node has left VSS - margin to VBAT + margin.

    The kit's xhigh_po model has a false solution with segments at hundreds of
    volts, and a run that reached it says nothing about the circuit.
    """
    found = {}
    for match in re.finditer(r"^string_node (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        try:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise measure.MeasureError(f"garbled string line: {match.group(0)}") from None
        if not all(map(math.isfinite, found[match.group(1)])):
            raise measure.MeasureError(f"string line not finite: {match.group(0)}")
    missing = [n for n in nodes if n not in found]
    if missing:
        raise measure.MeasureError(f"no range printed for string nodes {missing[:4]}")
    worst_low = min(found[n][0] for n in nodes)
    worst_high = max(found[n][1] for n in nodes)
    if worst_low < -STRING_MARGIN or worst_high > vbat + STRING_MARGIN:
        bad = [n for n in nodes if found[n][0] < -STRING_MARGIN or found[n][1] > vbat + STRING_MARGIN]
        raise measure.MeasureError(f"string nodes {bad[:4]} reached {worst_low:.3g} to {worst_high:.3g} V: "
                                   "the run fell into the xhigh_po model's false solution")
    return worst_low, worst_high


def deck(corner, code, top_times, min_times, end, remnant, cvar_freq, cvar_tmax, data_file, stop_after=None,
         remnant_start=REMNANT_START, pace_length=PACE_LENGTH, reset_open=None, depth=None, cmax=CMAX, cmin=CMIN,
         trim=MID_TRIM, fine=None, step=PACE_STEP):
    """A whole-macro deck. The remnant is a charge put on CVAR at remnant_start;
    with reset_open set, a switch holds VC at the cell from remnant_start until
    reset_open instead, where the caller puts CVAR at its minimum, so that the
    run starts from a reset as a real cycle ends, SW charge included. depth,
    a list of (time, share of the full swing), makes the vibration's swing
    change during the run."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    code_sources = "\n".join(
        f"V{name}_in{b} {short}{b}_src 0 {level((value >> b) & 1, corner.vlogic)}\n"
        f"R{name}_in{b} {short}{b}_src {short}{b} 1k"
        for name, short, value in (("code", "cin", code), ("ztrim", "tin", trim)) for b in (4, 3, 2, 1, 0))
    saves = " ".join(VECTORS.values())
    string_saves = " ".join(f"v(xdut.{node})" for node in resistor_nodes())
    string_nodeset = " ".join(f"v(xdut.{node})=0" for node in resistor_nodes())
    if depth is None:
        cvar = f"Xcvar vc_pkg 0 cvar cmax={cmax} cmin={cmin} freq={cvar_freq} tmax={cvar_tmax}"
    else:
        points = " ".join(f"{time:.9g} {share:.6g}" for time, share in depth)
        cvar = (f"Vdepth depth 0 PWL({points})\n"
                f"Xcvar vc_pkg 0 depth cvar_swing cmax={cmax} cmin={cmin} freq={cvar_freq} tmax={cvar_tmax}")
    if reset_open is None:
        reset = "* none"
    else:
        reset = (f"Sreset bat vc_pkg reset_on 0 reset_switch\n"
                 f"Vreset reset_on 0 PWL(0 0 {remnant_start:.9g} 0 {remnant_start + 1e-9:.9g} 1 "
                 f"{reset_open:.9g} 1 {reset_open + 1e-9:.9g} 0)\n"
                 f".model reset_switch sw vt=0.5 vh=0.1 ron=1k roff=1e13")
    if stop_after is None:
        stop_lines = f"tran 10n {end:.9g} 0 {IDLE_STEP:.3g}"
    else:
        # end the run a fixed time after SH closes, to skip the idle harvest
        stop_lines = "\n".join([
            f"stop when v(xdut.harvest_h) > {corner.vdd / 2}",
            f"tran 10n {end:.9g} 0 {IDLE_STEP:.3g}",
            f"let stop_time = time[length(time) - 1] + {stop_after}",
            "delete all",
            "stop when time > $&stop_time",
            "resume",
        ])
    return f"""harvester whole-macro run at code {code}
.include {header}
.include {netlist}
.include {ROOT}/build/spice/sc_hd_cells.spice
.include {ROOT}/spice/harvester.spice
.include {ROOT}/benches/offchip.spice
* ngspice lowers the case of sim_args, so the controller is linked into the run folder
.model controller_cosim d_cosim simulation="ivlng" sim_args=["{COSIM_LINK}"]

* CELL AND RAILS
Xcell bat 0 cell vfinal={corner.vdd} ramp={RAMP:.9g}
Vi_bat bat vbat_pin 0
Vi_ctl bat vbat_ctl_pin 0
Vlogic_src vlogic_src 0 PWL(0 0 {RAMP:.9g} {corner.vlogic})
Rlogic vlogic_src vlogic 0.5
Clogic vlogic 0 100n
Vi_logic vlogic vlogic_pin 0

* INDUCTOR AND CVAR
Xbond_sw sw_pin sw_pkg 0 bondwire
Xbond_vc vc_pin vc_pkg 0 bondwire
Xlx sw_pkg vc_pkg inductor
{cvar}
.ic v(vc_pkg)=0 v(vc_pin)=0

* REMNANT
* The charge left by the last reset is put on CVAR after the VBAT ramp. Set at
* t = 0, it would leak into the cell through SP's drain diode while VBAT is low.
Iremnant 0 vc_pkg PWL(0 0 {remnant_start} 0 {remnant_start + 1e-9} {remnant / 1e-6} {remnant_start + 1e-6} {remnant / 1e-6} {remnant_start + 1e-6 + 1e-9} 0)

* RESET AT CVAR(MIN)
* The bench's stand-in for SH at the end of the last harvest. SD is closed while
* idle, so SW is charged with VC and shares its charge as CVAR rises.
{reset}

* STEP CAP
Vpace pace 0 {pace(top_times, pace_length, fine, step)}
Rpace pace 0 1k

* CONTROL PINS
Vtop top_src 0 {pulses(top_times, corner.vlogic)}
Rtop top_src top 1k
Vmin min_src 0 {pulses(min_times, corner.vlogic)}
Rmin min_src min 1k
Vrst rst_src 0 PWL(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 1e-9} {corner.vlogic})
Rrst rst_src rst 1k
Vload load_src 0 {corner.vlogic}
Rload load_src load 1k
{code_sources}

Xdut vbat_pin vbat_ctl_pin vlogic_pin 0 sw_pin vc_pin top min rst load
+ cin4 cin3 cin2 cin1 cin0 code4 code3 code2 code1 code0
+ tin4 tin3 tin2 tin1 tin0 ztrim4 ztrim3 ztrim2 ztrim1 ztrim0 harvester
Ccode4 code4 0 1p
Ccode3 code3 0 1p
Ccode2 code2 0 1p
Ccode1 code1 0 1p
Ccode0 code0 0 1p
Cztrim4 ztrim4 0 1p
Cztrim3 ztrim3 0 1p
Cztrim2 ztrim2 0 1p
Cztrim1 ztrim1 0 1p
Cztrim0 ztrim0 0 1p

* OPERATING POINT
* Every supply is at 0 V at t = 0, and so is every res_xhigh_po node. Left to
* itself, Newton took the guard divider's middle node to 1.4 kV there at ss,
* a root of the kit model's negative-resistance region that no real resistor
* has. The nodeset starts the operating point at 0 V and is then released.
* Like the step cap, it is a numerical aid, not part of the design.
.nodeset {string_nodeset}

.control
set num_threads=1
set xtrtol={TRTOL}
set wr_singlescale
set wr_vecnames
save {saves} {string_saves}
{stop_lines}
wrdata {data_file} {saves}
{string_lines(resistor_nodes())}
.endc
.end
"""


def simulate(text, workdir, name, vectors=VECTORS, cosim=True, string=True, nodes=None):
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.sp"
    if cosim:
        link = workdir / COSIM_LINK
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / "build/rtl/controller_cosim.vvp")
    data_path = workdir / f"{name}.txt"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(text.replace("DATA_FILE", str(data_path)))
    used = {"cpu": 0.0}

    def run():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=workdir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used["cpu"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if result.returncode != 0:
            why = failure_line(log_path.read_text(errors="replace"))
            kind = StepError if "timestep too small" in why.lower() else measure.MeasureError
            error = kind(f"ngspice failed on {deck_path} ({why}), see {name}.log")
            error.cpu_s = used["cpu"]
            raise error

    others = [ROOT / "build/rtl/controller_cosim.vvp"] if cosim else []
    simcache.reuse_or_run(simcache.key(text, workdir, others), {"data": data_path, "log": log_path},
                          workdir, name, run)
    cpu = used["cpu"]
    table = measure.load_table(data_path, list(vectors))
    if string:
        nodes = resistor_nodes() if nodes is None else nodes
        check_string((workdir / f"{name}.log").read_text(), float(table["vbat"].max()), nodes)
    return table, cpu


def code_from_pins(table, t, vlogic, pins="code"):
    bits = [measure.value_at(table["time"], table[f"{pins}{b}"], t) > vlogic / 2 for b in (4, 3, 2, 1, 0)]
    return sum(bit << (4 - i) for i, bit in enumerate(bits))


def check_tap(table, t_wake, code):
    """The energize tap must sit near its code once settled.

    res_xhigh_po can fall into a false solution of hundreds of volts inside the
    string when it is switched on. The run is then void, not a figure.
    """
    t = table["time"]
    vbat = measure.value_at(t, table["vbat"], t_wake)
    tap = measure.value_at(t, table["tap"], t_wake + TAP_SETTLED)
    expected = vbat * (0.5 + measure.TAP_SPAN * code / measure.TAP_STEPS)
    if abs(tap - expected) > 0.1 * vbat:
        raise measure.MeasureError(f"tap at {tap:.3f} V for code {code}, expected {expected:.3f} V: "
                                   "the string is in a false operating point")
    return tap


def check_vc_low(vc_low, vc_start, vbat):
    """VC_LOW taken with VC at wake well above the guard's threshold is a step over the end of the wake delay."""
    if vc_low and vc_start > VC_LOW_CLEAR * vbat:
        raise measure.MeasureError(f"VC_LOW set with VC at {vc_start / vbat:.3f} VBAT at wake: "
                                   "a step over the end of the wake delay")


def topup_figures(table, corner, loaded_code):
    """Figures of the first top-up of a run."""
    t, half = table["time"], corner.vdd / 2
    t_wake = measure.crossing(t, table["wake"], half, "rise")
    check_tap(table, t_wake, loaded_code)
    t_strobe = measure.crossing(t, table["strobe"], half, "rise", after=t_wake)
    t_ready = measure.crossing(t, table["ready"], half, "rise", after=t_wake)
    t_harvest = measure.crossing(t, table["harvest"], half, "rise", after=t_wake)
    t_ready_fall = measure.crossing(t, table["ready"], half, "fall", after=t_ready)
    vbat = measure.value_at(t, table["vbat"], t_strobe)
    vc_strobe = measure.value_at(t, table["vc"], t_strobe)
    vc_closing = measure.value_at(t, table["vc"], t_harvest)
    vc_start = measure.value_at(t, table["vc"], t_wake)
    delivered = measure.energy(t, table["vc"], table["i_cvar"], t_wake, t_strobe)
    drawn = measure.energy(t, table["vbat"], table["i_bat"], t_wake, t_strobe)
    if drawn <= 0:
        raise measure.MeasureError("no battery energy drawn during the top-up")
    decision = measure.value_at(t, table["decision"], t_ready + 2e-9) > half
    check_vc_low(measure.value_at(t, table["vc_low"], t_ready_fall) > half, vc_start, vbat)
    if decision != (vc_strobe > vbat) and abs(vc_strobe - vbat) > DECISION_SLACK:
        raise LatchError(f"the latch decided {'above' if decision else 'below'} with VC(Final) "
                         f"{1e3 * (vc_strobe - vbat):+.1f} mV from VBAT: a step over the strobe")
    window = (t >= t_wake) & (t <= t_strobe)
    t_sp_on = measure.crossing(t, table["sp_gate"], half, "fall", after=t_wake)
    t_sn_on = measure.crossing(t, table["sn_gate"], half, "rise", after=t_wake)
    t_sn_off = measure.crossing(t, table["sn_gate"], half, "fall", after=t_sn_on)
    return {
        "decision": decision,
        "vbat": vbat,
        "vc_start": vc_start,
        "vc_final": vc_strobe,
        "vc_closing": vc_closing,
        "error_mv": 1e3 * measure.worst([vc_strobe - vbat, vc_closing - vbat]),
        "sag_mv": 1e3 * (vc_strobe - vc_closing),
        "efficiency_pct": 100 * delivered / drawn,
        "delivered_nj": 1e9 * delivered,
        "drawn_nj": 1e9 * drawn,
        "peak_il_ma": 1e3 * float(abs(table["i_lx"][window]).max()),
        "lx_at_sn_off_ma": 1e3 * measure.value_at(t, table["i_lx"], t_sn_off),
        "t_wake_us": 1e6 * t_wake,
        "code_after": code_from_pins(table, t_ready_fall + 50e-9, corner.vlogic),
        "loaded_code": loaded_code,
        "early": measure.value_at(t, table["early"], t_ready + 2e-9) > half,
        "trim_after": code_from_pins(table, t_ready_fall + 50e-9, corner.vlogic, "ztrim"),
        "phases": (t_sp_on, measure.crossing(t, table["sp_gate"], half, "rise", after=t_sp_on), t_sn_off, t_strobe),
    }


def first_fine():
    """The fine-pace window of a top-up at TOPUP_START whose phases are not known yet."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    return [(TOPUP_START + FINE_LEAD, TOPUP_START + FIRST_FINE_END.get(process, TOPUP_LENGTH))]


def decision_windows(phases):
    """Fine-pace windows around the decision times in phases, merged where they overlap."""
    if len(phases) != len(DECISION_WINDOWS):
        raise measure.MeasureError(f"{len(phases)} phase times, expected {len(DECISION_WINDOWS)}")
    windows = []
    for at, (before, after) in sorted(zip(phases, DECISION_WINDOWS)):
        if windows and at + before <= windows[-1][1]:
            windows[-1] = (windows[-1][0], max(windows[-1][1], at + after))
        else:
            windows.append((at + before, at + after))
    return windows


def finer_after_pace_error(attempt):
    """attempt(PACE_STEP), or after a PaceError attempt(RETRY_STEP) once; returns the result and the error."""
    try:
        return attempt(PACE_STEP), None
    except PaceError as error:
        return attempt(RETRY_STEP), error


def topup_run(corner, code, workdir, trim=MID_TRIM, phases=None):
    """topup_once, made once more with finer corners if the latch decided against VC(Final)
    or ngspice's time step fell below its minimum."""
    figures, error = finer_after_pace_error(lambda step: topup_once(corner, code, workdir, trim, phases, step))
    if error:
        figures["retried"] = str(error)
        figures["cpu_s"] += error.cpu_s
    return figures


def topup_once(corner, code, workdir, trim=MID_TRIM, phases=None, step=PACE_STEP):
    """One top-up at code and trim, warm-started, from a reset at CVAR(min) half a vibration period
    earlier, so that SN's leakage drains VC for as long as in a real cycle.

    phases, SP's turn-on, the ends of SP and SN and the strobe in an earlier
    run of the same corner and sample, narrow the fine pace to windows around
    them.
    """
    if phases is None:
        fine = first_fine()
        end = TOPUP_START + TOPUP_LENGTH
    else:
        fine = decision_windows(phases)
        end = phases[3] + AFTER_STROBE
    text = deck(corner, code, [TOPUP_START], [], end, 0.0, 1 / PERIOD, TOPUP_START, "DATA_FILE",
                reset_open=RESET_OPEN, trim=trim, fine=fine, step=step)
    name = f"topup_code{code}_trim{trim}" + ("" if step == PACE_STEP else "_fine")
    table, cpu = simulate(text, workdir, name)
    try:
        figures = topup_figures(table, corner, code)
    except LatchError as error:
        error.cpu_s = cpu
        raise
    figures["trim"] = trim
    figures["cpu_s"] = cpu
    return figures


def cycle_run(corner, code, workdir, trim=MID_TRIM, phases=None):
    """Two vibration cycles from the VBAT ramp with an empty CVAR, warm-started at code and trim.

    The run ends just after the third TRIG_TOP, which closes the second cycle,
    before that top-up starts. phases, from a top-up run of the same corner,
    narrow the fine pace of the second top-up; the first starts from an empty
    CVAR, which the VC-low guard limits, and keeps the whole window. A run
    whose time step fell below ngspice's minimum is made once more with finer
    corners, and retried says why.
    """
    tops = [CYCLE_START + k * PERIOD for k in range(3)]
    mins = [CYCLE_START + (k + 0.5) * PERIOD for k in range(2)]
    end = tops[-1] + 20e-9
    fine = None
    if phases is not None:
        fine = [(start + tops[0] - TOPUP_START, stop + tops[0] - TOPUP_START) for start, stop in first_fine()]
        fine += decision_windows([at + tops[1] - TOPUP_START for at in phases])
    def attempt(step):
        name = f"cycle_code{code}_trim{trim}" + ("" if step == PACE_STEP else "_fine")
        return simulate(deck(corner, code, tops, mins, end, 0.0, 1.3e3, CYCLE_START, "DATA_FILE",
                             trim=trim, fine=fine, step=step), workdir, name)

    (table, cpu), error = finer_after_pace_error(attempt)
    if error:
        return table, tops, mins, cpu + error.cpu_s, str(error)
    return table, tops, mins, cpu, ""


def cycle_figures(table, corner, top_start, top_end, min_time):
    """Energy figures of the cycle from the top at top_start to the next top."""
    t, half = table["time"], corner.vdd / 2
    t_wake = measure.crossing(t, table["wake"], half, "rise", after=top_start)
    check_tap(table, t_wake, code_from_pins(table, t_wake, corner.vlogic))
    t_closed = measure.crossing(t, table["harvest"], half, "rise", after=t_wake)
    t_ready_fall = measure.crossing(t, table["ready"], half, "fall",
                                    after=measure.crossing(t, table["ready"], half, "rise", after=t_wake))
    t_open = measure.crossing(t, table["harvest"], half, "fall", after=min_time)
    vbat = measure.value_at(t, table["vbat"], t_closed)
    vc_low = measure.value_at(t, table["vc_low"], t_ready_fall) > half
    check_vc_low(vc_low, measure.value_at(t, table["vc"], t_wake), vbat)
    topup = measure.energy(t, table["vbat"], table["i_bat"], top_start, t_closed)
    returned = -measure.energy(t, table["vbat"], table["i_bat"], t_closed, t_open + 100e-9)
    macro = -measure.energy(t, table["vbat"], table["i_bat"], top_start, top_end)
    control_charge = (measure.integral(t, table["i_ctl"], top_start, top_end)
                      + measure.integral(t, table["i_logic"], top_start, top_end))
    control = control_charge * measure.integral(t, table["vbat"], top_start, top_end) / (top_end - top_start)
    ideal = (CMAX - CMIN) * vbat ** 2
    return {
        "harvest_pct": 100 * returned / ideal,
        "returned_nj": 1e9 * returned,
        "topup_nj": 1e9 * topup,
        "control_current_na": 1e9 * control_charge / (top_end - top_start),
        "control_nj": 1e9 * control,
        "net_gain_nj": 1e9 * (macro - control),
        "vc_final": measure.value_at(t, table["vc"],
                                     measure.crossing(t, table["strobe"], half, "rise", after=t_wake)),
        "vc_closing": measure.value_at(t, table["vc"], t_closed),
        "vbat": vbat,
        "vc_low": int(vc_low),
    }
