"""Figures of the trim sweep"""
import numpy as np

from measure.waves import MeasureError

CODES = 64


def figures(currents_ua):
    """Span and steps of the master current over the 64 trim codes, in code order.

    step_max_pct is the largest step by magnitude and step_min_pct the least signed step, which
    must stay above zero for the successive-approximation search to work.
    """
    current = np.asarray(currents_ua, dtype=float)
    if current.shape != (CODES,):
        raise MeasureError(f"expected {CODES} currents, got {current.size}")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasureError("trim currents must be finite and positive")
    step = 100 * np.diff(current) / current[:-1]

    # largest step by magnitude, so that a falling step counts too
    largest = int(np.argmax(np.abs(step)))
    return {
        "span_low_ua": float(current[0]),
        "span_high_ua": float(current[-1]),
        "code_mid_ua": float(current[CODES // 2]),
        "step_max_pct": float(abs(step[largest])),
        "step_max_code": largest,
        "step_min_pct": float(step.min()),
        "step_min_code": int(np.argmin(step)),
    }
