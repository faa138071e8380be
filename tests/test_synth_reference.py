# ------------------------------------------------------------------------------
# test_synth_reference.py  Brute-force second opinion on synth
# ------------------------------------------------------------------------------

import random
from functools import cache
from itertools import product

import pytest

from ebpass.passnet import ONE, ZERO, Literal, TruthTable, dcvspg
from ebpass.passnet import cover
from ebpass.passnet.bts import bts

NAMES   = "ABC"
SEED    = 7
SAMPLED = 2000

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def pattern_table(pattern):
    """Table from one character per minterm, minterm 0 first: 0, 1 or - for a don't-care."""
    width = len(pattern).bit_length() - 1
    minterms = tuple(index for index, char in enumerate(pattern) if char == "1")
    dontcares = tuple(index for index, char in enumerate(pattern) if char == "-")
    return TruthTable(tuple(NAMES[:width]), minterms, dontcares)


def patterns(width):
    return ["".join(chars) for chars in product("01-", repeat=1 << width)]

# ------------------------------------------------------------------------------
# Cubes and pass values as vector masks, bit i for minterm i
# ------------------------------------------------------------------------------


@cache
def cube_mask(cube):
    width = len(cube)
    return sum(1 << index for index in range(1 << width)
               if all(bit is None or (index >> (width - 1 - position)) & 1 == bit
                      for position, bit in enumerate(cube)))


@cache
def value_mask(variables, value):
    """Vectors on which value passes 1."""
    if value in (ZERO, ONE):
        return value.bit * ((1 << (1 << len(variables))) - 1)
    table = TruthTable(variables, ())
    return sum(1 << index for index in range(table.size)
               if table.assignment(index)[value.name] == int(value.positive))


@cache
def table_masks(table):
    """Care vectors and the vectors on which f is 1."""
    care = sum(1 << index for index in range(table.size) if table.value(index) is not None)
    ones = sum(1 << index for index in table.minterms)
    return care, ones


def pass_values(table, cube):
    values = [ZERO, ONE]
    for name, bit in zip(table.variables, cube):
        if bit is None:
            values += [Literal(name), Literal(name, False)]
    return values


def agrees(table, cube, value):
    care, ones = table_masks(table)
    return not cube_mask(cube) & care & (ones ^ value_mask(table.variables, value))

# ------------------------------------------------------------------------------
# Reference BTS
# ------------------------------------------------------------------------------


def bts_keys(table, cube):
    """Every (transistors, stack) of a valid tree on cube, with no memo and no pruning."""
    keys = set()
    if any(agrees(table, cube, value) for value in pass_values(table, cube)):
        keys.add((0, 0))
    for position, bit in enumerate(cube):
        if bit is not None:
            continue
        low = bts_keys(table, cube[:position] + (0,) + cube[position + 1:])
        high = bts_keys(table, cube[:position] + (1,) + cube[position + 1:])
        keys |= {(2 + low_cost + high_cost, 1 + max(low_stack, high_stack))
                 for low_cost, low_stack in low for high_cost, high_stack in high}
    return keys


def tree_key(table, tree, cube):
    """(transistors, stack) of a product tree, asserting each leaf on its own cube."""
    if tree.control is None:
        assert tree.leaf in pass_values(table, cube), f"leaf {tree.leaf} on cube {cube}"
        assert agrees(table, cube, tree.leaf), f"leaf {tree.leaf} wrong on cube {cube}"
        return (0, 0)
    position = table.variables.index(tree.control)
    assert cube[position] is None, f"{tree.control} split twice"
    low_cost, low_stack = tree_key(table, tree.low, cube[:position] + (0,) + cube[position + 1:])
    high_cost, high_stack = tree_key(table, tree.high, cube[:position] + (1,) + cube[position + 1:])
    return (2 + low_cost + high_cost, 1 + max(low_stack, high_stack))

# ------------------------------------------------------------------------------
# Reference minimal form
# ------------------------------------------------------------------------------


def valid_implicants(table):
    """Every valid P(V) as (transistors, cube vectors, vectors passing 1), primes or not."""
    found = []
    for cube in product((None, 0, 1), repeat=len(table.variables)):
        mask = cube_mask(cube)
        for value in pass_values(table, cube):
            if agrees(table, cube, value):
                transistors = sum(bit is not None for bit in cube)
                found.append((transistors, mask, mask & value_mask(table.variables, value)))
    return found


def joins(first, second):
    """True when two implicants pass different values on a vector they share."""
    return bool(first[1] & second[1] & (first[2] ^ second[2]))


def minimal_key(table):
    """Least (transistors, stack) over every cover, by exhaustive search.

    The search branches on the lowest open care vector and stops a branch once it is no
    cheaper than the best cover so far, which is safe because adding an implicant never
    lowers either figure.
    """
    candidates = valid_implicants(table)
    care = table_masks(table)[0]
    best = None

    def extend(chosen, covered):
        nonlocal best
        key = (sum(item[0] for item in chosen), max((item[0] for item in chosen), default=0))
        if best is not None and key >= best:
            return
        open_vectors = care & ~covered
        if not open_vectors:
            best = key
            return
        vector = (open_vectors & -open_vectors).bit_length() - 1
        for candidate in candidates:
            if candidate[1] >> vector & 1 and not any(joins(candidate, item) for item in chosen):
                extend(chosen + [candidate], covered | candidate[1])

    extend([], 0)
    return best


def cover_key(table, function):
    """(transistors, stack) of a product cover, asserting it is valid term by term."""
    chosen = []
    for term in function.terms:
        assert not term.nested, f"nested term {term}"
        cube = [None] * len(table.variables)
        for control in term.controls:
            cube[table.variables.index(control.name)] = int(control.positive)
        cube = tuple(cube)
        assert term.value in pass_values(table, cube), f"pass value of {term}"
        assert agrees(table, cube, term.value), f"{term} is not an implicant"
        mask = cube_mask(cube)
        chosen.append((len(term.controls), mask, mask & value_mask(table.variables, term.value)))

    covered = 0
    for item in chosen:
        covered |= item[1]
        assert not any(joins(item, other) for other in chosen), f"{function} joins two values"
    assert not table_masks(table)[0] & ~covered, f"{function} leaves a care vector open"
    return (sum(item[0] for item in chosen), max(item[0] for item in chosen))

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


def table_patterns():
    """Every 1- and 2-variable table, every 3-variable table without don't-cares, and a sample.

    The sample is drawn with a fixed seed from the 6305 3-variable tables holding a don't-care.
    Set SAMPLED to 6305 to sweep them all.
    """
    chosen = patterns(1) + patterns(2)
    chosen += [pattern for pattern in patterns(3) if "-" not in pattern]
    with_dontcares = [pattern for pattern in patterns(3) if "-" in pattern]
    return chosen + random.Random(SEED).sample(with_dontcares, SAMPLED)


def cases(chosen):
    params = []
    for pattern in chosen:
        width = len(pattern).bit_length() - 1
        params.append(pytest.param(pattern, id=f"{NAMES[:width]}={pattern}"))
    return params


def check_gate(function, table):
    proof = dcvspg(function, table).evaluate()
    assert proof.passed, proof.failures


@pytest.mark.parametrize("pattern", cases(table_patterns()))
def test_bts_matches_reference(pattern):
    table = pattern_table(pattern)
    tree = bts(table)
    full = (None,) * len(table.variables)

    assert tree.key == tree_key(table, tree, full)
    assert tree.key == min(bts_keys(table, full))

    function = tree.function()
    assert (function.transistors(), function.depth()) == tree.key
    check_gate(function, table)


@pytest.mark.parametrize("pattern", cases(table_patterns()))
def test_minimal_matches_reference(pattern):
    table = pattern_table(pattern)
    least = cover.minimal(table)
    function = least.function(table.variables)

    assert least.proved
    assert (least.transistors, least.stack) == cover_key(table, function)
    assert (least.transistors, least.stack) == minimal_key(table)
    check_gate(function, table)


@pytest.mark.parametrize("pattern", cases(patterns(2)))
def test_minimal_stopped_early(pattern):
    table = pattern_table(pattern)
    least = cover.minimal(table, node_limit=1)
    key = (least.transistors, least.stack)

    assert key == cover_key(table, least.function(table.variables))
    if least.proved:
        assert key == minimal_key(table)
    else:
        assert key >= minimal_key(table)
