# ---------------------------------------------------------------------------
# test_model_decks.py   Tests of the model testbench's decks and frames
# ---------------------------------------------------------------------------

import shutil
import tomllib
from pathlib import Path

import pytest

from benches import model
from benches import model_column as column
from benches import model_decks as decks
from benches.column_plan import activation
from benches.waves import MeasureError

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_decks"
STEP_NS = 2.0


# ---------------------------------------------------------------------------
# Deck assembly
# ---------------------------------------------------------------------------

@pytest.fixture
def kit(tmp_path):
    """A corner header and a kit folder holding the case's standard cells."""
    library = tmp_path / "pdk" / "sky130A" / decks.LIBRARY
    library.parent.mkdir(parents=True)
    shutil.copy(CASES / "library.spice", library)
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path}/pdk/sky130A/libs.tech/combined/corners/tt.spice\n.param vdd=1.8\n")
    return header


def test_assemble_drops_signed_off_cells(kit, tmp_path):
    text = decks.assemble(CASES / "deck.sp", kit, CASES / "cells.spice", root=tmp_path)
    lines = text.splitlines()
    assert lines[0] == "model deck assembly case"
    assert lines[1] == f".include {kit}"
    assert lines[2] == f".include {CASES / 'cells.spice'}"
    assert "r1 IN OUT 1k" not in text
    assert ".subckt case_top VDD VSS IN OUT" in lines
    assert not any(line.lower().startswith(".include levels") for line in lines)


def test_assemble_takes_only_the_kit_cells_in_use(kit, tmp_path):
    text = decks.assemble(CASES / "deck.sp", kit, CASES / "cells.spice", root=tmp_path)
    assert ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X" in text
    assert ".subckt sky130_fd_sc_hd__inv_1" not in text


def test_assemble_places_the_project_root(kit, tmp_path):
    text = decks.assemble(CASES / "deck.sp", kit, CASES / "cells.spice", root=tmp_path)
    assert f'sim_args=["{tmp_path}/build/sar/quacol_sar.vvp"]' in text
    assert "$ROOT" not in text


def test_assemble_takes_a_drawn_block_from_the_netlist(kit, tmp_path):
    text = decks.assemble(CASES / "deck.sp", kit, CASES / "cells.spice", drawn=["CASE_LEAF"],
                          root=tmp_path)
    assert "r1 IN OUT 1k" not in text


def test_assemble_drawn_block_missing_from_the_netlist_fails(kit, tmp_path):
    # the deck's levels still define case_top, its schematic copy
    with pytest.raises(MeasureError, match="defines no case_top, a drawn block"):
        decks.assemble(CASES / "deck.sp", kit, CASES / "cells.spice",
                       drawn=["case_leaf", "case_top"], root=tmp_path)


def test_model_lists_every_drawn_block_of_the_configuration():
    config = tomllib.loads((ROOT / "signoff" / "quacol.toml").read_text())
    drawn = {cell["name"] for cell in config["cell"] if cell.get("layout")}
    assert set(model.DRAWN) == drawn
    bench = [b for b in config["bench"] if b["name"] == "model"][0]
    assert drawn <= set(bench["cell"])


def test_assemble_missing_include_fails(kit, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(MeasureError, match="nowhere.spice: no such file"):
        decks.assemble(deck, kit, CASES / "cells.spice", root=tmp_path)


def test_assemble_missing_netlist_fails(kit, tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        decks.assemble(CASES / "deck.sp", kit, tmp_path / "cells.spice", root=tmp_path)


def test_header_without_the_kit_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /somewhere/nokit/models.spice\n")
    with pytest.raises(MeasureError, match="no sky130A models"):
        decks.assemble(CASES / "deck.sp", header, CASES / "cells.spice", root=tmp_path)


def test_missing_kit_cell_fails():
    with pytest.raises(MeasureError, match="sky130_fd_sc_hd__nand2_1"):
        decks.subckt_blocks((CASES / "library.spice").read_text(), ["sky130_fd_sc_hd__nand2_1"])


def test_subckt_names_are_case_blind():
    assert decks.subckt_names(".SUBCKT Case_Leaf A B\n.ends\n") == {"case_leaf"}


# ---------------------------------------------------------------------------
# Frames
# ---------------------------------------------------------------------------

def test_order_holds_each_value_once_with_full_scale_jumps():
    assert sorted(column.ORDER) == list(range(17))
    assert column.ORDER[:2] == (0, 16)


def test_vectors_follow_the_order():
    lines = [line for line in column.vectors().splitlines() if not line.startswith("*")]
    assert len(lines) == 17
    for index, (line, k) in enumerate(zip(lines, column.ORDER)):
        time, *levels = line.split()
        assert float(time) == pytest.approx(0.0 if index == 0 else (column.eval_time(index) - 60) * 1e-9)
        assert [int(level[0]) for level in levels] == [activation(k) >> i & 1 for i in range(16)]
        assert sum(int(level[0]) for level in levels) == k


def test_vectors_reject_an_order_that_misses_a_value():
    with pytest.raises(MeasureError, match="each of 0 to 16"):
        column.vectors((0, 16, 8) + tuple(range(1, 8)) + tuple(range(9, 15)) + (14,))


def column_waves(code_of, vod_of=lambda k: 0.0, frames=None, shift_ns=0.0):
    order = column.ORDER if frames is None else frames
    end = column.eval_time(len(order) - 1) + 230
    times = [STEP_NS * i for i in range(int(end / STEP_NS) + 1)]
    waves = {name: [0.0] * len(times) for name in column.COLUMNS}
    waves["time"] = times
    for index, k in enumerate(order):
        start = column.eval_time(index) + shift_ns
        for i, t in enumerate(times):
            if start <= t < start + 87.5:
                waves["eval"][i] = VDD
            if start + 12.5 <= t < start + 75:
                waves["smpt"][i] = VDD
            if start <= t < start + 200:
                waves["vod"][i] = vod_of(k)
            if start + 212.5 <= t < start + 412.5:
                for bit, name in enumerate(column.COLUMNS[:5]):
                    waves[name][i] = VDD * (code_of(k) >> (4 - bit) & 1)
    return waves


def test_codes_known_answer():
    results = column.codes(column_waves(lambda k: 2 * k if k < 16 else 31, lambda k: 0.094 * (k - 8)), VDD)
    assert [results[k]["code"] for k in range(17)] == [2 * k for k in range(16)] + [31]
    assert [results[k]["vod"] for k in range(17)] == pytest.approx([0.094 * (k - 8) for k in range(17)])


def test_codes_bit_order():
    results = column.codes(column_waves(lambda k: 1 if k == 0 else 16), VDD)
    assert results[0]["code"] == 1
    assert results[5]["code"] == 16


def test_codes_late_frames_fail():
    with pytest.raises(MeasureError, match="planned"):
        column.codes(column_waves(lambda k: k, shift_ns=5.0), VDD)


def test_codes_missing_frame_fails():
    with pytest.raises(MeasureError, match="EVAL pulses"):
        column.codes(column_waves(lambda k: k, frames=column.ORDER[:16]), VDD)
