# ------------------------------------------------------------------------------
# deck.py  ngspice decks of the characterisation runs
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from ebpass.char.plan import OUTPUTS, SLEW_HIGH, SLEW_LOW

# options of signoff's own re-simulation, so that both runs step alike
OPTIONS  = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
START    = 1e-10
SETTLE   = 2e-9
STEP     = 1e-11
MAX_STEP = 1e-10
UNSET    = 9e99


class DeckError(Exception):
    pass


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not path.is_file():
        raise DeckError(f"no ngspice models at {path}")
    return path


def number(value):
    return f"{value:.6g}"


def vector(name, values):
    """A vector of at least two elements, because ngspice makes one value a scalar."""
    padded = list(values) + list(values[-1:]) * (len(values) < 2)
    lines = [f"let {name} = vector({len(padded)})"]
    lines += [f"let {name}[{index}] = {number(value)}" for index, value in enumerate(padded)]
    return lines


def source_level(pin, assignment, vdd):
    variable = pin.removesuffix("_N")
    bit = assignment[variable] if pin == variable else 1 - assignment[variable]
    return vdd if bit else 0.0


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

def header(plan, corner, netlist, title):
    inputs = [port for port in plan.ports if port not in (*OUTPUTS, "VDD", "VSS")]
    nodes = " ".join(port.lower() for port in plan.ports)
    lines = [f"* {plan.name} {title} at {corner.name}",
             f".lib {models_path()} {corner.models}",
             f".temp {number(corner.temp)}",
             f'.include "{Path(netlist).resolve()}"',
             f"xdut {nodes} {plan.name}",
             f"vvdd vdd 0 {number(corner.vdd)}",
             "vvss vss 0 0"]
    start = plan.legal_states()[0]
    for pin in inputs:
        level = source_level(pin, start, corner.vdd)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 {number(level)} 1 {number(level)})")
    lines += ["cz z 0 1f", "cz_n z_n 0 1f", OPTIONS, ".control", "set num_threads=1"]
    return lines, inputs


def hold(pin, level):
    return f"alter @v{pin.lower()}[pwl] = [ 0 {number(level)} 1 {number(level)} ]"


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def leakage_lines(plan, corner, inputs):
    lines = []
    power = " + ".join([f"v(vdd)*i(vvdd)"] + [f"v({pin.lower()})*i(v{pin.lower()})"
                                                 for pin in inputs])
    for index, assignment in enumerate(plan.legal_states()):
        lines += [hold(pin, source_level(pin, assignment, corner.vdd)) for pin in inputs]
        lines += ["op", f"let leak = -({power})", f'echo "L {index} $&leak"', "destroy all"]
    return lines


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def edge_measures(state, edge, vdd):
    """Measures of one input edge: delay and slew of both outputs, charges."""
    pin = state.variable.lower()
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    half = vdd / 2
    start, end = ("t1", "t3") if edge == "r" else ("t3", "tend")
    input_sense = "rise" if edge == "r" else "fall"
    z_rises = state.rise_out if edge == "r" else 1 - state.rise_out
    names, lines = [], []
    for output in OUTPUTS:
        rises = z_rises if output == "Z" else 1 - z_rises
        sense = "rise" if rises else "fall"
        first, last = (low, high) if rises else (high, low)
        node = output.lower()
        tag = f"{node}_{edge}"
        lines += [f"let d_{tag} = {UNSET}", f"let s_{tag} = {UNSET}",
                  f"meas tran d_{tag} trig v({pin}) val={number(half)} td=$&{start} "
                  f"{input_sense}=1 targ v({node}) val={number(half)} td=$&{start} {sense}=1",
                  f"meas tran s_{tag} trig v({node}) val={number(first)} td=$&{start} {sense}=1 "
                  f"targ v({node}) val={number(last)} td=$&{start} {sense}=1"]
        names += [f"d_{tag}", f"s_{tag}"]
    for source in ("vdd", pin, pin + "_n"):
        tag = f"q_{source}_{edge}"
        lines += [f"let {tag} = {UNSET}",
                  f"meas tran {tag} integ i(v{source}) from=$&{start} to=$&{end}"]
        names.append(tag)
    return lines, names


def arc_lines(plan, corner, inputs, points):
    slews = [slew * 1e-9 for slew, _ in points]
    loads = [load * 1e-12 for _, load in points]
    lines = vector("slews", slews) + vector("loads", loads) + [f"let count = {len(points)}"]
    vdd = corner.vdd
    for number_, state in enumerate(plan.states):
        side = dict(state.side)
        pin = state.variable
        lines += [hold(other, source_level(other, {**side, pin: 0}, vdd))
                  for other in inputs if other.removesuffix("_N") != pin]
        rise, fall = f"{number(0)} $&t1 {number(0)} $&t2 {number(vdd)} $&t3 {number(vdd)} " \
                     f"$&t4 {number(0)}", \
                     f"{number(vdd)} $&t1 {number(vdd)} $&t2 {number(0)} $&t3 {number(0)} " \
                     f"$&t4 {number(vdd)}"
        body = [f"let ramp = slews[k] / {number(SLEW_HIGH - SLEW_LOW)}",
                f"let t1 = {number(START)}",
                "let t2 = t1 + ramp",
                f"let t3 = t2 + ramp + {number(SETTLE)}",
                "let t4 = t3 + ramp",
                f"let tend = t4 + ramp + {number(SETTLE)}",
                f"let tmax = {number(MAX_STEP)}",
                f"alter @v{pin.lower()}[pwl] = [ 0 {rise} ]",
                f"alter @v{pin.lower()}_n[pwl] = [ 0 {fall} ]",
                "alter cz = loads[k]",
                "alter cz_n = loads[k]",
                f"tran {number(STEP)} $&tend 0 $&tmax"]
        names = []
        for edge in ("r", "f"):
            measures, edge_names = edge_measures(state, edge, vdd)
            body += measures
            names += edge_names
        values = " ".join(f"$&{name}" for name in names)
        body += [f'echo "A {number_} $&k {values}"', "destroy all", "let k = k + 1"]
        lines += ["let k = 0", "while k < count"] + ["  " + line for line in body] + ["end"]
    return lines


# fields of each A line after the state and point numbers
def field_names():
    names = []
    for edge in ("r", "f"):
        for output in OUTPUTS:
            node = output.lower()
            names += [f"d_{node}_{edge}", f"s_{node}_{edge}"]
        names += [f"q_vdd_{edge}", f"q_pin_{edge}", f"q_pin_n_{edge}"]
    return tuple(names)


def write(plan, corner, netlist, path, points, leakage=True):
    lines, inputs = header(plan, corner, netlist, "characterisation")
    if leakage:
        lines += leakage_lines(plan, corner, inputs)
    lines += arc_lines(plan, corner, inputs, points)
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
