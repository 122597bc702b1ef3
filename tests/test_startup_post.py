# ---------------------------------------------------------------------------
# test_startup_post.py   Tests of the start-up measurement
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from benches import startup_post as post
from benches.waves import MeasureError

VDD, VREF = 1.8, 0.8


def synthetic(tau_ns, start_offset=0.3, code=23, valid_ns=3000.0, length_ns=5000.0,
              evals=(), dip=None):
    """Waves with the common mode settling exponentially after the ramp; EVAL is high for
    75 ns from each time in evals, and dip is (ns after EVAL, V) added to the common mode
    from there for 5 ns in every frame."""
    times = [2.5 * i for i in range(int(length_ns / 2.5))]
    waves = {name: [] for name in ["time", *post.COLUMNS]}
    for t in times:
        waves["time"].append(t)
        moved = max(0.0, t - post.RAMP_END_NS)
        cm = VREF + start_offset * math.exp(-moved / tau_ns)
        if dip and any(start + dip[0] - 2.5 <= t < start + dip[0] + 2.5 for start in evals):
            cm += dip[1]
        waves["outp"].append(cm + 0.1)
        waves["outn"].append(cm - 0.1)
        waves["clk"].append(VDD if (t % 25.0) < 12.5 else 0.0)
        waves["eval"].append(VDD if any(start <= t < start + 75.0 for start in evals) else 0.0)
        on = t >= valid_ns
        waves["valid"].append(VDD * on)
        for bit, name in enumerate(post.CODE):
            waves[name].append(VDD * on * (code >> (4 - bit) & 1))
    return waves


def expected(tau_ns, start_offset=0.3):
    # first falling clock edge after the common mode is inside 10 mV
    inside = post.RAMP_END_NS + tau_ns * math.log(start_offset / post.WINDOW_V)
    # the sampled clock crosses mid-rail between samples at 10 and 12.5 ns
    return 25.0 * math.ceil((inside - 11.25) / 25.0) + 11.25 - post.RAMP_END_NS


# EVAL half a cycle after each 200 ns frame from 700 ns, as in benches/startup.sp
FRAMES = [712.5 + 200.0 * n for n in range(21)]


@pytest.mark.parametrize("tau", [100.0, 400.0])
def test_exponential_known_answer(tau):
    results = post.measure(synthetic(tau), VREF, VDD)
    assert results["cm_settle_ns"] == pytest.approx(expected(tau), abs=0.5)
    assert results["cm_settled"] == 1
    assert results["cm_kick_mv"] == 0.0


def test_offset_below_reference_same_answer():
    low = post.measure(synthetic(200.0, start_offset=-0.3), VREF, VDD)["cm_settle_ns"]
    assert low == pytest.approx(expected(200.0), abs=0.5)


def test_kick_in_settling_window_printed_not_judged():
    # a 15 mV dip 25 ns after every EVAL edge, as the CDAC rejoining gives
    results = post.measure(synthetic(100.0, evals=FRAMES, dip=(25.0, -0.015)), VREF, VDD)
    assert results["cm_settle_ns"] == pytest.approx(expected(100.0), abs=0.5)
    assert results["cm_kick_mv"] == pytest.approx(15.0, abs=0.5)


def test_dip_outside_settling_window_judged():
    # the same dip 125 ns after EVAL, in the reset phase, recurs to the end
    results = post.measure(synthetic(100.0, evals=FRAMES, dip=(125.0, -0.015)), VREF, VDD)
    assert results["cm_settled"] == 0
    assert math.isnan(results["cm_settle_ns"])


def test_late_excursion_is_not_settled():
    # one dip outside the window 25 ns before the end leaves less than a frame inside
    results = post.measure(synthetic(100.0, evals=[4800.0], dip=(162.5, -0.015)), VREF, VDD)
    assert results["cm_settled"] == 0
    assert math.isnan(results["cm_settle_ns"])


def test_never_settles_reported():
    results = post.measure(synthetic(1e9), VREF, VDD)
    assert results["cm_settled"] == 0
    assert math.isnan(results["cm_settle_ns"])


def test_first_code():
    # EVAL high at the valid edge must not be read as a code bit
    good = post.measure(synthetic(100.0, code=23, evals=[2950.0]), VREF, VDD)
    assert good["first_code"] == 23 and good["first_code_errors"] == 0
    bad = post.measure(synthetic(100.0, code=12), VREF, VDD)
    assert bad["first_code_error_lsb"] == pytest.approx(11.0)
    assert bad["first_code_errors"] == 1


def test_no_valid_fails():
    with pytest.raises(MeasureError, match="never rises"):
        post.measure(synthetic(100.0, valid_ns=1e9), VREF, VDD)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

DECK = Path(__file__).resolve().parents[1] / "benches" / "startup.sp"
FIRST_EVAL_NS = 700.0        # reset released at 525 ns
FRAME_NS = 200.0
WARMUP_FRAMES = 4


def test_deck_ramp_writes_and_stop():
    text = DECK.read_text()
    ramp = re.search(r"^vsupply vdd 0 pwl\(0 0 ([\d.]+)n \{vdd\}\)", text, re.M)
    assert float(ramp[1]) == post.RAMP_END_NS
    pulses = {int(cell): float(start) for cell, start in
              re.findall(r"^vwl(\d+)\s+\S+ 0 pulse\(0 \{vdd\} ([\d.]+)n", text, re.M)}
    assert sorted(pulses) == list(range(16))
    first_valid = FIRST_EVAL_NS + WARMUP_FRAMES * FRAME_NS
    assert all(post.RAMP_END_NS < start < first_valid - FRAME_NS for start in pulses.values())
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", text, re.M)[1])
    assert stop >= first_valid + FRAME_NS + 25.0
