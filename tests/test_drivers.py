import dataclasses

import pytest

from peral import cells
from peral.study import drivers


def row(label, tpd, leakage, power=0.9, tpd_ss=None):
    corner = {"tpd": tpd, "power": power, "leakage": leakage}
    return label, {"tt": dict(corner), "ss": dict(corner, tpd=tpd if tpd_ss is None else tpd_ss)}


@pytest.mark.parametrize("order", [1, -1])
def test_least_leaky_that_meets_wins_in_either_order(order):
    rows = [row("leaky", 1.0, 0.8), row("frugal", 1.2, 0.5), row("slow", 1.3, 0.4)][::order]
    assert drivers.choose(rows) == "frugal"


@pytest.mark.parametrize("figure, limit", [("tpd", 1.25), ("power", 1.2), ("leakage", 1.0)])
def test_each_row_at_its_limit_is_kept_and_just_past_it_is_dropped(figure, limit):
    label, by_corner = row("a", 1.0, 0.5)
    by_corner["ss"][figure] = limit
    assert drivers.choose([(label, by_corner)]) == "a"
    by_corner["ss"][figure] = limit + 1e-4
    assert drivers.choose([(label, by_corner)]) is None


def test_a_miss_at_tt_alone_drops_a_candidate():
    label, by_corner = row("a", 1.0, 0.5)
    by_corner["tt"]["tpd"] = 1.2501
    assert drivers.choose([(label, by_corner)]) is None


def test_library_drivers_are_listed_candidates():
    for name, (_, listed) in drivers.DRIVERS.items():
        assert any(drivers.same_cell(candidate.cell, cells.CELLS[name]) for candidate in listed), name


def test_one_finger_apart_is_not_the_same_cell():
    other = dataclasses.replace(cells.INV_4, fingers=3)
    assert not drivers.same_cell(other, cells.INV_4)
    assert drivers.same_cell(dataclasses.replace(cells.INV_4, name="x"), cells.INV_4)


def test_missing_kit_netlist_fails(tmp_path):
    with pytest.raises(drivers.DriverError, match="extract-kit"):
        drivers.study(tmp_path, extracted=tmp_path)


def test_wide_gate_delay_limit_is_its_own_row():
    limits = drivers.CELL_LIMITS["peral_a222oi_1"]
    label, by_corner = row("a", 1.5, 0.5)
    assert drivers.choose([(label, by_corner)], limits) == "a"
    assert drivers.choose([(label, by_corner)]) is None
    by_corner["ss"]["tpd"] = 1.5001
    assert drivers.choose([(label, by_corner)], limits) is None


def test_kit_cell_is_benched_with_its_own_pins():
    assert drivers.kit_description("peral_a222oi_1").inputs == ("A1", "A2", "B1", "B2", "C1")
    assert drivers.kit_description("peral_inv_4") is cells.INV_4
