# ------------------------------------------------------------------------------
# cells.py  Pass functions of the DCVSPG library cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet.dpl import DplGate, Mux
from ebpass.passnet.synth import synthesise
from ebpass.passnet.table import TruthTable


PASS    = "pass"
CONTROL = "control"


@dataclass
class Cell:
    """A library cell's function and its pass network.

    roles names each input variable a pass input (it reaches a pass source) or a control
    input (it drives gates only). The views and the family-rule checks read it here.
    """

    name:     str
    logic:    str
    table:    object
    style:    str
    roles:    dict
    function: object = field(init=False)
    gate:     object = field(init=False)

    def __post_init__(self):
        form = synthesise(self.table, (self.style,))[0]
        self.function, self.gate = form.function, form.gate

    @property
    def variables(self):
        return self.table.variables

    @property
    def ports(self):
        """Pins in the order of the CDL, the deck and the Verilog model."""
        pins = [pin for variable in self.variables for pin in (variable, variable + "_N")]
        return pins + ["Z", "Z_N", "VDD", "VSS"]

    def pin_roles(self):
        """Role of each input pin, both rails of a variable taking its role."""
        return {pin: self.roles[variable] for variable in self.variables
                for pin in (variable, variable + "_N")}

    def used_roles(self):
        """Roles as the f and f-bar networks use the variables."""
        sources, gates = set(), set()
        for network in (self.gate.f, self.gate.fbar):
            for switch in network.switches:
                gates.add(switch.gate.removesuffix("_N"))
                sources.add(switch.a.removesuffix("_N"))
        return {variable: (PASS if variable in sources and variable not in gates else
                           CONTROL if variable in gates and variable not in sources else "both")
                for variable in self.variables}


@dataclass
class DplCell(Cell):
    """A double pass-transistor cell, whose network is the multiplexer tree of its entry.

    A variable that reaches a pass source is a pass input even where it also drives gates,
    because its driver then carries the network's current.
    """

    tree: Mux = None

    def __post_init__(self):
        self.function = self.tree
        self.gate = DplGate(self.tree, self.table)

    def used_roles(self):
        return {variable: PASS if role == "both" else role
                for variable, role in super().used_roles().items()}


def _cell(name, logic, variables, rule, style, roles):
    return Cell(name, logic, TruthTable.from_function(variables, rule), style, roles)


# The layout recipes read their transistors from these gates, never the CDL.
CELLS = {cell.name: cell for cell in (
    _cell("dcvspg_xor2", "Z = A xor B", ("A", "B"), lambda a, b: a ^ b, "bts",
          {"A": PASS, "B": CONTROL}),
    _cell("dcvspg_mux2", "Z = S ? B : A", ("S", "A", "B"), lambda s, a, b: b if s else a, "bts",
          {"S": CONTROL, "A": PASS, "B": PASS}),
    _cell("dcvspg_fa_sum", "Z = A xor B xor CI", ("A", "B", "CI"), lambda a, b, c: a ^ b ^ c,
          "bts", {"A": PASS, "B": CONTROL, "CI": CONTROL}),
    _cell("dcvspg_fa_carry", "Z = majority of A, B and CI", ("A", "B", "CI"),
          lambda a, b, c: int(a + b + c >= 2), "bts", {"A": PASS, "B": CONTROL, "CI": CONTROL}),
    DplCell("dpl_lu", "Z by Khedhiri Table 1: A xor B, A or B, A nand B, 0",
            TruthTable.from_function(("A", "B", "S0", "S1"), lambda a, b, s0, s1: (
                (a ^ b, a | b, 1 - (a & b), 0)[2 * s0 + s1])),
            "dpl", {"A": PASS, "B": CONTROL, "S0": PASS, "S1": PASS},
            tree=Mux("B", Mux("S1", "S0_N", "A_N"), Mux("S0", "S1_N", "A"))),
)}
