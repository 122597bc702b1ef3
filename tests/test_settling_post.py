# ---------------------------------------------------------------------------
# test_settling_post.py   Tests of the settling measurement
# ---------------------------------------------------------------------------

import math

import pytest

from benches import settling_post as post
from benches.waves import MeasureError

VDD = 1.8
START = 1812.5


def synthetic(tau_ns, step=1.5):
    """EVAL and SMPT rise together, SMPT falls 62.5 ns later and EVAL 75 ns later."""
    times = [1500.0 + 0.25 * i for i in range(1600)]
    waves = {"time": times, "vod": [], "eval": [], "smpt": []}
    for t in times:
        moved = 0.0 if t < START else step * (1 - math.exp(-(t - START) / tau_ns))
        waves["vod"].append(-0.75 + moved)
        waves["eval"].append(VDD if START <= t < START + 75 else 0.0)
        waves["smpt"].append(VDD if START <= t < START + 62.5 else 0.0)
    return waves


def expected(tau):
    # last excursion beyond 0.5 % of the step from the level 1 ns before EVAL falls
    final = 1 - math.exp(-74 / tau)
    return min(62.5, -tau * math.log(post.SHARE * final + (1 - final)))


@pytest.mark.parametrize("tau", [4.0, 2.0, 12.0])
def test_exponential_known_answer(tau):
    results = post.measure(synthetic(tau), VDD)
    assert results["settle_ns"] == pytest.approx(expected(tau), abs=0.3)
    assert results["step_v"] == pytest.approx(1.5, rel=0.01)


def test_twice_the_time_constant_doubles():
    fast = post.measure(synthetic(4.0), VDD)["settle_ns"]
    slow = post.measure(synthetic(8.0), VDD)["settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_falling_step_same_as_rising():
    waves = synthetic(4.0)
    waves["vod"] = [-v for v in waves["vod"]]
    assert post.measure(waves, VDD)["settle_ns"] == pytest.approx(expected(4.0), abs=0.3)


def test_flat_output_fails():
    waves = synthetic(4.0)
    waves["vod"] = [0.1] * len(waves["time"])
    with pytest.raises(MeasureError, match="does not move"):
        post.measure(waves, VDD)


def test_missing_eval_fails():
    waves = synthetic(4.0)
    waves["eval"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError, match="edge of eval"):
        post.measure(waves, VDD)


def test_slow_tail_reaches_the_end_of_the_window():
    # tau = 18 ns is still 1.5 % of the step from its settled level at the sample
    assert post.measure(synthetic(18.0), VDD)["settle_ns"] == pytest.approx(62.5, abs=0.3)


def test_eval_falling_with_the_sample_fails():
    waves = synthetic(4.0)
    waves["eval"] = list(waves["smpt"])
    with pytest.raises(MeasureError, match="no later than the sample"):
        post.measure(waves, VDD)
