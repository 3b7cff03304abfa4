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


def capacitance(cvar):
    return cvar + circuit.C_VC


def harvest(p, vc_final, cvar_max, cvar_min):
    """Energy into the cell while SH is closed, and the remnant at the next CVAR(max).

    SH closes at CVAR(max) and takes VC (with SW through SD) to VBAT, and the
    cell then takes the charge that the falling CVAR gives up.
    """
    c_max = capacitance(cvar_max) + p.c_sw
    c_min = capacitance(cvar_min) + p.c_sw
    returned = p.vbat * (c_max * vc_final - c_min * p.vbat)
    remnant = p.vbat * c_min / c_max
    return returned, remnant


def control_energy(p):
    """VBAT_CTL and VLOGIC for one cycle, the VLOGIC charge counted as drawn from the cell."""
    return p.vbat * (p.idle_current * circuit.PERIOD + p.wake_charge + p.shifter_charge)


def run(p, cycles, controller=None, v_start=None, cvar_max=circuit.CVAR_MAX, cvar_min=circuit.CVAR_MIN,
        seed=1, noise=True):
    """Runs the loop for `cycles` vibration cycles.

    cvar_max may be one value or one for each cycle. Without v_start the first
    top-up starts from the remnant of a reset from VBAT. The trip point and the
    latch see Gaussian noise with the .noise estimates as sigma, drawn from a
    generator seeded with `seed`.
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
        code = controller.code
        top = topup(p, code, v_start, cvar=maxima[k], trip_noise=trip_noise)
        above = top.vc_final - p.vbat > p.latch_offset + latch_noise
        drawn = drawn_energy(p, top)
        returned, _ = harvest(p, top.vc_final, maxima[k], cvar_min)
        control = control_energy(p)
        delivered = delivered_energy(p, top, v_start, cvar=maxima[k])
        record.cycles.append(Cycle(code, v_start, top.vc_final, top.skipped, above, drawn, delivered, returned,
                                   control, returned - drawn - control))
        controller.decide(above, top.skipped)
        if k + 1 < cycles:
            _, v_start = harvest(p, p.vbat, maxima[k + 1], cvar_min)
    return record
