# ---------------------------------------------------------------------------
# test_model_sv.py   Real-number model in Icarus and its comparison
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from benches import model
from benches.model_column import ORDER
from benches.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.05


def ideal_code(k, gain=1.0, shift_lsb=0.0):
    """Code of the ideal converter: ties at a decision level read as 0."""
    level = gain * 2 * 0.8 * (k - 8) / 17 / LSB + shift_lsb
    return min(31, max(0, 15 + math.ceil(level)))


def run(tmp_path, text=None):
    parameters = tmp_path / "params.txt"
    if text is not None:
        parameters.write_text(text)
    return model.run_model(tmp_path, parameters if text is not None else tmp_path / "missing.txt")


def codes(results):
    return [results[k]["code"] for k in range(17)]


@pytest.fixture
def ideal(tmp_path):
    return run(tmp_path, "# defaults\n\n")


# ---------------------------------------------------------------------------
# Ideal model
# ---------------------------------------------------------------------------

def test_default_parameters_give_the_ideal_codes(ideal):
    assert codes(ideal) == [0, 2, 4, 6, 8, 10, 12, 14, 15, 17, 19, 21, 23, 25, 27, 29, 31]
    assert codes(ideal) == [ideal_code(k) for k in range(17)]


def test_default_charge_gain(ideal):
    for k in range(17):
        assert ideal[k]["vod"] == pytest.approx(2 * 0.8 * (k - 8) / 17, abs=1e-6)


def test_file_of_defaults_changes_nothing(tmp_path, ideal):
    text = "".join(f"{name} {value}\n" for name, value in [
        ("vref", 0.8), ("cu", 20e-15), ("cf", 340e-15), ("amp_gain_db", 1000), ("amp_beta", 0.5),
        ("amp_offset", 0), ("amp_reset_offset", 0), ("cdac_gain", 1), ("cdac_offset", 0),
        ("cdac_weight4", 0.8), ("cdac_weight3", 0.4), ("cdac_weight2", 0.2), ("cdac_weight1", 0.1),
        ("cdac_weight0", 0.05), ("comp_offset", 0)])
    assert codes(run(tmp_path, text)) == codes(ideal)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_output_offset_breaks_the_tie_upwards(tmp_path):
    results = run(tmp_path, "amp_offset 1e-6\n")
    assert results[8]["code"] == 16
    assert results[8]["vod"] == pytest.approx(1e-6, abs=1e-7)


def test_half_the_charge_gain(tmp_path):
    expected = [ideal_code(k, gain=0.5) for k in range(17)]
    assert codes(run(tmp_path, "cf 680e-15\n")) == expected
    assert expected[16] == 23


def test_half_the_sampled_attenuation(tmp_path):
    assert codes(run(tmp_path, "cdac_gain 0.5\n")) == [ideal_code(k, gain=0.5) for k in range(17)]


def test_finite_gain(tmp_path):
    # A beta = 5 leaves 5/6 of the charge gain
    results = run(tmp_path, "amp_gain_db 20\namp_beta 0.5\n")
    assert results[16]["vod"] == pytest.approx(2 * 0.8 * 8 / 17 * 5 / 6, abs=1e-6)
    assert results[16]["code"] == ideal_code(16, gain=5 / 6)


@pytest.mark.parametrize("text, shift", [("cdac_offset 0.03\n", 0.6), ("comp_offset 0.03\n", -0.6),
                                         ("cdac_offset -0.03\n", -0.6), ("comp_offset -0.03\n", 0.6)])
def test_offset_signs(tmp_path, text, shift):
    assert codes(run(tmp_path, text)) == [ideal_code(k, shift_lsb=shift) for k in range(17)]


def test_msb_weight(tmp_path):
    # an MSB one LSB heavy lowers every level below the MSB trial by one LSB
    results = codes(run(tmp_path, "cdac_weight4 0.85\n"))
    assert results == [ideal_code(k, shift_lsb=1.0 if k < 8 else 0.0) for k in range(17)]
    assert results[7] == 15


# ---------------------------------------------------------------------------
# Parameter file errors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_unknown.txt",
                                  "model_params_extra.txt"])
def test_bad_parameter_file_fails(tmp_path, case):
    with pytest.raises(MeasureError, match="the model run failed"):
        run(tmp_path, (CASES / case).read_text())
    log = (tmp_path / "quacol_model.log").read_text()
    assert "quacol_model:" in log
    assert "frame 0 k" not in log


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="the model run failed"):
        run(tmp_path)
    assert "cannot open" in (tmp_path / "quacol_model.log").read_text()


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def fake(codes_by_k):
    return {k: {"code": code, "vod": 0.0} for k, code in enumerate(codes_by_k)}


@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_code_difference_worst_in_either_order(first, second):
    base = list(range(17))
    one, other = list(base), list(base)
    one[0] += first
    other[16] -= second
    assert model.code_difference(fake(one), fake(other)) == max(first, second)
    assert model.code_difference(fake(other), fake(one)) == max(first, second)


@pytest.mark.parametrize("first, second", [(0.002, -0.0005), (-0.0005, 0.002)])
def test_vod_difference_worst_in_either_order(first, second):
    one = {k: {"code": k, "vod": 0.1 * k} for k in range(17)}
    other = {k: {"code": k, "vod": 0.1 * k} for k in range(17)}
    other[0]["vod"] += first
    other[16]["vod"] += second
    assert model.vod_difference(one, other) == pytest.approx(0.002)
    assert model.vod_difference(other, one) == pytest.approx(0.002)


def test_code_difference_needs_every_value():
    partial = fake(range(17))
    del partial[12]
    with pytest.raises(MeasureError, match="12"):
        model.code_difference(partial, fake(range(17)))


def test_model_lines_known_answer():
    text = "\n".join([f"frame {i} vsample {0.1 * k:.6f}\nframe {i} k {k} code {k + 1} valid 1"
                      for i, k in enumerate(ORDER)])
    results = model.model_codes(text)
    assert [results[k]["code"] for k in range(17)] == [k + 1 for k in range(17)]
    assert results[16]["vod"] == pytest.approx(1.6)


def test_model_lines_out_of_order_fail():
    text = "\n".join([f"frame {i} vsample 0\nframe {i} k {ORDER[(i + 1) % 17]} code 0 valid 1"
                      for i in range(17)])
    with pytest.raises(MeasureError, match="unexpected"):
        model.model_codes(text)


def test_model_lines_missing_frame_fails():
    text = "\n".join([f"frame {i} vsample 0\nframe {i} k {k} code 0 valid 1" for i, k in enumerate(ORDER[:-1])])
    with pytest.raises(MeasureError, match="16"):
        model.model_codes(text)


def test_parameter_text_needs_every_parameter():
    values = {name: 1.0 for name in model.PARAMETERS}
    assert model.parameter_text(values).splitlines()[0].split() == ["vref", "1"]
    del values["comp_offset"]
    with pytest.raises(MeasureError, match="comp_offset"):
        model.parameter_text(values)
