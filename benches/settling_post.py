# ---------------------------------------------------------------------------
# settling_post.py   Settling time of the charge amplifier
# ---------------------------------------------------------------------------

from benches.waves import MeasureError, first_edge, read_wrdata, run_post, value_at

COLUMNS = ["vod", "eval", "smpt"]
ACT_HIGH_NS = 400.0          # all activations high from here (benches/settling.sp)
SHARE = 0.005
FINAL_LEAD_NS = 1.0          # settled level, read this long before EVAL falls


def settle_time(waves, name, start_ns, sample_ns, final_ns, share=SHARE):
    """Time from start_ns after which the signal stays within share of its step of its level at final_ns."""
    final = value_at(waves, name, final_ns)
    step = final - value_at(waves, name, start_ns)
    if step == 0:
        raise MeasureError(f"{name} does not move after {start_ns} ns")
    tolerance = share * abs(step)
    last = start_ns
    for time, value in zip(waves["time"], waves[name]):
        if start_ns <= time <= sample_ns and abs(value - final) > tolerance:
            last = time
    return last - start_ns


# The settled level is read 12.5 ns after the sample, just before EVAL
# falls. Read at the sample itself, 2.5 ns after the 60 ns limit, it would
# hide a tail that is still moving there.
def measure(waves, vdd):
    threshold = vdd / 2
    start = first_edge(waves, "eval", threshold, after=ACT_HIGH_NS)
    sample = first_edge(waves, "smpt", threshold, after=start, rising=False)
    end = first_edge(waves, "eval", threshold, after=start, rising=False)
    if end - FINAL_LEAD_NS <= sample:
        raise MeasureError(f"EVAL falls at {end:.1f} ns, no later than the sample at {sample:.1f} ns")
    final = end - FINAL_LEAD_NS
    return {"settle_ns": settle_time(waves, "vod", start, sample, final),
            "step_v": value_at(waves, "vod", final) - value_at(waves, "vod", start)}


def main():
    run_post("settling_post", lambda folder, vdd, vref: measure(read_wrdata(folder / "settling.dat", COLUMNS), vdd))


if __name__ == "__main__":
    main()
