"""Temtrim channel model: the calibrated bias current from block figures

Every function is one equation of the channel, in the units that the benches print:
currents in uA, times in ns, charges in fC (uA times ns) and voltages in V.
"""
import math
from dataclasses import dataclass

import numpy as np

TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS
RESET_CODE = 1 << (TRIM_BITS - 1)
TARGET_COUNT = 80
CLK_NS = 500.0
WINDOW_CYCLES = 16
WINDOW_NS = WINDOW_CYCLES * CLK_NS
SWITCH_CYCLES = 8
SWITCH_NS = SWITCH_CYCLES * CLK_NS
CHOP_STATES = 2
NOMINAL_UA = 10.0


class ModelError(ValueError):
    """A parameter that the model can't use"""


def _positive(name, value):
    if value is None or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a finite positive number, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Master:
    """Beta multiplier with a segmented rppd trim: I = VT ln(K) / R. Trim bit k shorts segment k,
    so with the code's bits b_k

        1 / I(code) = r_fixed + sum over k of (1 - b_k) r_k

    in 1/uA. Nominal segments are binary, r_k = 2^k r_unit; a fitted law has each r_k free, so that
    a segment of the wrong size shows as a larger step at its carry.
    """
    r_fixed: float
    r_segments: tuple

    def __post_init__(self):
        _positive("r_fixed", self.r_fixed)
        if len(self.r_segments) != TRIM_BITS:
            raise ModelError(f"the trim has {TRIM_BITS} segments, not {len(self.r_segments)}")
        for bit, r in enumerate(self.r_segments):
            _positive(f"segment {bit}", r)

    @classmethod
    def from_ends(cls, i_low_ua, i_high_ua):
        """Binary segments through the currents at codes 0 and 63."""
        i_low_ua = _positive("i_low_ua", i_low_ua)
        i_high_ua = _positive("i_high_ua", i_high_ua)
        if i_high_ua <= i_low_ua:
            raise ModelError(f"the current at code 63 ({i_high_ua} uA) must exceed code 0's ({i_low_ua} uA)")
        r_unit = (1 / i_low_ua - 1 / i_high_ua) / (TRIM_CODES - 1)
        return cls(1 / i_high_ua, tuple(r_unit * (1 << bit) for bit in range(TRIM_BITS)))

    @classmethod
    def fit(cls, currents_ua):
        """Least squares of 1/I over a sweep of all 64 codes, each segment free."""
        if len(currents_ua) != TRIM_CODES:
            raise ModelError(f"a trim sweep has {TRIM_CODES} currents, not {len(currents_ua)}")
        inverse = np.array([1 / _positive(f"current at code {code}", i) for code, i in enumerate(currents_ua)])
        columns = [np.ones(TRIM_CODES)]
        columns += [np.array([1.0 - ((code >> bit) & 1) for code in range(TRIM_CODES)]) for bit in range(TRIM_BITS)]
        solution, *_ = np.linalg.lstsq(np.column_stack(columns), inverse, rcond=None)
        if np.any(solution <= 0):
            raise ModelError(f"the trim sweep gives a segment that does not lower the current: {solution}")
        return cls(float(solution[0]), tuple(float(r) for r in solution[1:]))

    def current(self, code):
        if not 0 <= code < TRIM_CODES:
            raise ModelError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
        resistance = self.r_fixed + sum(r for bit, r in enumerate(self.r_segments) if not (code >> bit) & 1)
        return 1 / resistance

    def steps_pct(self):
        """Each step between neighbouring codes, in per cent of the lower code's current."""
        return [100 * (self.current(code + 1) / self.current(code) - 1) for code in range(TRIM_CODES - 1)]

    def largest_step_pct(self):
        """The law's largest step by magnitude, and the code that it starts from."""
        steps = self.steps_pct()
        code = max(range(len(steps)), key=lambda c: abs(steps[c]))
        return abs(steps[code]), code


@dataclass(frozen=True)
class Oscillator:
    """Relaxation oscillator with a chopped comparator. The ramp charges C to the reference plus the
    comparator's offset in chop state s, then the comparator's delay and the discharge pulse add a
    dead time. The logic changes the state at an osc edge, while the ramp is discharged.

        ramp          t_ramp(s) = C (Vref + Voff_s) / I
        period        T(s) = t_ramp(s) + t_dead
        first edge    t_1 = t_ramp(0) + t_delay                 (window starts from a discharged ramp in state 0)
        next edge     t_n+1 = t_n + T(s_n)                      (s_n = 1 from the first edge at or after t_switch)
        count         edges with t_n <= t_window

    t_switch is 8 clk cycles into the window and t_window 16. charge_fc is C Vref, in fC (uA ns);
    the offset in state s scales it by (1 + Voff_s / Vref). With equal offsets in both states the
    count is the unchopped 1 + floor((t_window - t_1) / T).
    """
    charge_fc: float
    dead_ns: float
    delay_ns: float
    vref_v: float = 0.4
    offsets_v: tuple = (0.0, 0.0)

    def __post_init__(self):
        _positive("charge_fc", self.charge_fc)
        _positive("dead_ns", self.dead_ns)
        _positive("delay_ns", self.delay_ns)
        _positive("vref_v", self.vref_v)
        if not isinstance(self.offsets_v, (tuple, list)) or len(self.offsets_v) != CHOP_STATES:
            raise ModelError(f"offsets_v must hold one offset for each of the {CHOP_STATES} chop states, "
                             f"not {self.offsets_v!r}")
        for state, offset in enumerate(self.offsets_v):
            if (not isinstance(offset, (int, float)) or not math.isfinite(offset)
                    or abs(offset) >= self.vref_v):
                raise ModelError(f"the offset in chop state {state} must be finite and smaller than vref_v, "
                                 f"not {offset!r}")
        object.__setattr__(self, "offsets_v", tuple(float(offset) for offset in self.offsets_v))

    @classmethod
    def fit(cls, low, high, delay_ns, vref_v=0.4):
        """The charge and dead time through two (current uA, period ns) points."""
        (i1, t1), (i2, t2) = low, high
        i1, t1, i2, t2 = (_positive(name, v) for name, v in
                          (("current", i1), ("period", t1), ("current", i2), ("period", t2)))
        if i1 == i2:
            raise ModelError("the two points must be at different currents")
        charge = (t1 - t2) / (1 / i1 - 1 / i2)
        return cls(charge, t1 - charge / i1, delay_ns, vref_v)

    def ramp_ns(self, current_ua, state):
        if state not in range(CHOP_STATES):
            raise ModelError(f"chop state {state!r} is not 0 or 1")
        return self.charge_fc * (1 + self.offsets_v[state] / self.vref_v) / _positive("current_ua", current_ua)

    def period_ns(self, current_ua, state):
        return self.ramp_ns(current_ua, state) + self.dead_ns

    def first_edge_ns(self, current_ua):
        return self.ramp_ns(current_ua, 0) + self.delay_ns

    def switch_edge(self, current_ua, switch_ns=SWITCH_NS):
        """The edge that changes the chop state, the first at or after switch_ns: its number from 0 and its time."""
        first = self.first_edge_ns(current_ua)
        number = max(0, math.ceil((switch_ns - first) / self.period_ns(current_ua, 0)))
        return number, first + number * self.period_ns(current_ua, 0)

    def count(self, current_ua, window_ns=WINDOW_NS, switch_ns=SWITCH_NS):
        """Rising edges of osc in a window that starts from a discharged ramp, as the logic counts them."""
        first = self.first_edge_ns(current_ua)
        if first > window_ns:
            return 0
        number, switch = self.switch_edge(current_ua, switch_ns)
        if switch > window_ns:
            return math.floor((window_ns - first) / self.period_ns(current_ua, 0)) + 1

        # edges up to the switch in state 0, then the rest of the window in state 1
        return number + 1 + math.floor((window_ns - switch) / self.period_ns(current_ua, 1))


def search(count_of_code, target=TARGET_COUNT):
    """The successive-approximation search as the logic runs it.

    Returns the final code and each decision as (trial code, count, count - target).
    """
    code = RESET_CODE
    decisions = []
    for bit in range(TRIM_BITS - 1, -1, -1):
        code |= 1 << bit
        count = count_of_code(code)
        decisions.append((code, count, count - target))
        # more edges than the target means too much current
        if count > target:
            code &= ~(1 << bit)
    return code, decisions


@dataclass(frozen=True)
class Channel:
    """Master, oscillator copy and bias output.

    The oscillator is charged by the master's current times osc_ratio (the oscillator copy against
    the splitter copy), and the bias output copy on vbn carries the master's current times
    bias_gain (the splitter at full scale, the buffer mirror and the copy).
    """
    master: Master
    oscillator: Oscillator
    osc_ratio: float = 1.0
    bias_gain: float = 1.0
    target: int = TARGET_COUNT

    def __post_init__(self):
        _positive("osc_ratio", self.osc_ratio)
        _positive("bias_gain", self.bias_gain)

    def count(self, code):
        return self.oscillator.count(self.osc_ratio * self.master.current(code))

    def calibrate(self):
        code, decisions = search(self.count, self.target)
        return code, self.bias_gain * self.master.current(code), decisions


def error_pct(current_ua, mim_scale=1.0):
    """Calibrated current against 10 uA times the corner's MIM capacitance scale."""
    return 100 * (current_ua / (NOMINAL_UA * _positive("mim_scale", mim_scale)) - 1)


def drift_pct(current_ua, reference_ua):
    return 100 * (current_ua / _positive("reference_ua", reference_ua) - 1)
