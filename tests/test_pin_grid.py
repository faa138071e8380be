# ------------------------------------------------------------------------------
# test_pin_grid.py  Cell pins against the routing grid
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from ebpass.tech import rules
from ebpass.tech.template import TRACK_PITCH
from ebpass.views import pingrid
from ebpass.views.pingrid import nm

ROOT   = Path(__file__).parents[1]
BUILD  = ROOT / "build" / "cells"
CASES  = Path(__file__).parent / "cases" / "pins"
SITE   = "ebpass_site.lef"

TABLE  = rules.load()
STEP   = nm(TABLE["grid"])
MOVE   = nm(0.01)
MOVES  = {"+x": (MOVE, 0), "-x": (-MOVE, 0), "+y": (0, MOVE), "-y": (0, -MOVE)}


def built():
    return sorted(path for path in BUILD.glob("*.lef") if path.name != SITE)


def case(name):
    macros = pingrid.read(CASES / f"{name}.lef")
    assert len(macros) == 1
    return macros[0]


def failed(macro):
    return [failure.split(":")[0] for failure in pingrid.check(macro, TABLE)[1]]


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def with_rects(macro, name, rects):
    pins = dict(macro.pins)
    pins[name] = replace(pins[name], rects=rects)
    return replace(macro, pins=pins)


def moved(macro, name, dx, dy):
    rects = [(layer, shift(box, dx, dy)) for layer, box in macro.pins[name].rects]
    return with_rects(macro, name, rects)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

# A missing build must fail rather than leave nothing to collect.
BUILT = built() or [None]


def built_macros(path):
    if path is None:
        pytest.fail(f"no cell LEF in {BUILD}, run make cells first")
    macros = pingrid.read(path)
    assert macros, f"{path} holds no MACRO"
    return macros


@pytest.mark.parametrize("path", BUILT, ids=lambda path: path.stem if path else "none")
def test_built_cell_on_grid(path):
    failures = [failure for macro in built_macros(path)
                for failure in pingrid.check(macro, TABLE)[1]]
    assert not failures, "\n".join(failures)


# A built pin moved 0.01 um off its Metal1 track loses every access point it had. Along
# the track a pad may hold its point with slack (a pad stretched to its own riser, or the
# 0.30 um landing of a via on a gate), so the exact pads of tests/cases/pins carry the
# moves along x.
# Listed misses of the move off the track, by cell.
SLACK = {
    "dcvspg_fa_carry": "a 0.30 um Via1 landing pad on a CI_N gate is centred on a grid point and "
                       "keeps it when moved 0.01 um off the track",
}


def with_misses(paths):
    return [pytest.param(path, marks=pytest.mark.xfail(strict=True, reason=SLACK[path.stem]))
            if path is not None and path.stem in SLACK else path for path in paths]


@pytest.mark.parametrize("path", with_misses(BUILT), ids=lambda path: path.stem if path else "none")
def test_built_pins_move_off_grid(path):
    kept = []
    for macro in built_macros(path):
        points, _ = pingrid.check(macro, TABLE)
        for name, found in points.items():
            for label in ("+y", "-y"):
                still = pingrid.access_points(moved(macro, name, *MOVES[label]), name, TABLE)
                kept += [f"{macro.name}/{name} keeps ({x}, {y}) nm when moved {label}"
                         for x, y in found if (x, y) in still]
    assert not kept, "\n".join(kept)


# Listed miss: moved 0.01 um along its track, a built pin may keep its point, so the test
# of every move on every built pin fails and is kept as an expected failure.
@pytest.mark.xfail(strict=True, reason="pads stretched to their own riser and the 0.30 um "
                   "Via1 landing pads on gates hold their point with slack along the track")
def test_built_pins_lose_every_point_in_every_move():
    kept = []
    for path in BUILT:
        for macro in built_macros(path):
            points, _ = pingrid.check(macro, TABLE)
            for name, found in points.items():
                for label, (dx, dy) in MOVES.items():
                    still = pingrid.access_points(moved(macro, name, dx, dy), name, TABLE)
                    kept += [f"{macro.name}/{name} keeps ({x}, {y}) nm when moved {label}"
                             for x, y in found if (x, y) in still]
    assert not kept, "\n".join(kept)


# ------------------------------------------------------------------------------
# Pins on and off the grid
# ------------------------------------------------------------------------------

def test_on_grid_passes():
    points, failures = pingrid.check(case("on_grid"), TABLE)
    assert failures == []
    assert points == {"A": [(240, 840)], "B": [(720, 2520)]}


@pytest.mark.parametrize("move", MOVES)
@pytest.mark.parametrize("name", ["A", "B"])
def test_moved_pin_fails(name, move):
    assert failed(moved(case("on_grid"), name, *MOVES[move])) == [f"on_grid/{name}"]


@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
@pytest.mark.parametrize("name", ["A", "B"])
def test_short_enclosure_fails(name, edge):
    macro = case("on_grid")
    (layer, box), = macro.pins[name].rects
    index = ["left", "bottom", "right", "top"].index(edge)
    box = list(box)
    box[index] += STEP if index < 2 else -STEP
    assert failed(with_rects(macro, name, [(layer, tuple(box))])) == [f"on_grid/{name}"]


@pytest.mark.parametrize("order", [1, -1], ids=["sorted", "reversed"])
def test_touching_rects_pass(order):
    macro = case("two_rects")
    rects = macro.pins["A"].rects[::order]
    assert pingrid.check(with_rects(macro, "A", rects), TABLE)[0] == {"A": [(240, 840)]}


def test_parted_rects_fail():
    macro = case("two_rects")
    (layer, first), (_, second) = macro.pins["A"].rects
    parted = [(layer, first), (layer, shift(second, STEP, 0))]
    assert failed(with_rects(macro, "A", parted)) == ["two_rects/A"]


def test_rail_track_fails():
    macro = case("rail_track")
    assert failed(macro) == ["rail_track/A", "rail_track/B"]

    # one track inwards the same landings pass
    pitch = nm(TRACK_PITCH)
    inner = moved(moved(macro, "A", 0, pitch), "B", 0, -pitch)
    assert failed(inner) == []


# ------------------------------------------------------------------------------
# Metal2 landing
# ------------------------------------------------------------------------------

# The obstruction at the right leaves only the upright pad, the one above
# only the flat pad.
@pytest.mark.parametrize("name, dx, dy", [("metal2_obs_right", -STEP, 0),
                                          ("metal2_obs_above", 0, -STEP)])
def test_obstruction_at_space(name, dx, dy):
    macro = case(name)
    assert failed(macro) == []

    closer = [(layer, shift(box, dx, dy)) for layer, box in macro.obstructions]
    assert failed(replace(macro, obstructions=closer)) == [f"{name}/A"]


def test_other_pin_at_space():
    macro = case("metal2_pin")
    assert failed(macro) == []

    closer = [(layer, shift(box, -STEP, 0) if layer == "Metal2" else box)
              for layer, box in macro.pins["B"].rects]
    assert failed(with_rects(macro, "B", closer)) == ["metal2_pin/A"]


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_garbled_line_raises():
    with pytest.raises(pingrid.LefError, match=r"garbled\.lef:21: .*MACRO garbled"):
        pingrid.read(CASES / "garbled.lef")


def test_missing_size_raises():
    with pytest.raises(pingrid.LefError, match="no SIZE"):
        pingrid.read(CASES / "missing_size.lef")


def test_missing_file_raises(tmp_path):
    with pytest.raises(pingrid.LefError, match="cannot read"):
        pingrid.read(tmp_path / "absent.lef")
