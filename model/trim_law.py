"""The model's trim law fitted to a trim sweep: trim quantisation as the model sees it"""
from model.temtrim_model import Master


def figures(currents_ua):
    """The fitted law's largest step and its code, and the law's largest error against the sweep."""
    law = Master.fit(list(currents_ua))
    step, code = law.largest_step_pct()
    error = max(abs(law.current(c) / i - 1) for c, i in enumerate(currents_ua))
    return {"step_max_pct": step, "step_max_code": code, "law_error_pct": 100 * float(error)}
