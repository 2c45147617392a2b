import json
import shutil
from pathlib import Path

import pytest

from drisa import flowbench
from drisa.flowbench import FlowBenchError

CASES = Path(__file__).parent / "cases"
PS = 1e-3


def case(name):
    return (CASES / name).read_text()


def test_time_unit_of_report_units():
    assert flowbench.time_unit_ns(case("flow_units_ps.rpt")) == PS
    assert flowbench.time_unit_ns(case("flow_units_ns.rpt")) == 1.0


@pytest.mark.parametrize("text", ["", " capacitance 1fF\n", " time 1s\n", " time 10ps\n",
                                  " time 1ps\n time 1ns\n"])
def test_time_unit_refuses_garbled_units(text):
    with pytest.raises(FlowBenchError):
        flowbench.time_unit_ns(text)


def test_worst_slack_of_a_known_report():
    # the clock's group is the worse of the two, in ps
    assert flowbench.worst_slack_ns(case("flow_slack.rpt"), PS) == pytest.approx(0.05268, abs=1e-9)
    assert flowbench.worst_slack_ns(case("flow_slack.rpt"), 1.0) == pytest.approx(52.68, abs=1e-9)


def test_worst_slack_keeps_its_sign():
    assert flowbench.worst_slack_ns(case("flow_slack_negative.rpt"), PS) == pytest.approx(-0.0125, abs=1e-9)


def swapped(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return "\n".join(lines[:2] + lines[:1:-1]) + "\n"


@pytest.mark.parametrize("name, worst", [("flow_slack.rpt", 0.05268), ("flow_slack_negative.rpt", -0.0125)])
def test_worst_slack_in_both_orders(name, worst):
    text = case(name)
    other = swapped(text)
    assert other != text
    assert flowbench.worst_slack_ns(text, PS) == pytest.approx(worst, abs=1e-9)
    assert flowbench.worst_slack_ns(other, PS) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_no_clock.rpt"])
def test_worst_slack_refuses_a_garbled_report(name):
    with pytest.raises(FlowBenchError):
        flowbench.worst_slack_ns(case(name), PS)


@pytest.mark.parametrize("text", ["", "No paths found.\n", case("flow_slack.rpt").replace("52.68", "n/a"),
                                  case("flow_slack.rpt") + "clks 10.00\n",
                                  "\n".join(case("flow_slack.rpt").splitlines()[:2]) + "\n"])
def test_worst_slack_refuses_a_missing_or_doubled_group(text):
    with pytest.raises(FlowBenchError):
        flowbench.worst_slack_ns(text, PS)


def test_metrics_of_the_flow():
    assert flowbench.metric(CASES / "flow_route.json", "detailedroute__route__drc_errors", int) == 3
    area = flowbench.metric(CASES / "flow_report.json", "finish__design__core__area", float)
    assert area == pytest.approx(1581.73, abs=1e-9)


@pytest.mark.parametrize("data, kind", [({}, int), ({"x": -1}, int), ({"x": 1.5}, int), ({"x": True}, int),
                                        ({"x": "0"}, int), ({"x": 0}, float), ({"x": None}, float), ([], int)])
def test_metric_refuses_a_missing_or_wrong_figure(tmp_path, data, kind):
    path = tmp_path / "m.json"
    path.write_text(json.dumps(data))
    with pytest.raises(FlowBenchError):
        flowbench.metric(path, "x", kind)


def test_metric_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FlowBenchError):
        flowbench.metric(tmp_path / "none.json", "x", int)
    path = tmp_path / "m.json"
    path.write_text('{"x": 0,')
    with pytest.raises(FlowBenchError):
        flowbench.metric(path, "x", int)


def variables(logs, skip=()):
    lines = {"WC_NLDM_LIB_FILES": "/lib/a_SS.lib /lib/b_SS.lib.gz", "BC_NLDM_LIB_FILES": "/lib/a_FF.lib",
             "RESULTS_DIR": "/results", "LOG_DIR": str(logs)}
    return "".join(f"{k}: {v}\n" for k, v in lines.items() if k not in skip)


def test_flow_variables():
    found = flowbench.flow_variables("make: noise\n" + variables("/logs"))
    assert found["WC_NLDM_LIB_FILES"] == ["/lib/a_SS.lib", "/lib/b_SS.lib.gz"]
    assert found["LOG_DIR"] == ["/logs"]
    with pytest.raises(FlowBenchError):
        flowbench.flow_variables(variables("/logs", skip=("BC_NLDM_LIB_FILES",)))
    with pytest.raises(FlowBenchError):
        flowbench.flow_variables(variables("/logs").replace("/results", ""))


def finished_run(tmp_path, slow_hold="flow_slack_negative.rpt", units="flow_units_ps.rpt"):
    logs = tmp_path / "logs"
    logs.mkdir()
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / units, tmp_path / "units.rpt")
    for corner in flowbench.CORNERS:
        for check in ("setup", "hold"):
            name = slow_hold if (corner, check) == ("slow", "hold") else "flow_slack.rpt"
            shutil.copy(CASES / name, tmp_path / f"{corner}_{check}.rpt")
    (tmp_path / "variables.txt").write_text(variables(logs))
    return tmp_path


def test_figures_of_a_finished_run(tmp_path):
    result = flowbench.figures(finished_run(tmp_path))
    assert result["hold_slack_ns", "slow"] == pytest.approx(-0.0125, abs=1e-9)
    assert result["hold_slack_ns", "fast"] == pytest.approx(0.05268, abs=1e-9)
    assert result["setup_slack_ns", "slow"] == pytest.approx(0.05268, abs=1e-9)
    assert result["drc_errors"] == 3
    assert result["core_area_um2"] == pytest.approx(1581.73, abs=1e-9)


def test_figures_follow_the_report_unit(tmp_path):
    result = flowbench.figures(finished_run(tmp_path, units="flow_units_ns.rpt"))
    assert result["hold_slack_ns", "slow"] == pytest.approx(-12.5, abs=1e-9)


@pytest.mark.parametrize("missing", ["fast_setup.rpt", "slow_hold.rpt", "units.rpt", "variables.txt",
                                     "logs/5_2_route.json", "logs/6_report.json"])
def test_figures_refuse_a_missing_report(tmp_path, missing):
    (finished_run(tmp_path) / missing).unlink()
    with pytest.raises(FlowBenchError):
        flowbench.figures(tmp_path)


def test_figures_name_a_garbled_report(tmp_path):
    with pytest.raises(FlowBenchError, match="slow_hold.rpt"):
        flowbench.figures(finished_run(tmp_path, slow_hold="flow_slack_garbled.rpt"))


def test_bench_prints_each_slack_once_a_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flowbench, "run", lambda work: flowbench.figures(finished_run(tmp_path)))
    assert flowbench.main(["--workdir", str(tmp_path / "run")]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines[:6] == ["setup_slack_ns = 0.0527", "hold_slack_ns = -0.0125", "setup_slack_ns = 0.0527",
                         "hold_slack_ns = 0.0527", "drc_errors = 3", "core_area_um2 = 1581.73"]


def fake_flow(tmp_path, monkeypatch, script):
    flow = tmp_path / "run.sh"
    flow.write_text("#!/bin/sh\n" + script)
    flow.chmod(0o755)
    monkeypatch.setattr(flowbench, "FLOW", flow)


def test_bench_fails_on_a_failed_flow(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "echo 'Error: global routing failed' >&2\nexit 2\n")
    assert flowbench.main(["--workdir", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "the flow failed (exit 2)" in captured.err and "global routing failed" in captured.err
    assert "slack" not in captured.out


def test_bench_fails_when_the_flow_leaves_no_result(tmp_path, monkeypatch, capsys):
    # a flow that exits 0 and routes nothing
    fake_flow(tmp_path, monkeypatch, "exit 0\n")
    assert flowbench.main(["--workdir", str(tmp_path / "run")]) == 1
    assert "flowbench:" in capsys.readouterr().err
