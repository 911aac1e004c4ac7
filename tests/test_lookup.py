# ----------------------------------------------------------------------
# test_lookup.py  Table lookups at and past their range edges
# ----------------------------------------------------------------------

import pytest

from eisdrive.characterisation import lookup

STEP = 1e-6


@pytest.fixture(scope="module")
def table(built):
    return built[1]["tt"]["sg13_lv_nmos"]


def edges(table):
    low_l, high_l = float(table.lengths_um[0]), float(table.lengths_um[-1])
    low_g, high_g = float(table.vgs[0]), float(table.vgs[-1])
    low_d, high_d = float(table.vds[0]), float(table.vds[-1])
    low_b, high_b = float(table.vsb[0]), float(table.vsb[-1])
    middle = (1.0, 0.6, 0.6, 0.2)
    return [
        ("L", 0, low_l, -1), ("L", 0, high_l, +1),
        ("VGS", 1, low_g, -1), ("VGS", 1, high_g, +1),
        ("VDS", 2, low_d, -1), ("VDS", 2, high_d, +1),
        ("VSB", 3, low_b, -1), ("VSB", 3, high_b, +1),
    ], middle


@pytest.mark.parametrize("edge", range(8))
def test_just_inside_each_edge_is_answered(table, edge):
    cases, middle = edges(table)
    name, axis, value, outward = cases[edge]
    point = list(middle)
    point[axis] = value - outward * STEP
    assert table.at("ids", *point) > 0
    point[axis] = value
    assert table.at("ids", *point) > 0


@pytest.mark.parametrize("edge", range(8))
def test_just_outside_each_edge_is_refused(table, edge):
    cases, middle = edges(table)
    name, axis, value, outward = cases[edge]
    point = list(middle)
    point[axis] = value + outward * STEP
    with pytest.raises(lookup.OutOfRange) as caught:
        table.at("ids", *point)
    assert f"{name} = " in str(caught.value) and "outside the table's" in str(caught.value)


def test_unknown_quantity_is_refused(table):
    with pytest.raises(lookup.OutOfRange, match="no quantity 'gmb'"):
        table.at("gmb", 1.0, 0.6, 0.6)


@pytest.mark.parametrize("lengths", [(0.35, 2.0), (2.0, 0.35)])
def test_longer_device_carries_less_current(table, lengths):
    # both orders of two unequal lengths, so that a reversed L axis shows
    first, second = (table.at("ids", l_um, 0.6, 0.6) for l_um in lengths)
    assert (first > second) == (lengths[0] < lengths[1])
    ratio = max(first, second) / min(first, second)
    assert 2 < ratio < 8


def test_gm_id_range_edges(table):
    low, high, _ = table.gm_id_range(1.0, 0.3)
    assert table.vgs_for(high * (1 - 1e-9), 1.0, 0.3) > 0
    assert table.vgs_for(low * (1 + 1e-9), 1.0, 0.3) == pytest.approx(float(table.vgs[-1]), abs=1e-3)
    for outside in (high * 1.001, low * 0.999):
        with pytest.raises(lookup.OutOfRange, match="gm/ID = .* is outside"):
            table.vgs_for(outside, 1.0, 0.3)


def test_gm_id_falls_with_gate_voltage(table):
    # strong inversion lies above the weak-inversion plateau
    assert table.vgs_for(8.0, 1.0, 0.3) > table.vgs_for(15.0, 1.0, 0.3) > table.vgs_for(22.0, 1.0, 0.3)
    assert table.by_gm_id("gm_id", 12.0, 1.0, 0.3) == pytest.approx(12.0, rel=1e-4)


def test_current_lookup_inverts_the_table(table):
    vgs = table.vgs_for_current(0.3e-6, 0.5, 1.0, 0.3, 0.1)
    assert table.at("ids", 1.0, vgs, 0.3, 0.1) * 0.5 / table.w_um == pytest.approx(0.3e-6, rel=1e-5)
    with pytest.raises(lookup.OutOfRange, match="0.1 A in W = 0.5 um is outside"):
        table.vgs_for_current(0.1, 0.5, 1.0, 0.3)


def test_reverse_bias_raises_the_threshold(table):
    # both orders of two unequal source-bulk voltages
    for low, high in ((0.0, 0.3), (0.3, 0.0)):
        first, second = table.at("vth", 1.0, 0.6, 0.6, low), table.at("vth", 1.0, 0.6, 0.6, high)
        assert (first < second) == (low < high)
