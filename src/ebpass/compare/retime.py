# ------------------------------------------------------------------------------
# retime.py  Worst path re-timed by ngspice
# ------------------------------------------------------------------------------

import json
import random
import re
from dataclasses import dataclass
from pathlib import Path

from ebpass.char.plan import PlanError
from ebpass.char.plan import corner as plan_corner
from ebpass.compare.spice import (RAMP, SLEW_SPAN, Bench, Comparison, SpiceError, deck_text,
                                  design, echo_lines, evaluate, kit_cdl, measures_control,
                                  net_caps, number, paired, run_ngspice, true_rail, true_rails,
                                  waves)

SENSITISING = 3         # vectors simulated per path
SAMPLES     = 4096      # random candidates after the structured ones
SEED        = 1
EXHAUSTIVE  = 20        # free inputs up to which every vector is a candidate
BATCH       = 1 << 16   # vectors evaluated at once
PATTERNS    = (0x00, 0xFF, 0x55, 0xAA, 0x0F, 0xF0, 0x33, 0xCC)
LEAD        = 0.2e-9    # s before the start input switches
SETTLE      = 2e-9      # s, least time after it
SETTLE_PATH = 3         # times arrival_ns, if longer
STEP        = 1e-12
MAX_STEP    = 1e-11
MARGIN      = 1e-11     # s simulated past the last measure, which fails at the very end
LEVEL       = 0.1       # of VDD, the most an end level may miss its rail by
EDGES       = ("rise", "fall")
FIELDS      = {"corner": str, "liberty": (str, list), "netlist": str, "spef": str, "start": str,
               "end": str, "start_edge": str, "end_edge": str, "arrival_ns": (int, float),
               "driver": str, "driver_pin": str, "load_pf": (int, float), "points": list}
BUS         = re.compile(r"^(.*)\[(\d+)\]$")


@dataclass(frozen=True)
class Point:
    pin:        str
    net:        str
    edge:       str
    arrival_ns: float


@dataclass(frozen=True)
class WorstPath:
    corner:     str
    liberty:    tuple       # of Paths, the kit's first
    netlist:    Path
    spef:       Path
    start:      str
    end:        str
    start_edge: str
    end_edge:   str
    arrival_ns: float
    driver:     str
    driver_pin: str
    load_pf:    float
    points:     tuple


# ------------------------------------------------------------------------------
# Path file
# ------------------------------------------------------------------------------

def read_path(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise SpiceError(f"cannot read the path file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SpiceError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise SpiceError(f"{path} does not hold one path")
    for key, kind in FIELDS.items():
        if key not in data:
            raise SpiceError(f"{path} has no {key}")
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise SpiceError(f"{path}: {key} has the wrong type")
    libraries = [data["liberty"]] if isinstance(data["liberty"], str) else data["liberty"]
    if not libraries or not all(isinstance(entry, str) and entry for entry in libraries):
        raise SpiceError(f"{path}: liberty must be a path or a list of paths")
    for key in ("start_edge", "end_edge"):
        if data[key] not in EDGES:
            raise SpiceError(f"{path}: {key} is {data[key]!r}, not rise or fall")
    if not data["arrival_ns"] > 0:
        raise SpiceError(f"{path}: arrival_ns must be positive")
    points = []
    for index, entry in enumerate(data["points"]):
        try:
            point = Point(str(entry["pin"]), str(entry["net"]), entry["edge"],
                          float(entry["arrival_ns"]))
        except (KeyError, TypeError, ValueError):
            raise SpiceError(f"{path}: point {index} lacks pin, net, edge or "
                             f"arrival_ns") from None
        if point.edge not in EDGES:
            raise SpiceError(f"{path}: point {index} has edge {point.edge!r}")
        points.append(point)
    if not points:
        raise SpiceError(f"{path} lists no point")
    for key, entry in [*(("liberty", entry) for entry in libraries),
                       ("netlist", data["netlist"]), ("spef", data["spef"])]:
        if not Path(entry).is_file():
            raise SpiceError(f"{path}: no {key} at {entry}")
    return WorstPath(data["corner"], tuple(map(Path, libraries)), Path(data["netlist"]),
                     Path(data["spef"]), data["start"], data["end"], data["start_edge"],
                     data["end_edge"], float(data["arrival_ns"]), data["driver"],
                     data["driver_pin"], float(data["load_pf"]), tuple(points))


def bench_of(path, target=None, cells=None):
    """The path's block at its corner; cells names the cell netlists by {cell} when they
    are not the kit's."""
    try:
        corner = plan_corner(path.corner)
    except PlanError as error:
        raise SpiceError(str(error)) from None
    target = target or design(path.netlist, path.liberty)
    netlist = target.netlist
    if path.start not in netlist.inputs:
        raise SpiceError(f"start {path.start} is not an input of {netlist.top}")
    if path.end not in netlist.outputs:
        raise SpiceError(f"end {path.end} is not an output of {netlist.top}")
    nets = set(target.nets())
    unknown = [point.net for point in path.points if point.net not in nets]
    if unknown:
        raise SpiceError(f"path nets {', '.join(unknown[:5])} are not in {netlist.top}")
    return Bench(target, net_caps(target, path.spef), corner, kit_cdl(), path.driver,
                 path.driver_pin, path.load_pf, cells)


# ------------------------------------------------------------------------------
# Sensitising vectors
# ------------------------------------------------------------------------------

def buses(ports):
    groups = {}
    for port in ports:
        match = BUS.match(port)
        if match:
            groups.setdefault(match.group(1), {})[int(match.group(2))] = port
    return groups


def structured(inputs, start):
    """All-propagate operand pairs (b equal to a or to its complement) on every code of the
    scalar inputs, when the block has two operand buses of one width."""
    free = [port for port in inputs if port != start]
    groups = buses(inputs)
    operands = [name for name, bits in groups.items() if len(bits) > 1]
    scalars = [port for port in free if not BUS.match(port)]
    if len(operands) < 2 or len(scalars) > 8:
        return
    first, second = groups[operands[0]], groups[operands[1]]
    if set(first) != set(second):
        return
    for code in range(1 << len(scalars)):
        for pattern in PATTERNS:
            for complement in (1, 0):
                vector = {port: (code >> position) & 1 for position, port in enumerate(scalars)}
                for bit in first:
                    vector[first[bit]] = (pattern >> bit) & 1
                    vector[second[bit]] = vector[first[bit]] ^ complement
                vector.pop(start, None)
                yield vector


def packed(vectors, free):
    """A block of vectors as one integer per input, bit i for vector i."""
    bits = {port: sum(vector[port] << index for index, vector in enumerate(vectors))
            for port in free}
    return len(vectors), bits, lambda index: vectors[index]


def blocks(inputs, start, batch=BATCH):
    """Candidate side vectors in a fixed order, in blocks: the structured ones, a seeded
    sample, then every vector of a block with few enough inputs."""
    free = [port for port in inputs if port != start]
    vectors = list(structured(inputs, start))
    for first in range(0, len(vectors), batch):
        yield packed(vectors[first:first + batch], free)

    if 1 << len(free) > SAMPLES:
        generator = random.Random(SEED)
        sample = {port: generator.getrandbits(SAMPLES) for port in free}
        yield SAMPLES, sample, lambda index: {port: sample[port] >> index & 1 for port in free}

    if len(free) > EXHAUSTIVE:
        return
    low = min(len(free), batch.bit_length() - 1)
    width = 1 << low
    mask = (1 << width) - 1
    patterns = {}
    for position, port in enumerate(free[:low]):
        run = 1 << position
        word = ((1 << run) - 1) << run
        period = 2 * run
        while period < width:
            word |= word << period
            period *= 2
        patterns[port] = word & mask
    for high in range(1 << (len(free) - low)):
        bits = dict(patterns)
        for position, port in enumerate(free[low:]):
            bits[port] = mask if high >> position & 1 else 0
        yield width, bits, lambda index, bits=bits: {port: bits[port] >> index & 1
                                                      for port in free}


def sensitised(target, path, width, inputs):
    """Bits of the vectors that make every path net and the end follow the path's edges;
    inputs hold the true rails, and each complement rail follows its true rail."""
    mask = (1 << width) - 1
    rising = path.start_edge == "rise"
    before = evaluate(target, paired({**inputs, path.start: 0 if rising else mask},
                                     target.pairs, mask), mask)
    after = evaluate(target, paired({**inputs, path.start: mask if rising else 0},
                                    target.pairs, mask), mask)
    passing = mask
    checks = [(point.net, point.edge) for point in path.points]
    checks += [(path.start, path.start_edge), (path.end, path.end_edge)]
    for net, edge in checks:
        if edge == "rise":
            passing &= ~before[net] & after[net]
        else:
            passing &= before[net] & ~after[net]
    return passing


def sensitising(target, path, count=SENSITISING):
    """The first count distinct candidates that sensitise the path, and how many were tried.
    Candidates are decided on the true rails, the start's pair left out."""
    found, seen, tried = [], set(), 0
    ports = true_rails(target.netlist.inputs, target.pairs)
    for width, inputs, decode in blocks(ports, true_rail(path.start, target.pairs)):
        passing = sensitised(target, path, width, inputs)
        tried += width
        while passing and len(found) < count:
            index = (passing & -passing).bit_length() - 1
            passing &= passing - 1
            vector = decode(index)
            key = tuple(sorted(vector.items()))
            if key not in seen:
                seen.add(key)
                found.append(vector)
        if len(found) >= count:
            break
    if not found:
        raise SpiceError(f"none of {tried} candidate vectors sensitises {path.start} "
                         f"{path.start_edge} to {path.end} {path.end_edge}")
    return found, tried


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def delay_deck(bench, path, vector, title):
    vdd = bench.corner.vdd
    rising = path.start_edge == "rise"
    switch = LEAD
    end = switch + RAMP / SLEW_SPAN + max(SETTLE, SETTLE_PATH * path.arrival_ns * 1e-9)
    pairs = bench.design.pairs
    first = paired({**vector, path.start: 0 if rising else 1}, pairs)
    events = [(0.0, first), (switch, paired({path.start: 1 if rising else 0}, pairs))]
    points = waves(events, bench.design.netlist.inputs, vdd)
    start, finish = bench.node(path.start), bench.node(path.end)
    half = number(vdd / 2)
    names = ["delay", "level_before", "level_after"]
    control = measures_control(names) + [
        f"tran {number(STEP)} {number(end + MARGIN)} 0 {number(MAX_STEP)}",
        f"meas tran delay trig v({start}) val={half} {path.start_edge}=1 "
        f"targ v({finish}) val={half} {path.end_edge}=last",
        f"meas tran level_before find v({finish}) at={number(switch)}",
        f"meas tran level_after find v({finish}) at={number(end)}",
        *echo_lines(names)]
    return deck_text(bench, path.liberty, points, control, title), names


def simulate(bench, path, vector, folder, label="vector"):
    """ngspice delay, start port 50 % to end port 50 %, in s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = (f"{bench.design.top} delay {path.start} {path.start_edge} to {path.end} "
             f"{path.end_edge} at {bench.corner.name}")
    text, names = delay_deck(bench, path, vector, title)
    deck_path = folder / f"{label}.sp"
    deck_path.write_text(text)
    values = run_ngspice(deck_path, names)
    vdd = bench.corner.vdd
    high_first = path.end_edge == "fall"
    expected = (vdd if high_first else 0.0, 0.0 if high_first else vdd)
    for name, level in zip(("level_before", "level_after"), expected):
        if abs(values[name] - level) > LEVEL * vdd:
            raise SpiceError(f"{path.end} sits at {values[name]:.3f} V, not {level:.3f} V, "
                             f"at {name}; see {deck_path.with_suffix('.log')}")
    if values["delay"] <= 0:
        raise SpiceError(f"negative delay {values['delay']:.4g} s in {deck_path}")
    return values["delay"]


def largest(delays):
    """Index and value of the largest delay."""
    if not delays:
        raise SpiceError("no delay to pick from")
    index = max(range(len(delays)), key=lambda position: delays[position])
    return index, delays[index]


def vector_text(vector, inputs):
    """Side inputs as bus values and scalar bits, for a report."""
    groups = buses([port for port in inputs if port in vector])
    words = {}
    for name, bits in groups.items():
        if len(bits) == len([port for port in inputs if port.startswith(name + "[")]):
            words[name] = f"0x{sum(vector[port] << bit for bit, port in bits.items()):x}"
    for port in inputs:
        match = BUS.match(port)
        if port in vector and not (match and match.group(1) in words):
            words[port] = str(vector[port])
    return words


def retime(path, folder, count=SENSITISING, bench=None):
    """Worst path re-timed on its sensitising vectors; the largest against arrival_ns."""
    bench = bench or bench_of(path)
    vectors, tried = sensitising(bench.design, path, count)
    delays = [simulate(bench, path, vector, Path(folder), f"delay_{index}")
              for index, vector in enumerate(vectors)]
    index, worst = largest(delays)
    comparison = Comparison("delay", worst * 1e9, path.arrival_ns, "ns")
    inputs = bench.design.netlist.inputs
    return {"corner": path.corner, "start": path.start, "end": path.end,
            "start_edge": path.start_edge, "end_edge": path.end_edge,
            "ramp_20_80_ns": RAMP * 1e9,
            "vectors": [{"side": vector_text(vector, inputs), "delay_ns": delay * 1e9}
                        for vector, delay in zip(vectors, delays)],
            "candidates_tried": tried, "worst_vector": index, **comparison.record()}
