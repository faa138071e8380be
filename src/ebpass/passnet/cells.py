# ------------------------------------------------------------------------------
# cells.py  Pass functions of the DCVSPG library cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet.dcvspg import dcvspg
from ebpass.passnet.expression import parse_function
from ebpass.passnet.table import TruthTable


@dataclass
class Cell:
    name:     str
    logic:    str
    table:    object
    function: object
    gate:     object = field(init=False)

    def __post_init__(self):
        self.gate = dcvspg(self.function, self.table)

    @property
    def variables(self):
        return self.table.variables


def _cell(name, logic, variables, rule, function):
    table = TruthTable.from_function(variables, rule)
    return Cell(name, logic, table, parse_function(function, variables))


# The layout recipes read their transistors from these gates, never the CDL.
CELLS = {cell.name: cell for cell in (
    _cell("dcvspg_xor2", "Z = A xor B",  ("A", "B"),      lambda a, b: a ^ b,
          "B'(A) + B(A')"),
    _cell("dcvspg_mux2", "Z = S ? B : A", ("S", "A", "B"), lambda s, a, b: b if s else a,
          "S'(A) + S(B)"),
)}
