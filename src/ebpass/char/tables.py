# ------------------------------------------------------------------------------
# tables.py  Liberty tables from the characterisation runs
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

from ebpass.char.deck import SETTLE, UNSET, field_names
from ebpass.char.plan import OUTPUTS, SLEW_HIGH, SLEW_LOW

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
LEAK   = re.compile(rf"^L ([0-9]+) ({NUMBER})$")
ARC    = re.compile(rf"^A ([0-9]+) ([0-9]+)((?: {NUMBER})+)$")

# bends: an inner point off the line of its neighbours by more than this
BEND_PCT   = 5.0
BEND_NS    = 0.002
MOST_ADDED = 2
MOST_ADDED_LOADS = 1

CAP_LOAD   = 0.001


class TableError(Exception):
    pass


@dataclass
class Run:
    """What one characterisation run printed."""

    leakage: dict = field(default_factory=dict)    # state number -> W
    rows:    dict = field(default_factory=dict)    # (state number, slew, load) -> fields


def read_run(text, plan, points, what):
    """Parse a run's log; every state and point must be there, with every measure."""
    run = Run()
    names = field_names()
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Error") or line.startswith("error"):
            raise TableError(f"{what}: ngspice says {line!r}")
        match = LEAK.match(line)
        if match:
            run.leakage[int(match.group(1))] = float(match.group(2))
            continue
        match = ARC.match(line)
        if not match:
            if line.startswith(("A ", "L ")):
                raise TableError(f"{what}: cannot read the line {line!r}")
            continue
        state, point = int(match.group(1)), int(match.group(2))
        values = [float(value) for value in match.group(3).split()]
        if len(values) != len(names):
            raise TableError(f"{what}: {len(values)} values in {line!r}, expected {len(names)}")
        if state >= len(plan.states) or point >= len(points):
            raise TableError(f"{what}: state {state} or point {point} is not in the plan")
        missing = [name for name, value in zip(names, values) if value >= UNSET / 10]
        if missing:
            raise TableError(f"{what}: {plan.states[state].variable} at "
                             f"{plan.states[state].label}, point {points[point]}: "
                             f"no value for {', '.join(missing)}")
        run.rows[(state, *points[point])] = dict(zip(names, values))
    expected = len(plan.states) * len(points)
    if len(run.rows) != expected:
        raise TableError(f"{what}: {len(run.rows)} of {expected} arc runs printed a result")
    return run


def merge(first, second):
    merged = Run(dict(first.leakage), dict(first.rows))
    merged.leakage.update(second.leakage)
    merged.rows.update(second.rows)
    return merged


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

@dataclass
class Arc:
    variable: str
    output:   str
    sense:    str
    delay:    dict        # "rise" or "fall" -> rows by slew, columns by load, in ns
    slew:     dict
    worst:    dict        # edge -> side state label of the worst delay at each point


@dataclass
class CellTables:
    cell:        str
    corner:      str
    vdd:         float
    slews:       tuple
    loads:       tuple
    arcs:        list
    energy:      dict     # variable -> {"rise": table, "fall": table} on Z, in pJ
    capacitance: dict     # pin -> pF
    leakage:     list     # (condition, W) of every legal state


def output_edge(state, edge, output):
    """Edge of the output on an input edge ("r" or "f")."""
    z_rises = state.rise_out if edge == "r" else 1 - state.rise_out
    rises = z_rises if output == "Z" else 1 - z_rises
    return "rise" if rises else "fall"


def state_condition(plan, assignment):
    terms = []
    for variable in plan.variables:
        bit = assignment[variable]
        terms += [variable if bit else f"!{variable}", f"!{variable}_N" if bit else f"{variable}_N"]
    return "&".join(terms)


def build(plan, corner, run):
    slews = tuple(sorted({key[1] for key in run.rows}))
    loads = tuple(sorted({key[2] for key in run.rows}))
    for state in range(len(plan.states)):
        for slew in slews:
            for load in loads:
                if (state, slew, load) not in run.rows:
                    raise TableError(f"{plan.name} at {corner.name}: no run at state {state}, "
                                     f"slew {slew}, load {load}")
    states = list(enumerate(plan.states))
    arcs = []
    for variable in plan.variables:
        own = [(number, state) for number, state in states if state.variable == variable]
        for output in OUTPUTS:
            node = output.lower()
            delay, slew_table, worst = {}, {}, {}
            for sense in ("rise", "fall"):
                events = [(number, state, edge) for number, state in own for edge in ("r", "f")
                          if output_edge(state, edge, output) == sense]
                if not events:
                    raise TableError(f"{plan.name}: no {sense} of {output} from {variable}")
                delay[sense], slew_table[sense], worst[sense] = [], [], []
                for slew in slews:
                    delay_row, slew_row, worst_row = [], [], []
                    for load in loads:
                        best = max(events, key=lambda event: run.rows[(event[0], slew, load)]
                                   [f"d_{node}_{event[2]}"])
                        row = run.rows[(best[0], slew, load)]
                        delay_row.append(row[f"d_{node}_{best[2]}"] * 1e9)
                        slew_row.append(row[f"s_{node}_{best[2]}"] * 1e9)
                        worst_row.append(f"{best[1].label} {'rising' if best[2] == 'r' else 'falling'}")
                    delay[sense].append(delay_row)
                    slew_table[sense].append(slew_row)
                    worst[sense].append(worst_row)
            sense_name = plan.sense(variable)
            if output == "Z_N":
                sense_name = {"positive_unate": "negative_unate",
                              "negative_unate": "positive_unate"}.get(sense_name, sense_name)
            arcs.append(Arc(variable, output, sense_name, delay, slew_table, worst))

    legal = plan.legal_states()
    leak_of = {}
    for index, assignment in enumerate(legal):
        if index not in run.leakage:
            raise TableError(f"{plan.name} at {corner.name}: no leakage for state {index}")
        leak_of[tuple(sorted(assignment.items()))] = run.leakage[index]

    def leak(state, bit):
        return leak_of[tuple(sorted({**dict(state.side), state.variable: bit}.items()))]

    energy = {}
    vdd = corner.vdd
    for variable in plan.variables:
        own = [(number, state) for number, state in states if state.variable == variable]
        energy[variable] = {}
        for sense in ("rise", "fall"):
            table = []
            for slew in slews:
                row_values = []
                for load in loads:
                    values = []
                    window = 2 * slew / (SLEW_HIGH - SLEW_LOW) * 1e-9 + SETTLE
                    for number, state in own:
                        for edge in ("r", "f"):
                            if output_edge(state, edge, "Z") != sense:
                                continue
                            row = run.rows[(number, slew, load)]
                            supplied = -row[f"q_vdd_{edge}"] * vdd
                            before, after = (0, 1) if edge == "r" else (1, 0)
                            leaked = (leak(state, before) + leak(state, after)) / 2 * window
                            values.append(supplied - leaked - load * 1e-12 * vdd * vdd)
                    row_values.append(sum(values) / len(values) * 1e12)
                table.append(row_values)
            energy[variable][sense] = table

    capacitance = {}
    load = min(loads, key=lambda value: abs(value - CAP_LOAD))
    for variable in plan.variables:
        own = [(number, state) for number, state in states if state.variable == variable]
        true_rail, complement = [], []
        for number, _ in own:
            row = run.rows[(number, slews[0], load)]
            true_rail += [-row["q_pin_r"] / vdd, row["q_pin_f"] / vdd]
            complement += [row["q_pin_n_r"] / vdd, -row["q_pin_n_f"] / vdd]
        capacitance[variable] = max(true_rail) * 1e12
        capacitance[variable + "_N"] = max(complement) * 1e12

    leakage = [(state_condition(plan, assignment), leak_of[tuple(sorted(assignment.items()))])
               for assignment in legal]
    return CellTables(plan.name, corner.name, vdd, slews, loads, arcs, energy, capacitance,
                      leakage)


# ------------------------------------------------------------------------------
# Bends
# ------------------------------------------------------------------------------

def _bent(axis, values):
    """Inner indices off the line through their neighbours, with how far past the limit."""
    bent = {}
    for index in range(1, len(values) - 1):
        share = (axis[index] - axis[index - 1]) / (axis[index + 1] - axis[index - 1])
        line = values[index - 1] + (values[index + 1] - values[index - 1]) * share
        off = abs(values[index] - line)
        limit = max(BEND_PCT / 100 * abs(values[index]), BEND_NS)
        if off > limit:
            bent[index] = off / limit
    return bent


def bends(tables):
    """Midpoints to add on each axis, largest bend first.

    Bends lie mostly along the slew axis, where a transition table turns from flat to
    rising, so the load axis takes fewer points to keep the run within its budget.
    """
    slew_marks, load_marks = {}, {}

    def mark(marks, found):
        for index, excess in found.items():
            marks[index] = max(marks.get(index, 0.0), excess)

    grids = [arc.delay[sense] for arc in tables.arcs for sense in ("rise", "fall")]
    grids += [arc.slew[sense] for arc in tables.arcs for sense in ("rise", "fall")]
    for grid in grids:
        for column in range(len(tables.loads)):
            mark(slew_marks, _bent(tables.slews, [row[column] for row in grid]))
        for row in grid:
            mark(load_marks, _bent(tables.loads, row))

    def midpoints(axis, marks, most):
        added = []
        for index in sorted(marks, key=lambda index: (-marks[index], index)):
            for low, high in ((index - 1, index), (index, index + 1)):
                middle = round((axis[low] + axis[high]) / 2, 6)
                if middle not in added and middle not in axis:
                    added.append(middle)
        return sorted(added[:most])

    return (midpoints(tables.slews, slew_marks, MOST_ADDED),
            midpoints(tables.loads, load_marks, MOST_ADDED_LOADS))


# ------------------------------------------------------------------------------
# Load limit
# ------------------------------------------------------------------------------

def max_load(tables, max_transition):
    """Largest load at which every output transition, at the fastest input, stays within
    max_transition; the last load index if none reaches it."""
    limit = tables.loads[-1]
    for arc in tables.arcs:
        for sense in ("rise", "fall"):
            row = arc.slew[sense][0]
            for index in range(1, len(row)):
                if row[index] > max_transition >= row[index - 1]:
                    low, high = tables.loads[index - 1], tables.loads[index]
                    share = (max_transition - row[index - 1]) / (row[index] - row[index - 1])
                    limit = min(limit, low + (high - low) * share)
                    break
            if row[0] > max_transition:
                raise TableError(f"{tables.cell} at {tables.corner}: the {arc.variable} to "
                                 f"{arc.output} {sense} transition exceeds {max_transition} ns "
                                 f"at the least load")
    return math.floor(round(limit * 1e5, 6)) / 1e5
