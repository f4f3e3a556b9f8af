# ---------------------------------------------------------------------------
# test_flow.py  violation and slack parsing of the flow bench
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "bench"
sys.path.insert(0, str(BENCH))
import flow  # noqa: E402

MARKER = """violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0199]   Number of violations = {routed}.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
"""

SLACK_LOG = """check_setup:
check_setup end
Startpoint: q_int[4] (input port clocked by clk)
setup_worst {setup}
hold_worst {hold}
"""


# ---------------------------------------------------------------------------
# violations
# ---------------------------------------------------------------------------

def test_clean_report_is_empty():
    assert flow.drc_markers("") == 0
    assert flow.drc_markers("\n") == 0


def test_markers_counted():
    assert flow.drc_markers(MARKER * 3) == 3


def test_report_without_markers():
    with pytest.raises(flow.FlowError, match="no line 'violation type:'"):
        flow.drc_markers("bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n")


def test_route_violations_add_antennas():
    assert flow.route_violations(MARKER * 2, ROUTE_LOG.format(routed=2, antenna=3)) == 5
    assert flow.route_violations("", ROUTE_LOG.format(routed=0, antenna=0)) == 0


def test_route_violations_take_the_last_count():
    assert flow.route_violations("", ROUTE_LOG.format(routed=0, antenna=1)) == 1


def test_router_and_report_disagree():
    with pytest.raises(flow.FlowError, match="counts 2 violations where its DRC report holds 1"):
        flow.route_violations(MARKER, ROUTE_LOG.format(routed=2, antenna=0))


@pytest.mark.parametrize("log, what", [("[INFO ANT-0002] Found 0 net violations.\n", "violation count"),
                                       ("[INFO DRT-0199]   Number of violations = 0.\n", "antenna")])
def test_route_log_incomplete(log, what):
    with pytest.raises(flow.FlowError, match=what):
        flow.route_violations("", log)


def test_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read DRC report"):
        flow.read(tmp_path / "5_route_drc.rpt", "DRC report")


# ---------------------------------------------------------------------------
# slack
# ---------------------------------------------------------------------------

def test_slack_setup_and_hold_apart():
    log = SLACK_LOG.format(setup="0.2095", hold="-0.0412")
    assert flow.worst_slack(log, "setup") == pytest.approx(0.2095, abs=1e-6)
    assert flow.worst_slack(log, "hold") == pytest.approx(-0.0412, abs=1e-6)
    log = SLACK_LOG.format(setup="-0.0412", hold="0.2095")
    assert flow.worst_slack(log, "setup") == pytest.approx(-0.0412, abs=1e-6)
    assert flow.worst_slack(log, "hold") == pytest.approx(0.2095, abs=1e-6)


@pytest.mark.parametrize("value, message", [("INF", "no path"), ("nan", "no path"), ("0.2 ns", "printed 0 lines"),
                                            ("abc", "as 'abc'")])
def test_slack_refused(value, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.worst_slack(SLACK_LOG.format(setup=value, hold="0.1"), "setup")


def test_slack_missing_or_twice():
    with pytest.raises(flow.FlowError, match="0 lines"):
        flow.worst_slack("hold_worst 0.1\n", "setup")
    with pytest.raises(flow.FlowError, match="2 lines"):
        flow.worst_slack("setup_worst 0.1\nsetup_worst 0.3\n", "setup")


def test_setup_findings():
    assert flow.setup_findings(SLACK_LOG) == []
    found = flow.setup_findings("check_setup:\nWarning: There are 2 unconstrained endpoints.\ncheck_setup end\n")
    assert found == ["Warning: There are 2 unconstrained endpoints."]
    with pytest.raises(flow.FlowError, match="no check_setup section"):
        flow.setup_findings("setup_worst 0.1\n")


# ---------------------------------------------------------------------------
# runs and missing inputs
# ---------------------------------------------------------------------------

def test_flow_without_reports(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "run", lambda *arguments, **options: "")
    monkeypatch.setattr(flow.shutil, "which", lambda tool: "/bin/true")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    error = capsys.readouterr()
    assert error.out == ""
    assert "cannot read DRC report" in error.err


def test_slack_without_design(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    library = tmp_path / flow.KIT_LIB / flow.LIBRARIES["slow"]
    library.parent.mkdir(parents=True)
    library.write_text("")
    with pytest.raises(flow.FlowError, match="missing odb file"):
        flow.slack("slow", tmp_path, tmp_path)


def test_missing_tool(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/true")
    assert flow.main(["--work", str(tmp_path)]) == 1
    assert "missing tool: openroad" in capsys.readouterr().err
