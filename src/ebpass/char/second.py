# ------------------------------------------------------------------------------
# second.py  Hand calculations of energy and slew against Liberty
# ------------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ebpass.char.deck import DeckError, models_path
from ebpass.char.plan import SLEW_HIGH, SLEW_LOW, SLEWS, PlanError, plan
from ebpass.char.plan import corner as plan_corner
from ebpass.char.run import CharError, ngspice_environment
from ebpass.views.liberty import LibertyError, interpolate, read, table, templates_of

LIMIT       = 1.4       # hand against Liberty, either way
SLEW        = SLEWS[0]  # ns
ENERGY_LOAD = 0.005     # pF
FREQUENCY   = 1e6       # Hz, low enough that every driven node is held by its devices
STEP        = 0.01      # V
NMOS        = "sg13_lv_nmos"
PMOS        = "sg13_lv_pmos"
RAILS       = ("VDD", "VSS")
OUTPUTS     = ("Z", "Z_N")

NUMBER   = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
MEASURE  = re.compile(rf"^M (\S+) ({NUMBER})$")
SWEPT    = re.compile(rf"^D (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
VALUE    = re.compile(rf"^({NUMBER})(meg|[fpnumk])?$", re.I)
SCALES   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class SecondError(Exception):
    pass


def spice_number(text):
    match = VALUE.match(text.strip())
    if not match:
        raise SecondError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    name:    str
    hand:    float
    liberty: float
    unit:    str
    limit:   float = LIMIT

    @property
    def ratio(self):
        if not (math.isfinite(self.hand) and math.isfinite(self.liberty)):
            return math.nan
        if self.hand <= 0 or self.liberty <= 0:
            return math.nan
        return self.liberty / self.hand

    @property
    def passed(self):
        ratio = self.ratio
        return math.isfinite(ratio) and 1 / self.limit <= ratio <= self.limit

    def line(self):
        verdict = "ok" if self.passed else "FAILS"
        return (f"{self.name:<24} hand {self.hand:10.4g}  liberty {self.liberty:10.4g} "
                f"{self.unit:<3}  ratio {self.ratio:6.3f}  {verdict}")


def failures(comparisons):
    return [comparison for comparison in comparisons if not comparison.passed]


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def load_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SecondError(f"cannot read the Liberty {path}: {error.strerror}") from None
    return parse_library(text, str(path))


def parse_library(text, what="the Liberty"):
    try:
        return read(text)
    except LibertyError as error:
        raise SecondError(f"{what}: {error}") from None


def _one(group, kind, name=None):
    try:
        return group.one(kind, name)
    except LibertyError as error:
        raise SecondError(str(error)) from None


def _related(groups, variable, what):
    found = [group for group in groups if group.attributes.get("related_pin") == variable]
    if len(found) != 1:
        raise SecondError(f"{what}: {len(found)} groups related to {variable}, expected one")
    return found[0]


def _value(group, templates, slew, load):
    try:
        first, second, rows = table(group, templates)
    except LibertyError as error:
        raise SecondError(str(error)) from None
    value = interpolate(first, second, rows, slew, load)
    if not math.isfinite(value):
        raise SecondError(f"table {group.kind} gives {value} at {slew} ns, {load} pF")
    return value


def liberty_energy(library, cell, variable, slew=SLEW, load=ENERGY_LOAD):
    """rise_power and fall_power of Z against the variable, in J."""
    templates = templates_of(library)
    pin = _one(_one(library, "cell", cell), "pin", "Z")
    power = _related(pin.all("internal_power"), variable, f"{cell} pin Z internal_power")
    return {edge: _value(_one(power, f"{edge}_power"), templates, slew, load) * 1e-12
            for edge in ("rise", "fall")}


def liberty_slew(library, cell, output, variable, slew=SLEW):
    """max_capacitance of the output in pF, and its transitions there in ns."""
    templates = templates_of(library)
    pin = _one(_one(library, "cell", cell), "pin", output)
    try:
        load = float(pin.attributes["max_capacitance"])
    except KeyError:
        raise SecondError(f"{cell} pin {output} has no max_capacitance") from None
    except ValueError:
        raise SecondError(f"{cell} pin {output}: max_capacitance "
                          f"{pin.attributes['max_capacitance']!r} is not a number") from None
    if not load > 0:
        raise SecondError(f"{cell} pin {output}: max_capacitance {load} is not positive")
    timing = _related(pin.all("timing"), variable, f"{cell} pin {output} timing")
    return load, {edge: _value(_one(timing, f"{edge}_transition"), templates, slew, load)
                  for edge in ("rise", "fall")}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:       str
    drain:      str
    gate:       str
    source:     str
    bulk:       str
    model:      str
    parameters: str

    @property
    def channel(self):
        return frozenset((self.drain, self.source))

    @property
    def width(self):
        for item in self.parameters.split():
            key, _, value = item.partition("=")
            if key.lower() == "w":
                return spice_number(value)
        raise SecondError(f"device {self.name} has no width")


@dataclass
class Netlist:
    cell:    str
    ports:   tuple
    devices: list
    body:    list = field(default_factory=list)

    def touching(self, node, model=None):
        return [device for device in self.devices
                if node in device.channel and (model is None or device.model == model)]

    def between(self, first, second, model):
        return [device for device in self.devices
                if device.channel == frozenset((first, second)) and device.model == model]

    def inverter_input(self, output):
        """Gate of the inverter driving the output, or None for a pass-driven output."""
        pull_up = self.between(output, "VDD", PMOS)
        pull_down = self.between(output, "VSS", NMOS)
        gates = {device.gate for device in pull_up + pull_down}
        if pull_up and pull_down and len(gates) == 1:
            return gates.pop()
        return None


def read_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SecondError(f"cannot read the netlist {path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise SecondError(f"{path}: {len(starts)} subcircuits named {cell}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].lower().startswith(".ends")]
    if not ends:
        raise SecondError(f"{path}: subcircuit {cell} is not closed")
    netlist = Netlist(cell, tuple(lines[start].split()[2:]), [])

    for line in lines[start + 1:ends[0]]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X" and len(words) >= 6 and words[5] in (NMOS, PMOS):
            device = Device(words[0], *words[1:6], " ".join(words[6:]))
            if not device.width > 0:
                raise SecondError(f"{path}: device {device.name} has no positive width")
            netlist.devices.append(device)
        elif kind == "C" and len(words) == 4:
            spice_number(words[3])
        else:
            raise SecondError(f"{path}: cannot read the line {line!r}")
        netlist.body.append(line)
    for rail in RAILS:
        if rail not in netlist.ports:
            raise SecondError(f"{path}: {cell} has no port {rail}")
    if not netlist.devices:
        raise SecondError(f"{path}: {cell} holds no device")
    return netlist


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Event:
    """One output edge: the variable switches with the others held in a sensitised state."""

    variable: str
    side:     tuple
    rises:    str       # output that rises
    before:   dict      # node -> 0 or 1
    after:    dict


def event(netlist, variable, edge):
    """Z rising ("rise") or falling ("fall") on the variable, in its first state where Z rises."""
    try:
        cell_plan = plan(netlist.cell)
    except PlanError as error:
        raise SecondError(str(error)) from None
    states = [state for state in cell_plan.states_of(variable) if state.rise_out == 1]
    if not states:
        raise SecondError(f"{netlist.cell}: Z never rises with {variable}")
    side = dict(states[0].side)
    low = levels(netlist, cell_plan, {**side, variable: 0})
    high = levels(netlist, cell_plan, {**side, variable: 1})
    if edge == "rise":
        return Event(variable, states[0].side, "Z", low, high)
    return Event(variable, states[0].side, "Z_N", high, low)


def levels(netlist, cell_plan, assignment):
    result = {"VDD": 1, "VSS": 0}
    for name, bit in assignment.items():
        result[name], result[name + "_N"] = bit, 1 - bit
    result["Z"] = cell_plan.function(assignment)
    result["Z_N"] = 1 - result["Z"]
    for output in OUTPUTS:
        node = netlist.inverter_input(output)
        if node is not None:
            result[node] = 1 - result[output]
    return result


def pass_device(netlist, node, state):
    """The nMOS that passes a high level onto the node in the state."""
    found = [device for device in netlist.touching(node, NMOS)
             if state.get(device.gate) == 1
             and state.get(next(iter(device.channel - {node}))) == 1]
    if len(found) != 1:
        raise SecondError(f"{netlist.cell}: {len(found)} nMOS pass a high level onto {node}, "
                          f"expected one")
    return found[0]


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def header(netlist, corner, title):
    try:
        models = models_path()
    except DeckError as error:
        raise SecondError(str(error)) from None
    return [f"* {netlist.cell} {title} at {corner.name}",
            f".lib {models} {corner.models}",
            f".temp {corner.temp:g}"]


def simulate(lines, folder, name):
    if shutil.which("ngspice") is None:
        raise SecondError("ngspice is not on PATH")
    try:
        environment = ngspice_environment()
    except CharError as error:
        raise SecondError(str(error)) from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise SecondError(f"ngspice exited with {result.returncode} on {deck}")
    for line in text.splitlines():
        if line.strip().lower().startswith("error"):
            raise SecondError(f"{deck}: ngspice says {line.strip()!r}")
    return result.stdout


def measures(text, names, what):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
        elif line.startswith("M "):
            raise SecondError(f"{what}: cannot read the line {line.strip()!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SecondError(f"{what}: no value for {', '.join(missing)}")
    return found


def source_name(node):
    return f"vn_{node.lower()}"


def capacitances(netlist, corner, runs, folder, name):
    """Charge per volt into a node, every forced node moved by its own share at once.

    Each run is (tag, node, levels, amplitudes): levels are the DC voltages of the forced
    nodes, amplitudes their swing as a share of the node's own, negative for a falling node.
    """
    forced = sorted({node for _, _, levels_, _ in runs for node in levels_})
    lines = header(netlist, corner, "node capacitance")
    lines += [line.lower() for line in netlist.body]
    lines += [f"{source_name(node)} {node.lower()} 0 dc 0 ac 0" for node in forced]
    lines += [".control", "set num_threads=1"]
    for tag, node, levels_, amplitudes in runs:
        for other in forced:
            share = amplitudes.get(other, 0.0)
            lines += [f"alter {source_name(other)} dc = {levels_[other]:.6g}",
                      f"alter {source_name(other)} acmag = {abs(share):.6g}",
                      f"alter {source_name(other)} acphase = {180 if share < 0 else 0}"]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c = -imag(i({source_name(node)})) / (2 * pi * {FREQUENCY:g})",
                  f'echo "M {tag} $&c"',
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    text = simulate(lines, folder, name)
    return measures(text, [tag for tag, *_ in runs], f"{netlist.cell} {name}")


# ------------------------------------------------------------------------------
# Device curves
# ------------------------------------------------------------------------------

# drain, gate, source and bulk of the swept device, with v the swept node
BIASES = {
    "pull_down": ("v", "high", "0", "0"),
    "pull_up":   ("v", "0", "high", "high"),
    "follower":  ("high", "high", "v", "0"),
}


@dataclass(frozen=True)
class Curve:
    """Current of one device against the voltage of its swept node."""

    volts:   tuple
    amperes: tuple
    vth:     tuple = ()

    def current(self, volts):
        return _linear(self.volts, self.amperes, volts)


def _linear(axis, values, point):
    if not axis[0] <= point <= axis[-1]:
        raise SecondError(f"{point:.4g} V is outside the sweep {axis[0]:.4g} to {axis[-1]:.4g} V")
    for index in range(len(axis) - 1):
        if point <= axis[index + 1]:
            share = (point - axis[index]) / (axis[index + 1] - axis[index])
            return values[index] + (values[index + 1] - values[index]) * share
    return values[-1]


def curves(netlist, corner, requests, folder, name):
    """DC sweeps of single devices: requests are (tag, device, bias) with a bias of BIASES."""
    vdd = corner.vdd
    lines = header(netlist, corner, "device sweeps") + [f"vhigh high 0 {vdd:.6g}"]
    for tag, device, bias in requests:
        nodes = " ".join(f"s_{tag}" if role == "v" else role for role in BIASES[bias])
        lines += [f"x{tag} {nodes} {device.model} {device.parameters}",
                  f"vs_{tag} s_{tag} 0 0"]
    lines += [".control", "set num_threads=1"]
    for tag, device, bias in requests:
        probe = f"@n.x{tag}.n{device.model}[vth]"
        lines += [f"save v(s_{tag}) i(vs_{tag}) {probe}",
                  f"dc vs_{tag} 0 {vdd:.6g} {STEP:g}",
                  f"let volts = v(s_{tag})",
                  f"let amperes = i(vs_{tag})",
                  f"let vth = {probe}",
                  "let k = 0",
                  "while k < length(volts)",
                  "  let point_volts = volts[k]",
                  "  let point_amperes = amperes[k]",
                  "  let point_vth = vth[k]",
                  f'  echo "D {tag} $&point_volts $&point_amperes $&point_vth"',
                  "  let k = k + 1",
                  "end",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    text = simulate(lines, folder, name)

    points = {tag: [] for tag, *_ in requests}
    for line in text.splitlines():
        match = SWEPT.match(line.strip())
        if match and match.group(1) in points:
            points[match.group(1)].append(tuple(float(match.group(index)) for index in (2, 3, 4)))
        elif line.startswith("D "):
            raise SecondError(f"{netlist.cell} {name}: cannot read the line {line.strip()!r}")
    count = round(vdd / STEP) + 1
    result = {}
    for tag, rows in points.items():
        if len(rows) != count:
            raise SecondError(f"{netlist.cell} {name}: {len(rows)} of {count} points of {tag}")
        result[tag] = Curve(tuple(row[0] for row in rows), tuple(abs(row[1]) for row in rows),
                            tuple(row[2] for row in rows))
    return result


def stronger(first, second):
    """Two devices that take over from each other: the larger current at each voltage."""
    if first.volts != second.volts:
        raise SecondError("the two curves are not on the same sweep")
    return Curve(first.volts, tuple(max(one, other)
                                    for one, other in zip(first.amperes, second.amperes)))


def parallel(curve, count):
    return Curve(curve.volts, tuple(value * count for value in curve.amperes))


def pass_level(curve, vdd):
    """Highest level an nMOS passes: the source voltage where v + vth(v) reaches vdd."""
    if len(curve.vth) != len(curve.volts):
        raise SecondError("the follower sweep holds no threshold voltage")
    reach = [volts + vth for volts, vth in zip(curve.volts, curve.vth)]
    for index in range(len(reach) - 1):
        if reach[index] < vdd <= reach[index + 1]:
            share = (vdd - reach[index]) / (reach[index + 1] - reach[index])
            return curve.volts[index] + (curve.volts[index + 1] - curve.volts[index]) * share
    raise SecondError(f"v + vth never reaches {vdd} V on the follower sweep")


def transition(curve, capacitance, vdd, points=600):
    """20 to 80 % time of a capacitance on the curve's current, C times the integral of dV/I."""
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    width = (high - low) / points
    total = 0.0
    for index in range(points):
        current = curve.current(low + width * (index + 0.5))
        if not current > 0:
            raise SecondError(f"the drive stops at {low + width * (index + 0.5):.3f} V")
        total += width / current
    return capacitance * total


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

@dataclass
class EnergyHand:
    cell:       str
    variable:   str
    corner:     str
    vdd:        float
    load:       float    # F
    pass_level: float    # V
    output:     dict     # edge -> capacitance of the rising output, F
    topup:      dict     # edge -> charge VDD puts on the rising inner node, C

    def internal(self, edge):
        return self.vdd * (self.output[edge] * self.vdd + self.topup[edge])

    def total(self, edge):
        return self.internal(edge) + self.load * self.vdd ** 2


def energy_hand(netlist, corner, folder, variable="A", load=ENERGY_LOAD):
    """Energy per output edge from C V squared, short-circuit and contention current left out."""
    vdd = corner.vdd
    runs, devices, inner = [], [], {}
    for edge in ("rise", "fall"):
        step = event(netlist, variable, edge)
        falls = "Z_N" if step.rises == "Z" else "Z"
        top = netlist.inverter_input(falls)
        if top is None or netlist.inverter_input(step.rises) is None:
            raise SecondError(f"{netlist.cell}: outputs are not driven by inverters")
        inner[edge] = (step, top, falls)
        devices.append((f"{edge}_pass", pass_device(netlist, top, step.after), "follower"))

    swept = curves(netlist, corner, devices, folder, "energy_devices")
    levels_of = {}
    for edge, (step, top, falls) in inner.items():
        level = pass_level(swept[f"{edge}_pass"], vdd)
        levels_of[edge] = level
        moved = {node: step.after[node] - step.before[node] for node in step.after
                 if step.after[node] != step.before[node]}
        before = {node: bit * vdd for node, bit in step.before.items()}
        after = {node: bit * vdd for node, bit in step.after.items()}
        start = {**after, top: level, falls: vdd}
        share = {top: (vdd - level) / vdd, falls: -1.0}
        runs += [(f"{edge}_out_before", step.rises, before, moved),
                 (f"{edge}_out_after", step.rises, after, moved),
                 (f"{edge}_top_start", top, start, share),
                 (f"{edge}_top_after", top, after, share)]

    measured = capacitances(netlist, corner, runs, folder, "energy_capacitance")
    output = {edge: (measured[f"{edge}_out_before"] + measured[f"{edge}_out_after"]) / 2
              for edge in inner}
    topup = {edge: vdd * (measured[f"{edge}_top_start"] + measured[f"{edge}_top_after"]) / 2
             for edge in inner}
    for edge in inner:
        if not output[edge] > 0 or not topup[edge] > 0:
            raise SecondError(f"{netlist.cell}: measured charge of the {edge} edge "
                              f"is not positive")
    return EnergyHand(netlist.cell, variable, corner.name, vdd, load * 1e-12,
                      sum(levels_of.values()) / 2, output, topup)


def compare_energy(hand, library, slew=SLEW):
    liberty = liberty_energy(library, hand.cell, hand.variable, slew, hand.load * 1e12)
    load_energy = hand.load * hand.vdd ** 2
    comparisons = []
    for edge in ("rise", "fall"):
        comparisons += [
            Comparison(f"{edge}_power", hand.internal(edge) * 1e15, liberty[edge] * 1e15, "fJ"),
            Comparison(f"{edge} with load", hand.total(edge) * 1e15,
                       (liberty[edge] + load_energy) * 1e15, "fJ")]
    comparisons += [
        Comparison("rise + fall", (hand.internal("rise") + hand.internal("fall")) * 1e15,
                   (liberty["rise"] + liberty["fall"]) * 1e15, "fJ"),
        Comparison("rise + fall with loads", (hand.total("rise") + hand.total("fall")) * 1e15,
                   (liberty["rise"] + liberty["fall"] + 2 * load_energy) * 1e15, "fJ")]
    return comparisons


# ------------------------------------------------------------------------------
# Slew at max_capacitance
# ------------------------------------------------------------------------------

@dataclass
class SlewHand:
    cell:        str
    output:      str
    variable:    str
    corner:      str
    drive:       str       # "inverter" or "pass"
    capacitance: float     # F, the output's own
    rise:        Curve
    fall:        Curve
    vdd:         float

    def transitions(self, load):
        """Rise and fall 20 to 80 % in ns at a load in pF."""
        total = load * 1e-12 + self.capacitance
        return {"rise": transition(self.rise, total, self.vdd) * 1e9,
                "fall": transition(self.fall, total, self.vdd) * 1e9}


def slew_hand(netlist, corner, folder, output="Z", variable="A"):
    """Pull-up and pull-down currents of the output, and its own capacitance."""
    if output not in OUTPUTS:
        raise SecondError(f"{output} is not an output")
    other = "Z_N" if output == "Z" else "Z"
    step = event(netlist, variable, "rise" if output == "Z" else "fall")
    tag = output.lower()

    if netlist.inverter_input(output) is not None:
        drive = "inverter"
        pull_up = netlist.between(output, "VDD", PMOS)
        pull_down = netlist.between(output, "VSS", NMOS)
        for group in (pull_up, pull_down):
            if len({device.width for device in group}) != 1:
                raise SecondError(f"{netlist.cell}: devices driving {output} differ in width")
        requests = [(f"{tag}_up", pull_up[0], "pull_up"),
                    (f"{tag}_down", pull_down[0], "pull_down")]
        swept = curves(netlist, corner, requests, folder, f"slew_{tag}_devices")
        rise = parallel(swept[f"{tag}_up"], len(pull_up))
        fall = parallel(swept[f"{tag}_down"], len(pull_down))
    else:
        drive = "pass"
        keepers = netlist.between(output, "VDD", PMOS)
        if len(keepers) != 1:
            raise SecondError(f"{netlist.cell}: {len(keepers)} pMOS from {output} to VDD, "
                              f"expected one")
        device = pass_device(netlist, output, step.after)
        requests = [(f"{tag}_follower", device, "follower"),
                    (f"{tag}_keeper", keepers[0], "pull_up"),
                    (f"{tag}_down", device, "pull_down")]
        swept = curves(netlist, corner, requests, folder, f"slew_{tag}_devices")
        # the keeper turns on only once the other output has fallen, by which time the
        # pass device is nearly cut off, so the two are taken one at a time
        rise = stronger(swept[f"{tag}_follower"], swept[f"{tag}_keeper"])
        fall = swept[f"{tag}_down"]

    vdd = corner.vdd
    moved = {output: 1.0, other: -1.0}
    before = {node: bit * vdd for node, bit in step.before.items()}
    after = {node: bit * vdd for node, bit in step.after.items()}
    runs = [(f"{tag}_before", output, before, moved), (f"{tag}_after", output, after, moved)]
    measured = capacitances(netlist, corner, runs, folder, f"slew_{tag}_capacitance")
    capacitance = (measured[f"{tag}_before"] + measured[f"{tag}_after"]) / 2
    if not capacitance > 0:
        raise SecondError(f"{netlist.cell}: measured capacitance of {output} is not positive")
    return SlewHand(netlist.cell, output, variable, corner.name, drive, capacitance, rise, fall,
                    vdd)


def compare_slew(hand, library, slew=SLEW):
    load, liberty = liberty_slew(library, hand.cell, hand.output, hand.variable, slew)
    computed = hand.transitions(load)
    return [Comparison(f"{hand.output} {edge}_transition", computed[edge], liberty[edge], "ns")
            for edge in ("rise", "fall")]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

CHECKS = (("energy", "dcvspg_xor2_x2", "Z"),
          ("slew",   "dcvspg_xor2_x2", "Z"),
          ("slew",   "dcvspg_xor2",    "Z"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebpass.char.second",
                                     description="hand calculations against a Liberty file")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--runs", default="build/second")
    arguments = parser.parse_args(argv)
    try:
        corner = plan_corner(arguments.corner)
        library = load_library(arguments.liberty)
        failed = 0
        for kind, cell, output in CHECKS:
            netlist = read_netlist(arguments.netlists.format(cell=cell), cell)
            folder = Path(arguments.runs) / corner.name / cell
            if kind == "energy":
                hand = energy_hand(netlist, corner, folder)
                edges = ", ".join(f"{edge}: output {hand.output[edge] * 1e15:.3f} fF, "
                                  f"top-up {hand.topup[edge] * 1e15:.3f} fC"
                                  for edge in hand.output)
                print(f"{cell} energy, pass level {hand.pass_level:.3f} V, {edges}")
                comparisons = compare_energy(hand, library)
            else:
                hand = slew_hand(netlist, corner, folder, output)
                load, _ = liberty_slew(library, cell, output, hand.variable)
                print(f"{cell} {output} slew, {hand.drive} drive, max_capacitance "
                      f"{load * 1e3:.3g} fF, own capacitance {hand.capacitance * 1e15:.3f} fF")
                comparisons = compare_slew(hand, library)
            for comparison in comparisons:
                print("  " + comparison.line())
            failed += len(failures(comparisons))
    except (SecondError, PlanError) as error:
        print(f"second: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
