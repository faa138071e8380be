# ------------------------------------------------------------------------------
# __init__.py  Pass networks, evaluation and DCVSPG gates
# ------------------------------------------------------------------------------

from ebpass.passnet.cases import Case, CaseError, read_case
from ebpass.passnet.cells import CELLS, Cell
from ebpass.passnet.dcvspg import NMOS, PMOS, DcvspgGate, GateEvaluation, dcvspg
from ebpass.passnet.evaluate import (STACK_LIMIT, Evaluation, VectorState, evaluate, solve,
                                     stack_rule_failures)
from ebpass.passnet.expression import (ONE, ZERO, Constant, Literal, PassFunction, Term,
                                       parse_function)
from ebpass.passnet.network import VDD, VSS, Network, Switch, transistor_count
from ebpass.passnet.synth import MAX_VARIABLES, Form, synthesise
from ebpass.passnet.table import TruthTable

__all__ = [
    "CELLS", "Case", "CaseError", "Cell", "Constant", "DcvspgGate", "Evaluation", "Form",
    "GateEvaluation", "Literal", "MAX_VARIABLES", "NMOS", "Network", "ONE", "PMOS",
    "PassFunction", "STACK_LIMIT", "Switch", "Term", "TruthTable", "VDD", "VSS", "VectorState",
    "ZERO", "dcvspg", "evaluate", "parse_function", "read_case", "solve", "stack_rule_failures",
    "synthesise", "transistor_count",
]
