# ------------------------------------------------------------------------------
# spice.py  Routed kit-cell netlists as ngspice decks
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from ebpass.char.deck import OPTIONS, models_path, number
from ebpass.char.run import CharError, ngspice_environment
from ebpass.compare.netlist import NetlistError
from ebpass.compare.netlist import read as read_netlist
from ebpass.compare.sta import StaError, libraries, liberty_path

RATIO_LOW   = 0.7       # ngspice over OpenSTA
RATIO_HIGH  = 1.4
RAMP        = 10e-12    # s, 20 to 80 % of every source edge
SLEW_SPAN   = 0.6       # 20 to 80 % of a linear ramp
RAILS       = ("VDD", "VSS")
UNSET       = 9e99
KIT_CDL     = ("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "cdl", "sg13g2_stdcell.cdl")

NUMBER  = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
MEASURE = re.compile(rf"^M (\S+) ({NUMBER})\s*$", re.M)


class SpiceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    name:      str
    spice:     float
    reference: float
    unit:      str

    @property
    def ratio(self):
        if not (math.isfinite(self.spice) and math.isfinite(self.reference)):
            return math.nan
        if self.spice <= 0 or self.reference <= 0:
            return math.nan
        return self.spice / self.reference

    @property
    def passed(self):
        return within(self.ratio)

    def record(self):
        return {"spice": self.spice, "opensta": self.reference, "unit": self.unit,
                "ratio": self.ratio, "low": RATIO_LOW, "high": RATIO_HIGH,
                "passed": self.passed}


def within(ratio):
    return math.isfinite(ratio) and RATIO_LOW <= ratio <= RATIO_HIGH


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def kit_cdl():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root).joinpath(*KIT_CDL)
    if not path.is_file():
        raise SpiceError(f"no kit CDL at {path}")
    return path


def kit_liberty(corner_name):
    try:
        return liberty_path(corner_name)
    except StaError as error:
        raise SpiceError(str(error)) from None


# ------------------------------------------------------------------------------
# Liberty functions
# ------------------------------------------------------------------------------

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])(?![\w])|([!'*&+|^()]))")


def parse_function(text):
    """Tree of a Liberty function string: ! and ' first, then ^, then * and &, then + and |."""
    tokens = []
    position = 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise SpiceError(f"cannot read function {text!r} at {text[position:]!r}")
        name, constant, mark = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        else:
            tokens.append(("mark", mark))
        position = match.end()
    if not tokens:
        raise SpiceError("empty function")
    index = 0

    def peek():
        return tokens[index] if index < len(tokens) else ("end", None)

    def take():
        nonlocal index
        token = peek()
        index += 1
        return token

    def binary(operand, marks, kind):
        def rule():
            tree = operand()
            while peek()[0] == "mark" and peek()[1] in marks:
                take()
                tree = (kind, tree, operand())
            return tree
        return rule

    def unary():
        token = peek()
        if token == ("mark", "!"):
            take()
            return ("not", unary())
        tree = atom()
        while peek() == ("mark", "'"):
            take()
            tree = ("not", tree)
        return tree

    def atom():
        token = take()
        if token[0] in ("pin", "const"):
            return token
        if token == ("mark", "("):
            tree = either()
            if take() != ("mark", ")"):
                raise SpiceError(f"function {text!r}: unclosed parenthesis")
            return tree
        raise SpiceError(f"function {text!r}: expected an operand, found {token[1]!r}")

    exclusive = binary(unary, "^", "xor")
    both = binary(exclusive, "*&", "and")
    either = binary(both, "+|", "or")
    tree = either()
    if index != len(tokens):
        raise SpiceError(f"function {text!r}: unread text from {tokens[index][1]!r}")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(branch) for branch in tree[1:]))


def apply(tree, values, mask):
    """Value of a function tree, one bit per vector in each integer."""
    kind = tree[0]
    if kind == "pin":
        return values[tree[1]]
    if kind == "const":
        return mask if tree[1] else 0
    if kind == "not":
        return apply(tree[1], values, mask) ^ mask
    left = apply(tree[1], values, mask)
    right = apply(tree[2], values, mask)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


# ------------------------------------------------------------------------------
# Cells from Liberty
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cell:
    name:    str
    inputs:  tuple
    outputs: dict       # pin: function tree


@cache
def _library(path):
    from ebpass.views.liberty import LibertyError, read
    try:
        return read(Path(path).read_text())
    except (OSError, LibertyError) as error:
        raise SpiceError(f"cannot read Liberty {path}: {error}") from None


def liberty_cells(paths, names):
    """Cells of one Liberty or of several, which must not define a cell twice."""
    paths = tuple(map(Path, libraries(paths)))
    if not paths:
        raise SpiceError("no Liberty given")
    listed = ", ".join(map(str, paths))
    found = {}
    for path in paths:
        for group in _library(str(path.resolve())).all("cell"):
            if group.name in found:
                raise SpiceError(f"cell {group.name} is defined twice in {listed}")
            found[group.name] = group
    cells = {}
    for name in sorted(names):
        if name not in found:
            raise SpiceError(f"cell {name} is not in {listed}")
        inputs, outputs = [], {}
        for pin in found[name].all("pin"):
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs.append(pin.name)
            elif direction == "output":
                if "function" not in pin.attributes:
                    raise SpiceError(f"{name}/{pin.name} has no function")
                outputs[pin.name] = parse_function(pin.attributes["function"])
            else:
                raise SpiceError(f"{name}/{pin.name} has direction {direction}")
        for pin, tree in outputs.items():
            unknown = pins_of(tree) - set(inputs)
            if unknown:
                raise SpiceError(f"{name}/{pin} depends on {', '.join(sorted(unknown))}, "
                                 f"which are not input pins, so the cell is not combinational")
        cells[name] = Cell(name, tuple(inputs), outputs)
    return cells


# ------------------------------------------------------------------------------
# Design and zero-delay evaluation
# ------------------------------------------------------------------------------

@dataclass
class Design:
    netlist: object
    cells:   dict
    order:   list = field(default_factory=list)
    pairs:   dict = field(default_factory=dict)     # true input port: complement port

    @property
    def top(self):
        return self.netlist.top

    def nets(self):
        names = set(self.netlist.inputs) | set(self.netlist.outputs) | set(self.netlist.assigns)
        for instance in self.netlist.instances:
            names |= {net for net in instance.pins.values() if net}
        return sorted(names)


def design(netlist_path, liberty_path):
    try:
        netlist = read_netlist(netlist_path)
    except NetlistError as error:
        raise SpiceError(str(error)) from None
    cells = liberty_cells(liberty_path, {instance.cell for instance in netlist.instances})
    result = Design(netlist, cells)
    result.order = _order(result)
    result.pairs = complements(netlist)
    return result


def _order(design):
    """Instances so that each comes after the drivers of its inputs."""
    netlist = design.netlist
    driver = {port: "port" for port in netlist.inputs}
    for instance in netlist.instances:
        cell = design.cells[instance.cell]
        for pin in cell.inputs:
            if not instance.pins.get(pin):
                raise SpiceError(f"instance {instance.name}: input {pin} is not connected")
        for pin in instance.pins:
            if pin not in cell.inputs and pin not in cell.outputs:
                raise SpiceError(f"instance {instance.name}: {instance.cell} has no pin {pin}")
        for pin in cell.outputs:
            net = instance.pins.get(pin)
            if not net:
                continue
            if net in driver:
                raise SpiceError(f"net {net} has two drivers")
            driver[net] = instance.name

    # an assigned net follows its source's driver
    pending = dict(netlist.assigns)
    while pending:
        settled = [target for target, source in pending.items()
                   if source in ("1'b0", "1'b1") or source in driver]
        if not settled:
            raise SpiceError(f"assign {next(iter(pending))}: source is not driven")
        for target in settled:
            if target in driver:
                raise SpiceError(f"net {target} has two drivers")
            source = pending.pop(target)
            driver[target] = driver.get(source, "port")

    waiting = {}
    for instance in netlist.instances:
        sources = set()
        for pin in design.cells[instance.cell].inputs:
            net = instance.pins[pin]
            if net not in driver:
                raise SpiceError(f"net {net} at {instance.name}/{pin} has no driver")
            if driver[net] != "port":
                sources.add(driver[net])
        waiting[instance.name] = sources
    by_name = {instance.name: instance for instance in netlist.instances}
    followers = {}
    for name, sources in waiting.items():
        for source in sources:
            followers.setdefault(source, []).append(name)
    ready = [instance.name for instance in netlist.instances if not waiting[instance.name]]
    order = []
    while ready:
        name = ready.pop(0)
        order.append(by_name[name])
        for follower in followers.get(name, []):
            waiting[follower].discard(name)
            if not waiting[follower]:
                ready.append(follower)
    if len(order) != len(netlist.instances):
        looped = sorted(name for name, sources in waiting.items() if sources)
        raise SpiceError(f"combinational loop through {', '.join(looped[:5])}")
    for port in netlist.outputs:
        if port not in driver:
            raise SpiceError(f"output {port} has no driver")
    return order


# ------------------------------------------------------------------------------
# Dual-rail ports
# ------------------------------------------------------------------------------

COMPLEMENT = re.compile(r"^(.*)_n(\[\d+\])?$")


def complements(netlist):
    """Complement port of every true input port that has one (a_n[3] of a[3], ci_n of ci).
    Each rail of a pair must reach the cells only as the P and P_N pins of one input."""
    inputs = set(netlist.inputs)
    pairs = {}
    for port in netlist.inputs:
        match = COMPLEMENT.match(port)
        if match and match.group(1) + (match.group(2) or "") in inputs:
            pairs[match.group(1) + (match.group(2) or "")] = port
    trues = {complement: true for true, complement in pairs.items()}
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net in trues:
                partner = instance.pins.get(pin.removesuffix("_N"))
                if not pin.endswith("_N") or partner != trues[net]:
                    raise SpiceError(f"{instance.name}/{pin} takes the complement port {net} "
                                     f"without {trues[net]} on its true pin")
            elif net in pairs and instance.pins.get(pin + "_N") != pairs[net]:
                raise SpiceError(f"{instance.name}/{pin} takes {net} without its complement "
                                 f"{pairs[net]} on {pin}_N")
    return pairs


def paired(bits, pairs, mask=1):
    """Input bits with the other rail of every pair set: a port given alone sets its
    partner to its complement, and a pair given whole must be complementary."""
    result = dict(bits)
    for true, complement in pairs.items():
        if true in bits and complement in bits:
            if bits[true] ^ bits[complement] != mask:
                raise SpiceError(f"{true} and {complement} are not complementary")
        elif true in bits:
            result[complement] = bits[true] ^ mask
        elif complement in bits:
            result[true] = bits[complement] ^ mask
    return result


def true_rails(ports, pairs):
    """The ports without the complement rails, which follow their true rails."""
    complement = set(pairs.values())
    return [port for port in ports if port not in complement]


def true_rail(port, pairs):
    """The true rail of a port's pair, or the port itself."""
    trues = {complement: true for true, complement in pairs.items()}
    return trues.get(port, port)


def evaluate(design, inputs, mask=1):
    """Every net's value, one bit per vector: inputs maps each input port to its bits."""
    missing = [port for port in design.netlist.inputs if port not in inputs]
    if missing:
        raise SpiceError(f"no value for input {', '.join(missing[:5])}")
    values = {port: inputs[port] & mask for port in design.netlist.inputs}
    assigns = dict(design.netlist.assigns)

    def settle_assigns():
        for target, source in list(assigns.items()):
            if source in ("1'b0", "1'b1"):
                values[target] = mask if source == "1'b1" else 0
            elif source in values:
                values[target] = values[source]
            else:
                continue
            del assigns[target]

    settle_assigns()
    for instance in design.order:
        cell = design.cells[instance.cell]
        pins = {pin: values[instance.pins[pin]] for pin in cell.inputs}
        for pin, tree in cell.outputs.items():
            net = instance.pins.get(pin)
            if net:
                values[net] = apply(tree, pins, mask)
        if assigns:
            settle_assigns()
    return values


# ------------------------------------------------------------------------------
# SPEF
# ------------------------------------------------------------------------------

C_UNITS = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}


def read_spef(path):
    """Total capacitance of every D_NET in pF, keyed by the netlist's net name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read SPEF {path}: {error.strerror}") from None
    if not lines or not lines[0].startswith("*SPEF"):
        raise SpiceError(f"{path} does not start with *SPEF")
    scale = None
    names = {}
    caps = {}
    current = None
    for number_, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        where = f"{path.name} line {number_}"
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in C_UNITS:
                raise SpiceError(f"{where}: unread *C_UNIT")
            scale = _float(words[1], where) * C_UNITS[words[2].upper()]
        elif words[0] == "*D_NET":
            if current is not None:
                raise SpiceError(f"{where}: *D_NET inside net {current}")
            if len(words) != 3:
                raise SpiceError(f"{where}: unread *D_NET line")
            current = _spef_name(words[1], names, where)
            if scale is None:
                raise SpiceError(f"{where}: *D_NET before *C_UNIT")
            if current in caps:
                raise SpiceError(f"{where}: net {current} is given twice")
            caps[current] = _float(words[2], where) * scale
            if caps[current] < 0:
                raise SpiceError(f"{where}: negative capacitance")
        elif words[0] == "*END":
            if current is None:
                raise SpiceError(f"{where}: *END outside a net")
            current = None
        elif current is None and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = words[1].replace("\\", "")
    if current is not None:
        raise SpiceError(f"{path.name}: net {current} has no *END")
    if not caps:
        raise SpiceError(f"{path.name} holds no *D_NET")
    return caps


def _float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {text!r} is not a finite number")
    return value


def _spef_name(word, names, where):
    if word.startswith("*"):
        if word not in names:
            raise SpiceError(f"{where}: {word} is not in the name map")
        return names[word]
    return word.replace("\\", "")


def net_caps(design, spef_path):
    caps = read_spef(spef_path)
    nets = design.nets()
    missing = [net for net in nets if net not in caps]
    if missing:
        raise SpiceError(f"{Path(spef_path).name} has no D_NET for {', '.join(missing[:5])}")
    extra = sorted(set(caps) - set(nets))
    if extra:
        raise SpiceError(f"{Path(spef_path).name} names nets the netlist lacks: "
                         f"{', '.join(extra[:5])}")
    return {net: caps[net] for net in nets}


# ------------------------------------------------------------------------------
# Kit subcircuits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Subcircuit:
    name:  str
    ports: tuple
    lines: tuple


def read_cdl(path, names):
    """Subcircuits of the named cells, rewritten for ngspice."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read CDL {path}: {error.strerror}") from None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    current = None
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            current = (words[1], tuple(words[2:]), [])
        elif keyword == ".ENDS":
            if current is None:
                raise SpiceError(f"{path}: .ENDS without .SUBCKT")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None:
            current[2].append(_device(line, current[0]))
    subcircuits = {}
    for name in sorted(names):
        if name not in found:
            raise SpiceError(f"cell {name} has no subcircuit in {path}")
        subcircuits[name] = found[name]
    return subcircuits


def _device(line, cell):
    """The kit's MOS devices and antenna diodes are subcircuits in the ngspice models, so
    their M and D cards become X cards; CDL's $ comments and / separators are dropped."""
    line = re.sub(r"\s\$.*$", "", line)
    words = [word for word in line.split() if word != "/"]
    letter = words[0][0].upper()
    if letter in "MD":
        words[0] = "X" + words[0]
    elif letter not in "XRC":
        raise SpiceError(f"{cell}: unhandled CDL card {words[0]}")
    return " ".join(words)


def cell_subcircuits(pattern, names):
    """Subcircuit of every named cell from its own netlist, pattern.format(cell=name)."""
    subcircuits = {}
    for name in sorted(names):
        path = Path(pattern.format(cell=name))
        if not path.is_file():
            raise SpiceError(f"no netlist of cell {name} at {path}")
        subcircuits.update(read_cdl(path, {name}))
    return subcircuits


def subcircuit_text(subcircuits):
    lines = []
    for subcircuit in subcircuits.values():
        lines += [f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}",
                  *subcircuit.lines, ".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

def node_names(nets):
    """ngspice node of every net: brackets and escapes become underscores, case is folded."""
    nodes, taken = {}, {}
    for net in nets:
        node = re.sub(r"[^A-Za-z0-9_]", "_", net).lower()
        if node in ("0", "gnd", "vdd", "vss", "vdrive") or node in taken:
            other = taken.get(node, "a supply")
            raise SpiceError(f"nets {net} and {other} both map to node {node}")
        taken[node] = net
        nodes[net] = node
    return nodes


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass
class Bench:
    """A design at one corner with its port drivers, loads and net capacitances."""

    design:     Design
    caps:       dict
    corner:     object
    cdl:        Path
    driver:     str   = "sg13g2_buf_4"
    driver_pin: str   = "X"
    load_pf:    float = 0.005
    cells:      str   = None     # own cell netlists by {cell}, else the kit CDL's
    nodes:      dict  = field(default_factory=dict)

    def __post_init__(self):
        self.nodes = node_names(self.design.nets())
        taken = set(self.nodes.values())
        for port in self.design.netlist.inputs:
            if self.source(port) in taken:
                raise SpiceError(f"a net takes node {self.source(port)}, the source of {port}")

    def node(self, net):
        return self.nodes[net]

    def source(self, port):
        return f"{self.nodes[port]}_source"


def driver_sense(bench, liberty_path):
    """The driver's input pin and whether it inverts."""
    cell = liberty_cells(liberty_path, {bench.driver})[bench.driver]
    if bench.driver_pin not in cell.outputs or len(cell.inputs) != 1:
        raise SpiceError(f"driver {bench.driver}/{bench.driver_pin} is not a one-input cell")
    tree = cell.outputs[bench.driver_pin]
    pin = cell.inputs[0]
    low, high = apply(tree, {pin: 0}, 1), apply(tree, {pin: 1}, 1)
    if low == high:
        raise SpiceError(f"driver {bench.driver} does not follow its input")
    return pin, bool(low)


def pwl(points):
    return "pwl(" + " ".join(f"{number(time)} {number(level)}" for time, level in points) + ")"


def waves(events, ports, vdd, ramp=RAMP):
    """PWL points of every port from (time, {port: bit}) events; each edge starts at its
    event time and takes ramp / 0.6 from rail to rail."""
    full = ramp / SLEW_SPAN
    points = {port: [] for port in ports}
    levels = {}
    for index, (time, bits) in enumerate(events):
        if index and time <= events[index - 1][0] + full:
            raise SpiceError("events closer than one ramp")
        for port in ports:
            if port not in bits and index == 0:
                raise SpiceError(f"first event sets no level on {port}")
            bit = bits.get(port, levels.get(port))
            if index == 0:
                points[port].append((0.0, vdd * bit))
            elif bit != levels[port]:
                points[port] += [(time, vdd * levels[port]), (time + full, vdd * bit)]
            levels[port] = bit
    return points


def source_level(bench, inverts, bit):
    level = bench.corner.vdd * bit
    return bench.corner.vdd - level if inverts else level


def hold_lines(bench, liberty_path, bits):
    """Every input source held at the level of its bit, for an operating point."""
    _, inverts = driver_sense(bench, liberty_path)
    lines = []
    for port in bench.design.netlist.inputs:
        level = number(source_level(bench, inverts, bits[port]))
        lines.append(f"alter @vsource_{bench.node(port)}[pwl] = [ 0 {level} 1 {level} ]")
    return lines


def deck_text(bench, liberty_path, points, control, title, options=OPTIONS):
    """The deck: title, models, cells, supplies, drivers, instances, loads, control."""
    corner = bench.corner
    design = bench.design
    netlist = design.netlist
    pin, inverts = driver_sense(bench, liberty_path)
    cells = {instance.cell for instance in netlist.instances}
    subcircuits = read_cdl(bench.cdl, {bench.driver} | (set() if bench.cells else cells))
    if bench.cells:
        subcircuits.update(cell_subcircuits(bench.cells, cells - {bench.driver}))
    lines = [f"* {title}",
             f".lib {models_path()} {corner.models}",
             f".temp {number(corner.temp)}",
             subcircuit_text(subcircuits),
             f"vvdd vdd 0 {number(corner.vdd)}",
             "vvss vss 0 0",
             f"vdrive vdrive 0 {number(corner.vdd)}"]

    # drivers
    driver = subcircuits[bench.driver]
    for port in netlist.inputs:
        node = bench.node(port)
        connect = {pin: bench.source(port), bench.driver_pin: node, "VDD": "vdrive",
                   "VSS": "vss"}
        if set(driver.ports) != set(connect):
            raise SpiceError(f"driver {bench.driver} has ports {' '.join(driver.ports)}")
        wave = [(time, source_level(bench, inverts, level / corner.vdd))
                for time, level in points[port]]
        lines += [f"xdrive_{node} {' '.join(connect[name] for name in driver.ports)} "
                  f"{bench.driver}",
                  f"vsource_{node} {bench.source(port)} 0 {pwl(wave)}"]

    # instances
    floating = 0
    for instance in netlist.instances:
        subcircuit = subcircuits[instance.cell]
        nodes = []
        for name in subcircuit.ports:
            if name in RAILS:
                nodes.append(name.lower())
            elif instance.pins.get(name):
                nodes.append(bench.node(instance.pins[name]))
            elif name in design.cells[instance.cell].outputs:
                floating += 1
                nodes.append(f"open_{floating}")
                if nodes[-1] in bench.nodes.values():
                    raise SpiceError(f"a net takes node {nodes[-1]}, kept for open outputs")
            else:
                raise SpiceError(f"instance {instance.name}: pin {name} is not connected")
        lines.append(f"x{instance.name.lower()} {' '.join(nodes)} {instance.cell}")
    for target, source in netlist.assigns.items():
        if source in ("1'b0", "1'b1"):
            level = corner.vdd if source == "1'b1" else 0.0
            lines.append(f"vassign_{bench.node(target)} {bench.node(target)} 0 {number(level)}")
        else:
            lines.append(f"vassign_{bench.node(target)} {bench.node(target)} "
                         f"{bench.node(source)} 0")

    # net capacitance, lumped, and the output loads
    for net in design.nets():
        farads = bench.caps[net] * 1e-12
        if net in netlist.outputs:
            farads += bench.load_pf * 1e-12
        if farads > 0:
            lines.append(f"c_{bench.node(net)} {bench.node(net)} 0 {number(farads)}")

    lines += [options, ".control", "set num_threads=1", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def measures_control(names):
    """Preset every measure, so that a failed one reads back as UNSET."""
    return [f"let {name} = {UNSET}" for name in names]


def echo_lines(names):
    return [f'echo "M {name} $&{name}"' for name in names]


def run_ngspice(deck_path, names):
    """ngspice in batch on one deck; the named measures, each of which must have run."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    try:
        environment = ngspice_environment()
    except CharError as error:
        raise SpiceError(str(error)) from None
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=stream, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck_path}; see {log}")
    values = {}
    for name, value in MEASURE.findall(text):
        values[name.lower()] = float(value)
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}; see {log}")
    failed = [name for name in names if values[name.lower()] >= UNSET / 10]
    if failed:
        raise SpiceError(f"ngspice measure {', '.join(failed)} failed; see {log}")
    return {name: values[name.lower()] for name in names}
