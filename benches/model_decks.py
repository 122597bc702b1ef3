# ---------------------------------------------------------------------------
# model_decks.py   Run decks of the model testbench from plain decks
# ---------------------------------------------------------------------------

import re
import resource
import subprocess
from pathlib import Path

from benches.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
KIT_MODELS = re.compile(r"(\S*/sky130A)/libs\.tech/")
LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice prints these when a run goes wrong without a non-zero exit
RUN_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"no such command|unable to open|undefined parameter|"
                        r"could not find a valid modelname|unknown subckt", re.I | re.M)


# ---------------------------------------------------------------------------
# Netlist text
# ---------------------------------------------------------------------------

def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def subckt_blocks(text, names):
    """The .subckt blocks of text whose names are in names, in the order they appear."""
    wanted = {name.lower() for name in names}
    blocks, keep = [], False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match:
            keep = match.group(1).lower() in wanted
        if keep:
            blocks.append(line)
        if ENDS.match(line):
            keep = False
    missing = wanted - subckt_names("\n".join(blocks))
    if missing:
        raise MeasureError(f"no .subckt for {', '.join(sorted(missing))}")
    return "\n".join(blocks) + "\n"


def inline(path, drop, root=ROOT, depth=0):
    """Lines of a deck with its includes inlined, the cells in drop left out and $ROOT replaced."""
    path = Path(path)
    if depth > 8:
        raise MeasureError(f"{path}: includes nested too deep")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in drop:
            skipping = True
        if skipping:
            skipping = not ENDS.match(line)
            continue
        include = INCLUDE.match(line)
        if include:
            name = include.group(1)
            near, top = path.parent / name, root / name
            lines += inline(near if near.is_file() else top, drop, root, depth + 1)
            continue
        lines.append(line.replace("$ROOT", str(root)))
    return lines


def kit_library(header_text):
    """The kit's standard-cell netlist beside the models that the header includes."""
    match = KIT_MODELS.search(header_text)
    if not match:
        raise MeasureError("the corner header includes no sky130A models")
    path = Path(match.group(1)) / LIBRARY
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path


def assemble(deck, header, netlist, drawn=(), root=ROOT):
    """A plain deck made whole: corner header, the signed-off cells, the kit cells it uses, its own levels.

    Every cell in drawn must come from the netlist, because the deck's own
    copy of a drawn block is its schematic, without the drawn parasitics.
    """
    deck, header, netlist = Path(deck), Path(header), Path(netlist)
    for path in (deck, header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    cells = netlist.read_text()
    defined = subckt_names(cells)
    missing = sorted({name.lower() for name in drawn} - defined)
    if missing:
        raise MeasureError(f"{netlist} defines no {', '.join(missing)}, a drawn block")
    title, *_ = deck.read_text().splitlines() or [""]
    body = inline(deck, defined, root)[1:]
    used = sorted({name.lower() for line in body if not line.lstrip().startswith("*")
                   for name in KIT_CELL.findall(line)})
    parts = [title, f".include {header}", f".include {netlist}"]
    if used:
        parts.append(subckt_blocks(kit_library(header.read_text()).read_text(), used))
    return "\n".join(parts + body) + "\n"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(deck, folder, name, header, netlist, drawn=(), root=ROOT):
    """Assembles deck as folder/name.sp and runs it there. Returns the log text and the CPU seconds."""
    folder = Path(folder)
    script = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    script.write_text(assemble(deck, header, netlist, drawn, root))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", script.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text()
    if status != 0:
        raise MeasureError(f"{name}: ngspice exited with {status} (see {log})")
    error = RUN_ERRORS.search(text)
    if error:
        raise MeasureError(f"{name}: '{error.group(0).strip()}' in {log}")
    return text, cpu
