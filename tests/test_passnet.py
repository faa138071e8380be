# ------------------------------------------------------------------------------
# test_passnet.py  Pass functions, switch-level evaluation and DCVSPG cells
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ebpass.passnet import (CELLS, NMOS, Cell, ONE, PMOS, ZERO, CaseError, DcvspgGate, Literal,
                            Network, PassFunction, Switch, Term, TruthTable, dcvspg, evaluate,
                            parse_function, read_case, stack_rule_failures, transistor_count)

CASES = Path(__file__).parent / "cases" / "passnet"

A, B = Literal("A"), Literal("B")

# ------------------------------------------------------------------------------
# Literals, functions and tables
# ------------------------------------------------------------------------------


def test_literal_nets():
    assert A.net == "A"
    assert A.complement().net == "A_N"
    assert A.complement().complement() == A
    assert str(A.complement()) == "A'"
    assert (ZERO.net, ONE.net) == ("VSS", "VDD")
    assert ZERO.complement() == ONE


@pytest.mark.parametrize("name", ["VDD", "A_N", "1A", ""])
def test_literal_bad_name(name):
    with pytest.raises(ValueError):
        Literal(name)


def test_constant_is_not_a_control():
    with pytest.raises(TypeError):
        Term((ONE,), A)


def test_print_and_parse():
    function = PassFunction([Term((B.complement(),), A), Term((B,), A.complement())])
    assert str(function) == "B'(A) + B(A')"
    assert parse_function("B'(A) + B(A')") == function

    # Example 2 BTS form from the Radhakrishnan paper (section 4)
    text = "C(B) + C'(A'(B) + A(B(1) + B'(D)))"
    bts = parse_function(text)
    assert str(bts) == text
    assert bts.transistors() == 6
    assert bts.depth() == 3


def test_parse_multiletter_names():
    function = parse_function("S0'CI(A) + S0(1)", ["S0", "CI", "A"])
    assert function.terms[0].controls == (Literal("S0", False), Literal("CI"))
    assert parse_function(str(function), ["S0", "CI", "A"]) == function


@pytest.mark.parametrize("text", ["A(B", "A + B", "A(B))", "A(B) +", "A(2)", "(A)(B)", ""])
def test_parse_garbled(text):
    with pytest.raises(ValueError):
        parse_function(text)


def test_fbar_complements_pass_variables_only():
    function = parse_function("C(B) + C'(A'(B) + A(B(1) + B'(0)))")
    assert str(function.fbar()) == "C(B') + C'(A'(B') + A(B(0) + B'(1)))"
    assert function.fbar().fbar() == function


def test_table_first_variable_is_msb():
    table = TruthTable(("A", "B", "C"), (4,))
    assert table.assignment(4) == {"A": 1, "B": 0, "C": 0}
    assert table.label(4) == "ABC=100"
    assert table.value(4) == 1 and table.value(1) == 0
    assert TruthTable(("S0", "A"), ()).label(2) == "S0=1 A=0"


@pytest.mark.parametrize("minterms, dontcares", [((8,), ()), ((2, 2), ()), ((2,), (2,)),
                                                 ((True,), ()), ((-1,), ())])
def test_table_rejects_bad_numbers(minterms, dontcares):
    with pytest.raises(ValueError):
        TruthTable(("A", "B", "C"), minterms, dontcares)


# ------------------------------------------------------------------------------
# Networks
# ------------------------------------------------------------------------------


def test_series_chain_and_inner_nodes():
    network = parse_function("C(B) + C'(A'(B) + A(B(1) + B'(D)))").network("Z", "f")
    assert network.switches == [
        Switch("C", "B", "Z"),
        Switch("C_N", "f1", "Z"),
        Switch("A_N", "B", "f1"),
        Switch("A", "f2", "f1"),
        Switch("B", "VDD", "f2"),
        Switch("B_N", "D", "f2"),
    ]
    assert network.sources == ("B", "VDD", "D")
    assert network.inner == ("f1", "f2")
    assert transistor_count(network) == 6


def test_flat_term_runs_from_source_to_output():
    network = parse_function("AB'C(D)").network("Z", "n")
    assert network.switches == [Switch("C", "D", "n2"), Switch("B_N", "n2", "n1"),
                                Switch("A", "n1", "Z")]


def test_inner_node_clash():
    function = PassFunction([Term((Literal("f1"), A), B)])
    with pytest.raises(ValueError, match="clashes"):
        function.network("Z", "f")
    with pytest.raises(ValueError, match="output"):
        parse_function("B(A)").network("A", "f")


# ------------------------------------------------------------------------------
# Library cells
# ------------------------------------------------------------------------------


def test_cell_tables():
    assert CELLS["dcvspg_xor2"].table.minterms == (1, 2)
    assert CELLS["dcvspg_mux2"].table.minterms == (2, 3, 5, 7)
    assert CELLS["dcvspg_mux2"].variables == ("S", "A", "B")


DCVSPG = sorted(name for name, cell in CELLS.items() if isinstance(cell.gate, DcvspgGate))

STACKS = {"dcvspg_xor2": 1, "dcvspg_mux2": 1, "dcvspg_fa_sum": 2, "dcvspg_fa_carry": 2,
          "dpl_lu": 2}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_passes_f_and_fbar(name):
    result = CELLS[name].gate.evaluate()
    assert result.f.passed, result.f.failures
    assert result.fbar.passed, result.fbar.failures
    assert result.passed and result.worst_stack == STACKS[name]


@pytest.mark.parametrize("name, function, fbar", [
    ("dcvspg_xor2", "B'(A) + B(A')", "B'(A') + B(A)"),
    ("dcvspg_mux2", "S'(A) + S(B)", "S'(A') + S(B')"),
    ("dcvspg_fa_carry", "CI'(B'(0) + B(A)) + CI(B'(A) + B(1))",
     "CI'(B'(1) + B(A')) + CI(B'(A') + B(0))"),
    ("dcvspg_fa_sum", "CI'(B'(A) + B(A')) + CI(B'(A') + B(A))",
     "CI'(B'(A') + B(A)) + CI(B'(A) + B(A'))"),
])
def test_cell_fbar_is_complement(name, function, fbar):
    cell = CELLS[name]
    assert str(cell.function) == function
    assert str(cell.gate.fbar_function) == fbar
    assert evaluate(cell.gate.fbar, cell.table.complement()).passed
    assert not evaluate(cell.gate.fbar, cell.table).passed


NETWORK_SIZE = {"dcvspg_xor2": 2, "dcvspg_mux2": 2, "dcvspg_fa_sum": 6, "dcvspg_fa_carry": 6,
                "dpl_lu": 12}

# nMOS and pMOS of the whole cell
DEVICES = {
    "dcvspg_xor2":     (4, 2),
    "dcvspg_mux2":     (4, 2),
    "dcvspg_fa_sum":   (12, 2),
    "dcvspg_fa_carry": (12, 2),
    "dpl_lu":          (14, 14),
}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_counts(name):
    gate = CELLS[name].gate
    size = NETWORK_SIZE[name]
    assert gate.transistors == {"f": size, "fbar": size, "total": sum(DEVICES[name])}
    models = [model for model, _ in gate.devices]
    assert (models.count(NMOS), models.count(PMOS)) == DEVICES[name]


@pytest.mark.parametrize("name", DCVSPG)
def test_cross_coupled_pair(name):
    pair = [(switch.gate, switch.a, switch.b) for switch in CELLS[name].gate.pmos]
    assert pair == [("Z_N", "VDD", "Z"), ("Z", "VDD", "Z_N")]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_device_kind_matches_model(name):
    kinds = {NMOS: "n", PMOS: "p"}
    assert all(switch.kind == kinds[model] for model, switch in CELLS[name].gate.devices)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_cell_roles_match_network(name):
    cell = CELLS[name]
    assert set(cell.roles) == set(cell.variables)
    assert cell.used_roles() == cell.roles
    assert set(cell.pin_roles()) == {pin for name in cell.variables for pin in (name, name + "_N")}


@pytest.mark.parametrize("name", ["dcvspg_fa_sum", "dcvspg_fa_carry"])
def test_full_adder_carry_in_next_to_output(name):
    gate = CELLS[name].gate
    assert CELLS[name].roles == {"A": "pass", "B": "control", "CI": "control"}
    for network in (gate.f, gate.fbar):
        outer = {switch.gate for switch in network.switches if switch.b == network.output}
        assert outer == {"CI", "CI_N"}


def test_role_of_a_variable_used_both_ways():
    cell = CELLS["dcvspg_xor2"]
    both = Cell("nokit", cell.logic, cell.table, "bts", {"A": "pass", "B": "control"})
    both.gate = DcvspgGate(parse_function("B'(A) + A(B')", cell.variables),
                           parse_function("B'(A') + A(B)", cell.variables), cell.table)
    assert both.used_roles() == {"A": "both", "B": "both"}


def test_xor2_switches():
    gate = CELLS["dcvspg_xor2"].gate
    assert gate.f.switches == [Switch("B_N", "A", "Z"), Switch("B", "A_N", "Z")]
    assert gate.fbar.switches == [Switch("B_N", "A_N", "Z_N"), Switch("B", "A", "Z_N")]


def test_uncomplemented_fbar_variable_fails():
    cell = CELLS["dcvspg_xor2"]
    gate = DcvspgGate(cell.function, parse_function("B'(A') + B(A')"), cell.table)
    result = gate.evaluate()
    assert result.f.passed
    assert not result.passed
    assert result.failures == [
        "f-bar: AB=01 (minterm 1): Z_N passes 1 from A_N, expected 0",
        "f-bar: AB=11 (minterm 3): Z_N passes 0 from A_N, expected 1",
    ]


def test_family_rule_stack():
    variables = ("A", "B", "C", "D", "E")
    four = parse_function("ABCD(1) + A'(0) + AB'(0) + ABC'(0) + ABCD'(0)").network("Z", "f")
    five = parse_function("ABCDE(1) + A'(0)").network("Z", "f")
    assert stack_rule_failures(four, variables) == []
    assert stack_rule_failures(five, variables) == [
        "ABCDE=11111: 5 series transistors from VDD to Z, limit 4"]
    assert CELLS["dcvspg_mux2"].gate.stack_rule_failures() == []


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------


def test_r5_cover_joins_c_and_c_bar():
    case = read_case(CASES / "r5_dontcare_short.toml")
    assert case.table.dontcares == (0, 1, 6, 7)
    result = evaluate(case.function.network("Z", "f"), case.table)
    assert result.passed is case.passed
    failing = sorted({index for index in range(8)
                      if any(f"(minterm {index}" in failure for failure in result.failures)})
    assert tuple(failing) == case.failing
    assert result.failures == [
        "ABC=110 (minterm 6, don't-care): Z joins C=0 and C_N=1",
        "ABC=111 (minterm 7, don't-care): Z joins C=1 and C_N=0",
    ]
    assert result.stack_by_vector[0] is None
    assert not dcvspg(case.function, case.table).evaluate().passed


def test_care_vector_floating_fails():
    table = TruthTable(("A", "B"), (1, 2))
    result = evaluate(parse_function("B'(A)").network("Z", "f"), table)
    assert result.failures == [
        "AB=01 (minterm 1): Z floats, expected 1",
        "AB=11 (minterm 3): Z floats, expected 0",
    ]
    assert result.stack_by_vector == {0: 1, 1: None, 2: 1, 3: None}


def test_dontcare_vector_may_float():
    table = TruthTable(("A", "B"), (2,), (1, 3))
    result = evaluate(parse_function("B'(A)").network("Z", "f"), table)
    assert result.passed
    assert result.worst_stack == 1


def test_fight_away_from_output():
    table = TruthTable(("A", "B", "C"), (), tuple(range(8)))
    result = evaluate(parse_function("C(A(1) + B(0))").network("Z", "f"), table)
    assert result.failures == [
        "ABC=110 (minterm 6, don't-care): node f1 joins VDD=1 and VSS=0 away from Z",
        "ABC=111 (minterm 7, don't-care): Z joins VDD=1 and VSS=0",
    ]


def test_driven_input_does_not_join_nodes():
    # n1 fights VSS at A, but Z behind its own switch still sees only A.
    network = Network("Z", [Switch("B", "A", "Z"), Switch("B", "A", "n1"),
                            Switch("B", "VSS", "n1")], ("A", "VSS"))
    table = TruthTable(("A", "B"), (3,), (0, 2))
    result = evaluate(network, table)
    assert result.failures == ["AB=11 (minterm 3): node n1 joins A=1 and VSS=0 away from Z"]
    assert result.output_by_vector[3] == 1


def test_unknown_gate_net():
    network = Network("Z", [Switch("Q", "A", "Z")], ("A",))
    with pytest.raises(ValueError, match="gate net Q"):
        evaluate(network, TruthTable(("A",), (1,)))


@pytest.mark.parametrize("function", ["(1)", "A(1) + A'(1)"])
def test_constant_function(function):
    table = TruthTable(("A",), (0, 1))
    gate = dcvspg(parse_function(function), table)
    result = gate.evaluate()
    assert result.passed, result.failures
    assert gate.fbar_function == parse_function(function.replace("1", "0"))
    assert gate.transistors["total"] == 2 * gate.transistors["f"] + 2


def test_constant_wire_has_no_stack():
    gate = dcvspg(PassFunction([Term((), ONE)]), TruthTable(("A",), (0, 1)))
    assert gate.f.wires == [("VDD", "Z")] and gate.fbar.wires == [("VSS", "Z_N")]
    assert gate.transistors == {"f": 0, "fbar": 0, "total": 2}
    assert gate.evaluate().f.stack_by_vector == {0: 0, 1: 0}


@pytest.mark.parametrize("function, stack", [("(A)", 0), ("A(1) + A'(0)", 1)])
def test_single_literal_function(function, stack):
    table = TruthTable(("A", "B"), (2, 3))
    gate = dcvspg(parse_function(function), table)
    result = gate.evaluate()
    assert result.passed, result.failures
    assert result.worst_stack == stack
    wrong = evaluate(parse_function(function).network("Z", "f"), TruthTable(("A", "B"), (0, 1)))
    assert len(wrong.failures) == 4


@pytest.mark.parametrize("function", ["A(1) + AB(1) + A'(0)", "AB(1) + A(1) + A'(0)"])
def test_stack_takes_longest_conducting_path(function):
    table = TruthTable(("A", "B"), (2, 3))
    result = evaluate(parse_function(function).network("Z", "f"), table)
    assert result.passed, result.failures
    assert result.stack_by_vector == {0: 1, 1: 1, 2: 1, 3: 2}
    assert result.worst_stack == 2


@pytest.mark.parametrize("function", ["A'(0) + AB(1) + AB'(1)", "AB(1) + AB'(1) + A'(0)"])
def test_worst_stack_over_vectors(function):
    table = TruthTable(("A", "B"), (2, 3))
    result = evaluate(parse_function(function).network("Z", "f"), table)
    assert result.passed, result.failures
    assert result.stack_by_vector == {0: 1, 1: 1, 2: 2, 3: 2}
    assert result.worst_stack == 2


# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------


def test_missing_case_file(tmp_path):
    with pytest.raises(CaseError, match="not found"):
        read_case(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("[table\nvariables = [\"A\"]", "not valid TOML"),
    ("[table]\nvariables = [\"A\", \"B\"]\nminterms = \"2,5\"", "minterms must be a list"),
    ("[table]\nvariables = [\"A\", \"B\"]", "lacks minterms"),
    ("[table]\nvariables = [\"A\"]\nminterms = [2]", "outside 0 to 1"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[cover]\nfunction = \"A(1\"", "expected"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[cover]\nfunction = \"B(1)\"", "unknown variable"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\nmaxterms = [0]", "unknown key maxterms"),
    ("[cover]\nfunction = \"A(1)\"", "no \\[table\\]"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[expect]\npassed = \"no\"", "passed must be"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[synth]\nbts_stack = -1", "bts_stack must be a count"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[synth]\nbts_stack = true", "bts_stack must be a count"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[synth]\nminimal_proved = 1", "minimal_proved must be true"),
    ("[table]\nvariables = [\"A\"]\nminterms = [1]\n[synth]\nbts_depth = 1", "unknown key bts_depth"),
])
def test_garbled_case_file(tmp_path, text, message):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(CaseError, match=message) as error:
        read_case(path)
    assert str(path) in str(error.value)
