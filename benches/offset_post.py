# ---------------------------------------------------------------------------
# offset_post.py   In-situ differential offset at the ADC input, in LSB
# ---------------------------------------------------------------------------

from benches.waves import MeasureError, crossings, first_edge, read_wrdata, run_post, value_at

COLUMNS = ["vtop", "topcm", "outcm", "eval", "clkc", "decision", "weights"]
STEP_NS = (94.5, 104.5)      # top plates at D = 16 and D = 17 (benches/offset.sp)
BEFORE_EDGE_NS = 0.5         # top plates read this long before each CLKC edge
DECISION_NS = 12.0           # decision read at the end of the CLKC high phase
WARMUP = 1                   # decisions before the search starts (benches/offset.sp)
WEIGHTS = 16
CM_SAMPLES_NS = (-52.0, -27.0)   # the last two clock low phases of the reset
CM_STEP_V = 0.010
CM_WINDOW_V = 0.050
ATTENUATION_RANGE = (0.5, 1.0)
BRACKET_V = 0.003            # widest gap left between opposite decisions, 2 mV nominal
MEMORY_V = 0.005             # deepest overlap of opposite decisions


def check_weights(waves):
    lost = [time for time, count in zip(waves["time"], waves["weights"]) if round(count) != WEIGHTS]
    if lost:
        raise MeasureError(f"only {min(waves['weights']):.0f} of {WEIGHTS} latches hold 1 (first at {lost[0]:.4g} ns)")


def check_common_mode(waves, start, vref):
    """The reset must leave the output common mode settled. Its level may differ from vref by the CMFB's own mismatch."""
    earlier, later = (value_at(waves, "outcm", start + time) for time in CM_SAMPLES_NS)
    if abs(later - earlier) > CM_STEP_V:
        raise MeasureError(f"output common mode still moves {(later - earlier) * 1e3:.1f} mV a cycle at the end of the reset")
    if abs(later - vref) > CM_WINDOW_V:
        raise MeasureError(f"output common mode {later:.4f} V at the end of the reset, not within {CM_WINDOW_V * 1e3:.0f} mV of {vref} V")


def attenuation(waves, start, lsb):
    """Top-plate step of a one-LSB DAC step, in LSB, before the comparator is clocked."""
    low, high = (value_at(waves, "vtop", start + time) for time in STEP_NS)
    value = (high - low) / lsb
    bottom, top = ATTENUATION_RANGE
    if not bottom < value <= top:
        raise MeasureError(f"the one-LSB DAC step moves the top plates by {value:.4g} LSB, not by {bottom} to {top}")
    return value


def decisions(waves, start, vdd):
    """Top-plate difference before each CLKC edge after the DAC step, and whether CMPP was set."""
    end = waves["time"][-1]
    edges = [t for t in crossings(waves["time"], waves["clkc"], vdd / 2)
             if t > start + STEP_NS[1] and t + DECISION_NS <= end]
    if len(edges) <= WARMUP:
        raise MeasureError(f"{len(edges)} comparator decisions, not more than {WARMUP}")
    levels = [value_at(waves, "vtop", t - BEFORE_EDGE_NS) for t in edges]
    settled = [value_at(waves, "decision", t + DECISION_NS) for t in edges]
    for time, value in zip(edges, settled):
        if abs(value) < vdd / 2:
            raise MeasureError(f"the decision of the CLKC edge at {time:.4g} ns is {value:.3g} V, not latched")
    return edges, levels, [value > 0 for value in settled]


def trip_level(levels, set_high):
    """Top-plate difference at which the decision changes, from the search after its warm-up.

    CMPP set means the top-plate difference lies below the trip. The trip is
    the mid-point between the highest level that set CMPP and the lowest that
    cleared it. A decision that remembers the one before it lets these two
    overlap, and the mid-point then falls between the trips of both states.
    """
    below = [level for level, high in zip(levels[WARMUP:], set_high[WARMUP:]) if high]
    above = [level for level, high in zip(levels[WARMUP:], set_high[WARMUP:]) if not high]
    if not below or not above:
        raise MeasureError("every decision of the search has one sign, so the trip level is outside the search")
    lower, upper = max(below), min(above)
    if upper - lower > BRACKET_V:
        raise MeasureError(f"the search leaves {(upper - lower) * 1e3:.3g} mV between opposite decisions, more than {BRACKET_V * 1e3:.3g} mV")
    if lower - upper > MEMORY_V:
        raise MeasureError(f"decisions overlap by {(lower - upper) * 1e3:.3g} mV, more than {MEMORY_V * 1e3:.3g} mV")
    return (lower + upper) / 2


def measure(waves, vdd, vref):
    lsb = vref / 16
    start = first_edge(waves, "eval", vdd / 2)
    check_weights(waves)
    check_common_mode(waves, start, vref)
    gain = attenuation(waves, start, lsb)
    edges, levels, set_high = decisions(waves, start, vdd)
    sampled = levels[0]
    trip = trip_level(levels, set_high)
    # CMPP is set below the trip, so an input Vod reads as Vod + (trip - sampled) / a
    amplifier = -sampled / gain / lsb
    comparator = trip / gain / lsb
    return {"offset_lsb": amplifier + comparator, "offset_amp_lsb": amplifier,
            "offset_comp_lsb": comparator, "attenuation": gain,
            "msb_cm_v": value_at(waves, "topcm", edges[0] - BEFORE_EDGE_NS)}


def main():
    run_post("offset_post", lambda folder, vdd, vref: measure(read_wrdata(folder / "offset.dat", COLUMNS), vdd, vref))


if __name__ == "__main__":
    main()
