# ------------------------------------------------------------------------------
# wiring.py  Wiring capacitance of inner nets from extracted netlists
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

NETS   = ("F", "F_N")
SCALE  = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE  = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpnu]?)$")


class WiringError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def subcircuit(text, cell):
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if len(found) != 1:
        raise WiringError(f"the netlist holds {len(found)} subcircuits named {cell}")
    return found[0]


def wiring(text, cell):
    """Each net's wiring capacitance in farads: every capacitor on it, to any net."""
    totals = {}
    for line in subcircuit(text, cell).splitlines():
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{cell}: capacitor line {line!r} has {len(fields)} fields")
        value = farads(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def inner(text, cell):
    """Wiring of F and F_N, by the lower-case names of the extraction."""
    totals = {net.upper(): value for net, value in wiring(text, cell).items()}
    missing = [net for net in NETS if net not in totals]
    if missing:
        raise WiringError(f"{cell}: no capacitor on {', '.join(missing)}")
    return {net: totals[net] for net in NETS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpass.char.wiring",
                                     description="print the wiring of F and F_N of drive-2 cells")
    parser.add_argument("netlists", nargs="+", help="extracted netlists, one cell each")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.netlists:
            cell = Path(path).stem
            try:
                text = Path(path).read_text(encoding="utf-8")
            except OSError as error:
                raise WiringError(f"cannot read {path}: {error}") from None
            found = inner(text, cell)
            print(f"{cell}: " + ", ".join(f"{net} {value * 1e15:.2f} fF"
                                          for net, value in found.items()))
    except WiringError as error:
        print(f"ebpass.char.wiring: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
