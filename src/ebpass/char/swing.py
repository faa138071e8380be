# ------------------------------------------------------------------------------
# swing.py  DC level of every pass-gate node
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ebpass.passnet import CELLS

CONFIG    = "signoff/ebpass.toml"
DECK      = "benches/swing.sp"
DATA      = "swing.dat"
GENERATOR = "make swing-deck"
RULE      = "* " + "-" * 78

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
LEVEL  = re.compile(rf"v\(([a-z0-9_.]+)\)\s*=\s*({NUMBER})")


class SwingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cells and nodes
# ------------------------------------------------------------------------------

def base_name(cell):
    return cell.removesuffix("_x2")


def variables(cell):
    base = base_name(cell)
    if base not in CELLS:
        raise SwingError(f"{cell}: ebpass.passnet holds no truth table for {base}")
    return CELLS[base].variables


def pass_nodes(cell):
    """The nodes where the pass network meets the restoring stage, true rail first."""
    variables(cell)
    if cell == "dpl_lu" or cell.startswith("dcvspg_") and cell.endswith("_x2"):
        return ("F", "F_N")
    if cell.startswith("dcvspg_"):
        return ("Z", "Z_N")
    raise SwingError(f"{cell}: neither a DCVSPG cell nor dpl_lu, so its pass-gate nodes are unknown")


def ports(cell):
    variables(cell)
    return CELLS[base_name(cell)].ports


def vectors(cell):
    count = len(variables(cell))
    return [tuple((index >> (count - 1 - bit)) & 1 for bit in range(count))
            for index in range(2 ** count)]


def instance_name(cell, vector):
    return f"x{cell}_{''.join(map(str, vector))}"


def output_net(cell, vector, pin):
    return f"{instance_name(cell, vector)[1:]}_{pin}".lower()


@dataclass(frozen=True)
class Probe:
    """One pass-gate node of one instance and the logic level it must hold."""

    cell:   str
    vector: tuple
    node:   str
    value:  int

    @property
    def instance(self):
        return instance_name(self.cell, self.vector)

    @property
    def name(self):
        """The node as ngspice names it. Drive-1 outputs are nets of the deck itself."""
        if self.node in ("Z", "Z_N"):
            return output_net(self.cell, self.vector, self.node)
        return f"{self.instance}.{self.node}".lower()

    def describe(self):
        inputs = " ".join(f"{variable}={bit}" for variable, bit in
                          zip(variables(self.cell), self.vector))
        return f"node {self.node} of {self.cell} at {inputs}"


def probes(cells):
    found = []
    for cell in cells:
        true_node, false_node = pass_nodes(cell)
        table = CELLS[base_name(cell)].table
        for index, vector in enumerate(vectors(cell)):
            value = table.value(index)
            found.append(Probe(cell, vector, true_node, value))
            found.append(Probe(cell, vector, false_node, 1 - value))
    return found


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_library(config):
    """[library] cells and the schematic pattern of a sign-off configuration."""
    try:
        table = tomllib.loads(Path(config).read_text(encoding="utf-8"))
    except OSError as error:
        raise SwingError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SwingError(f"{config}: {error}") from None
    library = table.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not cells or not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise SwingError(f"{config}: [library] cells must be a list of cell names")
    schematic = library.get("schematic")
    if not isinstance(schematic, str) or "{cell}" not in schematic:
        raise SwingError(f"{config}: [library] schematic must be a path holding {{cell}}")
    return cells, schematic


def check_ports(cell, path):
    """The deck wires pins by position, so a schematic with another port order is refused."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise SwingError(f"cannot read the schematic of {cell} ({path}): {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        raise SwingError(f"{path}: no .SUBCKT {cell}")
    found = [pin.upper() for pin in match[1].split() if "=" not in pin]
    if found != ports(cell):
        raise SwingError(f"{path}: ports of {cell} are {' '.join(found)}, "
                         f"the deck expects {' '.join(ports(cell))}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(cells):
    lines = [
        "ebpass swing bench, DC levels of the pass-gate nodes",
        RULE,
        "* swing.sp  DC level of every pass-gate node",
        RULE,
        f"* Generated by `{GENERATOR}` (ebpass.char.swing) from [library] cells of",
        f"* {CONFIG}. Do not edit.",
        "",
        "vdd   vdd  0 {vdd}",
        "vss   vss  0 0",
        "",
        "* input rails",
        "vhigh high 0 {vdd}",
        "vlow  low  0 0",
        "",
        RULE,
        "* Cells, one instance per input vector",
        RULE,
    ]
    for cell in cells:
        nodes = pass_nodes(cell)
        lines += ["", f"* {cell}, vector {' '.join(variables(cell))}, probed on {' and '.join(nodes)}"]
        for vector in vectors(cell):
            rails = [net for bit in vector for net in (("high", "low ") if bit else ("low ", "high"))]
            outputs = [output_net(cell, vector, pin) for pin in ("Z", "Z_N")]
            lines.append(f"{instance_name(cell, vector)} {' '.join(rails)} {' '.join(outputs)} "
                         f"vdd vss {cell}")

    lines += ["", RULE, "* Operating point", RULE, "",
              "* one print per instance, so every line stays short", ".control", "op"]
    redirect = ">"
    for cell in cells:
        for vector in vectors(cell):
            names = [probe.name for probe in probes([cell]) if probe.vector == vector]
            lines.append(f"print {' '.join(f'v({name})' for name in names)} {redirect} {DATA}")
            redirect = ">>"
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def write_deck(config, out, root="."):
    cells, schematic = read_library(config)
    for cell in cells:
        check_ports(cell, Path(root) / schematic.format(cell=cell))
    Path(out).write_text(deck(cells), encoding="utf-8")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_levels(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise SwingError(f"cannot read {path}: {reason}") from None
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LEVEL.fullmatch(line.strip())
        if not match:
            raise SwingError(f"{path}:{number}: cannot parse {line.strip()[:80]!r}")
        if match[1] in levels:
            raise SwingError(f"{path}:{number}: v({match[1]}) is given twice")
        levels[match[1]] = float(match[2])
    if not levels:
        raise SwingError(f"{path} holds no levels")
    return levels


def read_vdd(environment):
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise SwingError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise SwingError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise SwingError(f"SIGNOFF_VDD {text!r} is not a positive supply")
    return vdd


def check_nodes(expected, levels):
    missing = [probe for probe in expected if probe.name not in levels]
    if missing:
        raise SwingError(f"{len(missing)} of {len(expected)} nodes are missing from the data, "
                         f"first v({missing[0].name}), {missing[0].describe()}")
    known = {probe.name for probe in expected}
    extra = sorted(name for name in levels if name not in known)
    if extra:
        raise SwingError(f"the data holds {len(extra)} nodes of no configured cell, first "
                         f"v({extra[0]}), so the deck is not the one `{GENERATOR}` writes")


def worst(expected, levels, vdd):
    """(percent, probe) of the lowest high node and of the highest low node."""
    check_nodes(expected, levels)
    return pick(expected, levels, vdd)


def pick(expected, levels, vdd):
    high = low = None
    for probe in expected:
        percent = 100 * levels[probe.name] / vdd
        if probe.value and (high is None or percent < high[0]):
            high = (percent, probe)
        if not probe.value and (low is None or percent > low[0]):
            low = (percent, probe)
    if high is None or low is None:
        raise SwingError("the configured cells leave no node high or none low")
    return high, low


def figure_lines(high, low, vdd):
    (high_percent, high_probe), (low_percent, low_probe) = high, low
    return [
        f"worst_high_pct = {high_percent:.4f}",
        f"worst_low_pct = {low_percent:.4f}",
        f"lowest high level {high_percent * vdd / 100:.6f} V on {high_probe.describe()}",
        f"highest low level {low_percent * vdd / 100:.6f} V on {low_probe.describe()}",
    ]


def cell_lines(cells, expected, levels, vdd):
    """Worst levels of each cell, in percent of vdd, for the datasheet."""
    check_nodes(expected, levels)
    width = max(len(cell) for cell in cells)
    lines = [f"{'cell'.ljust(width)}  lowest high  highest low"]
    for cell in cells:
        (high, _), (low, _) = pick([probe for probe in expected if probe.cell == cell], levels, vdd)
        lines.append(f"{cell.ljust(width)}  {high:9.4f} %  {low:9.4f} %")
    return lines


def figures(config, data, environment, by_cell=False):
    cells, _ = read_library(config)
    vdd = read_vdd(environment)
    expected, levels = probes(cells), read_levels(data)
    high, low = worst(expected, levels, vdd)
    lines = figure_lines(high, low, vdd)
    return lines + cell_lines(cells, expected, levels, vdd) if by_cell else lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 -m ebpass.char.swing",
                                  description="DC full-swing bench of the library cells")
    commands = top.add_subparsers(dest="command", required=True)

    writer = commands.add_parser("deck", help="write the bench deck for [library] cells")
    writer.add_argument("--config", default=CONFIG)
    writer.add_argument("--out", default=DECK)

    post = commands.add_parser("figures", help="print the figures of one run (signoff post)")
    post.add_argument("--config", default=CONFIG)
    post.add_argument("--data", help=f"data file, $SIGNOFF_DIR/{DATA} by default")
    post.add_argument("--by-cell", action="store_true", help="add each cell's worst levels")
    return top


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "deck":
            write_deck(arguments.config, arguments.out)
            print(f"wrote {arguments.out}")
            return 0
        data = arguments.data
        if data is None:
            if not environment.get("SIGNOFF_DIR"):
                raise SwingError("SIGNOFF_DIR is not set and no --data was given")
            data = Path(environment["SIGNOFF_DIR"]) / DATA
        for line in figures(arguments.config, data, environment, arguments.by_cell):
            print(line)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
