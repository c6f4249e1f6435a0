"""Figures of the trim sweep"""
import numpy as np

from measure.waves import MeasureError

CODES = 64


def figures(currents_ua):
    """Span and steps of the master current over the 64 trim codes, in code order."""
    current = np.asarray(currents_ua, dtype=float)
    if current.shape != (CODES,):
        raise MeasureError(f"expected {CODES} currents, got {current.size}")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasureError("trim currents must be finite and positive")
    step = 100 * np.diff(current) / current[:-1]
    return {
        "span_low_ua": float(current[0]),
        "span_high_ua": float(current[-1]),
        "code_mid_ua": float(current[CODES // 2]),
        "step_max_pct": float(step.max()),
        "step_min_pct": float(step.min()),
        "step_max_code": int(np.argmax(step)),
    }
