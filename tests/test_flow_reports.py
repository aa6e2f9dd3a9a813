"""The flow bench's report readers: figures from good reports, a failure from a missing or garbled one."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

SLACK = "slow setup 1.2345\nslow hold 0.3000\nfast setup 6.0000\nfast hold 0.0812\n"
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <cells/>
 <items>
  <item><category>'m2.2'</category><cell>ts_logic</cell><values><value>edge: (0,0;1,1)</value></values></item>
 </items>
</report-database>
"""
ROUTE_DRC = """violation type: Short
\tsrcs: net_a net_b
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met2
violation type: Metal Spacing
\tsrcs: net_c
\tbbox = ( 3.0, 2.0 ) - ( 3.2, 2.1 ) on Layer met1
"""
ROUTE_LOG = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0002] Found 0 net violations.\n"


@pytest.fixture
def folders(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "6_corner_slack.rpt").write_text(SLACK)
    (reports / "6_drc.lyrdb").write_text(LYRDB)
    (reports / "5_route_drc.rpt").write_text(ROUTE_DRC)
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    return reports, logs


def test_good_reports(folders):
    reports, logs = folders
    slack = run_flow.corner_slack(reports)
    assert slack["slow", "setup"] == 1.2345 and slack["fast", "hold"] == 0.0812
    assert run_flow.drc_violations(reports) == 1
    assert run_flow.routing_violations(reports) == 2
    assert run_flow.antenna_violations(reports, logs) == 0


@pytest.mark.parametrize("name, reader", [
    ("6_corner_slack.rpt", lambda reports, logs: run_flow.corner_slack(reports)),
    ("6_drc.lyrdb", lambda reports, logs: run_flow.drc_violations(reports)),
    ("5_route_drc.rpt", lambda reports, logs: run_flow.routing_violations(reports)),
    ("drt_antennas.log", run_flow.antenna_violations),
])
def test_missing_report_fails(folders, name, reader):
    reports, logs = folders
    (reports / name).unlink()
    with pytest.raises(run_flow.FlowError):
        reader(reports, logs)


@pytest.mark.parametrize("text", [
    "slow setup 1.2\nslow hold 0.3\nfast setup 6.0\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 6.0\nfast hold nan\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 6.0\nfast hold 1e30\n",
    "slow setup 1.2\nslow hold 0.3\nfast setup 6.0\nfast hold 100000000000000000000.0000\n",
])
def test_garbled_slack_fails(folders, text):
    reports, _ = folders
    (reports / "6_corner_slack.rpt").write_text(text)
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slack(reports)


def test_garbled_drc_database_fails(folders):
    reports, _ = folders
    (reports / "6_drc.lyrdb").write_text("<report-database><items>")
    with pytest.raises(run_flow.FlowError):
        run_flow.drc_violations(reports)


def test_antenna_count_missing_fails(folders):
    reports, logs = folders
    (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.antenna_violations(reports, logs)
