# ------------------------------------------------------------------------------
# network.py  Switches, nets and pass networks
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from typing import NamedTuple

# ------------------------------------------------------------------------------
# Net names
# ------------------------------------------------------------------------------

VDD        = "VDD"
VSS        = "VSS"
RAILS      = (VDD, VSS)
COMPLEMENT = "_N"

VARIABLE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")
NET_NAME      = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def check_variable_name(name):
    if not isinstance(name, str) or not VARIABLE_NAME.fullmatch(name):
        raise ValueError(f"bad variable name {name!r}: a letter followed by letters or digits")
    if name in RAILS:
        raise ValueError(f"variable name {name} is a supply rail")
    return name


def check_net_name(name):
    if not isinstance(name, str) or not NET_NAME.fullmatch(name):
        raise ValueError(f"bad net name {name!r}")
    return name


def variable_net(name, positive=True):
    return name if positive else name + COMPLEMENT


# ------------------------------------------------------------------------------
# Switches and networks
# ------------------------------------------------------------------------------

NMOS_SWITCH = "n"
PMOS_SWITCH = "p"


class Switch(NamedTuple):
    """One transistor. a is the terminal on the source side of its chain, b the output side.

    An nMOS switch conducts on a high gate and a pMOS switch on a low one.
    """

    gate: str
    a:    str
    b:    str
    kind: str = NMOS_SWITCH

    def conducts(self, values):
        return bool(values[self.gate]) == (self.kind == NMOS_SWITCH)


@dataclass
class Network:
    """A pass network. Wires are zero-control terms, joined nets that hold no transistor."""

    output:   str
    switches: list
    sources:  tuple
    wires:    list = field(default_factory=list)

    @property
    def transistors(self):
        return len(self.switches)

    @property
    def gates(self):
        return tuple(dict.fromkeys(switch.gate for switch in self.switches))

    @property
    def nets(self):
        terminals = [self.output]
        for switch in self.switches:
            terminals += [switch.a, switch.b]
        for a, b in self.wires:
            terminals += [a, b]
        return tuple(dict.fromkeys(terminals))

    @property
    def inner(self):
        outer = {self.output, *self.sources}
        return tuple(net for net in self.nets if net not in outer)


def transistor_count(network):
    return len(network.switches)
