# ------------------------------------------------------------------------------
# test_dpl.py  Switch-level proof of the dpl_lu logic unit
# ------------------------------------------------------------------------------

import re
from itertools import product

import pytest

from ebpass.passnet import CELLS, Network, Switch, TruthTable, evaluate, solve
from ebpass.passnet.dpl import DplGate, Mux, network
from ebpass.passnet.evaluate import stack_rule_failures, swing_failures

CELL = CELLS["dpl_lu"]
GATE = CELL.gate

# Khedhiri Table 1, Z for AB = 00, 01, 10, 11
# The caption of Fig. 7 gives the opposite levels for S0 S1 = 11. Table 1 is followed.
TABLE_1 = {
    (0, 0): (0, 1, 1, 0),   # A xor B
    (0, 1): (0, 1, 1, 1),   # A or B
    (1, 0): (1, 1, 1, 0),   # A nand B
    (1, 1): (0, 0, 0, 0),   # Z = 0, Z_N = 1
}

VECTORS = list(product((0, 1), repeat=4))


def levels(**bits):
    values = {"VDD": 1, "VSS": 0}
    for name, bit in bits.items():
        values[name], values[name + "_N"] = bit, 1 - bit
    return values


def minterms(failures):
    return sorted({int(number) for failure in failures
                   for number in re.findall(r"\(minterm (\d+)", failure)})


def fresh_gate(tree=CELL.tree):
    return DplGate(tree, CELL.table)


# ------------------------------------------------------------------------------
# Table 1
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("a, b, s0, s1", VECTORS)
def test_table_1_vector(a, b, s0, s1):
    z = TABLE_1[(s0, s1)][2 * a + b]
    values = levels(A=a, B=b, S0=s0, S1=s1)
    assert solve(GATE.f, values).output_value == z
    assert solve(GATE.fbar, values).output_value == 1 - z


def test_inverters_restore_z_from_f_bar():
    assert GATE.inverters == (("F_N", "Z"), ("F", "Z_N"))


def test_cell_table_matches_table_1():
    ones = tuple(8 * a + 4 * b + 2 * s0 + s1 for a, b, s0, s1 in VECTORS
                 if TABLE_1[(s0, s1)][2 * a + b])
    assert CELL.table.minterms == ones
    assert GATE.evaluate().passed


# ------------------------------------------------------------------------------
# Switch kinds
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("kind, level, on", [
    ("n", 0, False),
    ("n", 1, True),
    ("p", 0, True),
    ("p", 1, False),
])
def test_switch_conducts(kind, level, on):
    switch = Switch("A", "VDD", "Z", kind)
    state = solve(Network("Z", [switch], ("VDD",)), levels(A=level))
    assert switch.conducts({"A": level}) is on
    assert bool(state.output_sources) is on


def test_switch_kind_defaults_to_nmos():
    assert Switch("A", "VDD", "Z").kind == "n"


# ------------------------------------------------------------------------------
# Full swing
# ------------------------------------------------------------------------------


def test_swing_dpl_lu():
    assert swing_failures(GATE.f, CELL.table) == []
    assert swing_failures(GATE.fbar, CELL.table, complement=True) == []


def test_swing_nmos_only():
    xor2 = CELLS["dcvspg_xor2"]
    assert swing_failures(xor2.gate.f, xor2.table) == [
        "AB=01 (minterm 1): no pMOS path passes 1 to Z",
        "AB=10 (minterm 2): no pMOS path passes 1 to Z",
    ]


def test_swing_pmos_only():
    follower = Network("Z", [Switch("A", "VSS", "Z", "p"), Switch("A_N", "VDD", "Z", "p")],
                       ("VSS", "VDD"))
    table = TruthTable(("A",), (1,))
    assert evaluate(follower, table).passed
    assert swing_failures(follower, table) == ["A=0 (minterm 0): no nMOS path passes 0 to Z"]


def test_swing_path_one_switch_short():
    f = fresh_gate().f
    f.switches.remove(Switch("S1_N", "S0_N", "f1", "p"))
    assert evaluate(f, CELL.table).passed
    assert swing_failures(f, CELL.table) == [
        "A=0 B=1 S0=0 S1=1 (minterm 5): no pMOS path passes 1 to F",
        "A=1 B=1 S0=0 S1=1 (minterm 13): no pMOS path passes 1 to F",
    ]


# ------------------------------------------------------------------------------
# Planted faults
# ------------------------------------------------------------------------------


def test_fault_s0_s1_swapped():
    swapped = Mux("B", Mux("S0", "S1_N", "A_N"), Mux("S1", "S0_N", "A"))
    result = fresh_gate(swapped).evaluate()
    assert not result.passed
    assert minterms(result.f.failures) == [1, 2, 13, 14]
    assert minterms(result.fbar.failures) == [1, 2, 13, 14]


def test_fault_fbar_leaf_uncomplemented():
    gate = fresh_gate()
    gate.fbar = network(Mux("B", Mux("S1", "S0", "A"), Mux("S0", "S1", "A")), "F_N", "fb")
    result = gate.evaluate()
    assert result.f.passed
    assert not result.passed
    assert minterms(result.fbar.failures) == [0, 1, 8, 9]


def test_fault_pmos_made_nmos():
    gate = fresh_gate()
    position = gate.f.switches.index(Switch("B_N", "f1", "F", "p"))
    gate.f.switches[position] = Switch("B_N", "f1", "F", "n")
    result = gate.evaluate()
    assert not result.passed
    assert result.f.failures[0] == "A=0 B=0 S0=0 S1=0 (minterm 0): F joins A=0 and A_N=1"
    assert minterms(result.swing) == [4, 5, 6, 13]


# ------------------------------------------------------------------------------
# Refused networks
# ------------------------------------------------------------------------------

UNKNOWN_KIND = Switch("A", "VDD", "Z", "x")
MISSING_GATE = Switch("Q", "VDD", "Z", "p")


@pytest.mark.parametrize("check, switch, message", [
    (evaluate, UNKNOWN_KIND, "unknown kind"),
    (evaluate, MISSING_GATE, "gate net Q"),
    (swing_failures, UNKNOWN_KIND, "unknown kind"),
    (swing_failures, MISSING_GATE, "gate net Q"),
])
def test_bad_switch(check, switch, message):
    with pytest.raises(ValueError, match=message):
        check(Network("Z", [switch], ("VDD",)), TruthTable(("A",), (1,)))


def test_bad_switch_in_dpl_gate():
    gate = fresh_gate()
    gate.f.switches[0] = gate.f.switches[0]._replace(kind="x")
    with pytest.raises(ValueError, match="unknown kind"):
        gate.evaluate()


def test_rail_leaf_complemented():
    assert Mux("A", "VDD", "VSS").complemented() == Mux("A", "VSS", "VDD")


# ------------------------------------------------------------------------------
# Family rule 3
# ------------------------------------------------------------------------------


def test_stack_two_transmission_gates():
    result = GATE.evaluate()
    assert set(result.f.stack_by_vector.values()) == {2}
    assert set(result.fbar.stack_by_vector.values()) == {2}
    assert GATE.stack_rule_failures() == []


def chain(selects):
    tree = Mux(selects[-1], "A", "A_N")
    for select in reversed(selects[:-1]):
        tree = Mux(select, tree, select + "_N")
    return tree


def test_chain_of_four_passes():
    variables = ("A", "B", "C", "D")
    assert stack_rule_failures(network(chain(variables), "F", "f"), variables) == []


def test_chain_of_five_fails():
    variables = ("A", "B", "C", "D", "E")
    assert stack_rule_failures(network(chain(variables), "F", "f"), variables) == [
        "ABCDE=11110: 5 series transistors from A_N to F, limit 4",
        "ABCDE=11111: 5 series transistors from A to F, limit 4",
    ]
