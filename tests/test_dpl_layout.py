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
