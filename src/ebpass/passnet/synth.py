# ------------------------------------------------------------------------------
# synth.py  BTS and minimal pass functions with their proofs
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet import cover
from ebpass.passnet.bts import bts
from ebpass.passnet.dcvspg import dcvspg

MAX_VARIABLES = 8
STYLES        = ("bts", "minimal")


@dataclass
class Form:
    """One pass function of a table and the switch-level proof of its DCVSPG gate.

    proved_minimal is None for BTS, whose search is exact.
    """

    style:          str
    table:          object
    function:       object
    proved_minimal: bool | None = None
    nodes:          int | None = None
    node_limit:     int | None = None
    gate:           object = field(init=False)
    proof:          object = field(init=False)

    def __post_init__(self):
        self.gate = dcvspg(self.function, self.table)
        self.proof = self.gate.evaluate()

    @property
    def passed(self):
        return self.proof.passed

    @property
    def stack_height(self):
        return self.proof.worst_stack

    @property
    def stack_by_vector(self):
        stacks = self.proof.f.stack_by_vector
        return [stacks[index] for index in range(self.table.size)]

    def record(self):
        return {
            "style":           self.style,
            "f":               str(self.function),
            "fbar":            str(self.gate.fbar_function),
            "transistors":     self.gate.transistors,
            "stack_height":    self.stack_height,
            "stack_by_vector": self.stack_by_vector,
            "switch_level":    "pass" if self.passed else "fail",
            "failures":        self.proof.failures,
            "proved_minimal":  self.proved_minimal,
            "nodes":           self.nodes,
        }


def check_size(variables):
    if len(variables) > MAX_VARIABLES:
        raise ValueError(f"{len(variables)} variables; synth takes at most {MAX_VARIABLES}")


def synthesise(table, styles=STYLES, node_limit=cover.NODE_LIMIT):
    check_size(table.variables)
    forms = []
    for style in styles:
        if style == "bts":
            forms.append(Form("bts", table, bts(table).function()))
        elif style == "minimal":
            found = cover.minimal(table, node_limit)
            forms.append(Form("minimal", table, found.function(table.variables),
                              found.proved, found.nodes, node_limit))
        else:
            raise ValueError(f"unknown style {style!r}; known: {', '.join(STYLES)}")
    return forms


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def record(table, forms):
    return {
        "vars":      list(table.variables),
        "minterms":  list(table.minterms),
        "dontcares": list(table.dontcares),
        "forms":     [form.record() for form in forms],
    }


def _numbers(numbers):
    return ",".join(map(str, numbers)) if numbers else "none"


def _cover_line(form):
    if form.proved_minimal:
        return f"minimal, proved in {form.nodes} nodes"
    return f"best found, not proved minimal (node limit {form.node_limit} reached)"


def report(table, forms):
    lines = [f"variables    {','.join(table.variables)}",
             f"minterms     {_numbers(table.minterms)}",
             f"don't-cares  {_numbers(table.dontcares)}"]
    width = len(table.variables)
    for number, form in enumerate(forms, 1):
        transistors = form.gate.transistors
        lines += ["", f"{number}. {'BTS' if form.style == 'bts' else 'Minimal'} form",
                  f"   f             {form.function}",
                  f"   f-bar         {form.gate.fbar_function}",
                  f"   transistors   f {transistors['f']}, f-bar {transistors['fbar']}, "
                  f"gate {transistors['total']} with the cross-coupled pMOS pair",
                  f"   stack height  {form.stack_height}"]
        if form.style == "minimal":
            lines.append(f"   cover         {_cover_line(form)}")
        lines.append(f"   switch level  {'pass' if form.passed else 'fail'}")
        lines += [f"     {failure}" for failure in form.proof.failures]

        # stack by vector, eight to a line, '-' where the output floats
        lines.append(f"   stack by vector ({','.join(table.variables)})")
        cells = [f"{index:0{width}b} {'-' if stack is None else stack}"
                 for index, stack in enumerate(form.stack_by_vector)]
        for start in range(0, len(cells), 8):
            lines.append("     " + "   ".join(cells[start:start + 8]))
    return "\n".join(lines)
