# ------------------------------------------------------------------------------
# test_radhakrishnan.py  Figures of the Radhakrishnan examples document
# ------------------------------------------------------------------------------

import itertools
import re
from pathlib import Path

import pytest

from ebpass.passnet import TruthTable, dcvspg, parse_function, read_case, synthesise

ROOT     = Path(__file__).parent.parent
DOCUMENT = ROOT / "doc" / "radhakrishnan.md"
CASES    = Path(__file__).parent / "cases" / "synth"
TABLES   = {"1": "example1_map", "2": "example2_bts", "3": "example3_minimal"}
COMMAND  = re.compile(r"`ebpass synth --vars (\S+) --minterms (\S+)`")


def tables(text):
    """Markdown tables as (text before the table, header, rows)."""
    found = []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith("|") and index + 1 < len(lines) and "---" in lines[index + 1]:
            header = [cell.strip() for cell in lines[index].strip("|").split("|")]
            rows = []
            index += 2
            while index < len(lines) and lines[index].startswith("|"):
                rows.append([cell.strip() for cell in lines[index].strip("|").split("|")])
                index += 1
            found.append(("\n".join(lines[:index - len(rows) - 2]), header, rows))
        else:
            index += 1
    return found


def count_tables(text):
    found = []
    for before, header, rows in tables(text):
        if "Hand count" not in header:
            continue
        variables, minterms = COMMAND.findall(before)[-1]
        table = TruthTable(tuple(variables.split(",")), tuple(map(int, minterms.split(","))))
        section = re.findall(r"^## \d+\. (.+)$", before, re.MULTILINE)[-1]
        for row in rows:
            row = dict(zip(header, row))
            found.append(pytest.param(table, row, id=f"{section}, {row['Form']}"))
    return found


def hand_total(text):
    match = re.fullmatch(r"(\d+(?: \+ \d+)*) = (\d+)", text)
    if not match:
        raise ValueError(f"hand count {text!r} is not a sum")
    return sum(map(int, match.group(1).split(" + "))), int(match.group(2))


def placements(printed, variables):
    """Every placement of complement marks on the letters of printed."""
    letters = [match.start() for match in re.finditer("[A-Z]", printed)]
    for flips in itertools.product((False, True), repeat=len(letters)):
        text = printed
        for position, flip in sorted(zip(letters, flips), reverse=True):
            if not flip:
                continue
            if text[position + 1:position + 2] == "'":
                text = text[:position + 1] + text[position + 2:]
            else:
                text = text[:position + 1] + "'" + text[position + 1:]
        yield parse_function(text, variables)


def consistent(printed, table):
    return [function for function in placements(printed, table.variables)
            if dcvspg(function, table).evaluate().f.passed]


DOCUMENT_TEXT = DOCUMENT.read_text()
COUNT_ROWS = count_tables(DOCUMENT_TEXT)


# ------------------------------------------------------------------------------
# Count tables
# ------------------------------------------------------------------------------

def test_every_example_has_its_table():
    assert len(COUNT_ROWS) == 3 + 5 + 4


@pytest.mark.parametrize("table, row", COUNT_ROWS)
def test_count_row(table, row):
    function = parse_function(row["Pass function"].strip("`"), table.variables)
    written, total = hand_total(row["Hand count"])
    assert written == total, f"hand count {row['Hand count']} does not add up"
    assert int(row["Transistors"]) == total
    assert function.transistors() == total

    proof = dcvspg(function, table).evaluate()
    assert proof.passed, proof.failures
    assert proof.worst_stack == int(row["Stack"])

    if row["Form"].startswith("ebpass "):
        style = "bts" if row["Form"] == "ebpass BTS" else "minimal"
        assert function == synthesise(table, (style,))[0].function


def test_hand_count_garbled():
    with pytest.raises(ValueError):
        hand_total("1 + two = 3")
    assert hand_total("1 + 2 = 4") == (3, 4)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

READING_ROWS = [row for _, header, rows in tables(DOCUMENT_TEXT) if "Reading" in header
                for row in (dict(zip(header, cells)) for cells in rows)]


@pytest.mark.parametrize("row", READING_ROWS, ids=lambda row: row["Printed"])
def test_reading(row):
    table = read_case(CASES / f"{TABLES[row['Example']]}.toml").table
    printed = row["Printed"].strip("`")
    letters = len(re.findall("[A-Z]", printed))
    assert int(row["Placements tried"]) == 2 ** letters
    found = consistent(printed, table)
    assert len(found) == int(row["Consistent"])
    reading = printed if row["Reading"] == "as printed" else row["Reading"].strip("`")
    assert found == [parse_function(reading, table.variables)]


def test_replacement_term_has_no_six_transistor_reading():
    table = read_case(CASES / "example2_bts.toml").table
    found = []
    for printed in ("C(B) + C'A'(B) + BC(A) + AB'C'(D)", "C(B) + C'A'(B) + A(BC(A) + B'C'(D))"):
        marked = printed.replace("BC(A)", "bc(a)")
        for function in consistent(marked.upper(), table):
            if function.terms[:2] == parse_function("C(B) + C'A'(B)").terms:
                found.append(function)
    assert [str(function) for function in found] == ["C(B) + C'A'(B) + A(BC'(A) + B'C'(D))"]
    assert found[0].transistors() == 8


# ------------------------------------------------------------------------------
# Stack by vector, Example 3
# ------------------------------------------------------------------------------

def test_example3_stacks():
    rows = [rows for _, header, rows in tables(DOCUMENT_TEXT) if header[0] == "Vector ABCD"]
    assert len(rows) == 1
    header = [table_header for _, table_header, _ in tables(DOCUMENT_TEXT)
              if table_header[0] == "Vector ABCD"][0]
    vectors = [int(bits, 2) for bits in header[1:]]
    table = read_case(CASES / "example3_minimal.toml").table
    forms = {form.style: form for form in synthesise(table)}
    for row in rows[0]:
        style = "bts" if row[0] == "ebpass BTS" else "minimal"
        assert [forms[style].stack_by_vector[vector] for vector in vectors] == list(map(int, row[1:]))
