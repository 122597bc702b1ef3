# ---------------------------------------------------------------------------
# model_blocks.py   Model parameters from the block runs
# ---------------------------------------------------------------------------

import math
import re
import sys

from benches.waves import MeasureError, crossings, read_wrdata, run_post, value_at

BITS = 5

# ---------------------------------------------------------------------------
# CDAC (benches/cdac_weights.sp)
# ---------------------------------------------------------------------------
# Levels are read this long after a frame's SMPT falling edge, 1 ns before
# the next DAC change. The second frame sets bits 3 to 0 one by one and
# then clears bit 4.

CDAC_COLUMNS = ["vcompare", "topcm", "vinput", "smpt"]
CDAC_FRAMES = 3
MSB_READ_NS = 36.5
WALK_READ_NS = [36.5, 61.5, 86.5, 111.5, 161.5, 173.5]
WALK_BITS = [3, 2, 1, 0, 4]


def sample_edges(waves, vdd, count):
    edges = crossings(waves["time"], waves["smpt"], vdd / 2, rising=False)
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} SMPT falling edges, the testbench has {count} frames")
    return edges


def cdac_parameters(waves, vdd, vref):
    """Sampled attenuation, offset and bit weights at the top plates (TOPN - TOPP), and the largest weight error."""
    edges = sample_edges(waves, vdd, CDAC_FRAMES)
    inputs = [value_at(waves, "vinput", edge) for edge in edges]
    levels = [value_at(waves, "vcompare", edge + MSB_READ_NS) for edge in edges]
    if inputs[2] - inputs[0] < 0.1:
        raise MeasureError(f"sampled inputs {inputs[0]:.4g} and {inputs[2]:.4g} V do not rise from the first to the last frame")
    gain = (levels[2] - levels[0]) / (inputs[2] - inputs[0])
    if not 0.5 < gain <= 1.0:
        raise MeasureError(f"sampled attenuation {gain:.4g}, not within 0.5 to 1")
    offset = levels[1] - gain * inputs[1]

    walk = [value_at(waves, "vcompare", edges[1] + time) for time in WALK_READ_NS]
    weights = [0.0] * BITS
    for step, bit in enumerate(WALK_BITS):
        change = walk[step] - walk[step + 1]
        weights[bit] = change if bit != 4 else -change
    lsb = vref / 16
    errors = [weights[bit] / (gain * lsb) - 2 ** bit for bit in range(BITS)]
    results = {"cdac_gain": gain, "cdac_offset": offset, "top_cm": value_at(waves, "topcm", edges[1] + MSB_READ_NS)}
    for bit in range(BITS):
        results[f"cdac_weight{bit}"] = weights[bit]
        results[f"weight{bit}_error_lsb"] = errors[bit]
    results["weight_error_lsb"] = max(abs(error) for error in errors)
    return results


# ---------------------------------------------------------------------------
# Comparator (benches/model/comp_offset.sp)
# ---------------------------------------------------------------------------

COMP_COLUMNS = ["vinput", "decision", "clk"]
RAMP_START_NS = 62.5         # first clock edge of the ramp
DECISION_NS = 10.0           # output read this long after its clock edge
MIXED_SPAN_V = 1e-3          # widest span of mixed decisions, 0.02 LSB


def turn_level(levels, ones):
    """Input at which the decisions of a rising run of levels turn from 0 to 1."""
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the comparator input does not move steadily between decisions")
    if ones[0] or not ones[-1]:
        raise MeasureError("the decisions do not turn across the ramp")

    # Within a fraction of a millivolt of the trip point the latch can
    # decide either way from one step to the next, so the trip point is
    # placed where a clean turn with as many zeros would be.
    first_one = ones.index(True)
    last_zero = len(ones) - 1 - ones[::-1].index(False)
    if last_zero > first_one and levels[last_zero] - levels[first_one] > MIXED_SPAN_V:
        span = levels[last_zero] - levels[first_one]
        raise MeasureError(f"the decisions are mixed over {span * 1e3:.2f} mV of the ramp, "
                           f"more than {MIXED_SPAN_V * 1e3:.2f} mV")
    zeros = ones.count(False)
    return (levels[zeros - 1] + levels[zeros]) / 2


def comparator_trips(waves, vdd):
    """Trip points of the rising and of the falling half of the ramp."""
    edges = [t for t in crossings(waves["time"], waves["clk"], vdd / 2)
             if t > RAMP_START_NS - 1 and t + DECISION_NS <= waves["time"][-1]]
    if len(edges) < 4:
        raise MeasureError("too few comparator decisions")
    levels = [value_at(waves, "vinput", t) for t in edges]
    decisions = [value_at(waves, "decision", t + DECISION_NS) for t in edges]
    if any(abs(value) < vdd / 2 for value in decisions):
        raise MeasureError("a comparator output pair is not split by half the supply")
    ones = [value > 0 for value in decisions]

    top = max(levels)
    first_top = levels.index(top)
    last_top = len(levels) - 1 - levels[::-1].index(top)
    if first_top == 0 or last_top == len(levels) - 1:
        raise MeasureError("the comparator input does not rise and then fall")
    rising = turn_level(levels[:first_top + 1], ones[:first_top + 1])
    falling = turn_level(levels[last_top:][::-1], ones[last_top:][::-1])
    return rising, falling


def comparator_offset(waves, vdd):
    """Offset, the mean of the two trip points, and hysteresis, the rising less the falling."""
    rising, falling = comparator_trips(waves, vdd)
    return {"comp_offset": (rising + falling) / 2, "comp_hysteresis": rising - falling}


# ---------------------------------------------------------------------------
# Output offset (benches/model/amp_offset.sp)
# ---------------------------------------------------------------------------

AMP_COLUMNS = ["vod", "vocm", "rst", "smpt"]
RESET_READ_NS = 1.0          # reset level, read before RST falls
CM_WINDOW_V = 0.05


def amp_offsets(waves, vdd, vref):
    """Differential output at the end of the reset and at the sample (SMPT falling) of the k = 8 frame."""
    resets = crossings(waves["time"], waves["rst"], vdd / 2, rising=False)
    samples = crossings(waves["time"], waves["smpt"], vdd / 2, rising=False)
    if len(resets) != 1 or len(samples) != 1 or samples[0] < resets[0]:
        raise MeasureError(f"{len(resets)} RST and {len(samples)} SMPT falling edges, one of each in that order expected")
    common = value_at(waves, "vocm", samples[0])
    if abs(common - vref) > CM_WINDOW_V:
        raise MeasureError(f"output common mode {common:.4f} V at the sample, not within {CM_WINDOW_V} V of {vref} V")
    return {"amp_reset_offset": value_at(waves, "vod", resets[0] - RESET_READ_NS),
            "amp_offset": value_at(waves, "vod", samples[0])}


# ---------------------------------------------------------------------------
# Small-signal values (benches/model/amp_ac.sp)
# ---------------------------------------------------------------------------

ECHO = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
AC_NAMES = ["amp_vocm", "amp_vod_dc", "amp_gain_db", "amp_beta", "cf", "cu"]
AC_RANGES = {"amp_vocm": (0.7, 0.9), "amp_vod_dc": (-0.01, 0.01), "amp_gain_db": (20.0, 200.0),
             "amp_beta": (0.1, 1.0), "cf": (100e-15, 1e-12), "cu": (5e-15, 60e-15)}


def echoed_values(text, names):
    """Values of the lines 'name = number' of a log, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = ECHO.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {word} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    return found


def amp_small_signal(text):
    """Cu, Cf, OTA gain and feedback factor from the log of the small-signal run, each within its plausible range."""
    values = echoed_values(text, AC_NAMES)
    for name, (low, high) in AC_RANGES.items():
        if not low <= values[name] <= high:
            raise MeasureError(f"{name} = {values[name]:.4g}, outside {low:.4g} to {high:.4g}")
    return {name: values[name] for name in ["cu", "cf", "amp_gain_db", "amp_beta"]}


# ---------------------------------------------------------------------------
# Testbench figures
# ---------------------------------------------------------------------------

def cdac_figures(folder, vdd, vref):
    results = cdac_parameters(read_wrdata(folder / "cdac_weights.dat", CDAC_COLUMNS), vdd, vref)
    figures = {"weight_error_lsb": results["weight_error_lsb"], "cdac_gain": results["cdac_gain"],
               "cdac_offset_mv": 1e3 * results["cdac_offset"]}
    figures.update({f"weight{bit}_error_lsb": results[f"weight{bit}_error_lsb"] for bit in range(BITS)})
    return figures


def comp_figures(folder, vdd, vref):
    results = comparator_offset(read_wrdata(folder / "comp_offset.dat", COMP_COLUMNS), vdd)
    return {"comp_offset_mv": 1e3 * results["comp_offset"],
            "comp_hysteresis_mv": 1e3 * results["comp_hysteresis"]}


MODES = {"cdac": cdac_figures, "comp": comp_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in MODES:
        sys.exit(f"usage: python3 -m benches.model_blocks {'|'.join(MODES)}")
    run_post("model_blocks", MODES[argv[0]])


if __name__ == "__main__":
    main()
