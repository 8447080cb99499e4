# ==============================================================================
# test_ground.py
# Tests of the vss path estimates of the blocks and the core
# ==============================================================================

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import buffer
import core
import lna
import shapes


def worst(paths):
    return max(ohms for _, ohms in paths)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def test_strap_squares():
    assert lna.strap(100.0, met3=10.0) == pytest.approx(0.47)
    assert lna.strap(100.0, met3=10.0, met4=10.0) == pytest.approx(0.235)
    assert lna.strap(100.0, met2=10.0) == pytest.approx(1.25)


def test_via_array_floor():
    assert lna.array("via", 10) == pytest.approx(0.45)
    assert lna.array("via", 300) == pytest.approx(lna.VIA_ARRAY_OHMS)


def test_parallel():
    assert lna.parallel(1.0, 3.0) == pytest.approx(0.75)
    assert lna.parallel(3.0, 1.0) == pytest.approx(0.75)


# ------------------------------------------------------------------------------
# Drawn mesh
# ------------------------------------------------------------------------------

def test_every_ring_and_plate_is_listed():
    names = [name for name, _ in lna.ground_paths()]
    for ring in ("M1", "M2a", "M2b", "Msel", "Mbleed_off", "Mshunt", "Mlow"):
        assert f"{ring} ring" in names
    for plate in ("Cvcas", "Csel", "Crange1", "Crange2", "Crange3", "Cvgate"):
        assert f"{plate} plate" in names
    assert len(names) == len(set(names))


def test_worst_path_under_one_ohm():
    paths = lna.ground_paths()
    assert all(ohms > 0 for _, ohms in paths)
    assert worst(paths) < 1.0


def test_narrowed_link_goes_over_one_ohm():
    assert worst(lna.ground_paths({"link": 0.3})) > 1.0


def test_narrower_strap_costs_more():
    drawn = dict(lna.ground_paths())
    narrowed = dict(lna.ground_paths({"rail": 2.0}))
    assert narrowed["Cvgate plate"] > drawn["Cvgate plate"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unknown_strap_fails():
    with pytest.raises(KeyError):
        lna.ground_paths({"rial": 2.0})


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan")])
def test_bad_width_fails(width):
    with pytest.raises(ValueError):
        lna.ground_paths({"rail": width})


# ------------------------------------------------------------------------------
# Shared estimate parts
# ------------------------------------------------------------------------------

def test_fill_cuts_known_box():
    assert shapes.fill_cuts("met1", "met2", 0.0, 0.0, 1.0, 0.6) == 6
    assert shapes.fill_cuts("met1", "met2", 0.0, 0.0, 0.6, 1.0) == 6
    assert shapes.fill_cuts("li", "met1", 0.0, 0.0, 30.0, 0.17) == 0


def test_array_ohms():
    assert shapes.array_ohms("li", "met1", 3) == pytest.approx(3.1)
    assert shapes.array_ohms("li", "met1", 300) == pytest.approx(shapes.ARRAY_FLOOR)
    with pytest.raises(ValueError):
        shapes.array_ohms("met1", "met2", 0)


def test_strap_ohms_with_met5():
    assert shapes.strap_ohms(100.0, met5=10.0) == pytest.approx(0.285)
    assert shapes.strap_ohms(100.0, met3=10.0, met5=10.0) == pytest.approx(100.0 / (10 / 0.047 + 10 / 0.0285))


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan")])
def test_strap_ohms_bad_width_fails(width):
    with pytest.raises(ValueError):
        shapes.strap_ohms(10.0, met3=width)


def test_strap_ohms_bad_length_fails():
    with pytest.raises(ValueError):
        shapes.strap_ohms(-1.0, met3=1.0)


def test_parallel_ohms():
    assert shapes.parallel_ohms(1.0, 3.0) == pytest.approx(0.75)
    assert shapes.parallel_ohms(3.0, 1.0) == pytest.approx(0.75)


# ------------------------------------------------------------------------------
# Buffer
# ------------------------------------------------------------------------------

def test_buffer_lists_every_ring_and_plate():
    names = [name for name, _ in buffer.ground_paths()]
    assert sorted(names) == ["Cvfollow plate", "Cvsink plate", "Ms ring", "Rfg ring"]


def test_buffer_paths():
    paths = dict(buffer.ground_paths())
    assert all(0 < ohms < 1.0 for ohms in paths.values())
    assert paths["Cvsink plate"] > paths["Cvfollow plate"]


def test_fewer_contacts_cost_more():
    box = (0.0, 0.0, 30.0, 0.6)
    assert buffer.tie_ohms(6, box) > buffer.tie_ohms(60, box)
    assert buffer.tie_ohms(6, box) == pytest.approx(9.3 / 6 + 2 * shapes.ARRAY_FLOOR)


# ------------------------------------------------------------------------------
# Core, on blocks of known size
# ------------------------------------------------------------------------------
# Stand-in blocks: the LNA's vss pin 160 um up its east edge, the trim
# array's and the buffer's on their south edges.

def box_cell(name, width, height):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width, height)))
    return cell


@pytest.fixture
def plan():
    return core.Plan(box_cell("lna", 200.0, 250.0), {"vss": ("met3", (199.5, 160.0))},
                     box_cell("trim_array", 240.0, 150.0), {"vss": ("met3", (60.0, 0.5))},
                     box_cell("buffer", 280.0, 100.0), {"vss": ("met3", (270.0, 0.5))})


def test_core_column_known_answer(plan):
    three = 1 / (2 / 0.047 + 1 / 0.0285)
    drop = 1.0 + 160.0 - core.SOUTH_STRAP / 2
    column = core.VSS_COLUMN[1] - core.VSS_COLUMN[0]
    x = plan.track(sum(core.VSS_COLUMN) / 2)
    assert plan.vss_paths(label_x=x)["lna"] == pytest.approx(drop * three / column)


def test_core_strap_known_answer(plan):
    three = 1 / (2 / 0.047 + 1 / 0.0285)
    pin_x = plan.trim_pins["vss"][1][0]
    assert plan.vss_paths(label_x=pin_x)["trim_array"] == pytest.approx(0.0)
    ohms = plan.vss_paths(label_x=pin_x + 100.0)["trim_array"]
    assert ohms == pytest.approx(100.0 * three / core.SOUTH_STRAP)


def test_core_paths_grow_away_from_their_foot(plan):
    feet = {block: x for block, (_, x) in plan.feet().items()}
    west = plan.vss_paths(label_x=feet["lna"])
    east = plan.vss_paths(label_x=feet["buffer"])
    assert west["lna"] < east["lna"]
    assert east["buffer"] < west["buffer"]


def test_core_label_is_where_the_worst_is_least(plan):
    block_worst = {block: max((ohms for _, ohms in paths), default=0.0)
                   for block, paths in core.block_paths().items()}

    def worst_at(x):
        return max(block_worst[block] + ohms for block, ohms in plan.vss_paths(label_x=x).items())

    best = plan.vss_label_x()
    assert worst_at(best) <= worst_at(best - 20.0)
    assert worst_at(best) <= worst_at(best + 20.0)


def test_narrower_core_straps_cost_more(plan):
    drawn = dict(plan.ground_paths())
    assert dict(plan.ground_paths({"column": 4.0}))["lna Msel ring"] > drawn["lna Msel ring"]
    assert dict(plan.ground_paths({"strip": 4.0}))["buffer Ms ring"] > drawn["buffer Ms ring"]
    assert dict(plan.ground_paths({"strap": 2.0}))["trim_array vss pin"] >= drawn["trim_array vss pin"]


def test_unknown_core_strap_fails(plan):
    with pytest.raises(KeyError):
        plan.ground_paths({"colum": 4.0})


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan")])
def test_bad_core_width_fails(plan, width):
    with pytest.raises(ValueError):
        plan.ground_paths({"strip": width})


# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# The blocks are drawn with Magic's generators, as make layout draws them.

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    lna_cell, lna_pins, trim, trim_pins, buffer_cell, buffer_pins, _ = core.blocks(tmp_path_factory.mktemp("core"))
    return core.Plan(lna_cell, lna_pins, trim, trim_pins, buffer_cell, buffer_pins)


def test_drawn_core_lists_every_block_path(drawn):
    names = [name for name, _ in drawn.ground_paths()]
    assert len(names) == len(lna.ground_paths()) + len(buffer.ground_paths()) + 1
    assert "trim_array vss pin" in names
    assert len(names) == len(set(names))


def test_drawn_core_worst_path_under_one_ohm(drawn):
    paths = drawn.ground_paths()
    assert all(ohms > 0 for _, ohms in paths)
    assert worst(paths) < 1.0


def test_drawn_core_narrow_strap_goes_over_one_ohm(drawn):
    assert worst(drawn.ground_paths({"strap": 1.0, "column": 1.0})) > 1.0
