# ---------------------------------------------------------------------------
# test_model_blocks.py   Tests of the model's block measurements
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from benches import model_blocks as blocks
from benches.waves import MeasureError

VDD = 1.8
VREF = 0.8
LSB = VREF / 16
CASES = Path(__file__).resolve().parent / "cases"
STEP_NS = 0.5


def waves_of(end_ns, signals):
    """Waves sampled every STEP_NS from functions of time in ns."""
    times = [STEP_NS * i for i in range(int(end_ns / STEP_NS) + 1)]
    waves = {"time": times}
    for name, signal in signals.items():
        waves[name] = [signal(t) for t in times]
    return waves


# ---------------------------------------------------------------------------
# CDAC
# ---------------------------------------------------------------------------
# Frames as in benches/cdac_weights.sp: SMPT falls 125, 375 and 625 ns,
# inputs -0.5, 0 and +0.5 V, the bit walk in the second frame.

FRAME_STARTS = [50.0, 300.0, 550.0]
INPUTS = [-0.5, 0.0, 0.5]
IDEAL_WEIGHTS = [LSB * 2 ** bit for bit in range(5)]


def cdac_waves(gain=0.85, offset=0.0, weights=None, inputs=INPUTS, frames=FRAME_STARTS):
    weights = [gain * w for w in (weights or IDEAL_WEIGHTS)]

    def trial(t):
        """DAC word at time t, as the testbench drives it."""
        for start in frames:
            walk = start == FRAME_STARTS[1]
            if start + 87.5 <= t < start + (250 if walk else 237.5):
                word = 16
                if walk:
                    for bit, at in zip([3, 2, 1, 0], [112.5, 137.5, 162.5, 187.5]):
                        if t >= start + at:
                            word |= 1 << bit
                    if t >= start + 237.5:
                        word &= ~16
                return word
        return None

    def sampled(t):
        for start, value in zip(frames, inputs):
            if start + 75 <= t < start + 250:
                return value
        return 0.0

    def vcompare(t):
        word = trial(t)
        if word is None:
            return 0.0
        level = sum(weights[bit] for bit in range(5) if word >> bit & 1) - weights[4]
        return gain * sampled(t) + offset - level

    def vinput(t):
        for start, value in zip(frames, inputs):
            if start <= t < start + 150:
                return value
        return 0.0

    def smpt(t):
        return VDD if any(start + 12.5 <= t < start + 75 for start in frames) else 0.0

    return waves_of(700, {"vcompare": vcompare, "topcm": lambda t: 0.46, "vinput": vinput, "smpt": smpt})


def test_cdac_known_answer():
    weights = [w * (1 + 0.01 * bit) for bit, w in enumerate(IDEAL_WEIGHTS)]
    results = blocks.cdac_parameters(cdac_waves(0.85, 0.002, weights), VDD, VREF)
    assert results["cdac_gain"] == pytest.approx(0.85, rel=1e-6)
    assert results["cdac_offset"] == pytest.approx(0.002, abs=1e-9)
    for bit in range(5):
        assert results[f"cdac_weight{bit}"] == pytest.approx(0.85 * weights[bit], rel=1e-6)
        assert results[f"weight{bit}_error_lsb"] == pytest.approx(0.01 * bit * 2 ** bit, abs=1e-6)
    assert results["weight_error_lsb"] == pytest.approx(0.04 * 16, abs=1e-6)
    assert results["top_cm"] == pytest.approx(0.46)


def test_cdac_ideal_has_no_error():
    results = blocks.cdac_parameters(cdac_waves(), VDD, VREF)
    assert results["weight_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert results["cdac_weight4"] == pytest.approx(0.85 * 0.8, rel=1e-6)
    assert results["cdac_weight0"] == pytest.approx(0.85 * 0.05, rel=1e-6)


@pytest.mark.parametrize("short_bit, other_bit", [(4, 0), (0, 4), (3, 1)])
def test_cdac_worst_weight_in_either_order(short_bit, other_bit):
    weights = list(IDEAL_WEIGHTS)
    weights[short_bit] -= 0.5 * LSB
    weights[other_bit] += 0.2 * LSB
    results = blocks.cdac_parameters(cdac_waves(weights=weights), VDD, VREF)
    assert results[f"weight{short_bit}_error_lsb"] == pytest.approx(-0.5, abs=1e-6)
    assert results["weight_error_lsb"] == pytest.approx(0.5, abs=1e-6)


def test_cdac_one_unit_short_of_the_msb():
    # 31 units sample the input and 15 of them form the MSB
    units = [1, 2, 4, 8, 15]
    weights = [count * 2 * VREF / 31 for count in units]
    results = blocks.cdac_parameters(cdac_waves(weights=weights), VDD, VREF)
    assert results["weight4_error_lsb"] == pytest.approx(15 * 32 / 31 - 16, abs=1e-6)
    assert results["weight3_error_lsb"] == pytest.approx(8 * 32 / 31 - 8, abs=1e-6)
    assert results["weight_error_lsb"] == pytest.approx(16 - 15 * 32 / 31, abs=1e-6)


def test_cdac_missing_frame_fails():
    waves = cdac_waves(frames=FRAME_STARTS[:2], inputs=INPUTS[:2])
    with pytest.raises(MeasureError, match="SMPT"):
        blocks.cdac_parameters(waves, VDD, VREF)


def test_cdac_inputs_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="do not rise"):
        blocks.cdac_parameters(cdac_waves(inputs=[0.5, 0.0, -0.5]), VDD, VREF)


def test_cdac_implausible_attenuation_fails():
    with pytest.raises(MeasureError, match="attenuation"):
        blocks.cdac_parameters(cdac_waves(gain=0.3), VDD, VREF)


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------

def comparator_waves(trip, decide=None, ramp=(-0.01, 0.01), cycles=80, hysteresis=0.0):
    """Decisions on a ramp from ramp[0] to ramp[1] and back, each at its clock edge."""
    start = blocks.RAMP_START_NS - 12.5
    slope = (ramp[1] - ramp[0]) / (cycles * 25.0)

    def vinput(t):
        elapsed = min(max(t - start, 0.0), 2 * cycles * 25.0)
        if elapsed <= cycles * 25.0:
            return ramp[0] + slope * elapsed
        return ramp[1] - slope * (elapsed - cycles * 25.0)

    def rising(t):
        return t - start <= cycles * 25.0

    def clk(t):
        return VDD if t >= 12.5 and (t - 12.5) % 25 < 12.5 else 0.0

    def decision(t):
        edges = [12.5 + 25 * n for n in range(int((t - 12.5) // 25) + 1)] if t >= 12.5 else []
        if not edges:
            return -VDD
        level = vinput(edges[-1])
        if decide:
            one = decide(level, rising(edges[-1]))
        else:
            one = level > trip + (hysteresis / 2 if rising(edges[-1]) else -hysteresis / 2)
        return VDD if one else -VDD

    return waves_of(start + 2 * cycles * 25.0 + 25.0, {"vinput": vinput, "decision": decision, "clk": clk})


@pytest.mark.parametrize("trip", [0.0031, -0.0047, 0.0])
def test_comparator_offset_known_answer(trip):
    found = blocks.comparator_offset(comparator_waves(trip), VDD)
    assert found["comp_offset"] == pytest.approx(trip, abs=0.00013)
    assert found["comp_hysteresis"] == pytest.approx(0.0, abs=0.00026)


def test_comparator_offset_sign():
    assert blocks.comparator_offset(comparator_waves(0.004), VDD)["comp_offset"] > 0.0035
    assert blocks.comparator_offset(comparator_waves(-0.004), VDD)["comp_offset"] < -0.0035


@pytest.mark.parametrize("trip, hysteresis", [(0.0, 0.001), (0.002, 0.003)])
def test_comparator_hysteresis_leaves_the_offset(trip, hysteresis):
    found = blocks.comparator_offset(comparator_waves(trip, hysteresis=hysteresis), VDD)
    assert found["comp_offset"] == pytest.approx(trip, abs=0.00013)
    assert found["comp_hysteresis"] == pytest.approx(hysteresis, abs=0.00026)


def test_comparator_trips_in_both_orders():
    rising, falling = blocks.comparator_trips(comparator_waves(0.001, hysteresis=0.002), VDD)
    assert rising == pytest.approx(0.002, abs=0.00013)
    assert falling == pytest.approx(0.0, abs=0.00013)
    rising, falling = blocks.comparator_trips(comparator_waves(0.001, hysteresis=-0.002), VDD)
    assert rising == pytest.approx(0.0, abs=0.00013)
    assert falling == pytest.approx(0.002, abs=0.00013)


def test_comparator_trip_outside_the_ramp_fails():
    with pytest.raises(MeasureError, match="do not turn"):
        blocks.comparator_offset(comparator_waves(0.02), VDD)


def test_comparator_inverted_decisions_fail():
    with pytest.raises(MeasureError, match="do not turn"):
        blocks.comparator_offset(comparator_waves(0.0, decide=lambda level, up: level < 0.001), VDD)


def test_comparator_chatter_fails():
    chatter = lambda level, up: level > 0.002 or -0.002 < level < 0.0
    with pytest.raises(MeasureError, match="mixed over"):
        blocks.comparator_offset(comparator_waves(0.0, decide=chatter), VDD)


@pytest.mark.parametrize("trip", [0.0031, -0.0047])
def test_comparator_swap_at_the_trip_point(trip):
    swapped = lambda level, up: (level > trip) != (abs(level - trip) < 0.00025)
    found = blocks.comparator_offset(comparator_waves(trip, decide=swapped), VDD)
    assert found["comp_offset"] == pytest.approx(trip, abs=0.00013)


def test_comparator_ramp_without_a_fall_fails():
    waves = comparator_waves(0.0)
    cut = max(range(len(waves["vinput"])), key=lambda i: waves["vinput"][i])
    for name in waves:
        waves[name] = waves[name][:cut + 1]
    with pytest.raises(MeasureError, match="rise and then fall"):
        blocks.comparator_offset(waves, VDD)


def test_comparator_falling_ramp_fails():
    with pytest.raises(MeasureError):
        blocks.comparator_offset(comparator_waves(0.0, ramp=(0.01, -0.01)), VDD)


def test_comparator_unresolved_output_fails():
    waves = comparator_waves(0.0)
    waves["decision"] = [value / 4 for value in waves["decision"]]
    with pytest.raises(MeasureError, match="not split"):
        blocks.comparator_offset(waves, VDD)


def write_comparator_dat(folder, waves):
    """comp_offset.dat as the testbench's wrdata writes it: time in s before each vector."""
    rows = []
    for i, t in enumerate(waves["time"]):
        fields = []
        for name in ["vinput", "decision", "clk"]:
            fields += [f"{t * 1e-9:.9e}", f"{waves[name][i]:.9e}"]
        rows.append(" ".join(fields))
    (folder / "comp_offset.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("trip, hysteresis", [(0.0031, 0.001), (-0.0047, 0.0)])
def test_comp_figures_in_millivolts(tmp_path, trip, hysteresis):
    write_comparator_dat(tmp_path, comparator_waves(trip, hysteresis=hysteresis))
    figures = blocks.comp_figures(tmp_path, VDD, VREF)
    assert set(figures) == {"comp_offset_mv", "comp_hysteresis_mv"}
    assert figures["comp_offset_mv"] == pytest.approx(1e3 * trip, abs=0.13)
    assert figures["comp_hysteresis_mv"] == pytest.approx(1e3 * hysteresis, abs=0.26)


def test_comp_figures_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.comp_figures(tmp_path, VDD, VREF)


def test_comp_figures_garbled_file_fails(tmp_path):
    write_comparator_dat(tmp_path, comparator_waves(0.002))
    path = tmp_path / "comp_offset.dat"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        blocks.comp_figures(tmp_path, VDD, VREF)


def test_main_comp_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_comparator_dat(tmp_path, comparator_waves(-0.0021, hysteresis=0.0005))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    blocks.main(["comp"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["comp_offset_mv"]) == pytest.approx(-2.1, abs=0.13)
    assert float(printed["comp_hysteresis_mv"]) == pytest.approx(0.5, abs=0.26)


def test_main_comp_without_waves_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="comp_offset.dat"):
        blocks.main(["comp"])


@pytest.mark.parametrize("argv", [[], ["offset"], ["comp", "cdac"]])
def test_main_unknown_mode_fails(argv):
    with pytest.raises(SystemExit, match="usage"):
        blocks.main(argv)


# ---------------------------------------------------------------------------
# Output offset
# ---------------------------------------------------------------------------

def amp_waves(reset_level=-0.002, sample_level=0.003, common=VREF, edges=(150.0, 237.5)):
    reset_fall, sample_fall = edges

    def vod(t):
        return reset_level if t < reset_fall else sample_level

    return waves_of(245, {"vod": vod, "vocm": lambda t: common,
                          "rst": lambda t: VDD if t < reset_fall else 0.0,
                          "smpt": lambda t: VDD if 175 <= t < sample_fall else 0.0})


def test_amp_offsets_known_answer():
    results = blocks.amp_offsets(amp_waves(-0.002, 0.003), VDD, VREF)
    assert results["amp_reset_offset"] == pytest.approx(-0.002)
    assert results["amp_offset"] == pytest.approx(0.003)


def test_amp_offsets_read_at_their_own_edges():
    results = blocks.amp_offsets(amp_waves(0.003, -0.002), VDD, VREF)
    assert results["amp_reset_offset"] == pytest.approx(0.003)
    assert results["amp_offset"] == pytest.approx(-0.002)


def test_amp_offsets_edges_out_of_order_fail():
    with pytest.raises(MeasureError, match="in that order"):
        blocks.amp_offsets(amp_waves(edges=(240.0, 200.0)), VDD, VREF)


def test_amp_offsets_common_mode_off_fails():
    with pytest.raises(MeasureError, match="common mode"):
        blocks.amp_offsets(amp_waves(common=0.7), VDD, VREF)


# ---------------------------------------------------------------------------
# Small-signal log
# ---------------------------------------------------------------------------

def test_small_signal_known_answer():
    values = blocks.amp_small_signal((CASES / "model_amp_ac.log").read_text())
    assert values == {"cu": pytest.approx(19.845e-15), "cf": pytest.approx(337.82e-15),
                      "amp_gain_db": pytest.approx(69.385), "amp_beta": pytest.approx(0.42622)}


@pytest.mark.parametrize("change, message", [
    (("cu = 1.9845e-14", ""), "no value for cu"),
    (("cf = 3.3782e-13", "cf = 3.3782e-13 pF"), "no value for cf"),
    (("cf = 3.3782e-13", "cf = nan"), "not finite"),
    (("amp_beta = 0.42622", "amp_beta = 0.4x"), "not a number"),
    (("amp_beta = 0.42622", "amp_beta = 0.42622\namp_beta = 0.5"), "twice"),
    (("amp_gain_db = 69.385", "amp_gain_db = 6.9385"), "outside"),
    (("cu = 1.9845e-14", "cu = 1.9845e-13"), "outside"),
])
def test_small_signal_garbled_log_fails(change, message):
    text = (CASES / "model_amp_ac.log").read_text().replace(*change)
    with pytest.raises(MeasureError, match=message):
        blocks.amp_small_signal(text)


def test_small_signal_empty_log_fails():
    with pytest.raises(MeasureError, match="no value"):
        blocks.amp_small_signal("")
