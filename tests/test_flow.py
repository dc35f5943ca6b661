"""Flow bench tests"""

import json
import os
import shutil

import pytest

import flow
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "flow"


def copy_case(folder):
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(CASE / name, folder / name)
    return folder


def test_known_metrics_give_their_figures():
    found = flow.figures(CASE)
    assert found == {"violations": 5, "setup_slack_ns": pytest.approx(-0.7008),
                     "hold_slack_ns": pytest.approx(0.2264)}


def test_setup_and_hold_are_not_swapped(tmp_path):
    logs = copy_case(tmp_path)
    finish = json.loads((logs / "6_report.json").read_text())
    finish["finish__timing__setup__ws"], finish["finish__timing__hold__ws"] = 1.5, -0.25
    (logs / "6_report.json").write_text(json.dumps(finish))
    found = flow.figures(logs)
    assert found["setup_slack_ns"] == 1.5
    assert found["hold_slack_ns"] == -0.25


def test_missing_report_fails(tmp_path):
    logs = copy_case(tmp_path)
    (logs / "6_report.json").unlink()
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(logs)


def test_garbled_report_fails(tmp_path):
    logs = copy_case(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(logs)


@pytest.mark.parametrize("name", ["detailedroute__antenna__violating__nets", "finish__timing__hold__ws"])
def test_missing_or_unread_figure_fails(tmp_path, name):
    logs = copy_case(tmp_path)
    for path in logs.iterdir():
        metrics = json.loads(path.read_text())
        if name in metrics:
            metrics.pop(name)
            path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(logs)
    for path in logs.iterdir():
        metrics = json.loads(path.read_text())
        metrics[name] = "N/A"
        path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.figures(logs)


def test_output_older_than_a_source_is_stale(tmp_path):
    logs = copy_case(tmp_path)
    source = tmp_path / "maazo_control.sv"
    source.write_text("module maazo_control; endmodule\n")
    outputs = [logs / "5_2_route.json", logs / "6_report.json"]
    os.utime(source, (1000, 1000))
    for path in outputs:
        os.utime(path, (2000, 2000))
    flow.check_fresh(outputs, [source])
    os.utime(outputs[0], (500, 500))
    with pytest.raises(flow.FlowError, match="older than maazo_control.sv"):
        flow.check_fresh(outputs, [source])
    with pytest.raises(flow.FlowError, match="missing"):
        flow.check_fresh(outputs, [tmp_path / "absent.sv"])
