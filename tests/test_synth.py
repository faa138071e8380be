# ------------------------------------------------------------------------------
# test_synth.py  BTS and minimal pass functions, and the synth command
# ------------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

import pytest

from ebpass import cli
from ebpass.passnet import (CELLS, MAX_VARIABLES, Form, TruthTable, dcvspg, evaluate,
                            parse_function, read_case, synthesise)
from ebpass.passnet import synth
from ebpass.passnet.bts import bts
from ebpass.passnet.cover import Implicant, implicants, least_cover, minimal
from ebpass.passnet.expression import ONE, ZERO

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SYNTH_CASES = sorted((CASES / "synth").glob("*.toml")) + [CASES / "passnet" / "r5_dontcare_short.toml"]
EXAMPLE_3 = ["--vars", "A,B,C,D", "--minterms", "0,2,3,5,7,8,9,10,11,13,15"]


def run(capsys, *arguments):
    code = cli.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(forms):
    found = {}
    for form in forms:
        found[f"{form.style}_transistors"] = form.gate.transistors["f"]
        found[f"{form.style}_stack"] = form.stack_height
        if form.style == "minimal":
            found["minimal_proved"] = form.proved_minimal
    return found


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", SYNTH_CASES, ids=lambda path: path.stem)
def test_case_figures(path):
    case = read_case(path)
    forms = synthesise(case.table)
    assert figures(forms) == case.synth
    for form in forms:
        assert form.passed, form.proof.failures
        assert form.gate.transistors["fbar"] == form.gate.transistors["f"]
        assert form.gate.transistors["total"] == 2 * form.gate.transistors["f"] + 2


@pytest.mark.parametrize("path", [path for path in SYNTH_CASES if read_case(path).function],
                         ids=lambda path: path.stem)
def test_case_cover_as_read(path):
    case = read_case(path)
    result = dcvspg(case.function, case.table).evaluate()
    assert result.passed is case.passed, result.failures


def test_r5_search_avoids_joined_sources():
    case = read_case(CASES / "passnet" / "r5_dontcare_short.toml")
    for form in synthesise(case.table):
        assert form.function != case.function
        assert form.passed, form.proof.failures
    network = case.function.network("Z", "f")
    assert not evaluate(network, case.table).passed


def test_minimal_form_may_float_on_dontcares():
    table = TruthTable(("A", "B", "C"), (1, 2, 7), (3, 4))
    form = synthesise(table, ("minimal",))[0]
    assert str(form.function) == "AB(C) + A'C'(B) + B'C(A')"
    assert form.stack_by_vector == [2, 2, 2, None, None, 2, 2, 2]
    assert json.loads(json.dumps(form.record()))["stack_by_vector"][3] is None
    assert "011 -   100 -" in synth.report(table, [form])


# ------------------------------------------------------------------------------
# BTS search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("variables, minterms", [
    (("S", "A", "B"), (2, 3, 5, 7)),
    (("A", "B", "S"), (3, 4, 6, 7)),
])
def test_bts_takes_cheaper_control_in_either_order(variables, minterms):
    tree = bts(TruthTable(variables, minterms))
    assert (tree.transistors, tree.stack, tree.control) == (2, 1, "S")


@pytest.mark.parametrize("variables, control", [(("A", "B"), "B"), (("B", "A"), "A")])
def test_bts_tie_goes_to_last_variable(variables, control):
    minterms = (1, 2)
    assert bts(TruthTable(variables, minterms)).control == control


STACK_TIE = (2, 3, 4, 5, 6, 8, 9, 13, 18, 19, 20, 22, 23, 25, 26, 27, 29, 31)


@pytest.mark.parametrize("reverse", [False, True])
def test_bts_lower_stack_breaks_transistor_tie(reverse):
    # roots A and C both cost 14, with stacks of 3 and 4
    variables = ("A", "B", "C", "D", "E")
    table = TruthTable(variables, STACK_TIE)
    if reverse:
        flipped = [int(f"{index:05b}"[::-1], 2) for index in STACK_TIE]
        table = TruthTable(variables[::-1], tuple(flipped))
    tree = bts(table)
    assert (tree.transistors, tree.stack, tree.control) == (14, 3, "A")


def test_bts_function_matches_tree():
    tree = bts(TruthTable(("A", "B", "C", "D"), (0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15)))
    function = tree.function()
    assert function.transistors() == tree.transistors == 6
    assert function.depth() == tree.stack == 3


# ------------------------------------------------------------------------------
# Least cover
# ------------------------------------------------------------------------------

def implicant(cover, transistors, dc_high=0, dc_low=0):
    fixed = (1 << transistors) - 1
    return Implicant(fixed, 0, ZERO, cover, cover, dc_high, dc_low)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_cover_in_either_order(reverse):
    wide, first, second = implicant(0b11, 3), implicant(0b01, 1), implicant(0b10, 1)
    candidates = [wide, first, second]
    found = least_cover(candidates[::-1] if reverse else candidates, 0b11)
    assert (found.transistors, found.stack, found.proved) == (2, 1, True)
    assert set(map(id, found.implicants)) == {id(first), id(second)}


@pytest.mark.parametrize("reverse", [False, True])
def test_lower_stack_breaks_cost_tie(reverse):
    deep, first, second = implicant(0b11, 2), implicant(0b01, 1), implicant(0b10, 1)
    candidates = [deep, first, second]
    found = least_cover(candidates[::-1] if reverse else candidates, 0b11)
    assert (found.transistors, found.stack) == (2, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_cover_never_joins_opposite_values(reverse):
    # the cheap pair fights on don't-care vector 2
    high, low = implicant(0b101, 1, dc_high=0b100), implicant(0b110, 1, dc_low=0b100)
    quiet = implicant(0b010, 2)
    candidates = [high, low, quiet]
    found = least_cover(candidates[::-1] if reverse else candidates, 0b011)
    assert found.transistors == 3
    assert set(map(id, found.implicants)) == {id(high), id(quiet)}


def test_uncoverable_vector_fails():
    with pytest.raises(ValueError, match="no implicant covers vector 1"):
        least_cover([implicant(0b01, 1)], 0b11)


@pytest.mark.parametrize("limit", [0, -1, True, 2.5])
def test_bad_node_limit(limit):
    with pytest.raises(ValueError, match="node limit"):
        least_cover([implicant(0b1, 1)], 0b1, limit)


def test_node_limit_just_past():
    table = TruthTable(("A", "B", "C", "D"), (0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15))
    needed = minimal(table).nodes
    assert minimal(table, needed).proved
    short = minimal(table, needed - 1)
    assert not short.proved
    form = synthesise(table, ("minimal",), needed - 1)[0]
    assert form.proved_minimal is False and form.passed
    assert "best found, not proved minimal (node limit" in synth.report(table, [form])
    assert "minimal, proved" not in synth.report(table, [form])


def test_candidates_without_dontcares_are_pass_primes():
    table = TruthTable(("A", "B", "C", "D"), (0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15))

    def high(value):
        if value in (ZERO, ONE):
            return table.full_mask if value == ONE else 0
        mask = table.variable_mask(table.variables.index(value.name))
        return mask if value.positive else table.full_mask & ~mask

    def valid(mask, value):
        return not (mask & table.ones_mask & ~high(value) or mask & table.zeros_mask & high(value))

    def cube(fixed, bits):
        return sum(1 << index for index in range(table.size) if index & fixed == bits & fixed)

    found = implicants(table)
    for candidate in found:
        assert candidate.mask == cube(candidate.fixed, candidate.bits)
        assert valid(candidate.mask, candidate.value)
        for bit in range(len(table.variables)):
            if candidate.fixed >> bit & 1:
                parent = cube(candidate.fixed & ~(1 << bit), candidate.bits)
                assert not valid(parent, candidate.value), f"{candidate} is not prime"
    terms = {str(candidate.term(table.variables)) for candidate in found}
    assert {"B(D)", "D'(B')", "AD(1)", "A'B'D(C)"} <= terms


def test_empty_care_set():
    table = TruthTable(("A", "B"), (), (0, 1, 2, 3))
    found = minimal(table)
    assert (found.implicants, found.transistors, found.proved) == ([], 0, True)
    assert str(found.function(table.variables)) == "(0)"


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def test_largest_size_accepted():
    variables = tuple("ABCDEFGH")
    assert len(variables) == MAX_VARIABLES
    table = TruthTable(variables, tuple(range(0, 256, 3)))
    forms = synthesise(table, node_limit=200)
    assert [form.passed for form in forms] == [True, True]
    assert forms[1].proved_minimal is False


def test_one_past_largest_size_fails():
    table = TruthTable(tuple("ABCDEFGHJ"), (1,))
    with pytest.raises(ValueError, match="9 variables; synth takes at most 8"):
        synthesise(table)


def test_unknown_style():
    with pytest.raises(ValueError, match="unknown style"):
        synthesise(TruthTable(("A",), (1,)), ("nokit",))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def test_report_of_failing_proof():
    table = TruthTable(("A", "B"), (1, 2))
    form = Form("bts", table, parse_function("B'(A) + B(A)"))
    text = synth.report(table, [form])
    assert "switch level  fail" in text
    assert "AB=01 (minterm 1): Z passes 0 from A, expected 1" in text
    assert form.record()["switch_level"] == "fail"


def test_report_lines():
    table = TruthTable(("A", "B", "C", "D"), (0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15))
    text = synth.report(table, synthesise(table))
    assert "f             D'(B') + D(C'(B'(A) + B(1)) + C(1))" in text
    assert "transistors   f 6, f-bar 6, gate 14 with the cross-coupled pMOS pair" in text
    assert "transistors   f 7, f-bar 7, gate 16 with the cross-coupled pMOS pair" in text
    assert "0101 3" in text and "minimal, proved in" in text


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_synth_text(capsys):
    code, output, errors = run(capsys, "synth", *EXAMPLE_3, "--style", "both")
    assert (code, errors) == (0, "")
    assert "1. BTS form" in output and "2. Minimal form" in output
    assert output.count("switch level  pass") == 2


def test_synth_json(capsys):
    code, output, errors = run(capsys, "synth", *EXAMPLE_3, "--json")
    assert (code, errors) == (0, "")
    record = json.loads(output)
    assert record["vars"] == ["A", "B", "C", "D"]
    assert record["minterms"] == [0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15]
    assert record["dontcares"] == []
    bts_form, minimal_form = record["forms"]
    keys = {"style", "f", "fbar", "transistors", "stack_height", "stack_by_vector",
            "switch_level", "proved_minimal"}
    assert keys <= set(bts_form) and keys <= set(minimal_form)
    assert bts_form["transistors"] == {"f": 6, "fbar": 6, "total": 14}
    assert (bts_form["style"], bts_form["proved_minimal"]) == ("bts", None)
    assert (minimal_form["style"], minimal_form["proved_minimal"]) == ("minimal", True)
    assert len(bts_form["stack_by_vector"]) == 16
    assert max(bts_form["stack_by_vector"]) == bts_form["stack_height"] == 3
    assert bts_form["switch_level"] == minimal_form["switch_level"] == "pass"


@pytest.mark.parametrize("style, count", [("bts", 1), ("minimal", 1), ("both", 2)])
def test_synth_style(capsys, style, count):
    code, output, _ = run(capsys, "synth", *EXAMPLE_3, "--style", style, "--json")
    assert code == 0
    assert len(json.loads(output)["forms"]) == count


def test_synth_node_limit_option(capsys):
    code, output, _ = run(capsys, "synth", *EXAMPLE_3, "--style", "minimal", "--node-limit", 1)
    assert code == 0
    assert "best found, not proved minimal (node limit 1 reached)" in output


BAD_SYNTH = {
    "repeated variable":  ["--vars", "A,B,A", "--minterms", "1"],
    "empty variable":     ["--vars", "A,,B", "--minterms", "1"],
    "trailing comma":     ["--vars", "A,B,", "--minterms", "1"],
    "rail as variable":   ["--vars", "A,VDD", "--minterms", "1"],
    "minterm too large":  ["--vars", "A,B", "--minterms", "4"],
    "negative minterm":   ["--vars", "A,B", "--minterms", "-1"],
    "garbled minterm":    ["--vars", "A,B", "--minterms", "1,x"],
    "fractional minterm": ["--vars", "A,B", "--minterms", "1.5"],
    "underscore minterm": ["--vars", "A,B", "--minterms", "1_0"],
    "garbled dontcare":   ["--vars", "A,B", "--minterms", "1", "--dontcares", "2,,3"],
    "minterm also dc":    ["--vars", "A,B", "--minterms", "1,2", "--dontcares", "2"],
    "repeated minterm":   ["--vars", "A,B", "--minterms", "1,1"],
    "nine variables":     ["--vars", "A,B,C,D,E,F,G,H,J", "--minterms", "1"],
    "no vars":            ["--minterms", "1"],
    "no minterms":        ["--vars", "A,B"],
    "nokit style":        ["--vars", "A,B", "--minterms", "1", "--style", "nokit"],
    "zero node limit":    ["--vars", "A,B", "--minterms", "1", "--node-limit", "0"],
    "garbled node limit": ["--vars", "A,B", "--minterms", "1", "--node-limit", "many"],
}


@pytest.mark.parametrize("arguments", BAD_SYNTH.values(), ids=BAD_SYNTH.keys())
def test_synth_bad_input(capsys, arguments):
    code, output, errors = run(capsys, "synth", *arguments)
    assert code == 2
    assert output == ""
    lines = errors.splitlines()
    assert len(lines) == 1 and lines[0].startswith("ebpass: "), errors


def test_nine_variables_message(capsys):
    _, _, errors = run(capsys, "synth", *BAD_SYNTH["nine variables"][:2], "--minterms", "1")
    assert errors == "ebpass: 9 variables; synth takes at most 8\n"


def test_eight_variables_accepted(capsys):
    code, output, errors = run(capsys, "synth", "--vars", "A,B,C,D,E,F,G,H", "--minterms",
                               "255", "--json")
    assert (code, errors) == (0, "")
    assert [form["switch_level"] for form in json.loads(output)["forms"]] == ["pass", "pass"]


def test_empty_minterms_is_constant_zero(capsys):
    code, output, _ = run(capsys, "synth", "--vars", "A,B", "--minterms", "", "--json")
    assert code == 0
    assert [form["f"] for form in json.loads(output)["forms"]] == ["(0)", "(0)"]


def test_failing_proof_exits_1(capsys, monkeypatch):
    def broken(table, styles, node_limit):
        return [Form("bts", table, parse_function("B'(A) + B(A)"))]
    monkeypatch.setattr(synth, "synthesise", broken)
    code, output, errors = run(capsys, "synth", "--vars", "A,B", "--minterms", "1,2")
    assert code == 1
    assert "switch level  fail" in output
    assert errors == "ebpass: bts form fails the switch-level proof\n"


# ------------------------------------------------------------------------------
# Cells and bench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(name for name in CELLS if CELLS[name].style in synth.STYLES))
def test_cell_network_comes_from_synth(name):
    cell = CELLS[name]
    form = synthesise(cell.table, (cell.style,))[0]
    assert cell.function == form.function
    assert cell.gate.f.switches == form.gate.f.switches
    assert cell.gate.fbar.switches == form.gate.fbar.switches


def test_speed_bench_runs():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "synth_speed.py"),
                             "--sizes", "4", "--count", "2"],
                            capture_output=True, text=True, env={"PYTHONPATH": str(ROOT / "src")},
                            check=False)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[2:]]
    assert [row[:2] for row in rows] == [["4", "bts"], ["4", "minimal"]]
    assert rows[1][-1] == "2/2"

