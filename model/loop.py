"""The calibration loop over vibration cycles: top-up, decision, code step, harvest and reset."""

from dataclasses import dataclass, field

import numpy as np

from model import circuit
from model.topup import delivered_energy, drawn_energy, topup

MID_CODE = 16
CODE_MAX = 31
SETTLE_WINDOW = 16          # cycles at the end of a run that define the settled pair


@dataclass
class Cycle:
    code: int
    v_start: float
    vc_final: float
    skipped: bool
    above: bool
    drawn: float            # top-up energy from the cell
    delivered: float        # top-up energy into CVAR
    returned: float         # harvest energy into the cell
    control: float
    leakage: float          # from VBAT through the power stage between top-ups
    net: float


@dataclass
class Controller:
    """rtl/controller.sv's code and step, without its timing."""
    code: int = MID_CODE
    step: int = 8
    ignore_next: bool = True

    @classmethod
    def cold(cls):
        return cls(MID_CODE, 8, True)

    @classmethod
    def warm(cls, code):
        return cls(code, 1, True)

    def decide(self, above, skipped):
        if skipped:
            return
        if self.ignore_next:
            self.ignore_next = False
            return
        self.code = min(self.code + self.step, CODE_MAX) if not above else max(self.code - self.step, 0)
        self.step = max(self.step // 2, 1)


@dataclass
class Record:
    cycles: list = field(default_factory=list)

    @property
    def codes(self):
        return [c.code for c in self.cycles]

    def settled_pair(self):
        """The adjacent codes that the last SETTLE_WINDOW cycles dither between."""
        tail = self.codes[-SETTLE_WINDOW:]
        low, high = min(tail), max(tail)
        if high - low > 1:
            return None
        return (low, high) if high > low else (low, low)

    def cycles_to_settle(self):
        """Cycles until the code enters the settled pair for good."""
        pair = self.settled_pair()
        if pair is None:
            return None
        inside = [pair[0] <= code <= pair[1] for code in self.codes]
        for index in range(len(inside)):
            if all(inside[index:]):
                return index
        return None

    def settled_net(self):
        return float(np.mean([c.net for c in self.cycles[-SETTLE_WINDOW:]]))


def capacitance(p, cvar):
    """CVAR with VC and the SW node joined to it by SD."""
    return cvar + p.c_vc + p.c_sw_reset


def harvest(p, vc_final, cvar_max, cvar_min):
    """Energy into the cell while SH is closed, and the remnant at the next CVAR(max).

    SH closes at CVAR(max) and takes VC (with SW through SD) to VBAT, and the
    cell then takes the charge that the falling CVAR gives up. Once SH opens,
    VC and SW share their charge as CVAR rises, less what the power stage
    drains from VC over that half period.
    """
    returned = p.vbat * (capacitance(p, cvar_max) * vc_final - capacitance(p, cvar_min) * p.vbat)
    return returned, remnant(p.vbat, p.c_vc + p.c_sw_reset, p.drain_open, cvar_max, cvar_min)


def remnant(vbat, joined, drain, cvar_max=circuit.CVAR_MAX, cvar_min=circuit.CVAR_MIN):
    """VC at CVAR(max) after SH opens at CVAR(min) with VC at VBAT, `joined` being all but CVAR on VC."""
    return (vbat * (cvar_min + joined) - drain * circuit.PERIOD / 2) / (cvar_max + joined)


def control_energy(p):
    """VBAT_CTL and VLOGIC for one cycle, the VLOGIC charge counted as drawn from the cell."""
    return p.vbat * (p.idle_current * circuit.PERIOD + p.wake_charge + p.shifter_charge)


def leakage_energy(p):
    """Power stage's VBAT current for one cycle, each state for its half period."""
    return p.vbat * (p.leakage_closed + p.leakage_open) * circuit.PERIOD / 2


def latch_threshold(p, previous_above):
    """VC - VBAT at which DECISION flips, after a high or a low decision."""
    return p.latch_offset + (0.5 if previous_above else -0.5) * p.latch_memory


def cycle(p, code, v_start, cvar_max, cvar_min, trip_noise=0.0):
    """One vibration cycle at a code from the remnant v_start."""
    top = topup(p, code, v_start, cvar=cvar_max, trip_noise=trip_noise)
    drawn = drawn_energy(p, top)
    returned, _ = harvest(p, top.vc_final, cvar_max, cvar_min)
    control = control_energy(p)
    leakage = leakage_energy(p)
    delivered = delivered_energy(p, top, v_start, cvar=cvar_max)
    return top, Cycle(code, v_start, top.vc_final, top.skipped, False, drawn, delivered, returned, control,
                      leakage, returned - drawn - control - leakage)


def net_at_code(p, code, cvar_max=circuit.CVAR_MAX, cvar_min=circuit.CVAR_MIN):
    """Net energy of a cycle held at one code, without noise, from the remnant of the cycle before."""
    _, v_start = harvest(p, p.vbat, cvar_max, cvar_min)
    _, record = cycle(p, code, v_start, cvar_max, cvar_min)
    return record.net


def run(p, cycles, controller=None, v_start=None, cvar_max=circuit.CVAR_MAX, cvar_min=circuit.CVAR_MIN,
        seed=1, noise=True, previous_above=False):
    """Runs the loop for `cycles` vibration cycles.

    cvar_max may be one value or one for each cycle. Without v_start the first
    top-up starts from the remnant of a reset from VBAT. The trip point and the
    latch see Gaussian noise with the .noise estimates as sigma, drawn from a
    generator seeded with `seed`. The latch's threshold moves with its last
    decision, which is previous_above before the first strobe.
    """
    generator = np.random.default_rng(seed)
    controller = controller or Controller.cold()
    maxima = np.broadcast_to(np.asarray(cvar_max, dtype=float), (cycles,))
    if v_start is None:
        _, v_start = harvest(p, p.vbat, maxima[0], cvar_min)
    record = Record()
    for k in range(cycles):
        trip_noise = generator.normal(0, p.energize_noise) if noise else 0.0
        latch_noise = generator.normal(0, p.latch_noise) if noise else 0.0
        top, entry = cycle(p, controller.code, v_start, maxima[k], cvar_min, trip_noise)
        # the latch is strobed after a skip too
        entry.above = top.vc_final - p.vbat > latch_threshold(p, previous_above) + latch_noise
        previous_above = entry.above
        record.cycles.append(entry)
        controller.decide(entry.above, top.skipped)
        if k + 1 < cycles:
            _, v_start = harvest(p, p.vbat, maxima[k + 1], cvar_min)
    return record
