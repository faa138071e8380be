# ------------------------------------------------------------------------------
# test_dpl_layout.py  Tiles, lanes and limits of the dpl_lu recipe
# ------------------------------------------------------------------------------

from dataclasses import replace

import pytest

from ebpass.layout import dpl, library
from ebpass.layout.board import Board, nm
from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet.dpl import Mux
from ebpass.tech import template as row_template

GATE = NETWORKS["dpl_lu"].gate


def plan_for(changes=None):
    template = row_template.build()
    if changes:
        template = replace(template, rules=dict(template.rules, **changes))
    frame = dpl.Frame(template)
    return template, frame, dpl.Plan(frame)


# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

def test_tiles_follow_the_tree_and_its_inner_nets():
    found = dpl.tiles(GATE.tree, "F", "f")
    assert found == [dpl.Tile("S0_N", "f1", "A_N", "S1", "S1_N"),
                     dpl.Tile("S1_N", "f2", "A", "S0", "S0_N"),
                     dpl.Tile("f1", "F", "f2", "B", "B_N")]
    # inner nets as passnet names them, so the drawn devices meet the network
    assert {tile.middle for tile in found} - {"F"} == set(GATE.f.inner)


def test_mirrored_tile_keeps_its_transmission_gates():
    tile = dpl.Tile("P", "M", "Q", "G", "G_N")
    assert dpl.mirrored(tile) == dpl.Tile("Q", "M", "P", "G_N", "G")
    assert dpl.mirrored(dpl.mirrored(tile)) == tile


def test_deeper_tree_names_inner_nets_in_order():
    tree = Mux("C", Mux("B", Mux("A", "D", "D_N"), "E"), "E_N")
    assert [tile.middle for tile in dpl.tiles(tree, "F", "f")] == ["f2", "f1", "F"]


# ------------------------------------------------------------------------------
# Numbers of the recipe
# ------------------------------------------------------------------------------

def test_gate_column_step_from_rules():
    _, _, plan = plan_for()
    # Via1 landing (0.095 + 0.01), M1.b and a gate contact with end caps (0.08 + 0.05)
    assert plan.step == 415
    _, _, wider = plan_for({"M1.b": 0.185})
    assert wider.step == 420


def test_lanes_keep_metal2_space():
    template, _, plan = plan_for()
    space = nm(template.rules["M2.b"]) + nm(template.rules["M2.a"])
    assert plan.levels == [420, 840, 1260, 1680, 2110, 2520, 2940]
    assert all(upper - lower >= space for lower, upper in zip(plan.levels, plan.levels[1:]))


def test_no_room_for_the_pmos_gate_contact():
    with pytest.raises(dpl.RecipeError, match="pMOS gate contact"):
        plan_for({"Cnt.e": 0.40})


# ------------------------------------------------------------------------------
# Crowding
# ------------------------------------------------------------------------------

def posts(net, *xs):
    return [dpl.Post(net, x, (0, 10), (0, 10)) for x in xs]


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_density_takes_the_most_crowded_gap(order):
    nets = {"wide": posts("wide", 0, 1000), "narrow": posts("narrow", 100, 200),
            "third": posts("third", 150, 900)}
    terminals = {name: nets[name] for name in order + ("third",)}
    assert dpl.density(terminals) == 3


def test_density_ignores_a_net_of_one_post():
    assert dpl.density({"A": posts("A", 0), "B": posts("B", 0, 10)}) == 1
    assert dpl.density({}) == 0


# Exit room: a column takes other nets' lanes whose posts come within 0.5 um of it (two
# Metal2 pad ends and M2.b), and an exit needs two of the seven levels.
def lanes_across(count, reach=500):
    return {f"n{index}": posts(f"n{index}", 1000 - reach + 1, 1000 + reach - 1)
            for index in range(count)}


@pytest.mark.parametrize("others, found", [(5, []), (6, ["P"])], ids=["room", "crowded"])
def test_crowded_pin(others, found):
    _, frame, plan = plan_for()
    terminals = dict(lanes_across(others), P=posts("P", 960))
    assert dpl.crowded(frame, plan, terminals, ["P"], 4800) == found


# The pin's columns are 0.24 and 0.72 um; the sixth lane leaves the first at M2.b or 1 nm
# nearer.
@pytest.mark.parametrize("gap, found", [(0, ["P"]), (1, [])], ids=["near", "at space"])
def test_crowded_reach(gap, found):
    _, frame, plan = plan_for()
    terminals = dict(lanes_across(5), far=posts("far", 739 + gap, 4000), P=posts("P", 240))
    assert dpl.crowded(frame, plan, terminals, ["P"], 4800) == found


@pytest.mark.parametrize("order", [1, -1], ids=["crowded first", "free first"])
def test_crowded_takes_the_freest_post(order):
    _, frame, plan = plan_for()
    terminals = dict(lanes_across(6), P=posts("P", *[960, 3840][::order]))
    assert dpl.crowded(frame, plan, terminals, ["P"], 4800) == []


def test_crowded_own_lane_does_not_count():
    _, frame, plan = plan_for()
    terminals = dict(lanes_across(5), P=posts("P", 960, 1200))
    assert dpl.crowded(frame, plan, terminals, ["P"], 4800) == []


def test_crowded_pin_without_posts_fails():
    _, frame, plan = plan_for()
    with pytest.raises(KeyError):
        dpl.crowded(frame, plan, lanes_across(1), ["P"], 4800)


def test_single_pins_have_one_post():
    terminals = {"A": posts("A", 0), "B": posts("B", 0, 10), "C": posts("C", 5)}
    assert dpl.single(terminals, ["A", "B", "C"]) == ["A", "C"]


# ------------------------------------------------------------------------------
# Arrangements
# ------------------------------------------------------------------------------

def test_arrangements_cover_every_leaf_order():
    rows = list(dpl.arrangements(GATE))
    # leaf orders and mirrors, output mirrors, tail orders, gate posts on the grid
    assert len(rows) == 24 * 16 * 4 * 6 * 4
    for row, aligned in rows[:200]:
        assert len(row) == len(aligned)
        leaves = [tile for block in row[:-3] for tile in block]
        assert len(leaves) == 4
        # a shared column only between tiles that carry the same pass input there
        for block in row[:-3]:
            assert all(one.right == two.left for one, two in zip(block, block[1:]))
        assert sorted(aligned[-3:]) in ([0, 1, 1], [0, 1, 3], [0, 3, 3])


# ------------------------------------------------------------------------------
# Posts
# ------------------------------------------------------------------------------

def router():
    template, frame, plan = plan_for()
    board = Board(template.rules, 10000, frame.height)
    return dpl.LaneRouter(frame, plan, board, {}, []), frame


def test_post_stretches_to_the_least_metal1_area():
    route, frame = router()
    post = dpl.Post("A", 1000, (1000, 1100), (300, 3000))
    column = route.column(post, 1000, 1100)
    assert column.y1 - column.y0 >= frame.metal1_length
    assert (column.x1 - column.x0) * (column.y1 - column.y0) >= frame.metal1_area


@pytest.mark.parametrize("low, high, fits", [
    (300, 2000, True), (295, 2000, False), (400, 3000, True), (400, 3005, False)])
def test_post_stays_within_its_limit(low, high, fits):
    route, _ = router()
    post = dpl.Post("A", 1000, (1000, 1900), (300, 3000))
    assert (route.column(post, low, high) is not None) == fits


def test_short_post_at_its_limit_grows_the_other_way():
    route, frame = router()
    post = dpl.Post("A", 1000, (300, 400), (300, 3000))
    column = route.column(post, 300, 400)
    assert column.y0 == 300 and column.y1 - column.y0 >= frame.metal1_length


# ------------------------------------------------------------------------------
# Search limits
# ------------------------------------------------------------------------------

def test_recipe_without_room_fails(monkeypatch):
    monkeypatch.setattr(dpl, "LAYOUT_BUDGET", 0)
    with pytest.raises(dpl.RecipeError, match="routes within 0 rows"):
        dpl.draw("nokit", GATE, row_template.build(), library.ports("dpl_lu"))


def test_missing_pin_device_fails():
    ports = library.ports("dpl_lu") + ["C"]
    with pytest.raises(dpl.RecipeError, match="no device on C"):
        dpl.draw("nokit", GATE, row_template.build(), ports)


# ------------------------------------------------------------------------------
# Pin exits
# ------------------------------------------------------------------------------

def lane_router(exits):
    template, frame, plan = plan_for()
    board = Board(template.rules, 10000, frame.height, shared_keepouts=not exits)
    riser = dpl.Post("A", 2000, (705, 2810), (310, 3050))
    terminals = {"A": [riser], "S": posts("S", 1000, 5000), "n": posts("n", 0, 10)}
    return dpl.LaneRouter(frame, plan, board, terminals, ["A", "S"], exits=exits), frame


def test_single_pin_reserves_an_exit():
    route, frame = lane_router(True)
    found = route.reserved(2160, 2520, "A")
    assert found and all(len(shapes) == 2 for shapes in found)
    assert all(shapes[1].y1 - shapes[1].y0 == frame.metal2_length for shapes in found)


@pytest.mark.parametrize("exits, net", [(True, "S"), (False, "A")])
def test_pin_keeps_the_landing_alone(exits, net):
    route, frame = lane_router(exits)
    assert route.reserved(2160, 2520, net) == [[frame.keepout(2160, 2520, net)]]


@pytest.mark.parametrize("exits, net, levels", [
    (True, "S", [1680, 1260, 840, 2520, 420, 2940]),
    (True, "n", [1680, 1260, 2110, 840, 2520, 420, 2940]),
    (False, "S", [1680, 1260, 2110, 840, 2520, 420, 2940])])
def test_pin_lane_on_a_track(exits, net, levels):
    route, _ = lane_router(exits)
    assert route.lanes(net) == levels


@pytest.mark.parametrize("y, low, high, count", [
    (2520, 2420, 3140, 2), (2940, 2320, 3040, 3), (840, 220, 940, 2)])
def test_exit_blocks_lanes(y, low, high, count):
    route, _ = lane_router(True)
    keepouts = [dpl.span("Metal2", 2000, low, 2200, high, "A", "keepout")]
    assert route.blocked(keepouts) == count


def test_single_pin_plans_block_fewest_lanes_first():
    route, _ = lane_router(True)
    route.routes = {}
    counts = [route.blocked(plan) for plan in route.pin_plans("A")]
    assert counts and counts == sorted(counts) and counts[0] == 2


def test_recorded_arrangement_routes_with_exits():
    hint = library.read_hints()["dpl_lu"]
    cell, index = dpl.draw("dpl_lu", GATE, row_template.build(), library.ports("dpl_lu"), hint,
                           exits=True)
    assert index == hint
    assert cell.width == pytest.approx(15.36)
