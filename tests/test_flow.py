import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / f"flow_{name}.txt").read_text()


def lay_out(folder, power="power"):
    """A work folder with the flow's reports where the bench looks for them."""
    files = {
        flow.ROUTE_METRICS: case("route_metrics_clean"),
        flow.DRC_REPORT: "",
        "timing_slow.log": case("timing_slow"),
        "timing_fast.log": case("timing_fast"),
    }
    if power:
        files["power_typical.log"] = case(power)
    for name, text in files.items():
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# ROUTING
def test_clean_route():
    assert flow.route_violations(case("route_metrics_clean"), "") == 0


def test_violations_and_antenna_nets_counted():
    assert flow.route_violations(case("route_metrics_violations"), case("route_drc_three")) == 4


@pytest.mark.parametrize("metrics, report", [
    ("route_metrics_clean", "route_drc_three"),
    ("route_metrics_violations", None),
])
def test_metrics_and_report_must_agree(metrics, report):
    with pytest.raises(flow.FlowError, match="DRC report lists"):
        flow.route_violations(case(metrics), case(report) if report else "")


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.route_violations(case("route_metrics_garbled"), "")


def test_route_metrics_without_antenna_count_fail():
    text = case("route_metrics_clean").replace('"detailedroute__antenna__violating__nets": 0,', "")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.route_violations(text, "")


# TIMING
def test_passing_corners():
    slacks = flow.corner_slacks({"slow": case("timing_slow"), "fast": case("timing_fast")})
    assert slacks == (2.7641, 0.1594)


def test_worst_of_either_corner_is_picked():
    # Setup binds at one corner and hold at the other, whichever corner gives which report.
    forward = flow.corner_slacks({"slow": case("timing_slow"), "fast": case("timing_fast")})
    swapped = flow.corner_slacks({"slow": case("timing_fast"), "fast": case("timing_slow")})
    assert forward == swapped == (2.7641, 0.1594)


def test_negative_setup_is_reported():
    setup, hold = flow.corner_slacks({"slow": case("timing_negative"), "fast": case("timing_fast")})
    assert setup == -0.4127
    assert hold == 0.1594


@pytest.mark.parametrize("name, message", [
    ("timing_truncated", "worst slack min"),
    ("timing_garbled", "not a number"),
])
def test_unreadable_timing_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks({"slow": case("timing_slow"), "fast": case(name)})


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="expected"):
        flow.corner_slacks({"slow": case("timing_slow")})


def test_repeated_slack_line_fails():
    with pytest.raises(flow.FlowError, match="expected one"):
        flow.worst_slacks(case("timing_slow") + case("timing_fast"))


# POWER
def test_power_from_total_row():
    assert flow.power_uw(case("power")) == pytest.approx(78.065)


@pytest.mark.parametrize("name, message", [
    ("power_unannotated", "misses 852"),
    ("power_truncated", "total rows"),
])
def test_unreadable_power_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.power_uw(case(name))


# WORK FOLDER
def test_figures_from_work_folder(tmp_path):
    lay_out(tmp_path)
    assert flow.figures(str(tmp_path)) == (0, 2.7641, 0.1594, pytest.approx(78.065))


def test_missing_report_fails(tmp_path):
    lay_out(tmp_path, power=None)
    with pytest.raises(flow.FlowError, match="power_typical.log"):
        flow.figures(str(tmp_path))
