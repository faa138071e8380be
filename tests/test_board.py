# ------------------------------------------------------------------------------
# test_board.py  Spacing checks, strips and placement order of the recipe
# ------------------------------------------------------------------------------

from collections import Counter

import pytest

from ebpass.layout import library, stack
from ebpass.layout.board import Board, Rect, box, covered, nm
from ebpass.layout.strips import Strip, decompositions, join, orderings, trails
from ebpass.passnet import CELLS, Switch
from ebpass.tech import rules as rule_table

RULES = rule_table.load()
STEP  = nm(RULES["grid"])


def board(width=10000):
    return Board(RULES, width, 3360)


def placed(*shapes):
    found = board()
    found.place(list(shapes))
    return found


# ------------------------------------------------------------------------------
# Same layer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, rule", [
    ("Metal1", "M1.b"), ("Metal2", "M2.b"), ("GatPoly", "Gat.b"), ("Activ", "Act.b")])
@pytest.mark.parametrize("order", [1, -1], ids=["old left", "old right"])
def test_space_at_rule_and_one_step_under(layer, rule, order):
    space = nm(RULES[rule])
    old = Rect(layer, 1000, 1000, 1200, 1400, "A")
    at = Rect(layer, 1200 + space, 1000, 1400 + space, 1400, "B")
    under = Rect(layer, 1200 + space - STEP, 1000, 1400 + space - STEP, 1400, "B")
    first, second = (old, at) if order == 1 else (at, old)
    assert placed(first).fits([second])
    first, second = (old, under) if order == 1 else (under, old)
    assert not placed(first).fits([second])


@pytest.mark.parametrize("layer, rule", [("Cont", "Cnt.b"), ("Via1", "V1.b")])
def test_cut_space(layer, rule):
    space = nm(RULES[rule])
    old = box(layer, 1000, 1000, 80, 80, "A")
    assert placed(old).fits([box(layer, 1160 + space, 1000, 80, 80, "A")])
    assert not placed(old).fits([box(layer, 1160 + space - STEP, 1000, 80, 80, "A")])
    assert placed(old).fits([old])


def test_corner_space_is_euclidean():
    space = nm(RULES["M1.b"])
    old = Rect("Metal1", 0, 0, 200, 200, "A")
    # 130 and 130 apart on both axes make 184 nm on the diagonal
    assert placed(old).fits([Rect("Metal1", 330, 330, 500, 500, "B")])
    assert not placed(old).fits([Rect("Metal1", 320, 320, 500, 500, "B")])
    assert space == 180


def test_touching_shapes_share_a_net():
    old = Rect("Metal1", 0, 0, 200, 200, "A")
    assert placed(old).fits([Rect("Metal1", 200, 0, 400, 200, "A")])
    assert not placed(old).fits([Rect("Metal1", 200, 0, 400, 200, "B")])
    assert not placed(old).fits([Rect("Metal1", 200, 0, 400, 200)])


def test_same_net_gap_must_be_filled():
    left = Rect("Metal1", 0, 0, 160, 1000, "A")
    right = Rect("Metal1", 300, 0, 460, 1000, "A")
    # a bridge as tall as both leaves no notch, a lower one leaves a slot between them
    assert placed(left).fits([Rect("Metal1", 160, 0, 300, 1000, "A"), right])
    assert not placed(left).fits([Rect("Metal1", 160, 0, 300, 160, "A"), right])


@pytest.mark.parametrize("order", [1, -1], ids=["first", "last"])
def test_covered_in_either_order(order):
    pieces = [(0, 0, 100, 100), (100, 0, 200, 100)][::order]
    assert covered((0, 0, 200, 100), pieces)
    assert not covered((0, 0, 205, 100), pieces)


def test_keepouts_pass_each_other_but_not_metal():
    pad = box("Metal2", 1000, 1000, 145, 100, "A", "keepout")
    other = box("Metal2", 1050, 1000, 145, 100, "B", "keepout")
    space = nm(RULES["M2.b"])
    assert placed(pad).fits([other])
    assert placed(pad).fits([box("Metal2", 1145 + space + 100, 1000, 100, 100, "B")])
    assert not placed(pad).fits([box("Metal2", 1145 + space + 100 - STEP, 1000, 100, 100, "B")])


# A landing keep-out passes the exits of other pins even when they may not share, and
# still keeps drawn Metal2 of other nets away.
@pytest.mark.parametrize("order", [1, -1], ids=["landing first", "exit first"])
def test_landing_passes_exits_but_not_metal(order):
    landing = box("Metal2", 1000, 1000, 145, 100, "A", "landing")
    exit = box("Metal2", 1050, 1000, 100, 145, "B", "keepout")
    first, second = [landing, exit][::order]
    board = Board(RULES, nm(3.0), nm(3.36), shared_keepouts=False)
    board.place([first])
    assert board.fits([second])

    space = nm(RULES["M2.b"])
    alone = Board(RULES, nm(3.0), nm(3.36), shared_keepouts=False)
    alone.place([landing])
    assert alone.fits([box("Metal2", 1145 + space + 100, 1000, 100, 100, "B")])
    assert not alone.fits([box("Metal2", 1145 + space + 100 - STEP, 1000, 100, 100, "B")])


# ------------------------------------------------------------------------------
# Across layers
# ------------------------------------------------------------------------------

def test_poly_wire_keeps_gat_d_from_activ():
    activ = Rect("Activ", 0, 640, 1000, 1290)
    space = nm(RULES["Gat.d"])
    assert placed(activ).fits([Rect("GatPoly", 400, 1290 + space, 530, 1500, "A")])
    assert not placed(activ).fits([Rect("GatPoly", 400, 1290 + space - STEP, 530, 1500, "A")])
    # a gate crosses its Activ
    assert placed(activ).fits([Rect("GatPoly", 400, 460, 530, 1470, "A", "gate")])


def test_gate_contact_keeps_cnt_e_from_activ():
    activ = Rect("Activ", 0, 640, 1000, 1290)
    space = nm(RULES["Cnt.e"])
    top = 1290 + space + 80
    assert placed(activ).fits([box("Cont", 500, top, 80, 80, "A", "poly")])
    assert not placed(activ).fits([box("Cont", 500, top - STEP, 80, 80, "A", "poly")])
    # a contact on diffusion sits in its Activ
    assert placed(activ).fits([box("Cont", 500, 1140, 80, 80, "A", "diffusion")])


def test_diffusion_contact_keeps_cnt_f_from_poly():
    gate = Rect("GatPoly", 0, 460, 130, 1470, "B", "gate")
    space = nm(RULES["Cnt.f"])
    assert placed(gate).fits([box("Cont", 130 + space + 80, 1140, 80, 80, "A", "diffusion")])
    assert not placed(gate).fits([box("Cont", 130 + space + 80 - STEP, 1140, 80, 80, "A",
                                      "diffusion")])


def test_signal_metal_keeps_half_a_space_from_the_side():
    edge = nm(RULES["M1.b"]) // 2
    assert board().fits([Rect("Metal1", edge, 500, 500, 700, "A")])
    assert not board().fits([Rect("Metal1", edge - STEP, 500, 500, 700, "A")])
    assert board().fits([Rect("Metal1", 0, -130, 10000, 130, "VSS")])


def test_undo_takes_shapes_back():
    found = placed(Rect("Metal1", 0, 0, 200, 200, "A"))
    mark = found.place([Rect("Metal1", 300, 0, 500, 200, "B")])
    assert not found.fits([Rect("Metal1", 520, 0, 700, 200, "C")])
    found.undo(mark)
    assert found.fits([Rect("Metal1", 520, 0, 700, 200, "C")])


def test_empty_rectangle_refused():
    with pytest.raises(ValueError, match="empty"):
        Rect("Metal1", 100, 0, 100, 200)


# ------------------------------------------------------------------------------
# Strips
# ------------------------------------------------------------------------------

def test_trails_hold_every_switch_once():
    switches = CELLS["dcvspg_fa_carry"].gate.f.switches
    for pieces in decompositions(switches):
        used = Counter((gate, frozenset((a, b))) for strip in pieces
                       for gate, a, b in zip(strip.gates, strip.nets, strip.nets[1:]))
        want = Counter((switch.gate, frozenset((switch.a, switch.b))) for switch in switches)
        assert used == want
        # four nets of odd degree need two strips at least
        assert len(pieces) == 2


def test_closed_network_is_one_strip():
    switches = [Switch("B", "A", "Z"), Switch("B_N", "Z", "A_N"), Switch("C", "A_N", "A")]
    pieces = trails(switches)
    assert len(pieces) == 1 and pieces[0].nets[0] == pieces[0].nets[-1]


def test_join_shares_a_column_on_one_net():
    first = Strip(("A", "Z", "B"), ("S", "S_N"))
    assert join([first, Strip(("B", "Z_N"), ("T",))]) == (("A", "Z", "B", "Z_N"), ("S", "S_N", "T"))
    assert join([first, Strip(("C", "Z_N"), ("T",))]) == (
        ("A", "Z", "B", "C", "Z_N"), ("S", "S_N", None, "T"))


def test_orderings_fewest_columns_first():
    pieces = (Strip(("A", "Z"), ("S",)), Strip(("Z", "B"), ("T",)))
    sizes = [len(join(row)[0]) for row in orderings(pieces)]
    assert sizes == sorted(sizes) and sizes[0] == 3


def test_strip_needs_a_gate_between_columns():
    with pytest.raises(Exception, match="gates"):
        Strip(("A", "Z"), ())


# ------------------------------------------------------------------------------
# Placement order and hints
# ------------------------------------------------------------------------------

def test_hint_tried_first():
    assert stack.first("abcd", 2) == [2, 0, 1, 3]
    assert stack.first("abcd", None) == [0, 1, 2, 3]
    assert stack.first("abcd", 9) == [0, 1, 2, 3]


@pytest.mark.parametrize("text, message", [
    ("dcvspg_xor2 = [6]\n", "one index"),
    ("dcvspg_xor2 = -1\n", "one index"),
    ("dcvspg_xor2 = true\n", "one index"),
    ("dcvspg_xor2 = 6.0\n", "one index"),
    ("dcvspg_xor2 = [6, 0\n", "hints.toml"),
], ids=["list", "negative", "boolean", "float", "garbled"])
def test_garbled_hints_refused(tmp_path, text, message):
    path = tmp_path / "hints.toml"
    path.write_text(text)
    with pytest.raises(library.HintError, match=message):
        library.read_hints(path)


def test_missing_hints_file_means_search(tmp_path):
    assert library.read_hints(tmp_path / "none.toml") == {}


def test_hints_written_and_read_back(tmp_path):
    path = tmp_path / "hints.toml"
    library.write_hints({"dcvspg_xor2": 6, "dcvspg_xor2_x2": 2}, path)
    assert path.read_text().startswith("# Generated by `ebpass hints`")
    assert library.read_hints(path) == {"dcvspg_xor2": 6, "dcvspg_xor2_x2": 2}
