import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def test_corner_slacks_reads_both_corners(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text("slow setup 3.5 hold 0.7\nfast setup 4.25 hold 0.25\n")
    assert flow.corner_slacks(report) == {"slow": (3.5, 0.7), "fast": (4.25, 0.25)}


@pytest.mark.parametrize("text", [
    "slow setup 3.5 hold 0.7\n",
    "slow setup 3.5 hold 0.7\nfast setup 4.2\n",
    "slow setup 3.5 hold 0.7\nfast setup x hold 0.2\n",
    "",
    "slow setup 3.5 hold 0.7\nfast setup nan hold 0.2\n",
    "slow setup 1e+30 hold 0.7\nfast setup 4.2 hold 0.2\n",
])
def test_corner_slacks_refuses_a_short_or_unparsed_report(tmp_path, text):
    report = tmp_path / "corners.rpt"
    report.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(report)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(tmp_path / "none.rpt")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "none.json")


def test_route_violations_needs_the_final_count(tmp_path):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 116}))
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow.route_violations(metrics) == 3
