# ---------------------------------------------------------------------------
# test_flow.py   Tests of the flow figures of the SAR control
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def flow_folder(tmp_path, slow=None, fast=None, report=None, route=None):
    """A flow folder laid out as ORFS and run.sh leave it."""
    place = tmp_path / "reports" / figures.PLACE
    logs  = tmp_path / "logs" / figures.PLACE
    place.mkdir(parents=True)
    logs.mkdir(parents=True)
    (place / "5_route_drc.rpt").write_text(text("5_route_drc.rpt") if report is None else report)
    (logs / "5_2_route.log").write_text(text("5_2_route.log") if route is None else route)
    (tmp_path / "timing_slow.log").write_text(text("timing_slow.log") if slow is None else slow)
    (tmp_path / "timing_fast.log").write_text(text("timing_fast.log") if fast is None else fast)
    return tmp_path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_route_violations_match_the_router():
    assert figures.route_violations(text("5_route_drc.rpt"), text("5_2_route.log")) == 2


def test_clean_route():
    assert figures.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_antenna_nets_and_pins():
    assert figures.antenna_violations(text("timing_slow.log")) == 3


def test_slack_keeps_its_sign():
    assert figures.worst_slack(text("timing_slow.log"), "max") == pytest.approx(-0.2832)
    assert figures.worst_slack(text("timing_slow.log"), "min") == pytest.approx(0.8489)


def test_figures_of_a_folder(tmp_path):
    result = figures.figures(flow_folder(tmp_path))
    assert result["violations"] == 5
    assert result["electrical_violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(-0.2832)
    assert result["hold_slack_ns"] == pytest.approx(0.1781)
    assert result["setup_slack_fast_ns"] == pytest.approx(3.4620)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.8489)


# ---------------------------------------------------------------------------
# Worst of the two corners, in both orders
# ---------------------------------------------------------------------------

def test_worst_corner_in_either_order(tmp_path):
    slow, fast = text("timing_slow.log"), text("timing_fast.log")
    first  = figures.figures(flow_folder(tmp_path / "a", slow=slow, fast=fast))
    second = figures.figures(flow_folder(tmp_path / "b", slow=fast, fast=slow))
    for result in (first, second):
        assert result["setup_slack_ns"] == pytest.approx(-0.2832)
        assert result["hold_slack_ns"] == pytest.approx(0.1781)


# ---------------------------------------------------------------------------
# Missing and garbled inputs
# ---------------------------------------------------------------------------

def test_report_and_router_disagree():
    with pytest.raises(figures.FlowError):
        figures.route_violations(text("5_route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


def test_router_count_missing():
    with pytest.raises(figures.FlowError):
        figures.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.2832", "worst slack max -0.28x2"),
    ("worst slack max -0.2832\n", ""),
    ("worst slack min 0.8489", "worst slack min 1e+30"),
    ("[INFO ANT-0001] Found 2 pin violations.\n", ""),
    ("max cap violation count 1", "max cap violation count"),
])
def test_garbled_timing_log_fails(tmp_path, old, new):
    slow = text("timing_slow.log")
    assert old in slow
    with pytest.raises(figures.FlowError):
        figures.figures(flow_folder(tmp_path, slow=slow.replace(old, new)))


def test_missing_log_fails(tmp_path):
    folder = flow_folder(tmp_path)
    (folder / "timing_fast.log").unlink()
    with pytest.raises(figures.FlowError):
        figures.figures(folder)


def test_missing_report_fails(tmp_path):
    folder = flow_folder(tmp_path)
    shutil.rmtree(folder / "reports")
    with pytest.raises(figures.FlowError):
        figures.figures(folder)


def test_command_exits_nonzero_without_figures(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_prints_figures(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"),
                             str(flow_folder(tmp_path))], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "violations = 5\n" in result.stdout
    assert "setup_slack_ns = -0.2832\n" in result.stdout
    assert "hold_slack_ns = 0.1781\n" in result.stdout
