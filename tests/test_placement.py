# ----------------------------------------------------------------------
# test_placement.py  Pair sites of the output array and their rules
# ----------------------------------------------------------------------

import pytest

from conftest import DESIGNS
from eisdrive.layout import placement
from eisdrive.layout.placement import DUMMY, Placement, PlacementError
from eisdrive.schematic import sheets
from eisdrive.sizing import chooser, floorplan, record as sizing_record

PITCH = (1370, 2060)
RECORD = DESIGNS.parent / "views" / "sizing" / "stepsine.toml"
WIDE = (10 ** 6, 10 ** 6)


def sites(pair_rows, pitch=PITCH):
    """A placement from pair rows of branch numbers, bottom row first."""
    units = []
    for row in pair_rows:
        units += [tuple(row), tuple(row)]
    return Placement(tuple(units), pitch)


# ---------------------------------------------------------------- rules

def test_pair_of_two_branches_is_refused():
    good = sites([[1, 2, 1]])
    placement.check(good, [4, 2], WIDE)
    units = list(good.units)
    units[1] = (1, 1, 1)
    with pytest.raises(PlacementError, match="joins branches 2 and 1 in one source row"):
        placement.check(Placement(tuple(units), PITCH), [6, 0], WIDE)


@pytest.mark.parametrize("tolerance, passes", [((1370, 2060), True), ((1365, 2060), False)])
def test_centroid_at_the_x_tolerance(tolerance, passes):
    # one pair one column right of the centre is 1370 nm off
    grid = sites([[DUMMY, DUMMY, 1]])
    if passes:
        placement.check(grid, [2], tolerance)
    else:
        with pytest.raises(PlacementError, match="branch 1: centroid x is \\+1370.0 nm"):
            placement.check(grid, [2], tolerance)


@pytest.mark.parametrize("tolerance, passes", [((1370, 2060), True), ((1370, 2055), False)])
def test_centroid_at_the_y_tolerance(tolerance, passes):
    # pairs in the centre row and the one above are half a pair row, 2060 nm, off
    grid = sites([[DUMMY], [1], [1]])
    if passes:
        placement.check(grid, [4], tolerance)
    else:
        with pytest.raises(PlacementError, match="branch 1: centroid y is \\+2060.0 nm"):
            placement.check(grid, [4], tolerance)


def test_six_branches_in_a_pair_row_pass_and_seven_are_refused():
    placement.check(sites([[1, 2, 3, 4, 5, 6, DUMMY]]), [2] * 6, WIDE)
    with pytest.raises(PlacementError, match="holds 7 branches"):
        placement.check(sites([[1, 2, 3, 4, 5, 6, 7]]), [2] * 7, WIDE)


def test_even_pair_rows_are_refused():
    with pytest.raises(PlacementError, match="2 pair rows; the array needs an odd number"):
        placement.check(sites([[1], [1]]), [4], WIDE)
    with pytest.raises(PlacementError, match="odd number"):
        placement.place([4] * 16, 6, 23, PITCH)


def test_empty_site_and_wrong_counts_are_refused():
    with pytest.raises(PlacementError, match="is empty, which splits the source row"):
        placement.check(sites([[1, None, 1]]), [4], WIDE)
    with pytest.raises(PlacementError, match="branch 1 has 4 units placed, not 6"):
        placement.check(sites([[1, DUMMY, 1]]), [6], WIDE)


def test_largest_branch_outside_the_central_rows_is_refused():
    # branch 1 is the largest and fits the centre row, so a pair of it in an outer row is refused
    placement.check(sites([[2, DUMMY, DUMMY], [1, 1, 1], [2, DUMMY, DUMMY]]), [6, 4], WIDE)
    with pytest.raises(PlacementError, match="pair row 1 holds largest branches \\[1\\] outside the central 1"):
        placement.check(sites([[1, DUMMY, DUMMY], [1, 1, 2], [2, DUMMY, DUMMY]]), [6, 4], WIDE)


# ---------------------------------------------------------------- placer

def test_design_counts_place_within_every_rule():
    sizes, widths, _, data = sizing_record.read(RECORD)
    unit = sheets.unit(sizes, widths)
    counts = list(sizes.counts)
    grid = placement.place(counts, data["floorplan"]["pair_rows"], data["floorplan"]["columns"], unit.pitch)
    placement.check(grid, counts, unit.pitch)
    most = max(len(set(row) - {DUMMY}) for row in grid.pairs())
    assert most <= 5
    assert sum(row.count(DUMMY) for row in grid.pairs()) == data["floorplan"]["spare_pairs"]


def test_a_larger_count_set_places():
    counts = list(chooser.choose(368).counts)
    rows, columns = floorplan.array_shape(sum(counts) // 2, (PITCH[0] / 1000, PITCH[1] / 1000))
    placement.check(placement.place(counts, rows, columns, PITCH), counts, PITCH)


def test_odd_counts_and_even_columns_are_refused():
    with pytest.raises(PlacementError, match="must be even"):
        placement.place([3] + [4] * 15, 7, 23, PITCH)
    with pytest.raises(PlacementError, match="22 columns"):
        placement.place([4] * 16, 7, 22, PITCH)


@pytest.mark.parametrize("columns", [4, 6])
def test_even_columns_in_a_pair_row_are_refused(columns):
    with pytest.raises(PlacementError, match=f"^{columns} columns in a pair row; the row needs an odd number"):
        placement.place_row({1: 2, 2: 1}, columns, {}, {1: 2, 2: 1})


def test_odd_columns_in_a_pair_row_place():
    # branch 2's odd pair takes the centre, branch 1 the next sites out, a dummy pair the ends
    assert placement.place_row({1: 2, 2: 1}, 5, {}, {1: 2, 2: 1}) == [DUMMY, 1, 2, 1, DUMMY]


def test_map_lists_every_site_top_row_first():
    counts = [4, 2]
    text = placement.text(sites([[2, 1, DUMMY], [1, 1, DUMMY], [DUMMY] * 3]), counts, "record.toml")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by eisdrive layout from record.toml")
    assert lines[2:5] == [" 3  -- -- --", " 2  01 01 --", " 1  02 01 --"]


@pytest.mark.xfail(strict=True, reason="listed miss in signoff/pending (eisdrive:stepsine:placement_small): the "
                                       "search finds no split of the 188-unit set over 5 pair rows of 19 sites")
def test_the_least_budget_count_set_places():
    # 188 units is the set that the least device budget (1044) sizes; a split exists, since a
    # general integer program finds one, but the search's ways miss it
    counts = list(chooser.choose(188).counts)
    placement.check(placement.place(counts, 5, 19, PITCH), counts, PITCH)
