# ---------------------------------------------------------------------------
# waves.py   Waveform files and edge finding for the bench scripts
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def read_rows(path, width):
    """Line numbers and rows of numbers of an ngspice wrdata file, width numbers a row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append((number, values))
    if len(rows) < 2:
        raise MeasureError(f"{path}: too few rows")
    return rows


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, time in ns first, then one column for each name."""
    # wrdata writes a time column before every vector
    rows = [[values[0] * 1e9] + values[1::2] for _, values in read_rows(path, 2 * len(names))]
    return {name: [row[i] for row in rows] for i, name in enumerate(["time", *names])}


def value_at(waves, name, time_ns):
    """Value linearly interpolated at time_ns."""
    times, values = waves["time"], waves[name]
    if not times[0] <= time_ns <= times[-1]:
        raise MeasureError(f"{name} has no value at {time_ns} ns")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time_ns:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time_ns - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, threshold, rising=True):
    """Times at which values pass threshold in one direction, interpolated between samples."""
    edges = []
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            share = (threshold - before) / (after - before)
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return edges


def first_edge(waves, name, threshold, after=None, rising=True):
    """First crossing of name through threshold, after a time in ns if one is given."""
    edges = [t for t in crossings(waves["time"], waves[name], threshold, rising) if after is None or t > after]
    if not edges:
        where = "" if after is None else f" after {after} ns"
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge of {name}{where}")
    return edges[0]


def run_post(script, measure):
    """Main of a bench script: measure(folder, vdd, vref) from the signoff run's settings, its figures printed."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vref = float(os.environ.get("SIGNOFF_VREF", "0.8"))
    try:
        results = measure(folder, vdd, vref)
    except MeasureError as error:
        sys.exit(f"{script}: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
