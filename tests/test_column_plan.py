# ---------------------------------------------------------------------------
# test_column_plan.py   Tests of the column testbench plan
# ---------------------------------------------------------------------------

import re
from pathlib import Path

from benches import column_plan as plan

DECK = Path(__file__).resolve().parents[1] / "benches" / "column.sp"


def test_every_value_and_jumps():
    order = plan.TRANSFER_ORDER
    assert sorted(set(order)) == list(range(17))
    jumps = {frozenset(pair) for pair in zip(order, order[1:])}
    assert {frozenset({0, 16}), frozenset({8, 16}), frozenset({0, 8})} <= jumps


def test_last_group_needs_no_rewrite():
    # the rewrite of a 0 follows its read-back, so the last group must hold 1s
    last = [f for f in plan.frames() if f.kind == "read"][-1]
    assert last.k == len(last.cells) == 4


def test_every_cell_read_once_in_balanced_groups():
    reads = [f for f in plan.frames() if f.kind == "read"]
    assert sorted(c for f in reads for c in f.cells) == list(range(plan.CELLS))
    assert {f.k for f in reads} == {1, 2, 4}
    for frame in reads:
        assert sum(c in plan.RISE_CELLS for c in frame.cells) == 2
        assert sum(c in plan.FALL_CELLS for c in frame.cells) == 2
        assert sum(not plan.READ_PATTERN >> c & 1 for c in frame.cells) <= 3


def test_activation_counts_and_balance():
    for k in range(17):
        word = plan.activation(k)
        rise = sum(word >> i & 1 for i in plan.RISE_CELLS)
        fall = sum(word >> i & 1 for i in plan.FALL_CELLS)
        assert rise + fall == k and abs(rise - fall) <= 1
    assert plan.activation(8) == 0x0F0F


def test_activations_change_outside_the_sampling_window():
    for index, _ in enumerate(plan.frames()):
        change = plan.eval_time(index) - 60.0 - plan.eval_time(index - 1)
        assert 100.0 <= change <= 187.5


def test_deck_matches_plan():
    text = DECK.read_text()
    stop = float(re.search(r"^tran \S+ ([\d.]+)n", text, re.M)[1])
    assert stop == plan.STOP_NS >= plan.last_sample_ns()
    first = [i for i, f in enumerate(plan.frames()) if f.kind == "transfer"][0]
    start, end = (float(x) for x in re.search(r"from=([\d.]+)n to=([\d.]+)n", text).groups())
    assert start == plan.frame_time(first)
    assert end == plan.frame_time(len(plan.frames()) - 1) + plan.FRAME_NS
    span = float(re.search(r"\) / ([\d.]+)n$", text, re.M)[1])
    assert span == end - start


def test_rewrite_in_reset_phase_after_read():
    for time, levels in plan.events():
        if time <= plan.RELEASE_NS:
            continue
        for name, level in levels.items():
            if name.startswith("WL") and level:
                cell = int(name[2:])
                read = [i for i, f in enumerate(plan.frames()) if cell in f.cells][0]
                offset = time - plan.eval_time(read + 1)
                assert 87.5 < offset < 187.5 - 25.0
                assert not plan.READ_PATTERN >> cell & 1


def test_vectors_hold_every_signal():
    lines = [line for line in plan.vectors().splitlines() if not line.startswith("*")]
    assert all(len(line.split()) == len(plan.SIGNALS) + 1 for line in lines)
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times) and len(set(times)) == len(times)
