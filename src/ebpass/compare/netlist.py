# ------------------------------------------------------------------------------
# netlist.py  Flat structural Verilog netlists of routed blocks
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


# supply ports, which OpenROAD writes as inout once a block has its power grid
SUPPLIES = ("VDD", "VSS")


@dataclass
class Netlist:
    top:       str
    inputs:    list = field(default_factory=list)
    outputs:   list = field(default_factory=list)
    instances: list = field(default_factory=list)
    assigns:   dict = field(default_factory=dict)
    supplies:  list = field(default_factory=list)

    def cells(self):
        counts = {}
        for instance in self.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return counts


WORD      = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT       = rf"{WORD}(?:\s*\[\d+\])?"
PORT_LINE = re.compile(rf"^\s*(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s*)?({WORD})\s*;", re.M)
INSTANCE  = re.compile(rf"^\s*({WORD})\s+({WORD})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECT   = re.compile(rf"\.({WORD})\s*\(\s*({BIT})?\s*\)")
ASSIGN    = re.compile(rf"^\s*assign\s+({BIT})\s*=\s*({BIT}|1'b[01])\s*;", re.M)


def _bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def _net(text):
    return re.sub(r"\s+", "", text)


def parse(text):
    """The single module of a flat netlist, its ports bit by bit and its cell instances."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(rf"\bmodule\s+({WORD})", text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    body = text[text.index(";", text.index("module")) + 1:]
    if "endmodule" not in body:
        raise NetlistError("module has no endmodule")
    body = body[:body.index("endmodule")]

    netlist = Netlist(top=modules[0])
    for kind, high, low, name in PORT_LINE.findall(body):
        if kind == "input":
            netlist.inputs += _bits(name, high or None, low or None)
        elif kind == "output":
            netlist.outputs += _bits(name, high or None, low or None)
        elif kind == "inout" and name in SUPPLIES and not high:
            netlist.supplies.append(name)
        elif kind == "inout":
            raise NetlistError(f"inout port {name} is not handled")
    for target, source in ASSIGN.findall(body):
        netlist.assigns[_net(target)] = _net(source)

    declarations = PORT_LINE.sub("", ASSIGN.sub("", body))
    for cell, name, connections in INSTANCE.findall(declarations):
        if cell in ("module", "assign", "input", "output", "wire"):
            raise NetlistError(f"unread statement near {name}")
        pins = {pin: _net(net) if net else None for pin, net in CONNECT.findall(connections)}
        stripped = CONNECT.sub("", connections).replace(",", "").strip()
        if stripped:
            raise NetlistError(f"instance {name}: unread connection text {stripped[:40]!r}")
        netlist.instances.append(Instance(name=name, cell=cell, pins=pins))
    leftover = INSTANCE.sub("", declarations).strip()
    if leftover:
        raise NetlistError(f"unread netlist text {leftover[:60]!r}")
    if not netlist.instances:
        raise NetlistError("netlist holds no instance")
    return netlist


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    return parse(path.read_text())
