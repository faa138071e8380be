# ------------------------------------------------------------------------------
# plan.py  Arcs, side states and table grids of a cell
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ebpass.passnet import CELLS

LIMITS = Path(__file__).resolve().parents[3] / "signoff" / "ebpass.limits.toml"

# input slew (20 to 80 %) in ns, output load in pF
SLEWS        = (0.005, 0.015, 0.035, 0.075, 0.15, 0.3, 0.6)
LOADS_DIRECT = (0.0005, 0.001, 0.002, 0.004, 0.007, 0.011, 0.016)
LOADS_BUFFER = (0.001, 0.002, 0.005, 0.01, 0.02, 0.035, 0.05)

SLEW_LOW     = 0.2
SLEW_HIGH    = 0.8
OUTPUTS      = ("Z", "Z_N")


class PlanError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float

    @property
    def models(self):
        return f"mos_{self.process}"


def read_corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlanError(f"cannot read the corners in {path}: {error}") from None
    corners = {}
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise PlanError(f"{path}: corners must be [[corner]] tables")
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise PlanError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
        if corner.process not in ("tt", "ss", "ff"):
            raise PlanError(f"{path}: corner {corner.name} has unknown process {corner.process}")
        if corner.name in corners:
            raise PlanError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    if not corners:
        raise PlanError(f"{path} names no corner")
    return corners


def corner(name, path=LIMITS):
    corners = read_corners(path)
    if name not in corners:
        raise PlanError(f"unknown corner {name}; known: {', '.join(corners)}")
    return corners[name]


def base_name(cell):
    return cell.removesuffix("_x2")


def buffered(cell):
    """Outputs from inverters: drive 2 and the DPL cell."""
    return cell.endswith("_x2") or cell == "dpl_lu"


@dataclass(frozen=True)
class State:
    """One sensitised side state of an input variable."""

    variable: str
    side:     tuple      # (name, bit) of every other variable
    rise_out: int        # Z after the variable rises

    @property
    def label(self):
        return " ".join(f"{name}={bit}" for name, bit in self.side) or "none"

    @property
    def condition(self):
        """Liberty condition of the side state, both rails of each pair."""
        terms = []
        for name, bit in self.side:
            terms += [name if bit else f"!{name}", f"!{name}_N" if bit else f"{name}_N"]
        return "&".join(terms)


@dataclass
class CellPlan:
    name:      str
    variables: tuple
    ports:     tuple
    states:    list
    slews:     tuple
    loads:     tuple
    minterms:  frozenset

    def function(self, assignment):
        index = 0
        for variable in self.variables:
            index = (index << 1) | assignment[variable]
        return int(index in self.minterms)

    def legal_states(self):
        """Every legal input state as a variable assignment."""
        count = len(self.variables)
        return [{variable: (index >> (count - 1 - position)) & 1
                 for position, variable in enumerate(self.variables)}
                for index in range(1 << count)]

    def states_of(self, variable):
        return [state for state in self.states if state.variable == variable]

    def sense(self, variable):
        """Liberty timing sense of Z against the variable."""
        rises = {state.rise_out for state in self.states_of(variable)}
        if rises == {1}:
            return "positive_unate"
        if rises == {0}:
            return "negative_unate"
        return "non_unate"


def plan(cell, slews=SLEWS, loads=None):
    base = base_name(cell)
    if base not in CELLS:
        raise PlanError(f"{cell}: no truth table in ebpass.passnet")
    network = CELLS[base]
    variables = tuple(network.variables)
    minterms = frozenset(network.table.minterms)
    if loads is None:
        loads = LOADS_BUFFER if buffered(cell) else LOADS_DIRECT
    result = CellPlan(cell, variables, tuple(network.ports), [], tuple(slews), tuple(loads),
                      minterms)

    for variable in variables:
        others = [name for name in variables if name != variable]
        for index in range(1 << len(others)):
            side = tuple((name, (index >> (len(others) - 1 - position)) & 1)
                         for position, name in enumerate(others))
            low = result.function({**dict(side), variable: 0})
            high = result.function({**dict(side), variable: 1})
            if low != high:
                result.states.append(State(variable, side, high))
    for variable in variables:
        if not result.states_of(variable):
            raise PlanError(f"{cell}: input {variable} never reaches an output")
    return result
