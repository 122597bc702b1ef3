# ---------------------------------------------------------------------------
# test_datasheet_plots.py   Figures read and computed for the datasheet plots
# ---------------------------------------------------------------------------

import cmath
import math

import pytest

from datasheet import plots
from benches.waves import MeasureError

GAIN = 1000.0
POLES_HZ = (1e3, 1e6)


def two_pole(frequency):
    return GAIN / ((1 + 1j * frequency / POLES_HZ[0]) * (1 + 1j * frequency / POLES_HZ[1]))


def unity_frequency():
    low, high = POLES_HZ[0], 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    return low


def write_loop(path, points=40):
    lines = []
    for index in range(8 * points + 1):
        frequency = 10 ** (1 + index / points)
        value = two_pole(frequency)
        magnitude = 20 * math.log10(abs(value))
        phase = math.degrees(cmath.phase(value))
        lines.append(f" {frequency:.10e}  {magnitude:.10e}  {frequency:.10e}  {phase:.10e} ")
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def test_crossover_of_two_poles(tmp_path):
    path = tmp_path / "ota_loop_0.dat"
    write_loop(path)
    frequency, magnitude, phase = plots.read_loop(path)
    crossing, margin = plots.crossover(frequency, magnitude, phase)
    expected = unity_frequency()
    angle = math.degrees(cmath.phase(two_pole(expected)))
    assert crossing == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(180 + angle, abs=0.2)
    assert 45 < margin < 60


def test_loop_that_never_crosses(tmp_path):
    with pytest.raises(MeasureError):
        plots.crossover([1, 10, 100], [40, 30, 20], [0, -10, -20])


def test_missing_loop_file(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_loop(tmp_path / "ota_loop_0.dat")


@pytest.mark.parametrize("line", [
    " 1.0e+01  5.0e+01  1.0e+01 ",
    " 1.0e+01  5.0e+01  2.0e+01  0.0e+00 ",
    " 1.0e+01  fifty  1.0e+01  0.0e+00 ",
])
def test_garbled_loop_line(tmp_path, line):
    path = tmp_path / "ota_loop_0.dat"
    write_loop(path)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasureError):
        plots.read_loop(path)


# ---------------------------------------------------------------------------
# Codes
# ---------------------------------------------------------------------------

def test_code_errors_carry_their_sign():
    errors = plots.code_errors({16: [30], 0: [1, 2]})
    assert errors[0] == [pytest.approx(0.5), pytest.approx(1.5)]
    assert errors[16] == [pytest.approx(-0.5)]
    assert list(errors) == [0, 16]


def test_missing_column_run(tmp_path):
    with pytest.raises(MeasureError):
        plots.corner_codes(tmp_path, "tt", 1.8)
    (tmp_path / "signoff" / "quacol" / "spec" / "column" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError):
        plots.corner_codes(tmp_path, "tt", 1.8)


def test_corner_supplies_of_the_limits():
    supplies = plots.corner_supplies()
    assert supplies["tt"] == 1.8
    assert supplies["ss"] == 1.71
    assert list(supplies)[0] == "tt"


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_waves(step=0.75, tau_ns=5.0):
    times = [0.5 * i for i in range(1201)]
    start, sample = 475.0, 537.5
    vod = [0.0 if t < start else step * (1 - math.exp(-(t - start) / tau_ns)) for t in times]
    # EVAL passes VDD / 2 exactly at the start, with SMPT
    eval_level = [1.8 if start < t < 550 else 0.9 if t == start else 0.0 for t in times]
    smpt_level = [1.8 if start <= t < sample else 0.0 for t in times]
    return {"time": times, "vod": vod, "eval": eval_level, "smpt": smpt_level}


def test_settling_error_in_percent_of_the_step():
    times, vod, error = plots.settling_trace(settling_waves(), 1.8)
    assert times[0] == pytest.approx(0, abs=0.5)
    assert times[-1] == pytest.approx(62.5, abs=0.5)
    assert error[0] == pytest.approx(-100, abs=1)
    assert error[-1] == pytest.approx(0, abs=0.01)
    at_tau = min(range(len(times)), key=lambda i: abs(times[i] - 5.0))
    assert error[at_tau] == pytest.approx(-100 * math.exp(-1), abs=1)


def test_falling_step_keeps_the_sign():
    _, _, error = plots.settling_trace(settling_waves(step=-0.5), 1.8)
    assert error[0] == pytest.approx(100, abs=1)


def test_settling_without_output_step():
    with pytest.raises(MeasureError):
        plots.settling_trace(settling_waves(step=0.0), 1.8)
