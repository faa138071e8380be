# ------------------------------------------------------------------------------
# dcvspg.py  DCVSPG gate from a pass function
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet.evaluate import STACK_LIMIT, evaluate, stack_rule_failures
from ebpass.passnet.network import PMOS_SWITCH, VDD, Switch

NMOS     = "sg13_lv_nmos"
PMOS     = "sg13_lv_pmos"

OUTPUT   = "Z"
OUTPUT_N = "Z_N"
PREFIX   = "f"
PREFIX_N = "fb"


class NetworkPair:
    """Counts and family rule 3 of a gate's f and f-bar networks; restoring holds the
    number of transistors that restore or drive the outputs."""

    @property
    def transistors(self):
        f, fbar = self.f.transistors, self.fbar.transistors
        return {"f": f, "fbar": fbar, "total": f + fbar + self.restoring}

    def stack_rule_failures(self, limit=STACK_LIMIT):
        variables = self.table.variables
        return (stack_rule_failures(self.f, variables, limit)
                + stack_rule_failures(self.fbar, variables, limit))


@dataclass
class DcvspgGate(NetworkPair):
    """f network on Z, f-bar network on Z_N, and the cross-coupled pMOS pair.

    dcvspg() derives fbar_function from function. It is a field of its own so that a gate
    whose f-bar network was entered by hand is judged by the same evaluation.
    """

    function:       object
    fbar_function:  object
    table:          object
    f:              object = field(init=False)
    fbar:           object = field(init=False)
    pmos:           tuple  = field(init=False)

    def __post_init__(self):
        self.f = self.function.network(OUTPUT, PREFIX)
        self.fbar = self.fbar_function.network(OUTPUT_N, PREFIX_N)
        self.pmos = (Switch(OUTPUT_N, VDD, OUTPUT, PMOS_SWITCH),
                     Switch(OUTPUT, VDD, OUTPUT_N, PMOS_SWITCH))

    @property
    def devices(self):
        nmos = [(NMOS, switch) for switch in self.f.switches + self.fbar.switches]
        return nmos + [(PMOS, switch) for switch in self.pmos]

    @property
    def restoring(self):
        return len(self.pmos)

    def evaluate(self):
        return GateEvaluation(evaluate(self.f, self.table),
                              evaluate(self.fbar, self.table, complement=True))


@dataclass
class GateEvaluation:
    f:    object
    fbar: object

    @property
    def passed(self):
        return self.f.passed and self.fbar.passed

    @property
    def failures(self):
        failures = [f"f: {failure}" for failure in self.f.failures]
        return failures + [f"f-bar: {failure}" for failure in self.fbar.failures]

    @property
    def worst_stack(self):
        return max(self.f.worst_stack, self.fbar.worst_stack)


def dcvspg(function, table):
    return DcvspgGate(function, function.fbar(), table)
