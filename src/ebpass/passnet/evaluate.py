# ------------------------------------------------------------------------------
# evaluate.py  Exhaustive switch-level evaluation of pass networks
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

from ebpass.passnet.network import NMOS_SWITCH, PMOS_SWITCH
from ebpass.passnet.table import TruthTable

STACK_LIMIT = 4

# ------------------------------------------------------------------------------
# One input vector
# ------------------------------------------------------------------------------


@dataclass
class VectorState:
    """Switch-level state of one network under one input vector.

    Pass sources are driven nets, so connectivity does not run through them. Two conducting
    paths that meet only at input A do not join the nodes behind them.
    """

    output_sources: dict
    stack:          int | None
    stack_source:   str | None
    fights:         list = field(default_factory=list)

    @property
    def output_value(self):
        values = set(self.output_sources.values())
        return values.pop() if len(values) == 1 else None


def solve(network, values):
    """State of network with every net in values driven. Returns a VectorState."""
    output = network.output
    if output in values:
        raise ValueError(f"output {output} is a rail or an input net")
    for source in network.sources:
        if source not in values:
            raise ValueError(f"pass source {source} is neither a rail nor an input of the table")

    # conducting edges, weight 1 for a switch and 0 for a wire
    edges = []
    for switch in network.switches:
        if switch.gate not in values:
            raise ValueError(f"gate net {switch.gate} is neither a rail nor an input of the table")
        if switch.kind not in (NMOS_SWITCH, PMOS_SWITCH):
            raise ValueError(f"switch on {switch.gate} is of unknown kind {switch.kind!r}")
        if switch.conducts(values):
            edges.append((switch.a, switch.b, 1))
    edges += [(a, b, 0) for a, b in network.wires]

    # node groups between driven nets
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    find(output)
    touched = {}
    fights = []
    for a, b, _ in edges:
        a_driven, b_driven = a in values, b in values
        if a_driven and b_driven:
            if values[a] != values[b]:
                fights.append((None, {a: values[a], b: values[b]}))
        elif a_driven:
            touched.setdefault(b, {})[a] = values[a]
        elif b_driven:
            touched.setdefault(a, {})[b] = values[b]
        else:
            parent[find(a)] = find(b)

    groups = {}
    for node, sources in touched.items():
        groups.setdefault(find(node), {}).update(sources)
    output_group = find(output)
    output_sources = groups.get(output_group, {})

    for root, sources in groups.items():
        if root != output_group and len(set(sources.values())) > 1:
            fights.append((root, sources))

    stack, stack_source = _longest_path(output, edges, values)
    return VectorState(output_sources, stack, stack_source, fights)


def _longest_path(output, edges, values):
    """Longest conducting simple path from the output to a driven net, in switches."""
    neighbours = {}
    for a, b, weight in edges:
        neighbours.setdefault(a, []).append((b, weight))
        neighbours.setdefault(b, []).append((a, weight))

    best = (None, None)
    visited = {output}
    pending = [(output, 0, iter(neighbours.get(output, ())))]
    while pending:
        node, length, branches = pending[-1]
        step = next(branches, None)
        if step is None:
            visited.discard(node)
            pending.pop()
            continue
        neighbour, weight = step
        if neighbour in visited:
            continue
        if neighbour in values:
            if best[0] is None or length + weight > best[0]:
                best = (length + weight, neighbour)
            continue
        visited.add(neighbour)
        pending.append((neighbour, length + weight, iter(neighbours.get(neighbour, ()))))
    return best


def _sources_text(sources):
    parts = [f"{net}={bit}" for net, bit in sorted(sources.items())]
    return ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]


# ------------------------------------------------------------------------------
# Whole truth table
# ------------------------------------------------------------------------------


@dataclass
class Evaluation:
    network:          object
    table:            object
    complement:       bool
    failures:         list
    stack_by_vector:  dict
    output_by_vector: dict

    @property
    def passed(self):
        return not self.failures

    @property
    def worst_stack(self):
        return max((stack for stack in self.stack_by_vector.values() if stack is not None),
                   default=0)


def evaluate(network, table, complement=False):
    """Check network against table on every vector, or against its complement.

    stack_by_vector is keyed by minterm number and holds None where the output floats.
    """
    output = network.output
    failures = []
    stack_by_vector = {}
    output_by_vector = {}

    for index in range(table.size):
        state = solve(network, table.net_values(index))
        expected = table.value(index)
        if expected is not None and complement:
            expected = 1 - expected

        stack_by_vector[index] = state.stack if state.output_sources else None
        output_by_vector[index] = state.output_value

        kind = ", don't-care" if expected is None else ""
        where = f"{table.label(index)} (minterm {index}{kind})"
        for node, sources in state.fights:
            place = f"node {node}" if node else "a switch"
            failures.append(f"{where}: {place} joins {_sources_text(sources)} away from {output}")

        if len(set(state.output_sources.values())) > 1:
            failures.append(f"{where}: {output} joins {_sources_text(state.output_sources)}")
        elif expected is None:
            continue
        elif not state.output_sources:
            failures.append(f"{where}: {output} floats, expected {expected}")
        elif state.output_value != expected:
            nets = sorted(state.output_sources)
            failures.append(f"{where}: {output} passes {state.output_value} from "
                            f"{' and '.join(nets)}, expected {expected}")

    return Evaluation(network, table, complement, failures, stack_by_vector, output_by_vector)


# ------------------------------------------------------------------------------
# Family rule 3
# ------------------------------------------------------------------------------


def stack_rule_failures(network, variables, limit=STACK_LIMIT):
    """Vectors on which a conducting source-to-output path holds more than limit switches."""
    table = TruthTable(tuple(variables), ())
    failures = []
    for index in range(table.size):
        state = solve(network, table.net_values(index))
        if state.stack is not None and state.stack > limit:
            failures.append(f"{table.label(index)}: {state.stack} series transistors from "
                            f"{state.stack_source} to {network.output}, limit {limit}")
    return failures


# ------------------------------------------------------------------------------
# Full swing at switch level
# ------------------------------------------------------------------------------


def strong_kind(value):
    """The device that passes a level without a threshold drop."""
    return PMOS_SWITCH if value else NMOS_SWITCH


def swing_failures(network, table, complement=False):
    """Vectors on which no conducting path of the strong device type joins the output to a
    source at its level. Only a network of both device types can pass this."""
    failures = []
    for index in range(table.size):
        expected = table.value(index)
        if expected is None:
            continue
        if complement:
            expected = 1 - expected
        values = table.net_values(index)
        kind = strong_kind(expected)
        neighbours = {}
        for switch in network.switches:
            if switch.kind not in (NMOS_SWITCH, PMOS_SWITCH):
                raise ValueError(f"switch on {switch.gate} is of unknown kind {switch.kind!r}")
            if switch.gate not in values:
                raise ValueError(f"gate net {switch.gate} is neither a rail nor an input of the table")
            if switch.kind == kind and switch.conducts(values):
                neighbours.setdefault(switch.a, []).append(switch.b)
                neighbours.setdefault(switch.b, []).append(switch.a)
        for a, b in network.wires:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)

        seen, pending, reached = {network.output}, [network.output], False
        while pending and not reached:
            for neighbour in neighbours.get(pending.pop(), ()):
                if neighbour in values:
                    reached = reached or values[neighbour] == expected
                elif neighbour not in seen:
                    seen.add(neighbour)
                    pending.append(neighbour)
        if not reached:
            device = "pMOS" if kind == PMOS_SWITCH else "nMOS"
            failures.append(f"{table.label(index)} (minterm {index}): no {device} path passes "
                            f"{expected} to {network.output}")
    return failures
