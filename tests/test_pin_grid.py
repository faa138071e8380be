# ------------------------------------------------------------------------------
# test_pin_grid.py  Cell pins against the routing grid
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import pytest

from ebpass.layout import stack
from ebpass.layout.board import Board, Rect
from ebpass.tech import rules
from ebpass.tech import template as row_template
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
# Metal2 exits
# ------------------------------------------------------------------------------

def exit_failures(macro):
    return [failure.split(":")[0].split("/")[1] for failure in pingrid.check_exits(macro, TABLE)[1]]


def reordered(macro):
    return replace(macro, pins=dict(reversed(list(macro.pins.items()))))


def flipped(macro):
    """The macro mirrored about its middle row, so that up and down swap."""
    def flip(box):
        return (box[0], macro.height - box[3], box[2], macro.height - box[1])
    pins = {name: replace(pin, rects=[(layer, flip(box)) for layer, box in pin.rects])
            for name, pin in macro.pins.items()}
    return replace(macro, pins=pins,
                   obstructions=[(layer, flip(box)) for layer, box in macro.obstructions])


def moved_obstruction(macro, index, dy):
    obstructions = list(macro.obstructions)
    layer, box = obstructions[index]
    obstructions[index] = (layer, shift(box, 0, dy))
    return replace(macro, obstructions=obstructions)


@pytest.mark.parametrize("path", BUILT,
                         ids=lambda path: path.stem if path else "none")
def test_built_cell_exits(path):
    failures = [failure for macro in built_macros(path)
                for failure in pingrid.check_exits(macro, TABLE)[1]]
    assert not failures, "\n".join(failures)


# Views of the cells before the exits, with the pins that the check turns down. The
# routing probe of the 8-bit slice found its Metal2 shorts at dpl_lu (x 5.0 to 6.0 um,
# y 0.4 to 1.1 um, pin A_N), at y = 2.52 um in dcvspg_fa_sum_x2 and at the S and B
# landings of dcvspg_mux2_x2. A pin whose own Metal2 lane lies on a Metal1 track takes a
# Via2 there, so it passes even in these views.
OLD = {
    "dcvspg_xor2":         ["A_N", "B", "Z", "Z_N"],
    "dcvspg_mux2":         ["B", "B_N", "S", "Z", "Z_N"],
    "dcvspg_fa_sum":       ["B", "CI", "CI_N"],
    "dcvspg_fa_carry":     ["A", "A_N", "CI", "Z", "Z_N"],
    "dcvspg_xor2_x2":      ["A_N", "B"],
    "dcvspg_mux2_x2":      ["B", "B_N", "S"],
    "dcvspg_fa_sum_x2":    ["B", "CI", "CI_N"],
    "dcvspg_fa_carry_x2":  ["A", "A_N", "CI", "CI_N"],
    "dpl_lu":              ["A", "A_N", "Z", "Z_N"],
}


@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
@pytest.mark.parametrize("name", OLD)
def test_old_views_fail(name, order):
    macro = case(f"old_{name}")
    if order < 0:
        macro = reordered(macro)
    assert exit_failures(macro) == OLD[name]


def test_old_mux2_x2_landings_block_each_other():
    failures = dict(failure.split(": ", 1) for failure in
                    pingrid.check_exits(case("old_dcvspg_mux2_x2"), TABLE)[1])
    assert failures["dcvspg_mux2_x2/S"] == "every exit comes too near the exits of B"
    assert "S" in failures["dcvspg_mux2_x2/B"]


# The bar above the track 3 pin sits M2.b from the shortest exit: the upright pad and
# 0.72 um of segment. Mirrored, the same case tests the exit down.
@pytest.mark.parametrize("mirror", [False, True], ids=["up", "down"])
def test_exit_at_least_length(mirror):
    macro = case("exit_length")
    macro = flipped(macro) if mirror else macro
    toward = -1 if mirror else 1
    chosen, failures = pingrid.check_exits(macro, TABLE)
    assert failures == []
    assert chosen["A"].direction == ("down" if mirror else "up")
    assert chosen["A"].segment[3] - chosen["A"].segment[1] == nm(0.72)

    for step in (STEP, MOVE):
        closer = moved_obstruction(macro, 1, -toward * step)
        assert exit_failures(closer) == ["A"]


# The pin's own Metal2 beside the segment of the exit up: joined to it, or at M2.b from
# the upright segment, it passes; one grid step closer it fails.
@pytest.mark.parametrize("left, fails", [(nm(0.82), []), (nm(1.03), []), (nm(1.025), ["A"])],
                         ids=["joined", "at space", "closer"])
def test_own_metal2_beside_exit(left, fails):
    macro = case("exit_length")
    own = ("Metal2", (left, nm(1.3), left + nm(0.4), nm(1.5)))
    macro = with_rects(macro, "A", macro.pins["A"].rects + [own])
    assert exit_failures(macro) == fails


def test_exit_leaves_outline():
    macro = case("exit_top")
    assert exit_failures(macro) == []

    # the upright pad from track 6 ends 0.575 um above the track, and the outline keeps
    # half of M2.b
    assert exit_failures(replace(macro, height=nm(3.2))) == []
    assert exit_failures(replace(macro, height=nm(3.2) - STEP)) == ["A"]
    assert exit_failures(moved(macro, "A", 0, nm(TRACK_PITCH))) == ["A"]


def test_first_column_takes_upright_pad():
    macro = moved(case("exit_top"), "A", -nm(0.48), 0)
    chosen, failures = pingrid.check_exits(macro, TABLE)
    assert failures == []
    pad = chosen["A"].pad
    assert (chosen["A"].x, pad[2] - pad[0]) == (240, nm(0.2))


def test_other_pad_in_the_way():
    macro = case("pad_in_way")
    assert exit_failures(macro) == ["A", "B"]
    assert exit_failures(reordered(macro)) == ["A", "B"]

    # one track higher, B leaves room for the exit of A
    assert exit_failures(moved(macro, "B", 0, nm(TRACK_PITCH))) == []


@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
@pytest.mark.parametrize("column, left", [(240, 720), (720, 240)])
def test_choice_leaves_column_free(column, left, order):
    macro = case("exit_choice")
    macro = moved(macro, "B", column - 240, 0)
    if order < 0:
        macro = reordered(macro)
    chosen, failures = pingrid.check_exits(macro, TABLE)
    assert failures == []
    assert (chosen["A"].x, chosen["B"].x) == (left, column)


def test_choice_limit_fails(monkeypatch):
    monkeypatch.setattr(pingrid, "CHOICE_LIMIT", 1)
    assert exit_failures(case("exit_choice")) == ["A", "B"]


def test_pin_without_landing_fails():
    macro = with_rects(case("exit_choice"), "B", [])
    assert exit_failures(macro) == ["B"]


def test_garbled_view_raises_before_exits():
    with pytest.raises(pingrid.LefError):
        pingrid.check_exits(pingrid.read(CASES / "garbled.lef")[0], TABLE)


# ------------------------------------------------------------------------------
# Via2 on a pin's own Metal2
# ------------------------------------------------------------------------------

def own_lane(macro, name, dx0=0, dy=0, dx1=0):
    rects = []
    for layer, box in macro.pins[name].rects:
        if layer == "Metal2":
            box = (box[0] + dx0, box[1] + dy, box[2] + dx1, box[3] + dy)
        rects.append((layer, box))
    return with_rects(macro, name, rects)


# The bars above and below the pad leave the pin no segment, so its lane on track 6
# carries the exit, in either orientation of the cell.
@pytest.mark.parametrize("mirror", [False, True], ids=["as drawn", "flipped"])
def test_via2_on_own_lane(mirror):
    macro = case("via2_lane")
    macro = flipped(macro) if mirror else macro
    chosen, failures = pingrid.check_exits(macro, TABLE)
    assert failures == []
    exit = chosen["A"]
    assert (exit.direction, exit.x, exit.y) == ("via2", 720, nm(0.84) if mirror else nm(2.52))
    assert exit.pad == (nm(0.575), exit.y - 100, nm(0.865), exit.y + 100)


def test_via2_lane_without_lane_fails():
    macro = case("via2_lane")
    rects = [(layer, box) for layer, box in macro.pins["A"].rects if layer != "Metal2"]
    assert exit_failures(with_rects(macro, "A", rects)) == ["A"]


@pytest.mark.parametrize("dy", [STEP, -STEP, MOVE, -MOVE])
def test_via2_lane_off_grid_fails(dy):
    assert exit_failures(own_lane(case("via2_lane"), "A", dy=dy)) == ["A"]


# Cut out to the Via2 pad alone (0.29 um along the lane) it passes; one grid step
# shorter at either end it fails.
@pytest.mark.parametrize("left, right, fails", [
    (nm(0.575), nm(0.865), []),
    (nm(0.575) + STEP, nm(0.865), ["A"]),
    (nm(0.575), nm(0.865) - STEP, ["A"]),
], ids=["pad", "short left", "short right"])
def test_via2_lane_length(left, right, fails):
    macro = case("via2_lane")
    (_, box), = [item for item in macro.pins["A"].rects if item[0] == "Metal2"]
    macro = own_lane(macro, "A", dx0=left - box[0], dx1=right - box[2])
    assert exit_failures(macro) == fails


def test_via2_keeps_space_from_other_metal2():
    macro = case("via2_lane")
    space = nm(TABLE["M2.b"])
    bar = ("Metal2", (0, nm(2.62) + space, nm(1.44), nm(2.62) + space + nm(0.2)))
    assert exit_failures(replace(macro, obstructions=macro.obstructions + [bar])) == []
    closer = ("Metal2", shift(bar[1], 0, -STEP))
    assert exit_failures(replace(macro, obstructions=macro.obstructions + [closer])) == ["A"]


# B's pad spoils every exit of A unless B leaves by a Via2 on its lane.
@pytest.mark.parametrize("order", [1, -1], ids=["as written", "reversed"])
def test_via2_frees_the_pad_in_the_way(order):
    macro = case("via2_choice")
    macro = reordered(macro) if order < 0 else macro
    chosen, failures = pingrid.check_exits(macro, TABLE)
    assert failures == []
    assert (chosen["A"].direction, chosen["B"].direction) == ("up", "via2")

    off = own_lane(macro, "B", dy=STEP)
    assert exit_failures(off) == ["A", "B"]


def test_garbled_lane_raises():
    text = (CASES / "via2_lane.lef").read_text(encoding="utf-8")
    garbled = text.replace("RECT 0.33 2.42 1.11 2.62 ;", "RECT 0.33 2.42 1.11 ;")
    assert garbled != text
    with pytest.raises(pingrid.LefError, match="via2_lane"):
        pingrid.parse(garbled, "via2_lane")


# ------------------------------------------------------------------------------
# Exits reserved by the generator
# ------------------------------------------------------------------------------

FRAME = stack.Frame(row_template.build())


def reserved(x, y, width=nm(1.44)):
    found = []
    for pad, segment in FRAME.exits(x, y, "A", width):
        direction = "up" if segment.y1 > pad.y1 else "down"
        found.append((direction, pad.x1 - pad.x0))
    return sorted(found)


def test_generator_exits_match_the_check():
    macro = case("exit_length")
    checked = {(exit.direction, exit.pad[2] - exit.pad[0])
               for exit in pingrid.exits(replace(macro, obstructions=[]), "A", TABLE)}
    assert set(reserved(720, 1260)) == checked == {("up", 200), ("up", 290), ("down", 200),
                                                   ("down", 290)}


@pytest.mark.parametrize("x, y, want", [
    (720, 420,  [("up", 200), ("up", 290)]),
    (720, 2940, [("down", 200), ("down", 290)]),
    (240, 1260, [("down", 200), ("up", 200)]),
], ids=["first track", "last track", "first column"])
def test_generator_exits_stay_inside(x, y, want):
    assert reserved(x, y) == want


def router_with(*lanes, width=nm(1.92)):
    board = Board(TABLE, width, nm(3.36), shared_keepouts=False)
    board.place([Rect("Metal2", *lane, "A") for lane in lanes])
    return stack.Router(FRAME, board, {}, ["A"], exits=True)


# The bar holds the least Metal2 area and runs right, centred or left of the pad as the
# outline allows; the built view then offers a Via2 on the pad's grid point. On the first
# and last column the pad itself comes nearer the outline than half of M2.b.
@pytest.mark.parametrize("x, width, runs", [
    (240, nm(1.44), []),
    (720, nm(1.44), ["right", "centred", "left"]),
    (1200, nm(1.68), ["centred", "left"]),
    (1200, nm(1.44), []),
], ids=["first column", "middle", "near the end", "last column"])
def test_generator_bars(x, width, runs):
    found = FRAME.bars(x, 840, "A", width)
    names = {x - 145: "right", x - 360: "centred", x + 145 - 720: "left"}
    assert [names[metal2.x0] for _, metal2, _ in found] == runs
    for via, metal2, landing in found:
        assert (metal2.x1 - metal2.x0) * (metal2.y1 - metal2.y0) == round(TABLE["M2.d"] * 1e6)
        assert (via.layer, landing.role) == ("Via1", "landing")

    if found:
        _, metal2, _ = found[0]
        pin = replace(case("via2_lane").pins["A"], rects=[("Metal1", (x - 145, 735, x + 145, 945)),
                                                         ("Metal2", metal2.box)])
        macro = replace(case("via2_lane"), width=width, obstructions=[], pins={"A": pin})
        chosen, failures = pingrid.check_exits(macro, TABLE)
        assert failures == []


def test_metal2_levels_on_the_track_grid():
    assert FRAME.metal2_levels == (nm(0.84), nm(1.26))


# A Via2 needs 0.29 um of lane about a grid point; off the track or short it does not land.
@pytest.mark.parametrize("lane, spot", [
    ((nm(0.33), nm(1.58), nm(1.11), nm(1.78)), (720, nm(1.68))),
    ((nm(0.575), nm(1.58), nm(0.865), nm(1.78)), (720, nm(1.68))),
    ((nm(0.58), nm(1.58), nm(0.865), nm(1.78)), None),
    ((nm(0.575), nm(1.58), nm(0.86), nm(1.78)), None),
    ((nm(0.33), nm(1.585), nm(1.11), nm(1.785)), None),
    ((nm(0.33), nm(1.575), nm(1.11), nm(1.775)), None),
], ids=["long", "pad", "short left", "short right", "high", "low"])
def test_generator_via2_spot(lane, spot):
    router = router_with(lane)
    assert router.via2_spot("A") == spot
    reserved = router.reserved(720, 840, "A")
    if spot is None:
        assert reserved == (FRAME.exits(720, 840, "A", nm(1.92))
                            + FRAME.bars(720, 840, "A", nm(1.92)))
    else:
        (landing,), = reserved
        assert (landing.role, landing.box) == ("landing", FRAME.keepout(720, 840, "A").box)


@pytest.mark.parametrize("order", [1, -1], ids=["low first", "high first"])
def test_generator_via2_spot_lowest_first(order):
    lanes = [(nm(0.33), nm(1.58), nm(1.11), nm(1.78)), (nm(0.81), nm(0.74), nm(1.59), nm(0.94))]
    assert router_with(*lanes[::order]).via2_spot("A") == (1200, nm(0.84))


# A row of lanes must leave two Metal2 tracks clear by M2.b, at either end of the cell.
@pytest.mark.parametrize("left, right, passes", [
    (nm(1.03), nm(1.92), True),
    (nm(1.025), nm(1.92), False),
    (0, nm(0.89), True),
    (0, nm(0.895), False),
], ids=["first tracks free", "second track near", "last tracks free", "third track near"])
def test_generator_lane_leaves_a_track(left, right, passes):
    router = router_with()
    assert router.passable(Rect("Metal2", left, nm(1.58), right, nm(1.78), "B")) == passes


def test_generator_lane_row_counts_other_lanes():
    router = router_with((0, nm(1.58), nm(0.41), nm(1.78)))
    assert router.passable(Rect("Metal2", nm(1.51), nm(1.58), nm(1.92), nm(1.78), "B"))
    assert not router.passable(Rect("Metal2", nm(1.505), nm(1.58), nm(1.92), nm(1.78), "B"))
    # a lane on another row does not count
    assert router.passable(Rect("Metal2", nm(1.03), nm(2.0), nm(1.92), nm(2.2), "B"))


@pytest.mark.parametrize("shared, fits", [(True, True), (False, False)])
def test_exits_of_two_pins_keep_the_space(shared, fits):
    board = Board(TABLE, nm(1.44), nm(3.36), shared_keepouts=shared)
    board.place(FRAME.exits(720, 420, "A", nm(1.44))[0])
    assert board.fits(FRAME.exits(720, 1260, "B", nm(1.44))[-1]) == fits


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
