import json
from pathlib import Path

import pytest

from flow.flow import FlowError, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"
FINISH = CASES / "flow_finish.json"


def test_figures():
    assert worst_slacks(FINISH) == pytest.approx((8.72103, 0.207665))
    assert route_violations(CASES / "flow_route.json") == 0


def test_missing_corner(tmp_path):
    values = json.loads(FINISH.read_text())
    del values["finish__timing__hold__ws__corner:fast"]
    report = tmp_path / "finish.json"
    report.write_text(json.dumps(values))
    with pytest.raises(FlowError, match="corner:fast"):
        worst_slacks(report)


def test_garbled_line(tmp_path):
    report = tmp_path / "finish.json"
    report.write_text(FINISH.read_text().replace("fast\": 0.207665", "fast\": 0.207665 ns"))
    with pytest.raises(FlowError, match="not readable"):
        worst_slacks(report)


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        route_violations(tmp_path / "5_2_route.json")
