# ---------------------------------------------------------------------------
# test_feedback_layout.py   Placement tables of the feedback network layout
# ---------------------------------------------------------------------------

import pytest

from layout_tables import script_table, tcl_list

SCRIPT = "layout/quacol_feedback.tcl"
UNITS_PER_SIDE = 17
SIDES = {"BLP": "OUTN", "BLN": "OUTP"}
SWAP = {"BLP": "BLN", "BLN": "BLP", "OUTP": "OUTN", "OUTN": "OUTP"}


def pairs(table):
    if len(table) % 2:
        raise ValueError("table has an odd number of elements")
    return dict(zip(table[::2], table[1::2]))


def read_grid(table):
    values = {key: float(value) for key, value in pairs(table).items()}
    return int(values["columns"]), int(values["rows"])


def read_units(table):
    units = {}
    for name, spec in pairs(table).items():
        row, column, top, bottom = tcl_list(spec)
        units[name] = (int(row), int(column), top, bottom)
    return units


def read_straps(table):
    straps = []
    for spec in table:
        net, column, first, last, edge = tcl_list(spec)
        straps.append((net, int(column), int(first), int(last), int(edge)))
    return straps


def layout():
    grid = read_grid(script_table(SCRIPT, "grid"))
    return grid, read_units(script_table(SCRIPT, "units")), read_straps(script_table(SCRIPT, "straps"))


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

def mirror_errors(units, straps, rows):
    """Units and straps without a twin across the axis, nets swapped."""
    last = rows - 1
    slots = {(row, column, top, bottom) for row, column, top, bottom in units.values()}
    errors = [f"unit at row {row}, column {column} ({top}, {bottom})"
              for row, column, top, bottom in slots
              if (last - row, column, SWAP[top], SWAP[bottom]) not in slots]
    shapes = {(net, column, min(first, last_row), max(first, last_row), edge)
              for net, column, first, last_row, edge in straps}
    errors += [f"{net} strap in column {column}" for net, column, low, high, edge in shapes
               if (SWAP[net], column, last - high, last - low, last - edge) not in shapes]
    return sorted(errors)


def strap_errors(units, straps):
    """Input straps over or beside a plate of the output on their own side."""
    errors = []
    for net, column, first, last, edge in straps:
        low, high = min(first, last, edge), max(first, last, edge)
        own = SWAP[SIDES[net]]
        for name, (row, unit_column, top, bottom) in units.items():
            if bottom == own and abs(unit_column - column) <= 1 and low - 1 <= row <= high + 1:
                errors.append(f"{net} strap in column {column} at {name} ({bottom})")
    return errors


def edge_units(units, columns, rows):
    """Units with a neighbour slot outside the array."""
    return sorted(name for name, (row, column, _, _) in units.items()
                  if row in (0, rows - 1) or column in (0, columns - 1))


# ---------------------------------------------------------------------------
# The drawn tables
# ---------------------------------------------------------------------------

def test_each_side_has_its_units():
    (columns, rows), units, _ = layout()
    for top, bottom in SIDES.items():
        assert sum(1 for u in units.values() if u[2:] == (top, bottom)) == UNITS_PER_SIDE
    assert len(units) == 2 * UNITS_PER_SIDE
    slots = [u[:2] for u in units.values()]
    assert len(set(slots)) == len(slots)
    assert all(0 <= row < rows and 0 <= column < columns for row, column in slots)


def test_sides_mirror():
    (_, rows), units, straps = layout()
    assert mirror_errors(units, straps, rows) == []


def test_no_input_strap_near_its_own_side_output():
    _, units, straps = layout()
    assert strap_errors(units, straps) == []


def test_every_unit_has_eight_neighbours():
    (columns, rows), units, _ = layout()
    assert edge_units(units, columns, rows) == []


def test_every_unit_is_on_a_strap_of_its_input():
    _, units, straps = layout()
    for name, (row, column, top, _) in units.items():
        assert any(net == top and strap_column == column and min(a, b) <= row <= max(a, b)
                   for net, strap_column, a, b, _ in straps), name


# ---------------------------------------------------------------------------
# The checks against broken tables
# ---------------------------------------------------------------------------

def test_unit_on_its_own_output_is_caught():
    (_, rows), units, straps = layout()
    row, column, top, _ = units["CFP16"]
    units["CFP16"] = (row, column, top, "OUTP")
    assert mirror_errors(units, straps, rows)
    assert any("CFP16" in error for error in strap_errors(units, straps))


def test_unmirrored_strap_is_caught_on_either_side():
    (_, rows), units, straps = layout()
    for index, (net, column, first, last, edge) in enumerate(straps):
        if column == 3:
            broken = list(straps)
            broken[index] = (net, column, first, last + (1 if net == "BLP" else -1), edge)
            assert mirror_errors(units, broken, rows)


def test_interleaved_sides_are_caught():
    _, units, straps = layout()
    row_p, column_p, *_ = units["CFP13"]
    row_n, column_n, *_ = units["CFN13"]
    units["CFP13"] = (row_n, column_n, "BLP", "OUTN")
    units["CFN13"] = (row_p, column_p, "BLN", "OUTP")
    assert strap_errors(units, straps)


def test_unit_on_the_array_edge_is_caught():
    (columns, rows), units, _ = layout()
    row, _, top, bottom = units["CFP0"]
    units["CFP0"] = (row, 0, top, bottom)
    assert edge_units(units, columns, rows) == ["CFP0"]


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        read_units(["CFP0", "1 1 BLP"])
    with pytest.raises(ValueError):
        read_straps(["BLP 1 1 2"])
    with pytest.raises(ValueError):
        pairs(["CFP0"])
    with pytest.raises(ValueError):
        script_table(SCRIPT, "no_such_table")
