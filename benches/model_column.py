# ---------------------------------------------------------------------------
# model_column.py   Frames and codes of the model comparison
# ---------------------------------------------------------------------------

from benches.column_plan import CELLS, EVAL_DELAY_NS, FRAME_NS, activation
from benches.column_post import EDGE_TOLERANCE_NS, code_at
from benches.waves import MeasureError, crossings, value_at

# Dot-product values in frame order, with full-scale jumps first
ORDER = (0, 16, 8, 1, 15, 2, 14, 3, 13, 4, 12, 5, 11, 6, 10, 7, 9)

# Timing of benches/model/column.sp
FIRST_FRAME_NS = 262.5       # logic released at 100 ns
ACT_LEAD_NS = 60.0           # activations change this long before their EVAL
CODE_READ_NS = 220.0         # code of a frame, published 200 ns after its EVAL

COLUMNS = ["code4", "code3", "code2", "code1", "code0", "eval", "smpt", "vod"]


def eval_time(index):
    return FIRST_FRAME_NS + EVAL_DELAY_NS + FRAME_NS * index


def vectors(order=ORDER):
    """d_source input of the activations: one line a frame, each at its change time."""
    if sorted(order) != list(range(CELLS + 1)):
        raise MeasureError(f"the frame order {list(order)} does not hold each of 0 to {CELLS} once")
    lines = ["* written by benches/model.py",
             "* time " + " ".join(f"act{i}" for i in range(CELLS))]
    for index, k in enumerate(order):
        time = 0.0 if index == 0 else eval_time(index) - ACT_LEAD_NS
        word = activation(k)
        lines.append(f"{time * 1e-9:.4e} " + " ".join(f"{word >> i & 1}s" for i in range(CELLS)))
    return "\n".join(lines) + "\n"


def codes(waves, vdd, order=ORDER):
    """Code and sampled output Vod of each frame, by dot-product value k."""
    threshold = vdd / 2
    edges = crossings(waves["time"], waves["eval"], threshold)
    if len(edges) < len(order):
        raise MeasureError(f"{len(edges)} EVAL pulses, the frames need {len(order)}")
    results = {}
    for index, k in enumerate(order):
        start = edges[index]
        if abs(start - eval_time(index)) > EDGE_TOLERANCE_NS:
            raise MeasureError(f"frame {index} starts at {start:.1f} ns, planned at {eval_time(index)} ns")
        samples = [t for t in crossings(waves["time"], waves["smpt"], threshold, rising=False)
                   if start < t < start + FRAME_NS]
        if not samples:
            raise MeasureError(f"no SMPT falling edge in frame {index}")
        code = code_at(waves, start + CODE_READ_NS, threshold)
        results[k] = {"code": code, "vod": value_at(waves, "vod", samples[0])}
    return results
