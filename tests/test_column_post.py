# ---------------------------------------------------------------------------
# test_column_post.py   Tests of the column testbench measurement
# ---------------------------------------------------------------------------

import math

import pytest

from benches import column_plan as plan
from benches import column_post as post
from benches.waves import MeasureError, read_wrdata

VDD = 1.8
STEP_NS = 5.0


def ideal_code(k):
    return min(31, max(0, math.floor(16 + 2 * 0.02 * 0.8 * (k - 8) / (17 * 0.02) / 0.05)))


def synthetic(code_of_frame, valid_of_frame=None, shift_ns=0.0):
    """Waves as wrdata would give them, with each frame's code held from 200 ns after its EVAL on."""
    frames = plan.frames()
    valid_of_frame = valid_of_frame or (lambda index, frame: frame.kind != "warmup")
    times = [(i + 0.5) * STEP_NS for i in range(int(plan.STOP_NS / STEP_NS))]
    waves = {name: [0.0] * len(times) for name in post.COLUMNS}
    waves["time"] = times
    for index, frame in enumerate(frames):
        start = plan.eval_time(index) + shift_ns
        code = code_of_frame(index, frame)
        valid = valid_of_frame(index, frame)
        for i, t in enumerate(times):
            if start <= t < start + 75.0:
                waves["eval"][i] = VDD
            if start + 200.0 <= t < start + 400.0:
                for bit, name in enumerate(post.COLUMNS[:5]):
                    waves[name][i] = VDD * (code >> (4 - bit) & 1)
                waves["valid"][i] = VDD * valid
    return waves


def good(index, frame):
    return ideal_code(frame.k)


def test_ideal_column_passes():
    results = post.measure(synthetic(good), VDD)
    assert results["function_errors"] == 0
    assert results["read_errors"] == 0
    assert results["code_step_min"] == 1
    # worst ideal code is k = 4 (code 8 against p = 8.5)
    assert results["code_error_lsb"] == pytest.approx(max(abs(ideal_code(k) + 0.5 - plan.p_lsb(k)) for k in range(17)))
    assert results["code_error_lsb"] < 1.0


def test_gain_twice_too_high_is_caught():
    def doubled(index, frame):
        return min(31, max(0, math.floor(16 + 2 * 1.882 * (frame.k - 8))))
    results = post.measure(synthetic(doubled), VDD)
    assert results["code_error_lsb"] > 5
    assert results["transfer_misses"] > 0
    assert results["function_errors"] > 0


def test_swapped_sign_is_caught():
    def inverted(index, frame):
        return 31 - ideal_code(frame.k)
    results = post.measure(synthetic(inverted), VDD)
    assert results["code_step_min"] < 0
    # an inverted code reads every group as holding only ones
    reads = [f for f in plan.frames() if f.kind == "read"]
    assert results["read_errors"] == sum(len(f.cells) - f.k for f in reads)
    assert results["function_errors"] > results["read_errors"]


@pytest.mark.parametrize("first", [0, 1])
def test_worst_error_found_in_either_order(first):
    # two frames of k = 8 and 16 carry unequal errors, in both orders
    bad = {}
    transfer = [i for i, f in enumerate(plan.frames()) if f.kind == "transfer" and f.k in (8, 16)]
    bad[transfer[first]] = 3
    bad[transfer[1 - first]] = 1

    def code(index, frame):
        return ideal_code(frame.k) - bad.get(index, 0)
    results = post.measure(synthetic(code), VDD)
    worst = max(abs(ideal_code(plan.frames()[i].k) - bad[i] + 0.5 - plan.p_lsb(plan.frames()[i].k)) for i in bad)
    assert results["code_error_lsb"] == pytest.approx(worst)


@pytest.mark.parametrize("cell, error", [(3, 1), (8, -1), (4, 2)])
def test_read_back_error_counted(cell, error):
    # cell 3 holds 0 and reads 1, cell 8 holds 1 and reads 0, the group of cell 4 reads 3 for 1
    def code(index, frame):
        if frame.kind == "read" and cell in frame.cells:
            return ideal_code(frame.k + error)
        return ideal_code(frame.k)
    assert post.measure(synthetic(code), VDD)["read_errors"] == abs(error)


def test_valid_during_warmup_counted():
    def valid(index, frame):
        return True
    results = post.measure(synthetic(good, valid), VDD)
    assert results["valid_errors"] == plan.WARMUP_FRAMES
    assert results["function_errors"] == plan.WARMUP_FRAMES


def test_late_frames_fail():
    with pytest.raises(MeasureError, match="planned"):
        post.measure(synthetic(good, shift_ns=25.0), VDD)


def write_wrdata(path, waves):
    with open(path, "w") as out:
        for i, t in enumerate(waves["time"]):
            out.write(" ".join(f"{t * 1e-9:.6e} {waves[name][i]:.6e}" for name in post.COLUMNS) + "\n")


def test_file_round_trip(tmp_path):
    path = tmp_path / "column.dat"
    write_wrdata(path, synthetic(good))
    assert post.measure(read_wrdata(path, post.COLUMNS), VDD)["function_errors"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "column.dat", post.COLUMNS)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "column.dat"
    write_wrdata(path, synthetic(good))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="not a row of numbers"):
        read_wrdata(path, post.COLUMNS)


def test_short_row_fails(tmp_path):
    path = tmp_path / "column.dat"
    path.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path, post.COLUMNS)


def test_cut_off_run_fails():
    waves = synthetic(good)
    keep = len(waves["time"]) // 2
    waves = {name: values[:keep] for name, values in waves.items()}
    with pytest.raises(MeasureError):
        post.measure(waves, VDD)


def test_main_exits_on_missing_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert "no such file" in str(stop.value)
