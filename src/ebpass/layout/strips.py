# ------------------------------------------------------------------------------
# strips.py  Diffusion strips from pass networks
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import permutations, product


class StripError(Exception):
    pass


@dataclass(frozen=True)
class Strip:
    """Diffusion nets left to right, with the gate net between each neighbouring pair."""

    nets:  tuple
    gates: tuple

    def __post_init__(self):
        if len(self.gates) != len(self.nets) - 1 or not self.gates:
            raise StripError(f"strip {self.nets} has {len(self.gates)} gates")

    def reversed(self):
        return Strip(self.nets[::-1], self.gates[::-1])

    def renamed(self, names, gates=True):
        """The strip with nets renamed, and its gates too unless gates is False."""
        return Strip(tuple(names.get(net, net) for net in self.nets),
                     tuple(names.get(gate, gate) if gates else gate for gate in self.gates))


# ------------------------------------------------------------------------------
# Euler trails
# ------------------------------------------------------------------------------

def trails(switches, start_rank=0, reverse=False):
    """Fewest strips that hold every switch once, by an Euler circuit through a dummy node."""
    dummy = object()
    edges = [(switch.a, switch.b, switch.gate) for switch in switches]
    adjacency = {}
    for index, (a, b, _) in enumerate(edges):
        adjacency.setdefault(a, []).append((index, b))
        adjacency.setdefault(b, []).append((index, a))
    odd = sorted(net for net, ends in adjacency.items() if len(ends) % 2)
    count = len(edges)
    for net in odd:
        edges.append((dummy, net, None))
        adjacency.setdefault(dummy, []).append((count, net))
        adjacency[net].append((count, dummy))
        count += 1
    for ends in adjacency.values():
        ends.sort(key=lambda end: end[0], reverse=reverse)

    nodes = sorted((net for net in adjacency if net is not dummy), key=str)
    if odd:
        start = dummy
    else:
        start = nodes[start_rank % len(nodes)]

    # Hierholzer
    used = [False] * len(edges)
    stack, circuit = [(start, None)], []
    while stack:
        node, via = stack[-1]
        ends = adjacency[node]
        while ends and used[ends[-1][0]]:
            ends.pop()
        if ends:
            index, other = ends.pop()
            used[index] = True
            stack.append((other, index))
        else:
            circuit.append(stack.pop())
    circuit.reverse()

    # split at the dummy node
    pieces, nets, gates = [], [], []
    for node, via in circuit:
        if node is dummy:
            if gates:
                pieces.append(Strip(tuple(nets), tuple(gates)))
            nets, gates = [], []
            continue
        if via is not None and edges[via][2] is not None and nets:
            gates.append(edges[via][2])
        nets.append(node)
    if gates:
        pieces.append(Strip(tuple(nets), tuple(gates)))
    if sum(len(piece.gates) for piece in pieces) != len(switches):
        raise StripError("trails do not cover every switch")
    return pieces


def output_strip(switches, output):
    """The two switches on the output as one strip (x, output, y), and trails of the rest."""
    top = [switch for switch in switches if output in (switch.a, switch.b)]
    if len(top) != 2:
        return None
    (first, second), rest = top, [switch for switch in switches if switch not in top]
    ends = [switch.a if switch.b == output else switch.b for switch in top]
    strip = Strip((ends[0], output, ends[1]), (first.gate, second.gate))
    return tuple(trails(rest)) + (strip,) if rest else (strip,)


def decompositions(switches, limit=4, output=None):
    """Ways to cut a network into strips, fewest strips first. Where the output has two
    switches, one way keeps them as a strip of their own, so that the outputs of f and f-bar
    can meet in the middle of the row."""
    found = []
    if output is not None:
        pieces = output_strip(switches, output)
        if pieces is not None:
            key = frozenset(pieces) | frozenset(piece.reversed() for piece in pieces)
            found.append((key, pieces))
    for rank in range(len(switches)):
        for reverse in (False, True):
            pieces = tuple(trails(switches, rank, reverse))
            key = frozenset(pieces) | frozenset(piece.reversed() for piece in pieces)
            if all(key != other for other, _ in found):
                found.append((key, pieces))
            if len(found) >= limit:
                return [pieces for _, pieces in found]
    return [pieces for _, pieces in found]


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def join(segments):
    """Lay strips side by side; neighbouring ends on one net share a column."""
    nets, gates = [], []
    for strip in segments:
        if nets and nets[-1] == strip.nets[0]:
            gates.extend(strip.gates)
            nets.extend(strip.nets[1:])
        else:
            if nets:
                gates.append(None)
            nets.extend(strip.nets)
            gates.extend(strip.gates)
    return tuple(nets), tuple(gates)


def orderings(pieces, limit=48):
    """Orders and flips of a set of strips, fewest columns first."""
    rows = {}
    for order in permutations(pieces):
        for flips in product((False, True), repeat=len(order)):
            row = [strip.reversed() if flip else strip for strip, flip in zip(order, flips)]
            key = tuple(row)
            rows.setdefault(len(join(row)[0]), []).append(key)
            if sum(len(value) for value in rows.values()) >= 4 * limit:
                break
    chosen = []
    for size in sorted(rows):
        for row in rows[size]:
            if row not in chosen and tuple(strip.reversed() for strip in reversed(row)) not in chosen:
                chosen.append(row)
    return chosen[:limit]
