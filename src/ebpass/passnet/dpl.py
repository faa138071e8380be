# ------------------------------------------------------------------------------
# dpl.py  Double pass-transistor gate from a multiplexer tree
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from typing import NamedTuple

from ebpass.passnet.dcvspg import NMOS, PMOS, GateEvaluation, NetworkPair
from ebpass.passnet.evaluate import evaluate, swing_failures
from ebpass.passnet.network import (COMPLEMENT, NMOS_SWITCH, PMOS_SWITCH, VDD, VSS, Network,
                                    Switch)

NODE     = "F"
NODE_N   = "F_N"
OUTPUT   = "Z"
OUTPUT_N = "Z_N"
PREFIX   = "f"
PREFIX_N = "fb"


def complement(net):
    if net in (VDD, VSS):
        return VSS if net == VDD else VDD
    return net.removesuffix(COMPLEMENT) if net.endswith(COMPLEMENT) else net + COMPLEMENT


class Mux(NamedTuple):
    """select ? one : zero, where one and zero are input nets or further multiplexers."""

    select: str
    one:    object
    zero:   object

    def complemented(self):
        """The same tree with every leaf complemented, which computes the complement."""
        def leaf(branch):
            return branch.complemented() if isinstance(branch, Mux) else complement(branch)
        return Mux(self.select, leaf(self.one), leaf(self.zero))

    def text(self):
        def branch(item):
            return item.text() if isinstance(item, Mux) else item
        return f"{self.select} ? {branch(self.one)} : {branch(self.zero)}"


def transmission_gate(select, a, b):
    """nMOS on select beside pMOS on its complement, so both levels pass."""
    return [Switch(select, a, b, NMOS_SWITCH), Switch(complement(select), a, b, PMOS_SWITCH)]


def network(tree, output, prefix):
    """Transmission gates of a multiplexer tree, inner nets named prefix1, prefix2 ..."""
    switches, inner, sources = [], [], []

    def build(node, net):
        for select, branch in ((node.select, node.one), (complement(node.select), node.zero)):
            if isinstance(branch, Mux):
                inner.append(f"{prefix}{len(inner) + 1}")
                source = inner[-1]
                build(branch, source)
            else:
                source = branch
                sources.append(branch)
            switches.extend(transmission_gate(select, source, net))

    build(tree, output)
    return Network(output, switches, tuple(dict.fromkeys(sources)))


@dataclass
class DplGate(NetworkPair):
    """f network on F, f-bar network on F_N, each of transmission gates, and two restoring
    inverters: Z from F_N and Z_N from F."""

    tree:       Mux
    table:      object
    f:          object = field(init=False)
    fbar:       object = field(init=False)
    inverters:  tuple  = field(init=False)

    def __post_init__(self):
        self.f = network(self.tree, NODE, PREFIX)
        self.fbar = network(self.tree.complemented(), NODE_N, PREFIX_N)
        self.inverters = ((NODE_N, OUTPUT), (NODE, OUTPUT_N))

    @property
    def devices(self):
        found = [(NMOS if switch.kind == NMOS_SWITCH else PMOS, switch)
                 for switch in self.f.switches + self.fbar.switches]
        for node, output in self.inverters:
            found += [(NMOS, Switch(node, VSS, output)),
                      (PMOS, Switch(node, VDD, output, PMOS_SWITCH))]
        return found

    @property
    def restoring(self):
        return 2 * len(self.inverters)

    def evaluate(self):
        return DplEvaluation(evaluate(self.f, self.table),
                             evaluate(self.fbar, self.table, complement=True),
                             swing_failures(self.f, self.table)
                             + swing_failures(self.fbar, self.table, complement=True))


@dataclass
class DplEvaluation(GateEvaluation):
    swing: list = field(default_factory=list)

    @property
    def passed(self):
        return super().passed and not self.swing

    @property
    def failures(self):
        return super().failures + [f"swing: {failure}" for failure in self.swing]
