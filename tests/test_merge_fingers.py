# ---------------------------------------------------------------------------
# test_merge_fingers.py   Tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_fingers as merge

CASES = Path(__file__).parent / "cases" / "merge_fingers"
SCRIPT = Path(__file__).parent.parent / "layout" / "merge_fingers.py"


def devices(text):
    """Transistor lines by name: nodes, model and parameters."""
    out = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X") or "fet" not in line:
            continue
        params = dict(field.split("=") for field in fields[6:])
        out[fields[0]] = {"nodes": fields[1:5], "model": fields[5],
                          **{key: float(value) for key, value in params.items()}}
    return out


def capacitance(text):
    return sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


def run(path, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), str(output)],
                          capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Known answer
# ---------------------------------------------------------------------------

def test_three_fingers_become_one_device():
    text, counts = merge.merge((CASES / "three_fingers.spice").read_text())
    merged = devices(text)
    assert list(merged) == ["X0"]
    device = merged["X0"]
    assert device["nodes"] == ["OUT", "IN", "mid", "VSS"]
    assert device["w"] == pytest.approx(6.0)
    assert device["nf"] == 3
    assert device["w"] / device["nf"] == pytest.approx(2.0)
    assert device["l"] == pytest.approx(0.5)

    # the swapped finger's source area sits on OUT, its drain area on mid
    assert device["ad"] == pytest.approx(0.6 + 0.5 + 0.4)
    assert device["pd"] == pytest.approx(4.2 + 3.5 + 2.8)
    assert device["as"] == pytest.approx(0.3 * 3)
    assert device["ps"] == pytest.approx(2.1 * 3)
    assert counts == {"in": 4, "out": 1, "dropped": 1, "other": 4}


def test_shorted_dummy_dropped_and_other_elements_kept():
    source = (CASES / "three_fingers.spice").read_text()
    text, _ = merge.merge(source)
    assert "X3 " not in text
    kept = [line for line in source.splitlines() if line.startswith(("C", "X4", ".subckt", ".ends"))]
    for line in kept:
        assert line in text.splitlines()


def test_capacitance_total_kept():
    source = (CASES / "three_fingers.spice").read_text()
    text, _ = merge.merge(source)
    assert capacitance(text) == pytest.approx(capacitance(source), rel=1e-12)
    assert capacitance(text) == pytest.approx(2.45e-15)


def test_subckt_line_and_port_order_kept():
    text, _ = merge.merge((CASES / "three_fingers.spice").read_text())
    assert ".subckt pair VDD VSS IN OUT" in text.splitlines()


def test_swapped_orders_give_the_same_total():
    forward = (CASES / "three_fingers.spice").read_text()
    lines = forward.splitlines()
    backward = "\n".join([lines[0], lines[1], lines[4], lines[3], lines[2]] + lines[5:])
    first = devices(merge.merge(forward)[0])["X0"]
    second = devices(merge.merge(backward)[0])["X2"]
    assert second["nodes"] == ["OUT", "IN", "mid", "VSS"]
    for key in ("w", "nf", "ad", "as", "pd", "ps"):
        assert second[key] == pytest.approx(first[key])


def test_continuation_lines_read():
    source = (CASES / "three_fingers.spice").read_text().replace(" w=2 l=0.5", "\n+ w=2 l=0.5")
    device = devices(merge.merge(source)[0])["X0"]
    assert device["w"] == pytest.approx(6.0)


def test_fingers_with_nf_and_suffixes():
    source = "\n".join([
        ".subckt s A B G VSS",
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4u l=0.5u nf=2",
        "X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2e-6 l=500n",
        ".ends s"])
    device = devices(merge.merge(source)[0])["X0"]
    assert device["w"] == pytest.approx(6e-6)
    assert device["nf"] == 3


# ---------------------------------------------------------------------------
# Devices that stay apart
# ---------------------------------------------------------------------------

def test_length_model_gate_net_bulk_and_width_keep_devices_apart():
    text, counts = merge.merge((CASES / "apart.spice").read_text())
    assert sorted(devices(text)) == [f"X{i}" for i in range(7)]
    assert counts["out"] == 7
    assert all(device["nf"] == 1 for device in devices(text).values())


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_garbled_transistor_fails(tmp_path):
    result = run(CASES / "garbled.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "line 4" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("line", [
    "X0 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1",
    "X0 B A VSS VSS sky130_fd_pr__nfet_01v8 w=one l=0.5",
    "X0 B A VSS VSS sky130_fd_pr__nfet_01v8 w= l=0.5",
    "X0 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2",
    "C0 A VSS",
    "C0 A VSS 1e-15x",
    "Q0 A B VSS npn",
    ".param x=1",
])
def test_unreadable_lines_fail(line):
    with pytest.raises(merge.MergeError):
        merge.merge(f".subckt s A B VSS\n{line}\n.ends s\n")


def test_missing_subckt_fails():
    with pytest.raises(merge.MergeError):
        merge.merge("X0 B A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5\n")


def test_empty_result_fails(tmp_path):
    result = run(CASES / "empty.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no element" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr
