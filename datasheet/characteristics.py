# ---------------------------------------------------------------------------
# characteristics.py   Electrical characteristics table from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/quacol.toml", "signoff/quacol_core.toml", "signoff/quacol_comp.toml",
           "signoff/quacol_cdac.toml", "signoff/quacol_feedback.toml"]
OUTPUT = ROOT / "doc" / "characteristics.rst"

# Blocks that each testbench simulates from their extraction. The cells of
# the array are schematics wherever a testbench holds them, although signoff
# marks such rows "met on the schematic".
ARRAY = "core, feedback, CDAC, comparator extracted; cells schematic"
SOURCES = {
    "column":      ARRAY,
    "ripple":      ARRAY,
    "settling":    ARRAY,
    "startup":     ARRAY,
    "offset":      ARRAY,
    "ota_ac":      "core, feedback, CDAC extracted",
    "core_ac":     "core, feedback, CDAC extracted",
    "noise":       "core, feedback, CDAC extracted",
    "converter":   "CDAC, comparator extracted",
    "cdac":        "CDAC, comparator extracted",
    "comp_offset": "comparator extracted",
    "feedback_cf": "feedback extracted",
    "model":       "model",
    "logic":       "RTL",
    "flow":        "flow",
}

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
DASH = "\u2013"


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    about: str
    bench: str
    unit: str
    minimum: float | None
    maximum: float | None
    stretch: bool
    own: bool
    values: list = field(default_factory=list)
    status: str = ""
    pending: str = ""


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def config_rows(config, root=ROOT):
    """Rows of a configuration and its included limits, with the corners in order."""
    own = load_toml(root / config)
    include = own.get("include")
    if not include:
        raise DatasheetError(f"{config}: no included limits file")
    limits = load_toml(root / include)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{include}: no corners")

    name = Path(config).stem
    rows = []
    for table, is_own in ((limits, False), (own, True)):
        for spec in table.get("spec", []):
            try:
                bench = spec["figure"].split(".")[0]
                about = spec["about"]
            except KeyError as missing:
                raise DatasheetError(f"{config}: row {spec.get('name')} has no {missing}") from None
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{config}: row {spec['name']} has no limit")
            rows.append(Row(name, spec["name"], about, bench, spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("stretch", False), is_own))
    return rows, corners


# ---------------------------------------------------------------------------
# Run output
# ---------------------------------------------------------------------------

def read_values(path, corners):
    """Values of each row as (corner, value) pairs, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, _ = line
        corner = where.split(",")[0].strip()
        if corner not in corners:
            raise DatasheetError(f"{path}:{number}: unknown corner in '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
        values.setdefault(row, []).append((corner, value, unit))
    return values


def split_table_line(line):
    """Cells of a Markdown table line, with escaped bars kept in the text."""
    cells, cell, index = [], "", 0
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        raise DatasheetError(f"not a table line: {line}")
    body = body[1:-1]
    while index < len(body):
        if body[index] == "\\" and index + 1 < len(body) and body[index + 1] == "|":
            cell += "|"
            index += 2
            continue
        if body[index] == "|":
            cells.append(cell.strip())
            cell = ""
        else:
            cell += body[index]
        index += 1
    cells.append(cell.strip())
    return cells


def read_status(path):
    """Status of each row of table.md, keyed by its description."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = split_table_line(lines[0])
    if "Row" not in header or "Status" not in header:
        raise DatasheetError(f"{path}: no Row and Status columns")
    status = {}
    for line in lines[2:]:
        cells = split_table_line(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: {len(cells)} cells in '{line}'")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def read_pending(path):
    """Pending reasons of the rows that the run's report gives one."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items ({error})") from None
    return {item["name"]: item["pending"] for item in items if item.get("pending")}


def load_run(build, config, root=ROOT):
    rows, corners = config_rows(config, root)
    run = Path(build) / "signoff" / Path(config).stem
    values = read_values(run / "spec" / "values.csv", corners)
    status = read_status(run / "spec" / "table.md")
    pending = read_pending(run / "report.json")

    names = {row.name for row in rows}
    strays = sorted(set(values) - names)
    if strays:
        raise DatasheetError(f"{run}: values of rows that {config} does not hold: {', '.join(strays)}")
    for row in rows:
        if row.bench not in SOURCES:
            raise DatasheetError(f"{config}: no source known for testbench {row.bench} (row {row.name})")
        if row.about not in status:
            raise DatasheetError(f"{run}: table.md has no row '{row.about}'")
        row.status = status[row.about]
        row.pending = pending.get(row.name, "")
        for corner, value, unit in values.get(row.name, []):
            if unit != row.unit:
                raise DatasheetError(f"{run}: row {row.name} in '{unit}', configured in '{row.unit}'")
            row.values.append((corner, value))
        if row.status.startswith("met") and not row.values:
            raise DatasheetError(f"{run}: row {row.name} is met with no values")
    return rows


# ---------------------------------------------------------------------------
# Figures of a row
# ---------------------------------------------------------------------------

def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides)


def worst(row):
    """Corner and value with the least margin, the first of equals, or None without values."""
    best = None
    for corner, value in row.values:
        if math.isnan(value):
            return corner, value
        if best is None or margin(row, value) < margin(row, best[1]):
            best = (corner, value)
    return best


def typical(row):
    for corner, value in row.values:
        if corner == "tt":
            return value
    return None


def spread(row):
    finite = [value for _, value in row.values if not math.isnan(value)]
    if not finite:
        return None
    return min(finite), max(finite)


def is_met(row):
    return row.status.startswith("met")


# ---------------------------------------------------------------------------
# Text
# ---------------------------------------------------------------------------

def number(value):
    if math.isnan(value):
        return "nan"
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit_number(value):
    return f"{value:g}"


def escaped(text):
    """Text with the characters that reStructuredText reads as markup escaped."""
    for character in "\\|*`_":
        text = text.replace(character, "\\" + character)
    return text


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = with_unit(f"{limit_number(row.minimum)} to {limit_number(row.maximum)}", row.unit)
    elif row.maximum is not None:
        text = "at most " + with_unit(limit_number(row.maximum), row.unit)
    else:
        text = "at least " + with_unit(limit_number(row.minimum), row.unit)
    notes = [note for note, flag in (("stretch", row.stretch), ("own row", row.own)) if flag]
    return f"{text} ({', '.join(notes)})" if notes else text


def worst_text(row):
    if not is_met(row) and not row.values:
        return f"open, {row.status}"
    corner, value = worst(row)
    text = f"{number(value)} ({corner})"
    return text if is_met(row) else f"{text}, open, {row.status}"


def typical_text(row):
    value = typical(row)
    return DASH if value is None else number(value)


def range_text(row):
    bounds = spread(row)
    if bounds is None:
        return DASH
    if len(row.values) == 1:
        return f"{row.values[0][0]} only"
    low, high = bounds
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def testbench_text(row):
    return row.bench if row.config == "quacol" else f"{row.bench} ({row.config})"


def render(rows, commit):
    columns = ["Parameter", "Limit", "Worst (corner)", "Typical (tt)", "Range",
               "Source", "Testbench"]
    lines = [
        f".. Generated by datasheet/characteristics.py from the sign-off run of commit {commit}.",
        ".. Do not edit by hand.",
        "",
        f"The table holds every row of every configuration in the sign-off run of commit {commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 14 14 10 14 10 10",
        "",
    ]
    cells_of = [columns] + [[escaped(row.about), limit_text(row), worst_text(row), typical_text(row),
                             range_text(row), SOURCES[row.bench], testbench_text(row)]
                            for row in rows]
    for cells in cells_of:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]

    open_rows = [row for row in rows if not is_met(row)]
    if open_rows:
        lines += ["", "The following rows were open in that run, with the reasons given in the "
                  "pending list.", ""]
        for row in open_rows:
            reason = row.pending or "no pending reason was given"
            lines.append(f"* {escaped(row.about)}: {escaped(reason)}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Electrical characteristics from a sign-off run")
    parser.add_argument("build", type=Path, help="build folder of the run, holding signoff/")
    parser.add_argument("commit", help="commit of the run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        rows = [row for config in CONFIGS for row in load_run(args.build, config)]
    except DatasheetError as error:
        sys.exit(f"characteristics: {error}")
    args.output.write_text(render(rows, args.commit))


if __name__ == "__main__":
    main()
