# ---------------------------------------------------------------------------
# startup_post.py   Common-mode settling and first valid code after power-up
# ---------------------------------------------------------------------------

from benches.column_plan import p_lsb
from benches.waves import MeasureError, crossings, read_wrdata, run_post, value_at

COLUMNS = ["outp", "outn", "clk", "valid", "code4", "code3", "code2", "code1", "code0"]
RAMP_END_NS = 500.0          # supply ramp of benches/startup.sp ends here
K = 12                       # dot product of every frame of benches/startup.sp
WINDOW_V = 0.010


def cm_settle(waves, vref, vdd, ramp_end_ns=RAMP_END_NS, window=WINDOW_V):
    """Time after the ramp from which the common mode, sampled on falling clock edges, stays within window of vref."""
    samples = [t for t in crossings(waves["time"], waves["clk"], vdd / 2, rising=False) if t > ramp_end_ns]
    if len(samples) < 2:
        raise MeasureError("too few clock edges after the supply ramp")
    outside = [t for t in samples
               if abs((value_at(waves, "outp", t) + value_at(waves, "outn", t)) / 2 - vref) > window]
    if not outside:
        return samples[0] - ramp_end_ns, True
    if outside[-1] == samples[-1]:
        return samples[-1] - ramp_end_ns, False
    return samples[samples.index(outside[-1]) + 1] - ramp_end_ns, True


def first_code(waves, vdd):
    rises = crossings(waves["time"], waves["valid"], vdd / 2)
    if not rises:
        raise MeasureError("valid never rises")
    time = rises[0] + 10.0
    code = sum(1 << (4 - i) for i, name in enumerate(COLUMNS[4:]) if value_at(waves, name, time) > vdd / 2)
    return rises[0], code


def measure(waves, vref, vdd):
    settle_ns, settled = cm_settle(waves, vref, vdd)
    valid_ns, code = first_code(waves, vdd)
    error = abs(code + 0.5 - p_lsb(K))
    return {"cm_settle_ns": settle_ns, "cm_settled": int(settled), "first_valid_ns": valid_ns,
            "first_code": code, "first_code_error_lsb": error, "first_code_errors": int(error > 1.0)}


def main():
    run_post("startup_post", lambda folder, vdd, vref: measure(read_wrdata(folder / "startup.dat", COLUMNS), vref, vdd))


if __name__ == "__main__":
    main()
