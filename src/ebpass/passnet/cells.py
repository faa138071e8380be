# ------------------------------------------------------------------------------
# cells.py  Pass functions of the DCVSPG library cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet.synth import synthesise
from ebpass.passnet.table import TruthTable


@dataclass
class Cell:
    name:     str
    logic:    str
    table:    object
    style:    str
    function: object = field(init=False)
    gate:     object = field(init=False)

    def __post_init__(self):
        form = synthesise(self.table, (self.style,))[0]
        self.function, self.gate = form.function, form.gate

    @property
    def variables(self):
        return self.table.variables


def _cell(name, logic, variables, rule, style):
    return Cell(name, logic, TruthTable.from_function(variables, rule), style)


# The layout recipes read their transistors from these gates, never the CDL.
CELLS = {cell.name: cell for cell in (
    _cell("dcvspg_xor2", "Z = A xor B",  ("A", "B"),      lambda a, b: a ^ b,             "bts"),
    _cell("dcvspg_mux2", "Z = S ? B : A", ("S", "A", "B"), lambda s, a, b: b if s else a, "bts"),
)}
