# ------------------------------------------------------------------------------
# chain.py  Drive-2 chain decks, drawn and schematic side by side
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

GENERATOR = "make chain-decks"
RULE      = "* " + "-" * 78
STAGES    = 8
# the copy of a cell's CDL that signoff leaves in the deck
SCHEMATIC = "_schematic"
WIRE_FF   = 1


class ChainError(Exception):
    pass


@dataclass(frozen=True)
class Chain:
    """A chain of one drive-2 cell: its ripple input and output pins, the held pins and
    the loads on each stage output."""

    name:    str
    cell:    str
    title:   str
    about:   tuple
    ripple:  tuple
    output:  tuple
    held:    tuple
    loads:   tuple


CHAINS = {
    "carry_chain": Chain(
        "carry_chain", "dcvspg_fa_carry_x2", "ebpass carry chain, drive 2",
        ("Ripple carry through eight dcvspg_fa_carry_x2",
         "A = 1 and B = 0, so every carry follows its carry-in"),
        ("CI", "CI_N"), ("Z", "Z_N"),
        (("A", "vdd"), ("A_N", "0"), ("B", "0"), ("B_N", "vdd")),
        # one sum cell on every carry-in
        (("dcvspg_fa_sum_x2", ("CI", "CI_N"), (("A", "a"), ("A_N", "a_n"), ("B", "b"),
                                               ("B_N", "b_n"))),)),
    "mux_chain": Chain(
        "mux_chain", "dcvspg_mux2_x2", "ebpass multiplexer chain, drive 2",
        ("Eight dcvspg_mux2_x2, each driving the next stage's pass input",
         "S = 0, so every output follows its A input"),
        ("A", "A_N"), ("Z", "Z_N"),
        (("S", "0"), ("S_N", "vdd"), ("B", "0"), ("B_N", "vdd")),
        ()),
}


# ------------------------------------------------------------------------------
# Schematic copies
# ------------------------------------------------------------------------------

def cdl_path(cell, root="."):
    return Path(root) / "cells" / cell / f"{cell}.cdl"


def subcircuit(text, cell):
    """The .SUBCKT of one cell from its CDL, as (port list, body lines)."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(start) != 1:
        raise ChainError(f"{cell}: the CDL holds {len(start)} subcircuits named {cell}")
    ends = [i for i in range(start[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)]
    if not ends:
        raise ChainError(f"{cell}: the CDL has no .ENDS after its .SUBCKT")
    ports = lines[start[0]].split()[2:]
    if not ports:
        raise ChainError(f"{cell}: the CDL's .SUBCKT has no ports")
    body = [line for line in lines[start[0] + 1:ends[0]]
            if line.strip() and not line.startswith("*")]
    if not body:
        raise ChainError(f"{cell}: the CDL's .SUBCKT has no devices")
    return ports, body


def schematic_copy(cell, root="."):
    """The cell's CDL under its schematic name, so that signoff keeps it in the deck."""
    path = cdl_path(cell, root)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ChainError(f"{cell}: cannot read {path}: {error}") from None
    ports, body = subcircuit(text, cell)
    devices = []
    for line in body:
        # the kit's MOSFETs are subcircuits in ngspice, as signoff runs the CDL
        if line[0] not in "Mm":
            raise ChainError(f"{cell}: the CDL line {line.split()[0]} is not a MOSFET")
        devices.append("X" + line)
    return ports, [f".subckt {cell}{SCHEMATIC} {' '.join(ports)}"] + devices + [".ends"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instance(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ChainError(f"{cell}: no net for port {', '.join(missing)}")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"


def chain_lines(chain, held, ports, suffix, prefix):
    """Instances of one chain: STAGES stages and one more as load, with the loads on each
    stage input; nets of the schematic chain carry a prefix."""
    lines = []
    node = [f"{prefix}c{index}" for index in range(STAGES + 2)]
    for index in range(1, STAGES + 2):
        nets = dict(held)
        nets.update({chain.ripple[0]: node[index - 1], chain.ripple[1]: node[index - 1] + "_n",
                     chain.output[0]: node[index], chain.output[1]: node[index] + "_n",
                     "VDD": "vdd", "VSS": "vss"})
        lines.append(instance(f"x{prefix}stage{index}", chain.cell + suffix, ports[chain.cell], nets))
    for cell, pins, fixed in chain.loads:
        for index in range(1, STAGES + 2):
            nets = dict(fixed)
            nets.update({pins[0]: node[index - 1], pins[1]: node[index - 1] + "_n",
                         "Z": f"{prefix}load{index}", "Z_N": f"{prefix}load{index}_n",
                         "VDD": "vdd", "VSS": "vss"})
            lines.append(instance(f"x{prefix}load{index}", cell + suffix, ports[cell], nets))
    for index in range(1, STAGES + 2):
        for rail in ("", "_n"):
            lines.append(f"c{prefix}wire{index}{rail} {node[index]}{rail} 0 {WIRE_FF}f")
    return lines


def deck(chain, root="."):
    """The deck of one chain: the drawn cells, which signoff supplies, and a copy of the
    same chain on the CDL, with the stage delay of each and their ratio."""
    cells = [chain.cell] + [load[0] for load in chain.loads]
    ports, copies = {}, []
    for cell in cells:
        ports[cell], lines = schematic_copy(cell, root)
        copies += lines + [""]
    held = [f"v{pin.lower()} {pin.lower()} 0 {'{vdd}' if net == 'vdd' else 0}"
            for pin, net in chain.held]
    held_nets = {pin: pin.lower() for pin, _ in chain.held}
    lines = [chain.title,
             RULE, f"* {chain.name}.sp  {chain.about[0]}", RULE,
             f"* Generated by `{GENERATOR}` (src/ebpass/char/chain.py). Do not edit.",
             "", "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             f"* {chain.about[1]}"] + held + [
             "",
             "* input pair of both chains, 20 ps edges, rising at 1 ns and falling at 5 ns",
             "vin c0 0 pwl(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)",
             "vinn c0_n 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 5n 0 5.02n {vdd})",
             "vsin sc0 0 pwl(0 0 1n 0 1.02n {vdd} 5n {vdd} 5.02n 0)",
             "vsinn sc0_n 0 pwl(0 {vdd} 1n {vdd} 1.02n 0 5n 0 5.02n {vdd})",
             "", RULE, "* Drawn chain", RULE, "",
             "* Stage 9 and its loads are load only, so stage 8 has the same fan-out as the",
             "* stages before it; 1 fF of wiring on each rail of every stage output."]
    lines += chain_lines(chain, held_nets, ports, "", "")
    lines += ["", RULE, "* The same chain on the committed CDL", RULE, ""]
    lines += chain_lines(chain, held_nets, ports, SCHEMATIC, "s")
    lines += ["", RULE, "* Schematic copies, renamed so that signoff keeps them", RULE, ""]
    lines += copies
    lines += [RULE, "* Measurements", RULE, "", ".tran 2p 8n", "",
              "* Timing starts at stage 1 because the ideal input edge is faster than any",
              f"* stage output; {STAGES - 1} stages to stage {STAGES}."]
    for prefix, name in (("", "stage"), ("s", "schematic_stage")):
        lines += [f".meas tran {name}_chain_rise trig v({prefix}c1) val={{vdd/2}} rise=1 "
                  f"targ v({prefix}c{STAGES}) val={{vdd/2}} rise=1",
                  f".meas tran {name}_chain_fall trig v({prefix}c1) val={{vdd/2}} fall=1 "
                  f"targ v({prefix}c{STAGES}) val={{vdd/2}} fall=1",
                  f".meas tran {name}_rise_ps param='{name}_chain_rise / {STAGES - 1} * 1e12'",
                  f".meas tran {name}_fall_ps param='{name}_chain_fall / {STAGES - 1} * 1e12'",
                  f".meas tran {name}_ps param='max({name}_rise_ps, {name}_fall_ps)'"]
    lines += ["", "* drawn against schematic, each at its worse edge",
              ".meas tran ratio param='stage_ps / schematic_stage_ps'", "", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebpass.char.chain",
                                     description="write the drive-2 chain decks")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="benches")
    arguments = parser.parse_args(argv)
    try:
        for chain in CHAINS.values():
            path = Path(arguments.out) / f"{chain.name}.sp"
            path.write_text(deck(chain, arguments.root), encoding="utf-8")
            print(f"wrote {path}")
    except ChainError as error:
        print(f"ebpass.char.chain: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
