# ---------------------------------------------------------------------------
# merge_fingers.py   Parallel fingers of a flat extraction merged
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"(^|_)(n|p)fet(_|$)|(^|_)(n|p)mos(_|$)", re.IGNORECASE)
ELEMENTS = "CDRX"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def shown(value):
    return f"{value:.10g}"


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their continuations joined, each with the original text and line number."""
    out = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not out:
                raise MergeError(f"line {number_of_line}: continuation with nothing before it")
            joined, original, first = out[-1]
            out[-1] = (joined + " " + line[1:], original + "\n" + line, first)
        else:
            out.append((line, line, number_of_line))
    return out


def transistor(fields, where):
    """Name, drain, gate, source, bulk, model and parameters of an X line, or None."""
    nodes, params = [], {}
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            if not key or not value:
                raise MergeError(f"{where}: garbled parameter '{field}'")
            params[key.lower()] = value
        elif params:
            raise MergeError(f"{where}: '{field}' follows the parameters")
        else:
            nodes.append(field)
    if len(nodes) < 2:
        raise MergeError(f"{where}: an instance needs nodes and a subcircuit")
    model = nodes.pop()
    if not TRANSISTOR.search(model):
        return None
    if len(nodes) != 4:
        raise MergeError(f"{where}: transistor {fields[0]} has {len(nodes)} nodes, not 4")
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{where}: transistor {fields[0]} has no {key}")
    values = {key: number(params[key], where) for key in ("w", "l", "nf", "m") if key in params}
    if values.get("m", 1.0) != 1.0:
        raise MergeError(f"{where}: transistor {fields[0]} has m={params['m']}")
    areas = {key: number(params.get(key, "0"), where) for key in AREAS}
    fingers = values.get("nf", 1.0)
    if fingers != int(fingers) or fingers < 1:
        raise MergeError(f"{where}: transistor {fields[0]} has nf={params['nf']}")
    others = tuple(sorted((key, value) for key, value in params.items()
                          if key not in ("w", "l", "nf", "m") + AREAS))
    drain, gate, source, bulk = nodes
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model, "l": values["l"],
            "finger_w": values["w"] / fingers, "fingers": int(fingers),
            "areas": areas, "others": others}


def check_plain(fields, where):
    letter = fields[0][0].upper()
    if letter == "X":
        return
    if len(fields) < 4:
        raise MergeError(f"{where}: element {fields[0]} needs two nodes and a value")
    if letter == "C" and "=" not in fields[3]:
        number(fields[3], where)


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------

def key_of(device):
    """Sizes are compared to nine digits, so that 0.5u and 500n are one length."""
    size = [float(f"{device[key]:.9g}") for key in ("l", "finger_w")]
    return (device["model"], *size, device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])), device["others"])


def shorted(device):
    return len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1


def merged_line(group):
    first = group[0]
    drain, source = first["drain"], first["source"]
    sums = dict.fromkeys(AREAS, 0.0)
    for device in group:
        straight = device["drain"] == drain
        areas = device["areas"]
        sums["ad"] += areas["ad"] if straight else areas["as"]
        sums["pd"] += areas["pd"] if straight else areas["ps"]
        sums["as"] += areas["as"] if straight else areas["ad"]
        sums["ps"] += areas["ps"] if straight else areas["pd"]
    fingers = sum(device["fingers"] for device in group)
    fields = [first["name"], drain, first["gate"], source, first["bulk"], first["model"]]
    fields += [f"{key}={shown(sums[key])}" for key in AREAS]
    fields += [f"w={shown(first['finger_w'] * fingers)}", f"l={shown(first['l'])}", f"nf={fingers}"]
    fields += [f"{key}={value}" for key, value in first["others"]]
    return " ".join(fields)


def merge(text):
    """Merged netlist text and counts of transistors in, out and dropped."""
    entries = []
    groups = {}
    subckts = ends = 0
    counts = {"in": 0, "out": 0, "dropped": 0, "other": 0}

    for line, original, line_number in logical_lines(text):
        where = f"line {line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            entries.append(original)
            continue
        head = fields[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                if len(fields) < 2:
                    raise MergeError(f"{where}: .subckt without a name")
                subckts += 1
            elif head == ".ends":
                ends += 1
            elif head not in (".end", ".option", ".options"):
                raise MergeError(f"{where}: cannot read '{fields[0]}'")
            entries.append(original)
            continue
        if head[0].upper() not in ELEMENTS or len(head) < 2:
            raise MergeError(f"{where}: cannot read '{line.strip()}'")

        device = transistor(fields, where) if head[0] == "x" else None
        if device is None:
            check_plain(fields, where)
            entries.append(original)
            counts["other"] += 1
            continue

        counts["in"] += 1
        if shorted(device):
            counts["dropped"] += 1
            continue
        key = key_of(device)
        if key not in groups:
            groups[key] = []
            entries.append(groups[key])
        groups[key].append(device)

    if subckts != 1 or ends != 1:
        raise MergeError(f"expected one .subckt and one .ends, found {subckts} and {ends}")
    if not groups and not counts["other"]:
        raise MergeError("the netlist holds no element")

    out = ["* parallel fingers merged by layout/merge_fingers.py"]
    out += [merged_line(entry) if isinstance(entry, list) else entry for entry in entries]
    counts["out"] = len(groups)
    return "\n".join(out) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel fingers of a flat extraction.")
    parser.add_argument("input", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.input.is_file():
            raise MergeError(f"{args.input}: no such file")
        text, counts = merge(args.input.read_text())
    except MergeError as error:
        sys.exit(f"merge_fingers: {args.input}: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {counts['in']} transistors became {counts['out']}, "
          f"{counts['dropped']} shorted dummies dropped, {counts['other']} other elements kept")


if __name__ == "__main__":
    main()
