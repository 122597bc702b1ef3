# ---------------------------------------------------------------------------
# test_cdac_layout.py   Matching of the CDAC's unit arrays
# ---------------------------------------------------------------------------
# LVS merges parallel units and drops shorted dummies, so it cannot see the
# spread of bits 4 and 3, the dummy ring or the mirrored halves. These tests
# read them from the tables of the layout script.

import pytest

from layout_tables import script_table, tcl_list

SCRIPT = "layout/quacol_cdac.tcl"
UNITS = {"4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "F": 1}
SPREAD = ["4", "3"]


def grid(items):
    """Rows of a unit table, each a list of D or a bit, all of one length."""
    rows = [tcl_list(row) for row in items]
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError("unit table rows differ in length")
    for row in rows:
        for cell in row:
            if cell != "D" and cell not in UNITS:
                raise ValueError(f"unknown unit {cell}")
    return rows


def positions(rows, bit):
    return [(column, row) for row, cells in enumerate(rows)
            for column, cell in enumerate(cells) if cell == bit]


def centroid(cells):
    if not cells:
        raise ValueError("no units")
    return (sum(column for column, _ in cells) / len(cells),
            sum(row for _, row in cells) / len(cells))


def centre(rows):
    return ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)


def ring_gaps(rows):
    """Border positions that are not dummies, and inner positions that are."""
    last_row, last_column = len(rows) - 1, len(rows[0]) - 1
    gaps = []
    for row, cells in enumerate(rows):
        for column, cell in enumerate(cells):
            border = row in (0, last_row) or column in (0, last_column)
            if border != (cell == "D"):
                gaps.append((column, row))
    return gaps


def mirror(rows):
    return [list(reversed(cells)) for cells in rows]


def wiring(items):
    """Units joined to each bit's track, as {bit: [(column, row), ...]}."""
    if len(items) % 2:
        raise ValueError("odd number of elements in a wiring table")
    found = {}
    for bit, places in zip(items[::2], items[1::2]):
        if bit in found:
            raise ValueError(f"bit {bit} listed twice")
        pairs = [tcl_list(place) for place in tcl_list(places)]
        if any(len(pair) != 2 for pair in pairs):
            raise ValueError(f"bit {bit}: a place is not a column and a row")
        found[bit] = [(int(column), int(row)) for column, row in pairs]
    return found


def wiring_faults(rows, wired, tracks):
    """Units not wired exactly once to their own bit, or wired without a track."""
    faults = []
    count = {}
    for bit, places in wired.items():
        for column, row in places:
            count[(column, row)] = count.get((column, row), 0) + 1
            if rows[row][column] != bit:
                faults.append(f"unit at {column},{row} is {rows[row][column]}, wired to {bit}")
            elif bit not in tracks[column - 1]:
                faults.append(f"column {column} has no track for bit {bit}")
    for bit in UNITS:
        for place in positions(rows, bit):
            if count.get(place, 0) != 1:
                faults.append(f"unit {bit} at {place[0]},{place[1]} wired {count.get(place, 0)} times")
    return faults


def mirrored_wiring(wired, columns):
    return {bit: sorted((columns - 1 - column, row) for column, row in places)
            for bit, places in wired.items()}


def half(side):
    rows = grid(script_table(SCRIPT, f"units_{side}"))
    tracks = [tcl_list(column) for column in script_table(SCRIPT, f"tracks_{side}")]
    return rows, wiring(script_table(SCRIPT, f"wiring_{side}")), tracks


# ---------------------------------------------------------------------------
# The checks on made-up tables
# ---------------------------------------------------------------------------

SMALL = [["D", "D", "D", "D"],
         ["D", "4", "3", "D"],
         ["D", "3", "4", "D"],
         ["D", "D", "D", "D"]]


def test_centroid_known_answer():
    assert centroid([(1, 1), (2, 2)]) == (1.5, 1.5)
    assert centroid([(2, 4), (1, 1), (1, 1)]) == pytest.approx((4 / 3, 2.0))
    assert centroid([(1, 1), (1, 1), (2, 4)]) == pytest.approx((4 / 3, 2.0))
    assert centre(SMALL) == (1.5, 1.5)
    with pytest.raises(ValueError, match="no units"):
        centroid([])


def test_off_centre_bit_is_seen():
    shifted = [["D", "D", "D", "D"], ["D", "4", "4", "D"], ["D", "3", "3", "D"], ["D", "D", "D", "D"]]
    assert centroid(positions(shifted, "4")) == (1.5, 1.0)
    assert centroid(positions(shifted, "3")) == (1.5, 2.0)


def test_ring_gaps_known_answer():
    assert ring_gaps(SMALL) == []
    broken = [row[:] for row in SMALL]
    broken[0][2] = "4"
    broken[2][1] = "D"
    assert ring_gaps(broken) == [(2, 0), (1, 2)]


def test_grid_refuses_garbled_tables():
    with pytest.raises(ValueError, match="differ in length"):
        grid(["D D D", "D 4"])
    with pytest.raises(ValueError, match="unknown unit"):
        grid(["D X D"])
    with pytest.raises(ValueError, match="differ in length"):
        grid([])


def test_wiring_parse_and_faults():
    wired = wiring(["4", "{1 1} {2 2}", "3", "{2 1} {1 2}"])
    assert wired == {"4": [(1, 1), (2, 2)], "3": [(2, 1), (1, 2)]}
    tracks = [["4", "3"], ["3", "4"]]
    assert wiring_faults(SMALL, wired, tracks) == []

    dropped = {"4": [(1, 1)], "3": [(2, 1), (1, 2)]}
    assert "unit 4 at 2,2 wired 0 times" in wiring_faults(SMALL, dropped, tracks)
    swapped = {"4": [(1, 1), (2, 1)], "3": [(2, 2), (1, 2)]}
    faults = wiring_faults(SMALL, swapped, tracks)
    assert "unit at 2,1 is 3, wired to 4" in faults
    assert "unit at 2,2 is 4, wired to 3" in faults
    untracked = wiring_faults(SMALL, wired, [["4"], ["3", "4"]])
    assert "column 1 has no track for bit 3" in untracked


def test_wiring_refuses_garbled_tables():
    with pytest.raises(ValueError, match="odd number"):
        wiring(["4", "{1 1}", "3"])
    with pytest.raises(ValueError, match="not a column and a row"):
        wiring(["4", "{1 1 1}"])
    with pytest.raises(ValueError, match="listed twice"):
        wiring(["4", "{1 1}", "4", "{2 2}"])


def test_mirror_known_answer():
    assert mirror([["D", "4", "3"]]) == [["3", "4", "D"]]
    assert mirrored_wiring({"4": [(1, 2), (3, 1)]}, 5) == {"4": [(1, 1), (3, 2)]}


# ---------------------------------------------------------------------------
# The layout script's tables
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("side", ["P", "N"])
def test_units_and_ring(side):
    rows, _, _ = half(side)
    assert ring_gaps(rows) == []
    for bit, count in UNITS.items():
        assert len(positions(rows, bit)) == count, bit


@pytest.mark.parametrize("side", ["P", "N"])
@pytest.mark.parametrize("bit", SPREAD)
def test_spread_bits_centred(side, bit):
    rows, _, _ = half(side)
    cells = positions(rows, bit)
    assert centroid(cells) == pytest.approx(centre(rows))

    # The column gaps alternate, so the centroid on the chip sits at the
    # centre only if each column pairs with its mirror image.
    columns = len(rows[0])
    counts = [sum(1 for column, _ in cells if column == index) for index in range(columns)]
    assert counts == counts[::-1]
    gaps = [float(gap) for gap in script_table(SCRIPT, "gaps")]
    spacing = [gaps[index % len(gaps)] for index in range(columns - 1)]
    assert spacing == spacing[::-1]


@pytest.mark.parametrize("side", ["P", "N"])
def test_every_unit_wired_once(side):
    rows, wired, tracks = half(side)
    assert len(tracks) == len(rows[0]) - 2
    assert wiring_faults(rows, wired, tracks) == []


def test_halves_mirrored():
    rows_p, wired_p, tracks_p = half("P")
    rows_n, wired_n, tracks_n = half("N")
    assert rows_n == mirror(rows_p)
    assert mirrored_wiring(wired_p, len(rows_p[0])) == {bit: sorted(places) for bit, places in wired_n.items()}
    assert tracks_n == tracks_p[::-1]
    assert script_table(SCRIPT, "slices_N") == script_table(SCRIPT, "slices_P")[::-1]
