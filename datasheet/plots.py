# ---------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import sys
import tomllib
from pathlib import Path

from benches import column_plan as plan
from benches import column_post
from benches import settling_post
from benches.waves import MeasureError, first_edge, read_rows, read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "quacol.limits.toml"
PHASES = {0: "evaluation", 1: "reset", 2: "reset, CMFB refresh"}
WIDTH_IN = 6.4
DPI = 110


def corner_supplies(path=LIMITS):
    """VDD of each corner, in the order of the limits file."""
    with open(path, "rb") as handle:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(handle)["corner"]}


def run_folder(build, bench, corner):
    folder = Path(build) / "signoff" / "quacol" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


# ---------------------------------------------------------------------------
# Transfer codes
# ---------------------------------------------------------------------------

def corner_codes(build, corner, vdd):
    """Codes of each k in the column testbench's run at one corner."""
    waves = read_wrdata(run_folder(build, "column", corner) / "column.dat", column_post.COLUMNS)
    return column_post.measure(waves, vdd)["codes"]


def code_errors(codes):
    """code + 0.5 - p(k) of every code, in LSB, k by k."""
    return {k: [code + 0.5 - plan.p_lsb(k) for code in codes[k]] for k in sorted(codes)}


def plot_codes(build, commit, output, supplies):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.2), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    ks = list(range(17))
    upper.plot(ks, [plan.p_lsb(k) for k in ks], color="black", linewidth=1, label="p(k)")
    for index, (corner, vdd) in enumerate(supplies.items()):
        codes = corner_codes(build, corner, vdd)
        errors = code_errors(codes)
        shift = (index - 2) * 0.08
        for k in ks:
            upper.plot([k + shift] * len(codes[k]), [code + 0.5 for code in codes[k]],
                       marker="o", markersize=3, linestyle="none", color=f"C{index}",
                       label=corner if k == 0 else None)
            lower.plot([k + shift] * len(errors[k]), errors[k], marker="o", markersize=3,
                       linestyle="none", color=f"C{index}")
    for limit in (-1, 1):
        lower.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("code + 0.5 (LSB)")
    upper.legend(ncol=3, fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("dot product k")
    lower.set_xticks(ks)
    lower.set_ylim(-1.2, 1.2)
    lower.grid(alpha=0.3)
    upper.set_title(f"Column codes against p(k), run at {commit}", fontsize=10)
    save(figure, output)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def settling_trace(waves, vdd):
    """Time from EVAL, output and its error in percent of the step from its settled level, up to the sample."""
    threshold = vdd / 2
    start = first_edge(waves, "eval", threshold, after=settling_post.ACT_HIGH_NS)
    sample = first_edge(waves, "smpt", threshold, after=start, rising=False)
    end = first_edge(waves, "eval", threshold, after=start, rising=False)
    inside = [i for i, time in enumerate(waves["time"]) if start <= time <= sample]
    if len(inside) < 2:
        raise MeasureError("no samples between EVAL and the sampling edge")
    final = value_at(waves, "vod", end - settling_post.FINAL_LEAD_NS)
    step = final - waves["vod"][inside[0]]
    if step == 0:
        raise MeasureError("the output does not move")
    times = [waves["time"][i] - start for i in inside]
    output = [waves["vod"][i] for i in inside]
    error = [100 * (value - final) / abs(step) for value in output]
    return times, output, error


def plot_settling(build, commit, output, supplies):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.2), sharex=True)
    for index, (corner, vdd) in enumerate(supplies.items()):
        folder = run_folder(build, "settling", corner)
        waves = read_wrdata(folder / "settling.dat", settling_post.COLUMNS)
        times, vod, error = settling_trace(waves, vdd)
        settle = settling_post.measure(waves, vdd)["settle_ns"]
        upper.plot(times, vod, color=f"C{index}", linewidth=1, label=f"{corner}, {settle:.1f} ns")
        lower.plot(times, error, color=f"C{index}", linewidth=1)
    share = 100 * settling_post.SHARE
    for limit in (-share, share):
        lower.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    upper.set_ylabel("OUTP - OUTN (V)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("error (% of step)")
    lower.set_xlabel("time from EVAL rising (ns)")
    lower.set_ylim(-5 * share, 5 * share)
    lower.grid(alpha=0.3)
    upper.set_title(f"Settling from k = 0 to k = 16, run at {commit}", fontsize=10)
    save(figure, output)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def read_loop(path):
    """Frequency, magnitude in dB and phase in degrees of an ota_loop file."""
    frequency, magnitude, phase = [], [], []
    # wrdata writes the frequency before each vector
    for number, values in read_rows(path, 4):
        if values[0] != values[2]:
            raise MeasureError(f"{path}:{number}: expected frequency, dB, frequency, degrees")
        frequency.append(values[0])
        magnitude.append(values[1])
        phase.append(values[3])
    return frequency, magnitude, phase


def crossover(frequency, magnitude, phase):
    """Frequency where the loop gain first falls through 0 dB, and the phase margin there."""
    for i in range(1, len(frequency)):
        if magnitude[i - 1] > 0 >= magnitude[i]:
            share = magnitude[i - 1] / (magnitude[i - 1] - magnitude[i])
            crossing = frequency[i - 1] + share * (frequency[i] - frequency[i - 1])
            angle = phase[i - 1] + share * (phase[i] - phase[i - 1])
            return crossing, 180 + angle
    raise MeasureError("the loop gain never falls through 0 dB")


def plot_loop(build, commit, output, corner="tt"):
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.2), sharex=True)
    folder = run_folder(build, "ota_ac", corner)
    for index, name in PHASES.items():
        frequency, magnitude, phase = read_loop(folder / f"ota_loop_{index}.dat")
        crossing, margin = crossover(frequency, magnitude, phase)
        label = f"{name}: {crossing / 1e6:.0f} MHz, {margin:.1f} deg"
        upper.semilogx(frequency, magnitude, color=f"C{index}", linewidth=1, label=label)
        lower.semilogx(frequency, phase, color=f"C{index}", linewidth=1)
    upper.axhline(0, color="grey", linewidth=0.8)
    lower.axhline(-180, color="grey", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3, which="both")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.grid(alpha=0.3, which="both")
    upper.set_title(f"Differential loop gain at {corner}, run at {commit}", fontsize=10)
    save(figure, output)


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def pyplot():
    # matplotlib is needed only here, outside CI
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("plot", choices=["codes", "settling", "loop"])
    parser.add_argument("build", type=Path, help="build folder of the run, holding signoff/")
    parser.add_argument("commit", help="commit of the run")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    supplies = corner_supplies()
    try:
        if args.plot == "codes":
            plot_codes(args.build, args.commit, args.output, supplies)
        elif args.plot == "settling":
            plot_settling(args.build, args.commit, args.output, supplies)
        else:
            plot_loop(args.build, args.commit, args.output)
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
