# ---------------------------------------------------------------------------
# test_offset_post.py   Tests of the in-situ offset measurement
# ---------------------------------------------------------------------------

import pytest

from benches import offset_post as post
from benches.waves import MeasureError

VDD = 1.8
VREF = 0.8
LSB = VREF / 16
FRAME = 162.5
FIRST_EDGE = FRAME + 112.5
EDGES = 6
FIRST_STEP = 0.016
TOP_CM = 0.47
RESOLUTION_LSB = 0.0011 / 0.8 / LSB     # half the last search step, 1 mV at the top plates


def comparator(trip, memory):
    """CMPP set below the trip, which moves up by memory after a set and down after a clear."""
    def decide(level, previous):
        shift = 0.0 if previous is None else (memory / 2 if previous else -memory / 2)
        return level < trip + shift
    return decide


def search(sampled, decide):
    """Levels and decisions of the bench's search: one warm-up, then halving steps toward the trip."""
    level, previous, levels, decisions = sampled, None, [], []
    for n in range(EDGES):
        levels.append(level)
        previous = decide(level, previous)
        decisions.append(previous)
        if n >= post.WARMUP:
            level += FIRST_STEP * 0.5 ** (n - post.WARMUP) * (1 if previous else -1)
    return levels, decisions


def synthetic(sampled=0.002, attenuation=0.8, trip=-0.003, memory=0.0, decide=None):
    """Waves of one run: the sample at k = 8, a one-LSB DAC step and return, then the CLKC search."""
    levels, decisions = search(sampled, decide or comparator(trip, memory))
    edges = [FIRST_EDGE + 25 * n for n in range(EDGES)]
    end = edges[-1] + 25
    waves = {name: [] for name in ["time", *post.COLUMNS]}
    for index in range(int(end / 0.25) + 1):
        t = index * 0.25
        waves["time"].append(t)
        top = 0.0
        if t >= FRAME + 87.5:
            top = sampled
        if FRAME + 95 <= t < FRAME + 105:
            top += attenuation * LSB
        passed = [n for n, edge in enumerate(edges) if edge + 18 <= t]
        if passed:
            top = levels[passed[-1] + 1] if passed[-1] + 1 < EDGES else levels[-1]
        clocked = [n for n, edge in enumerate(edges) if edge <= t]
        high = bool(clocked) and t - edges[clocked[-1]] < 12.5
        decided = [n for n, edge in enumerate(edges) if edge + 1 <= t]
        waves["vtop"].append(top)
        waves["topcm"].append(TOP_CM + (0.2 if high else 0.0))
        waves["outcm"].append(VREF + 0.001)
        waves["eval"].append(VDD if FRAME <= t < FRAME + 87.5 else 0.0)
        waves["clkc"].append(VDD if high else 0.0)
        waves["decision"].append((VDD if decisions[decided[-1]] else -VDD) if decided else 0.0)
        waves["weights"].append(16.0)
    return waves


def expected(sampled, attenuation, trip):
    return (trip - sampled) / attenuation / LSB


def test_known_answer():
    results = post.measure(synthetic(0.002, 0.8, -0.003), VDD, VREF)
    assert results["attenuation"] == pytest.approx(0.8, abs=1e-6)
    assert results["offset_amp_lsb"] == pytest.approx(-0.05, abs=1e-6)
    assert results["offset_comp_lsb"] == pytest.approx(-0.075, abs=RESOLUTION_LSB)
    assert results["offset_lsb"] == pytest.approx(-0.125, abs=RESOLUTION_LSB)
    assert results["msb_cm_v"] == pytest.approx(TOP_CM, abs=1e-6)


@pytest.mark.parametrize("sampled, trip", [(0.0061, 0.0023), (0.0023, 0.0061), (-0.0061, -0.0023),
                                           (-0.0023, -0.0061), (0.0061, -0.0023), (-0.0023, 0.0061)])
def test_both_parts_in_both_orders(sampled, trip):
    results = post.measure(synthetic(sampled, 0.8, trip), VDD, VREF)
    assert results["offset_amp_lsb"] == pytest.approx(-sampled / 0.8 / LSB, abs=1e-6)
    assert results["offset_comp_lsb"] == pytest.approx(trip / 0.8 / LSB, abs=RESOLUTION_LSB)
    assert results["offset_lsb"] == pytest.approx(expected(sampled, 0.8, trip), abs=RESOLUTION_LSB)


def test_offset_divides_by_the_attenuation():
    high = post.measure(synthetic(0.004, 0.9, 0.010), VDD, VREF)
    low = post.measure(synthetic(0.004, 0.6, 0.010), VDD, VREF)
    assert low["attenuation"] == pytest.approx(0.6, abs=1e-6)
    assert low["offset_amp_lsb"] == pytest.approx(1.5 * high["offset_amp_lsb"], rel=1e-6)
    assert low["offset_comp_lsb"] * 0.6 == pytest.approx(high["offset_comp_lsb"] * 0.9, abs=0.001 / LSB)


@pytest.mark.parametrize("trip", [0.0287, -0.0287])
def test_trip_near_the_end_of_the_search_is_found(trip):
    results = post.measure(synthetic(0.0, 0.8, trip), VDD, VREF)
    assert results["offset_comp_lsb"] == pytest.approx(trip / 0.8 / LSB, abs=RESOLUTION_LSB)


@pytest.mark.parametrize("trip", [0.0003, 0.0047, -0.0021, 0.0115])
def test_memory_stays_within_its_band(trip):
    """A decision that repeats the last one within 1.8 mV leaves the trip inside that band."""
    results = post.measure(synthetic(0.0, 0.8, trip, memory=0.0018), VDD, VREF)
    assert results["offset_comp_lsb"] == pytest.approx(trip / 0.8 / LSB, abs=(0.0009 + 0.001) / 0.8 / LSB)


@pytest.mark.parametrize("first", [True, False])
def test_warmup_decision_is_ignored(first):
    honest = comparator(-0.003, 0.0)
    decide = lambda level, previous: first if previous is None else honest(level, previous)
    results = post.measure(synthetic(0.002, 0.8, decide=decide), VDD, VREF)
    assert results["offset_comp_lsb"] == pytest.approx(-0.075, abs=RESOLUTION_LSB)


@pytest.mark.parametrize("trip", [0.05, -0.05])
def test_search_that_never_flips_fails(trip):
    with pytest.raises(MeasureError, match="outside the search"):
        post.measure(synthetic(0.0, 0.8, trip), VDD, VREF)


def flip_decision(waves, edge):
    """Waves with the decision of one CLKC edge reversed, as a wrong or remembered decision would give."""
    start = FIRST_EDGE + 25 * edge
    for i, t in enumerate(waves["time"]):
        if start + 1 <= t < start + 26:
            waves["decision"][i] = -waves["decision"][i]
    return waves


def test_decisions_that_overlap_fail():
    waves = flip_decision(synthetic(0.0061, 0.8, -0.0031), 1)
    with pytest.raises(MeasureError, match="overlap"):
        post.measure(waves, VDD, VREF)


def test_decisions_left_apart_fail():
    waves = flip_decision(synthetic(0.0061, 0.8, -0.0031), 3)
    with pytest.raises(MeasureError, match="between opposite"):
        post.measure(waves, VDD, VREF)


def test_unlatched_decision_fails():
    waves = synthetic()
    for i, t in enumerate(waves["time"]):
        if FIRST_EDGE + 50 < t < FIRST_EDGE + 75:
            waves["decision"][i] = 0.1
    with pytest.raises(MeasureError, match="not latched"):
        post.measure(waves, VDD, VREF)


def test_too_few_decisions_fail():
    waves = synthetic()
    waves["clkc"] = [value if t < FIRST_EDGE + 20 else 0.0 for t, value in zip(waves["time"], waves["clkc"])]
    with pytest.raises(MeasureError, match="comparator decisions"):
        post.measure(waves, VDD, VREF)


def test_reversed_dac_step_fails():
    with pytest.raises(MeasureError, match="DAC step"):
        post.measure(synthetic(0.002, -0.8, 0.0), VDD, VREF)


def test_lost_weight_fails():
    waves = synthetic()
    waves["weights"][100] = 15.0
    with pytest.raises(MeasureError, match="latches"):
        post.measure(waves, VDD, VREF)


def test_settled_common_mode_off_vref_passes():
    waves = synthetic()
    waves["outcm"] = [VREF + 0.012] * len(waves["time"])
    assert post.measure(waves, VDD, VREF)["offset_lsb"] == pytest.approx(expected(0.002, 0.8, -0.003), abs=RESOLUTION_LSB)


def test_common_mode_far_from_vref_fails():
    waves = synthetic()
    waves["outcm"] = [VREF - 0.06] * len(waves["time"])
    with pytest.raises(MeasureError, match="not within"):
        post.measure(waves, VDD, VREF)


@pytest.mark.parametrize("slope", [0.6e-3, -0.6e-3])
def test_moving_common_mode_fails(slope):
    waves = synthetic()
    waves["outcm"] = [VREF + slope * (t - FRAME) for t in waves["time"]]
    with pytest.raises(MeasureError, match="still moves"):
        post.measure(waves, VDD, VREF)


def test_missing_eval_fails():
    waves = synthetic()
    waves["eval"] = [0.0] * len(waves["time"])
    with pytest.raises(MeasureError, match="edge of eval"):
        post.measure(waves, VDD, VREF)


def write_wrdata(path, waves):
    rows = []
    for i, t in enumerate(waves["time"]):
        rows.append(" ".join(f"{t * 1e-9:.6e} {waves[name][i]:.9e}" for name in post.COLUMNS))
    path.write_text("\n".join(rows) + "\n")


def test_main_reads_wrdata(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "offset.dat", synthetic(0.002, 0.8, -0.003))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"offset_lsb", "offset_amp_lsb", "offset_comp_lsb", "attenuation", "msb_cm_v"}
    assert float(printed["offset_lsb"]) == pytest.approx(expected(0.002, 0.8, -0.003), abs=RESOLUTION_LSB)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no such file"):
        post.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "offset.dat").write_text("0 0.1 0 0.8\nnot a number\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="offset_post"):
        post.main()
