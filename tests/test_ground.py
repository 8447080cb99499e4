# ==============================================================================
# test_ground.py
# Tests of the vss path estimates of the blocks and the core
# ==============================================================================

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import buffer
import core
import lna
import shapes
import trim_array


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
# Trim array
# ------------------------------------------------------------------------------

def test_trim_lists_every_ring_and_plate():
    instances = re.findall(r"^X(\w+)", (ROOT / "spice" / "trim_array.spice").read_text(), re.M)
    expected = ([f"{name} {unit} ring" for name in instances if name.startswith("pair")
                 for unit in ("feedback", "shunt")]
                + [f"{name} ring" for name in instances if name.startswith("Rline")]
                + [f"{name} plate" for name in instances if name.startswith("C")])
    names = [name for name, _ in trim_array.ground_paths()]
    assert len(expected) == 66
    assert sorted(names) == sorted(expected)


def test_trim_feedback_ring_known_answer():
    strip_side = 9.3 / 21 + 4.5 / 12 + 3.41 / 8
    side = 9.3 / 8 + 4.5 / 10 + 3.41 / 8
    ring = 1 / (1 / strip_side + 2 / side)
    band = (64.0 - 6.12) * 0.047 / (2 * 7.2)
    assert dict(trim_array.ground_paths())["pair3a feedback ring"] == pytest.approx(ring + band)


def test_trim_shunt_ring_known_answer():
    strip_side = 9.3 / 21 + 4.5 / 12 + 3.41 / 8
    side = 9.3 / 26 + 4.5 / 20 + 3.41 / 16
    ring = 1 / (1 / strip_side + 2 / side)
    north = (73.4 - 6.12) * 0.047 / 10.32
    trunk = (50.0 + 10.32 / 2 - 7.2) * 0.047 / (2 * 50.5)
    band = (73.4 - 64.0) * 0.047 / (2 * 7.2)
    assert dict(trim_array.ground_paths())["pair3a shunt ring"] == pytest.approx(ring + north + trunk + band)


def test_trim_worst_path_under_one_ohm():
    paths = trim_array.ground_paths()
    assert all(ohms > 0 for _, ohms in paths)
    assert worst(paths) < 1.0


def test_trim_narrowed_band_goes_over_one_ohm():
    assert worst(trim_array.ground_paths({"band": 1.0})) > 1.0


def test_trim_narrower_straps_cost_more():
    drawn = dict(trim_array.ground_paths())
    north = dict(trim_array.ground_paths({"north": 5.0}))
    assert north["pair3a shunt ring"] > drawn["pair3a shunt ring"]
    assert north["pair3a feedback ring"] == pytest.approx(drawn["pair3a feedback ring"])
    assert dict(trim_array.ground_paths({"trunk": 10.0}))["Rline3 ring"] > drawn["Rline3 ring"]
    assert dict(trim_array.ground_paths({"field": 10.0}))["Cshunt20 plate"] > drawn["Cshunt20 plate"]


def test_trim_unknown_strap_fails():
    with pytest.raises(KeyError):
        trim_array.ground_paths({"bnad": 2.0})


@pytest.mark.parametrize("width", [0.0, -1.0, float("nan")])
def test_trim_bad_width_fails(width):
    with pytest.raises(ValueError):
        trim_array.ground_paths({"north": width})


# The drawn cuts of pair3a's feedback ring, against the ties the estimate counts

@pytest.fixture(scope="module")
def trim_cell(tmp_path_factory):
    cell, _ = trim_array.trim_array(tmp_path_factory.mktemp("trim_array"))
    return cell


def cuts_in(cell, name, box):
    number, datatype = shapes.LAYERS[name]
    x0, y0, x1, y1 = box
    centres = set()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (a, b), (c, d) = polygon.bounding_box()
        x, y = round((a + c) / 2, 3), round((b + d) / 2, 3)
        if x0 < x < x1 and y0 < y < y1:
            centres.add((x, y))
    return len(centres)


def test_drawn_trim_ties_match_the_estimate(trim_cell):
    x_left = 2 * trim_array.PITCH
    bottom = trim_array.FEEDBACK_RING_Y
    top = bottom + trim_array.FEEDBACK_RING
    strip_side, west_side, _ = trim_array.switch_ties(trim_array.FEEDBACK_RING)
    regions = ((strip_side, (x_left + 0.31, top - 0.3, x_left + trim_array.PITCH - 0.31, top + 0.75)),
               (west_side, (x_left - 0.35, bottom - 0.2, x_left + 0.35, top + 0.45)))
    for tie, region in regions:
        for (lower, upper), tie_boxes in tie.items():
            name = shapes.CUTS[(lower, upper)][0]
            counted = sum(shapes.fill_cuts(lower, upper, *box) for box in tie_boxes)
            assert counted > 0
            assert cuts_in(trim_cell, name, region) == counted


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
    trim_ring = "trim_array pair3a feedback ring"
    assert dict(plan.ground_paths({"strap": 2.0}))[trim_ring] >= drawn[trim_ring]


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
    blocks = (lna, trim_array, buffer)
    assert len(names) == sum(len(block.ground_paths()) for block in blocks)
    assert "trim_array pair3a feedback ring" in names
    assert len(names) == len(set(names))


def test_drawn_core_worst_path_under_one_ohm(drawn):
    paths = drawn.ground_paths()
    assert all(ohms > 0 for _, ohms in paths)
    assert worst(paths) < 1.0


def test_drawn_core_narrow_strap_goes_over_one_ohm(drawn):
    assert worst(drawn.ground_paths({"strap": 1.0, "column": 1.0})) > 1.0
