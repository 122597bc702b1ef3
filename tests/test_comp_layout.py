# ---------------------------------------------------------------------------
# test_comp_layout.py   Matching of the comparator's placement
# ---------------------------------------------------------------------------
# LVS merges parallel fingers and drops shorted dummies, so it cannot see
# the common centroid, the dummies or the mirrored pairs. These tests read
# them from the placement tables of the layout script.

import pytest

from layout_tables import script_table

SCRIPT = "layout/quacol_comp.tcl"
MIRRORED = {
    "latch": [("M3", "M4"), ("M5", "M6")],
    "resets": [("MR1", "MR2"), ("MR3", "MR4")],
    "resistors": [("RP", "RN")],
}


def placements(table):
    """(device, x) pairs of a placement table, in order."""
    items = script_table(SCRIPT, table)
    if len(items) % 2:
        raise ValueError(f"{table}: odd number of elements")
    return [(name, float(x)) for name, x in zip(items[::2], items[1::2])]


def axis():
    return dict(placements("floorplan"))["centre"]


def centroid(fingers, device):
    xs = [x for name, x in fingers if name == device]
    if not xs:
        raise ValueError(f"no finger of {device}")
    return sum(xs) / len(xs)


def mirror_error(table, left, right, centre):
    """Distance of the right device from the mirror image of the left one about the axis."""
    found = dict(placements(table)) if isinstance(table, str) else dict(table)
    return abs(found[left] + found[right] - 2 * centre)


# ---------------------------------------------------------------------------
# The checks on made-up tables
# ---------------------------------------------------------------------------

def test_centroid_known_answer():
    fingers = [("A", 1.0), ("B", 2.0), ("B", 3.0), ("A", 4.0), ("A", 6.0)]
    assert centroid(fingers, "A") == pytest.approx(11.0 / 3)
    assert centroid(fingers, "B") == pytest.approx(2.5)
    with pytest.raises(ValueError, match="no finger"):
        centroid(fingers, "C")


@pytest.mark.parametrize("left, right, error", [
    (8.0, 15.0, 0.0), (8.0, 15.2, 0.2), (15.2, 8.0, 0.2), (7.9, 15.0, 0.1),
])
def test_mirror_error_known_answer(left, right, error):
    assert mirror_error([("L", left), ("R", right)], "L", "R", 11.5) == pytest.approx(error)


# ---------------------------------------------------------------------------
# Input pair
# ---------------------------------------------------------------------------

def test_pair_has_dummies_at_both_ends_only():
    fingers = placements("pair")
    names = [name for name, _ in fingers]
    assert names[0] == "dummy" and names[-1] == "dummy"
    assert "dummy" not in names[1:-1]
    xs = [x for _, x in fingers]
    assert xs == sorted(xs)


def test_pair_devices_have_equal_fingers():
    names = [name for name, _ in placements("pair")]
    assert names.count("M1") == names.count("M2") == 8
    assert set(names) == {"dummy", "M1", "M2"}


def test_pair_centroids_on_the_axis():
    fingers = placements("pair")
    centre = axis()
    assert centroid(fingers, "M1") == pytest.approx(centre, abs=1e-6)
    assert centroid(fingers, "M2") == pytest.approx(centre, abs=1e-6)


def test_pair_mirrors_each_device_onto_the_other():
    # The wiring is drawn mirror-symmetric, so XA meets what XB meets only
    # if every M1 finger has an M2 finger at its mirror image.
    fingers = placements("pair")
    centre = axis()
    by_x = {round(x, 6): name for name, x in fingers}
    for name, x in fingers:
        image = by_x.get(round(2 * centre - x, 6))
        assert image is not None, f"no finger at the mirror image of {name} at {x}"
        expected = {"M1": "M2", "M2": "M1", "dummy": "dummy"}[name]
        assert image == expected


# ---------------------------------------------------------------------------
# Latch, resets and kickback resistors
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("table, left, right",
                         [(table, left, right) for table, pairs in MIRRORED.items() for left, right in pairs])
def test_pairs_mirror_about_the_axis(table, left, right):
    found = dict(placements(table))
    centre = axis()
    assert found[left] < centre < found[right]
    assert mirror_error(table, left, right, centre) == pytest.approx(0.0, abs=1e-6)


def test_axis_is_the_middle_of_the_cell():
    plan = dict(placements("floorplan"))
    assert plan["centre"] == pytest.approx(plan["width"] / 2)
