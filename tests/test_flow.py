# ------------------------------------------------------------------------------
# test_flow.py: figures read from the controller's flow reports
# ------------------------------------------------------------------------------

import importlib.util

import pytest

from conftest import ROOT


def load_flow():
    spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow()

VIOLATION = """violation type: Short
  srcs: net12 net40
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
"""


def write_route(folder, listed, counted):
    (folder / "5_route_drc.rpt").write_text(VIOLATION * listed)
    log = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counted)
    (folder / "5_2_route.log").write_text(log)


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_clean_route(tmp_path):
    write_route(tmp_path, 0, [7, 0])

    assert flow.route_violations(tmp_path, tmp_path) == 0


def test_violations_counted_from_report(tmp_path):
    write_route(tmp_path, 3, [12, 3])

    assert flow.route_violations(tmp_path, tmp_path) == 3


def test_report_and_log_disagree(tmp_path):
    write_route(tmp_path, 2, [0])

    with pytest.raises(flow.FlowError, match="counts 0 violations, its report lists 2"):
        flow.route_violations(tmp_path, tmp_path)


def test_missing_report_fails(tmp_path):
    write_route(tmp_path, 0, [0])
    (tmp_path / "5_route_drc.rpt").unlink()

    with pytest.raises(flow.FlowError, match="5_route_drc.rpt: missing"):
        flow.route_violations(tmp_path, tmp_path)


def test_log_without_count_fails(tmp_path):
    write_route(tmp_path, 0, [])

    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(tmp_path, tmp_path)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("printed, value", [("37.3083", 37.3083), ("-0.0420", -0.042)])
def test_slack_read_in_ns(printed, value):
    assert flow.slack(f"setup_slack_ns {printed}\n", "setup_slack_ns", "sta.log") == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("hold_slack_ns 0.1\nhold_slack_ns 0.2\n", "2 lines"),
    ("hold_slack_ns 1e+30\n", "no path was timed"),
    ("hold_slack_ns INF\n", "no path was timed"),
])
def test_slack_refused(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.slack(text, "hold_slack_ns", "sta.log")


def test_worst_of_corners_in_both_orders(monkeypatch, tmp_path, capsys):
    for order in (("slow", "fast"), ("fast", "slow")):
        slacks = {"slow": (37.3, 0.78), "fast": (38.9, 0.10)}
        monkeypatch.setattr(flow, "CORNERS", order)
        monkeypatch.setattr(flow, "make", lambda *args, **kwargs: "")
        monkeypatch.setattr(flow, "variable", lambda flow_home, work, name: [f"{name}.lib"])
        monkeypatch.setattr(flow, "corner_slacks", lambda work, results, corner, library: slacks[corner])
        monkeypatch.setattr(flow, "route_violations", lambda reports, logs: 0)
        monkeypatch.setenv("FLOW_HOME", str(tmp_path))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

        flow.main()

        lines = capsys.readouterr().out.splitlines()
        assert lines == ["setup_slack_ns = 37.3000", "hold_slack_ns = 0.1000", "route_violations = 0"]
