# ---------------------------------------------------------------------------
# startup_post.py   Common-mode settling and first valid code after power-up
# ---------------------------------------------------------------------------

import math

from benches.column_plan import p_lsb
from benches.waves import MeasureError, crossings, read_wrdata, run_post, value_at

CODE = ["code4", "code3", "code2", "code1", "code0"]
COLUMNS = ["outp", "outn", "clk", "valid", *CODE, "eval"]
RAMP_END_NS = 500.0          # supply ramp of benches/startup.sp ends here
K = 12                       # dot product of every frame of benches/startup.sp
WINDOW_V = 0.010
FRAME_NS = 200.0

# The CDAC rejoins the outputs as EVAL rises and pulls their common mode
# towards its bottom plates, and the outputs settle within 60 ns (the
# settling row). Edges in that window show the kick, not the start-up, so
# they are printed apart and not judged.
SETTLE_WINDOW_NS = 60.0


def cm_settle(waves, vref, vdd, ramp_end_ns=RAMP_END_NS, window=WINDOW_V):
    """Time after the ramp from which the common mode, sampled on falling clock edges outside
    the settling windows, stays within window of vref for at least a frame to the end of the
    run, or nan; and the largest kick inside the windows from then on, in V."""
    evals = crossings(waves["time"], waves["eval"], vdd / 2)
    edges = [t for t in crossings(waves["time"], waves["clk"], vdd / 2, rising=False) if t > ramp_end_ns]
    kicked = [t for t in edges if any(start < t <= start + SETTLE_WINDOW_NS for start in evals)]
    samples = [t for t in edges if t not in kicked]
    if len(samples) < 2:
        raise MeasureError("too few clock edges after the supply ramp")

    def offset(t):
        return abs((value_at(waves, "outp", t) + value_at(waves, "outn", t)) / 2 - vref)

    outside = [t for t in samples if offset(t) > window]
    settle = samples[0] if not outside else next((t for t in samples if t > outside[-1]), None)
    if settle is None or samples[-1] - settle < FRAME_NS:
        return math.nan, False, math.nan
    kick = max((offset(t) for t in kicked if t > settle), default=0.0)
    return settle - ramp_end_ns, True, kick


def first_code(waves, vdd):
    rises = crossings(waves["time"], waves["valid"], vdd / 2)
    if not rises:
        raise MeasureError("valid never rises")
    time = rises[0] + 10.0
    code = sum(1 << (4 - i) for i, name in enumerate(CODE) if value_at(waves, name, time) > vdd / 2)
    return rises[0], code


def measure(waves, vref, vdd):
    settle_ns, settled, kick = cm_settle(waves, vref, vdd)
    valid_ns, code = first_code(waves, vdd)
    error = abs(code + 0.5 - p_lsb(K))
    return {"cm_settle_ns": settle_ns, "cm_settled": int(settled), "cm_kick_mv": 1e3 * kick,
            "first_valid_ns": valid_ns, "first_code": code, "first_code_error_lsb": error,
            "first_code_errors": int(error > 1.0)}


def main():
    run_post("startup_post", lambda folder, vdd, vref: measure(read_wrdata(folder / "startup.dat", COLUMNS), vref, vdd))


if __name__ == "__main__":
    main()
