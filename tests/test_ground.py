# ==============================================================================
# test_ground.py
# Tests of the LNA's vss path estimate
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import lna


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
