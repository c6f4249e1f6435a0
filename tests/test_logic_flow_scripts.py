"""The figures that the logic bench and the flow script read from their tools' output"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tb_run = load("tb/run.py", "tb_run")
flow_run = load("flow/run.py", "flow_run")


def test_bench_result_known_answer():
    output = "FAIL typical: trim 3 at 10.0 ns\nchecks = 108\nfailures = 2\n"
    assert tb_run.result(output, "failures") == 2
    assert tb_run.result(output, "checks") == 108


@pytest.mark.parametrize("output", ["", "failures = timeout\n", "failures = 1\nfailures = 0\n", "failures = -1\n"])
def test_bench_result_refuses(output):
    with pytest.raises(tb_run.BenchError):
        tb_run.result(output, "failures")


def test_slack_known_answer_and_sign():
    log = "worst slack max 29.3016\nworst slack min -0.1843\n"
    assert flow_run.slack(log, "max") == pytest.approx(29.3016)
    assert flow_run.slack(log, "min") == pytest.approx(-0.1843)


@pytest.mark.parametrize("log", ["", "worst slack max INF\n", "worst slack max 1\nworst slack max 2\n"])
def test_slack_refuses(log):
    with pytest.raises(flow_run.FlowError):
        flow_run.slack(log, "max")


def test_metric_missing():
    with pytest.raises(flow_run.FlowError):
        flow_run.metric({"a": 1}, "detailedroute__route__drc_errors")
    assert flow_run.metric({"detailedroute__route__drc_errors": 0}, "detailedroute__route__drc_errors") == 0
