# ---------------------------------------------------------------------------
# test_cell_schematic.py   Unit-cell schematic, logic and switch sizes
# ---------------------------------------------------------------------------

import itertools
import re

import pytest

from schematics import XSCHEM, read_netlist, sheet_notes, sheet_ports

PORTS = "VDD VSS WL WBL WBLB ACT EVAL IDLE DRIVE TOPP TOPC".split()
DEVICES = read_netlist("quacol_cell")[1]
SWITCHES = {"MNIP": ("BOTP", "SPB", "IDLE"), "MNDP": ("BOTP", "SP", "DRIVE"),
            "MNIC": ("BOTC", "SCB", "IDLE"), "MNDC": ("BOTC", "SC", "DRIVE")}


def settle(devices, forced):
    """Static CMOS node levels from the on devices, inputs forced."""
    levels = dict(forced, VDD=1, VSS=0)
    for _ in range(len(devices)):
        groups = {}

        def root(net):
            while groups.get(net, net) != net:
                net = groups[net]
            return net

        for _, model, _, _, _, drain, gate, source, *_ in devices:
            on = levels.get(gate) == (0 if model.startswith("pfet") else 1)
            if on:
                groups[root(drain)] = root(source)
        fresh = dict(forced, VDD=1, VSS=0)
        for net in {d[5] for d in devices} | {d[7] for d in devices}:
            if net in forced:
                continue
            if root(net) == root("VDD") and root(net) == root("VSS"):
                raise AssertionError(f"{net} fights between the rails")
            if root(net) == root("VDD"):
                fresh[net] = 1
            elif root(net) == root("VSS"):
                fresh[net] = 0
        if fresh == levels:
            return levels
        levels = fresh
    raise AssertionError("logic does not settle")


def plate_levels(devices, q, act, eval_):
    """Levels that each plate is switched to, the latch forced to q."""
    logic = [d for d in devices if d[0] not in SWITCHES and d[5] not in ("Q", "QB")
             and d[7] not in ("Q", "QB")]
    levels = settle(logic, {"Q": q, "QB": 1 - q, "ACT": act, "EVAL": eval_})
    closed = [(plate, level) for plate, gate, level in SWITCHES.values() if levels[gate] == 1]
    return ({level for plate, level in closed if plate == "BOTP"},
            {level for plate, level in closed if plate == "BOTC"})


def test_port_order():
    assert sheet_ports("quacol_cell") == PORTS
    assert read_netlist("quacol_cell")[0] == PORTS


def test_twenty_eight_transistors():
    assert len(DEVICES) == 28
    assert len({d[0] for d in DEVICES}) == 28
    assert [d[0] for d in DEVICES[:6]] == ["MPQ", "MNQ", "MPQB", "MNQB", "MAQ", "MAQB"]


def test_every_device_has_a_reason_and_kit_sizes():
    notes = sheet_notes("quacol_cell")
    assert len(notes) == len(DEVICES)
    for note in notes:
        assert re.search(r", IF \d", note), note
    for name, model, W, L, nf, *_ in DEVICES:
        assert W >= 0.42 and nf >= 1, name
        assert L >= (0.35 if model == "pfet_01v8_lvt" else 0.15), name
    text = (XSCHEM / "quacol_cell.sch").read_text()
    assert set(re.findall(r"\bmult=(\S+)", text)) == {"1"}


def test_plate_switches():
    devices = {d[0]: d for d in DEVICES}
    for name, (plate, gate, level) in SWITCHES.items():
        _, model, W, L, nf, drain, device_gate, source, bulk = devices[name]
        assert (model, W, L, nf) == ("nfet_01v8_lvt", 6, 0.15, 2), name
        assert (drain, device_gate, source, bulk) == (plate, gate, level, "VSS"), name
    switches = [d for d in DEVICES if d[1].endswith("_lvt")]
    assert sorted(d[0] for d in switches) == sorted(SWITCHES)


@pytest.mark.parametrize("q, act", list(itertools.product((0, 1), repeat=2)))
def test_selects_follow_the_product(q, act):
    assert plate_levels(DEVICES, q, act, 0) == ({"IDLE"}, {"IDLE"})
    if q and act:
        assert plate_levels(DEVICES, q, act, 1) == ({"DRIVE"}, {"IDLE"})
    else:
        assert plate_levels(DEVICES, q, act, 1) == ({"IDLE"}, {"DRIVE"})


def test_idle_gate_leads_drive_gate():
    # The drive switch gate is an inverter of the idle switch gate.
    devices = {d[0]: d for d in DEVICES}
    for tag in "PC":
        for device in (f"MPS{tag}", f"MNS{tag}"):
            assert devices[device][5:7] == (f"S{tag}", f"S{tag}B")
        assert devices[f"MNS{tag}B1"][6] == "EVAL"


def test_a_wrong_enable_is_caught():
    wrong = [d[:6] + ("P",) + d[7:] if d[0] in ("MPSCB2", "MNSCB2") else d
             for d in DEVICES]
    assert plate_levels(wrong, 1, 1, 1) == ({"DRIVE"}, {"DRIVE"})


def test_broken_logic_fails():
    with pytest.raises(AssertionError):
        settle([("MX", "nfet_01v8", 1, 0.15, 1, "VDD", "A", "VSS", "VSS")],
               {"A": 1})
    floating = [d for d in DEVICES if d[0] not in ("MPSP", "MNSP")]
    with pytest.raises(KeyError):
        plate_levels(floating, 1, 1, 1)


def test_plate_edge_estimate_agrees_everywhere():
    # the cells, the bitline loads and the feedback testbench's reference unit
    # must carry the same plate edge as the drawn Cf units
    root = XSCHEM.parent
    netlist = (root / "build" / "netlist" / "quacol_cell.spice").read_text()
    cell = {m[0]: (m[1], m[2], m[3]) for m in re.findall(r"^(CE\w+) (\w+) (\w+) (\S+)f", netlist, re.M)}
    assert cell == {"CEP": ("TOPP", "BOTP", "1.04"), "CEC": ("TOPC", "BOTC", "1.04")}
    loads = re.findall(r"^cedge\d+\s+BL\s+\w+\s+(\S+)f$", (root / "benches" / "core_loads.spice").read_text(), re.M)
    assert loads == ["1.04"] * 16
    bench = re.search(r"^\.param plate_edge = (\S+)f$", (root / "benches" / "feedback_cf.sp").read_text(), re.M)
    assert bench and bench[1] == "1.04"
