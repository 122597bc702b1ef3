# ---------------------------------------------------------------------------
# test_ifsize.py   Inversion-factor equations, fit and sweep reader
# ---------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SOURCE = Path(__file__).resolve().parent.parent / "sizing" / "ifsize.py"
spec = importlib.util.spec_from_file_location("ifsize", SOURCE)
ifsize = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ifsize)

UT = ifsize.thermal_voltage(27)


def acm_sweep(n, ispec, points=900):
    """Gate voltage and current of the gm/ID(IF) law the fit assumes."""
    IF = np.logspace(-4, 3, points)
    root = np.sqrt(1 + 4 * IF)
    vgs = 0.4 + n * UT * (root - 2 + np.log(root - 1))
    return vgs, ispec * IF


# ---------------------------------------------------------------------------
# Equations
# ---------------------------------------------------------------------------

def test_thermal_voltage():
    assert ifsize.thermal_voltage(27) == pytest.approx(25.87e-3, rel=1e-3)
    assert ifsize.thermal_voltage(-40) == pytest.approx(20.09e-3, rel=1e-3)


def test_weak_inversion_limit():
    assert ifsize.gm_over_id(0, 1.3, UT) == pytest.approx(1 / (1.3 * UT), rel=1e-12)
    assert ifsize.vdsat(0, UT) == pytest.approx(4 * UT, rel=1e-12)


def test_inversion_factor_one():
    assert ifsize.gm_over_id(1, 1.3, UT) == pytest.approx(0.618034 / (1.3 * UT), rel=1e-6)
    assert ifsize.vdsat(1, UT) == pytest.approx(6 * UT, rel=1e-12)


def test_strong_inversion_falls_as_root():
    ratio = ifsize.gm_over_id(100, 1.3, UT) / ifsize.gm_over_id(400, 1.3, UT)
    assert ratio == pytest.approx(2, rel=0.03)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("n, ispec", [(1.25, 3e-7), (1.6, 2e-6)])
def test_fit_recovers_synthetic_curve(n, ispec):
    vgs, current = acm_sweep(n, ispec)
    n_fit, ispec_fit, vgs_one = ifsize.fit_curve(vgs, current, UT)
    assert n_fit == pytest.approx(n, rel=0.02)
    assert ispec_fit == pytest.approx(ispec, rel=0.03)
    expected = 0.4 + n * UT * (math.sqrt(5) - 2 + math.log(math.sqrt(5) - 1))
    assert vgs_one == pytest.approx(expected, abs=2e-3)


def test_fit_ignores_subthreshold_hump():
    vgs, current = acm_sweep(1.4, 5e-7)
    hump = 1e-11 * np.exp((vgs - vgs[0]) / (1.1 * UT))
    current = current + np.minimum(hump, 2e-10)
    n_fit, ispec_fit, _ = ifsize.fit_curve(vgs, current, UT)
    assert n_fit == pytest.approx(1.4, rel=0.05)
    assert ispec_fit == pytest.approx(5e-7, rel=0.05)


def test_last_peak_takes_the_later_peak_in_both_orders():
    assert ifsize.last_peak(np.array([1, 5, 2, 4, 3, 1])) == 3
    assert ifsize.last_peak(np.array([1, 4, 2, 5, 3, 1])) == 3


def test_fit_rejects_short_or_negative_data():
    vgs, current = acm_sweep(1.4, 5e-7, points=30)
    with pytest.raises(ifsize.SweepError):
        ifsize.fit_curve(vgs, current, UT)
    vgs, current = acm_sweep(1.4, 5e-7)
    current[10] = -1e-12
    with pytest.raises(ifsize.SweepError):
        ifsize.fit_curve(vgs, current, UT)


# ---------------------------------------------------------------------------
# Sweep files
# ---------------------------------------------------------------------------

def write_sweep(path, rows):
    lines = [" v-sweep  i(vsense0)  i(vsense1)"]
    lines += [f" {v:.6e}  {a:.6e}  {b:.6e}" for v, a, b in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_sweep_takes_magnitudes(tmp_path):
    path = tmp_path / "good.dat"
    write_sweep(path, [(-0.002 * k, -1e-9 * (k + 1), 2e-9 * (k + 1)) for k in range(60)])
    vgs, currents = ifsize.read_sweep(path)
    assert currents.shape == (60, 2)
    assert vgs[5] == pytest.approx(0.01)
    assert currents[5, 0] == pytest.approx(6e-9)
    assert currents[5, 1] == pytest.approx(12e-9)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(ifsize.SweepError):
        ifsize.read_sweep(tmp_path / "absent.dat")


def test_non_numeric_sweep_line(tmp_path):
    path = tmp_path / "garbled.dat"
    write_sweep(path, [(0.002 * k, 1e-9, 2e-9) for k in range(60)])
    text = path.read_text().split("\n")
    text[20] = " 4.0e-02  nan?  x"
    path.write_text("\n".join(text))
    with pytest.raises(ifsize.SweepError):
        ifsize.read_sweep(path)


def test_too_few_sweep_points(tmp_path):
    path = tmp_path / "short.dat"
    write_sweep(path, [(0.002 * k, 1e-9, 2e-9) for k in range(10)])
    with pytest.raises(ifsize.SweepError):
        ifsize.read_sweep(path)


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

FIT = [
    {"device": "nfet_01v8", "corner": "tt", "temp_c": "27", "l_um": "0.5",
     "n": "1.4", "ispec_sq_a": "1e-6"},
    {"device": "nfet_01v8", "corner": "tt", "temp_c": "27", "l_um": "2",
     "n": "1.2", "ispec_sq_a": "4e-7"},
]


def test_size_follows_its_equation():
    assert ifsize.size("nfet_01v8", "tt", 10e-6, 1, 0.5, FIT) == pytest.approx(5.0)
    assert ifsize.size("nfet_01v8", "tt", 10e-6, 4, 2, FIT) == pytest.approx(12.5)
    assert ifsize.inversion("nfet_01v8", "tt", 10e-6, 5.0, 0.5, FIT) == pytest.approx(1.0)


def test_size_interpolates_in_log_length():
    n, ispec, _ = ifsize.parameters("nfet_01v8", "tt", 1.0, FIT)
    assert n == pytest.approx(1.3)
    assert ispec == pytest.approx(math.sqrt(1e-6 * 4e-7))


def test_size_outside_fit_fails():
    with pytest.raises(ifsize.SweepError):
        ifsize.size("nfet_01v8", "tt", 10e-6, 1, 4, FIT)
    with pytest.raises(ifsize.SweepError):
        ifsize.size("nfet_01v8", "ss", 10e-6, 1, 1, FIT)


def test_switch_conductance_at_known_point():
    # IF = 2 makes sqrt(IF + 1/4) - 1/2 exactly 1, so g = Ispec / Ut.
    ut = ifsize.thermal_voltage(27)
    resistance = ut / (1e-6 * 10)
    assert ifsize.switch_width("nfet_01v8", "tt", resistance, 2, 0.5, FIT) == pytest.approx(5.0)
    assert ifsize.switch_inversion("nfet_01v8", "tt", resistance, 5.0, 0.5, FIT) == pytest.approx(2.0)
    assert ifsize.switch_inversion("nfet_01v8", "tt", resistance / 2, 5.0, 0.5, FIT) > 2.0


# ---------------------------------------------------------------------------
# Operating point and inversion table
# ---------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"
TAIL = ifsize.Device("quacol_ota", "MA", "nfet_01v8", 2.5, 0.5, 2, 2.5)
POINT = {"id": 10e-6, "gm": 1e-4, "gds": 1e-6, "vds": 0.3, "vgs": 0.7}


def test_biased_device_inversion_factor():
    figures = ifsize.device_figures(TAIL, POINT, FIT)
    assert figures["kind"] == "biased"
    assert figures["IF"] == pytest.approx(2.0)
    assert figures["gm_id"] == pytest.approx(1 / (2 * 1.4 * UT))
    assert figures["vdsat"] == pytest.approx(UT * (2 * math.sqrt(2) + 4))


def test_pfet_current_counts_by_magnitude():
    pfet = dict(POINT, id=-20e-6, vds=-0.3)
    figures = ifsize.device_figures(TAIL, pfet, FIT)
    assert figures["IF"] == pytest.approx(4.0)
    assert figures["vds"] == pytest.approx(0.3)


def test_switch_on_and_off():
    resistance = UT / (1e-6 * 5)
    on = ifsize.device_figures(TAIL, dict(POINT, id=1e-12, gds=1 / resistance), FIT)
    assert on == {"kind": "switch", "on": True, "ron": pytest.approx(resistance),
                  "IF": pytest.approx(2.0)}
    off = ifsize.device_figures(TAIL, dict(POINT, id=1e-12, gds=1e-10), FIT)
    assert off == {"kind": "switch", "on": False}


def test_size_notes_of_a_sheet():
    devices = ifsize.schematic_devices(CASES / "ifsize_sheet.sch", "quacol_ota")
    assert [(d.name, d.model, d.W, d.L, d.nf, d.intended) for d in devices] == [
        ("MA", "nfet_01v8", 5.0, 0.5, 2, 2.5),
        ("MB", "pfet_01v8", 0.84, 0.15, 1, None),
    ]


def test_size_notes_of_the_ota():
    sheet = SOURCE.parent.parent / "xschem" / "quacol_ota.sch"
    devices = {d.name: d for d in ifsize.schematic_devices(sheet, "quacol_ota")}
    assert devices["M1A"].intended == 0.5
    assert devices["M5B"].intended == 0.32


def op_line(name, values):
    return "op_device quacol_ota " + name + " " + " ".join(str(v) for v in values)


def test_read_op_values():
    text = "noise\n" + op_line("MA", [1e-5, 2e-4, 3e-6, 0.3, 0.7]) + "\n"
    points = ifsize.read_op(text, [TAIL])
    assert points[("quacol_ota", "MA")] == {"id": 1e-5, "gm": 2e-4, "gds": 3e-6, "vds": 0.3, "vgs": 0.7}


@pytest.mark.parametrize("line", [
    op_line("MA", [1e-5, 2e-4, 3e-6, 0.3]),
    op_line("MA", [1e-5, "x", 3e-6, 0.3, 0.7]),
    op_line("MA", [1e30, 2e-4, 3e-6, 0.3, 0.7]),
    op_line("MA", ["nan", 2e-4, 3e-6, 0.3, 0.7]),
])
def test_garbled_op_line(line):
    with pytest.raises(ifsize.OperatingPointError):
        ifsize.read_op(line + "\n", [TAIL])


def test_missing_op_output():
    with pytest.raises(ifsize.OperatingPointError):
        ifsize.read_op("", [TAIL])
    with pytest.raises(ifsize.OperatingPointError):
        ifsize.read_op(op_line("MB", [1e-5, 2e-4, 3e-6, 0.3, 0.7]), [TAIL])


def test_inversion_table_marks_a_missing_note():
    bare = ifsize.Device("quacol_ota", "MB", "nfet_01v8", 2.5, 0.5, 1, None)
    points = {("quacol_ota", "MA"): POINT, ("quacol_ota", "MB"): POINT}
    text = ifsize.inversion_rst([TAIL, bare], points, "abc1234", FIT)
    assert "commit abc1234" in text.splitlines()[0]
    assert "     - 2.00\n     - 2.5\n" in text
    assert "     - 2.00\n     - \u2013\n" in text


def test_missing_schematic(tmp_path):
    with pytest.raises(ifsize.OperatingPointError):
        ifsize.schematic_devices(tmp_path / "absent.sch", "quacol_ota")
