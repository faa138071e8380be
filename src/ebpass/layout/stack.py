# ------------------------------------------------------------------------------
# stack.py  Recipe for DCVSPG cells of any series stack
# ------------------------------------------------------------------------------

import bisect
import math
from dataclasses import dataclass

import gdstk

from ebpass.layout.board import Board, NM, Rect, box, covered, nm, span, spacing
from ebpass.layout.draw import Painter
from ebpass.layout.geometry import CellLayout, Pin
from ebpass.layout.strips import Strip, decompositions, join, orderings

ROUTE_BUDGET   = 20000
LAYOUT_BUDGET  = 3000
COMPACT_BUDGET = 1000
# extra sites of a placement
WIDER          = (0, 1, 2)
# Metal2 tracks left free across every row of Metal2 lanes
PASSAGE        = 2

# pMOS pitch of the cross-coupled pair: room for a Via1 pad on a gate beside each drain
# riser. The inverter fingers of drive 2 join their gates in a GatPoly comb instead and
# keep the contacted pitch.
PMOS_PITCHES   = (820,)

# inverter fingers of drive 2: one nMOS and three pMOS, sized on a chain of carries
NMOS_FINGERS   = 1
PMOS_FINGERS   = 3


class RecipeError(Exception):
    pass


class Exhausted(Exception):
    pass


@dataclass(frozen=True)
class Terminal:
    """Where the router may join a net. A GatPoly comb offers its middle gate or either end."""

    net:     str
    kind:    str
    x:       int
    choices: tuple = ()
    comb:    tuple = ()


# ------------------------------------------------------------------------------
# Numbers of the row, in nanometres
# ------------------------------------------------------------------------------

class Frame:
    def __init__(self, template):
        rules = template.rules
        self.template = template
        self.rules = rules
        self.height = nm(template.height)
        self.pitch = nm(template.contacted_pitch)
        self.site = nm(template.site_width)
        self.track = nm(template.track_pitch)

        self.contact = nm(rules["Cnt.a"]) // 2
        self.diffusion_end = nm(rules["Cnt.c"]) + self.contact
        self.margin = self.diffusion_end + -(-nm(rules["Act.b"]) // 2)
        # contact columns of neighbouring strips, Act.b apart
        strip_gap = max(self.pitch, 2 * self.diffusion_end + nm(rules["Act.b"]))
        self.strip_gap = -(-strip_gap // 10) * 10
        # a pMOS strip at the cell side keeps pSD.c inside the band's overhang
        overhang = nm(template.psd_overhang)
        self.pmos_margin = self.diffusion_end + max(-(-nm(rules["Act.b"]) // 2),
                                                    nm(rules["pSD.c"]) - overhang)
        self.wire = nm(rules["M1.a"]) // 2
        self.endcap = nm(rules["M1.c1"])
        self.gate = nm(rules["Gat.a"]) // 2
        self.gate_end = nm(rules["Gat.c"])
        self.poly_pad = self.contact + nm(rules["Cnt.d"])
        self.via = nm(rules["V1.a"]) // 2
        self.via_side = nm(rules["V1.c"])
        self.via_end = nm(rules["V1.c1"])
        self.metal2_side = nm(rules["M2.c"])
        self.metal2_end = nm(rules["M2.c1"])
        self.metal2_half = self.via + self.metal2_side
        self.metal1_area = nm(rules["M1.d"] * NM)
        self.metal2_area = nm(rules["M2.d"] * NM)
        self.metal1_length = -(-self.metal1_area // (2 * self.wire))
        self.metal2_length = -(-self.metal2_area // (2 * self.metal2_half))
        # Metal2 under a Via2; see pingrid.via2_landings for the rules that stand in
        self.via2_halves = ((self.via + self.metal2_end, self.metal2_half),
                            (self.metal2_half, self.via + self.metal2_end))

        # device rows
        self.nmos_bottom, self.nmos_top = nm(template.nmos_bottom), nm(template.nmos_top)
        self.pmos_bottom, self.pmos_top = nm(template.pmos_bottom), nm(template.pmos_top)
        self.nmos_contact = self.nmos_top - self.diffusion_end
        self.pmos_contact = (self.pmos_bottom + self.pmos_top) // 2
        # nMOS straps run down to the template's strap bottom, so that every strap alone
        # holds the least Metal1 area
        self.nmos_strap = (nm(template.strap_bottom), self.nmos_contact + self.contact + self.endcap)
        self.pmos_strap = (self.pmos_contact - self.contact - self.endcap,
                           self.pmos_contact + self.contact + self.endcap)
        self.nmos_gate = (self.nmos_bottom - self.gate_end, self.nmos_top + self.gate_end)
        self.pmos_gate = (self.pmos_bottom - self.gate_end, self.pmos_top + self.gate_end)

        # lanes: Metal1 tracks, Metal2 levels over the nMOS row, GatPoly runs in the gap
        tracks = [self.track * index for index in range(1, round(self.height / self.track))]
        self.bottom_track = tracks[0]
        self.band_tracks = [y for y in tracks if self.nmos_bottom < y < self.nmos_top]
        self.gap_tracks = [y for y in tracks if self.nmos_top < y < self.pmos_bottom]
        self.upper_tracks = [y for y in tracks if y >= self.pmos_bottom]
        # Metal2 levels go up onto the track grid, so that a router's Via2 lands on them
        self.metal2_levels = tuple(-(-nm(level) // self.track) * self.track
                                   for level in template.metal2_levels)

        # GatPoly runs clear of the nMOS gate ends, and the highest gate contact under the
        # pMOS row, which the cross-coupled pair needs where its gates cross
        poly_space = nm(rules["Gat.b"])
        low_poly = self.nmos_gate[1] + poly_space + self.gate
        high_contact = self.pmos_bottom - nm(rules["Cnt.e"]) - self.contact
        high_contact -= high_contact % 5
        self.poly_lanes = [low_poly, (low_poly + high_contact) // 2 // 5 * 5]
        self.poly_space = poly_space
        self.poly_reach = 4 * self.pitch
        self.inner_tracks = [high_contact, (self.gap_tracks[0] + self.gap_tracks[-1]) // 2]
        self.pin_x0 = self.site // 2

        # gate beside a riser: a Metal2 landing pad on the gate keeps M1.b from the riser's
        # own Via1 landing
        clearance = max(self.via + self.via_side + nm(rules["M1.b"]) + self.poly_pad,
                        self.poly_pad + nm(rules["Gat.b"]) + self.gate)
        self.riser_clearance = -(-clearance // 5) * 5

    def landing(self, x, y, net, along="x"):
        """Metal1 landing, Via1 cut and Metal2 pad of one via."""
        cut = self.via
        if along == "x":
            metal1 = box("Metal1", x, y, cut + self.via_end, cut + self.via_side, net)
        else:
            metal1 = box("Metal1", x, y, cut + self.via_side, cut + self.via_end, net)
        return [metal1, box("Via1", x, y, cut, cut, net),
                box("Metal2", x, y, cut + self.metal2_end, self.metal2_half, net)]

    def gate_contact(self, x, y, net, metal1=True):
        shapes = [box("GatPoly", x, y, self.poly_pad, self.poly_pad, net),
                  box("Cont", x, y, self.contact, self.contact, net, "poly")]
        if metal1:
            shapes.append(box("Metal1", x, y, self.contact + self.endcap, self.contact, net))
        return shapes

    def pin_pad(self, x, y, net):
        return box("Metal1", x, y, self.via + self.via_end, self.via + self.via_side, net)

    def keepout(self, x, y, net, role="keepout"):
        """The Metal2 pad of the Via1 that lands on a pin."""
        return box("Metal2", x, y, self.via + self.metal2_end, self.metal2_half, net, role)

    def exits(self, x, y, net, width):
        """Keep-outs of the Metal2 that leaves a pin: the Via1 pad, flat or upright, and a
        segment up or down of the least Metal2 area, counted from the pad's far edge.

        Every exit keeps half the Metal2 space inside the outline, so that the pin of an
        abutting or flipped neighbour has its own.
        """
        margin = -(-nm(self.rules["M2.b"]) // 2)
        end, side = self.via + self.metal2_end, self.metal2_half
        found = []
        for half_x, half_y in ((end, side), (side, end)):
            pad = box("Metal2", x, y, half_x, half_y, net, "keepout")
            for low in (y - half_y, y + half_y - self.metal2_length):
                segment = span("Metal2", x - side, low, x + side, low + self.metal2_length,
                               net, "keepout")
                shapes = [pad, segment]
                if all(shape.x0 >= margin and shape.x1 <= width - margin and shape.y0 >= margin
                       and shape.y1 <= self.height - margin for shape in shapes):
                    found.append(shapes)
        return found

    def bars(self, x, y, net, width):
        """A Via1 and a flat Metal2 bar of the least area on a pin, drawn as the pin's own
        Metal2, so that a router lands a Via2 on the grid point above the pad. The bar
        runs right, centred or left of the point as the outline allows."""
        margin = -(-nm(self.rules["M2.b"]) // 2)
        end, length = self.via + self.metal2_end, self.metal2_length
        found = []
        for low in (x - end, x - length // 2, x + end - length):
            if low < margin or low + length > width - margin:
                continue
            found.append([box("Via1", x, y, self.via, self.via, net),
                          span("Metal2", low, y - self.metal2_half, low + length,
                               y + self.metal2_half, net),
                          self.keepout(x, y, net, "landing")])
        return found


# ------------------------------------------------------------------------------
# Output stages
# ------------------------------------------------------------------------------

def chain(first, second, gate, devices):
    nets = [first if index % 2 == 0 else second for index in range(devices + 1)]
    return Strip(tuple(nets), (gate,) * devices)


# the cross-coupled pair; at drive 2 its drains are F and F_N
PAIR = Strip(("Z", "VDD", "Z_N"), ("Z_N", "Z"))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

@dataclass
class Placement:
    """Absolute x of every diffusion column and gate in both rows."""

    nmos:        tuple
    pmos:        tuple
    nmos_x:      tuple
    nmos_gate_x: tuple
    pmos_x:      tuple
    pmos_gate_x: tuple
    width:       int


def columns(frame, nets, gates, wide):
    """x of each column and gate from 0; a gate beside a riser net keeps a pad clear of it."""
    xs, gate_xs = [0], []
    for index, gate in enumerate(gates):
        left, right = nets[index], nets[index + 1]
        if gate is None:
            gate_xs.append(None)
            xs.append(xs[-1] + frame.strip_gap)
            continue
        before = frame.riser_clearance if left in wide else frame.pitch // 2
        after = frame.riser_clearance if right in wide else frame.pitch // 2
        gate_xs.append(xs[-1] + before)
        xs.append(xs[-1] + before + after)
    return xs, gate_xs


def segments_of(gate):
    """Strip orders of the nMOS row, as rows_of gives them, before they are joined."""
    names = {}
    for f, fbar in zip(gate.f.switches, gate.fbar.switches):
        names.update({f.a: fbar.a, f.b: fbar.b})
    for pieces in decompositions(gate.f.switches, output=gate.f.output):
        for order in orderings(pieces):
            # f-bar has the same switches with other sources, so only its nets are renamed
            mirror = [strip.renamed(names, gates=False).reversed() for strip in reversed(order)]
            same = [strip.renamed(names, gates=False) for strip in order]
            for fbar_strips in (mirror, same):
                yield list(order) + fbar_strips


def rows_of(gate):
    """Candidate nMOS rows: the f strips, then the f-bar strips mirrored or in the same order."""
    rows = []
    for segments in segments_of(gate):
        row = join(segments)
        if row not in rows:
            rows.append(row)
    return rows


def pmos_offsets(frame, nmos, nmos_x, nmos_gate_x, pmos, pitch, outputs):
    """pMOS drains over the same nets in the nMOS row, or the pMOS row past either end."""
    size = len(pmos[0])
    options = set()
    aligned = [(i, j) for j, net in enumerate(pmos[0]) if net in outputs
               for i, other in enumerate(nmos[0]) if other == net]
    for (i, j), (k, l) in ((a, b) for a in aligned for b in aligned if a[1] < b[1]):
        step = nmos_x[k] - nmos_x[i]
        if step > 0 and step % ((l - j) * 5) == 0 and step // (l - j) >= pitch:
            options.add((step // (l - j), nmos_x[i] - j * (step // (l - j))))
    for i, j in aligned:
        options.add((pitch, nmos_x[i] - j * pitch))
    gates = [x for x in nmos_gate_x if x is not None]
    clear = frame.gate + frame.poly_space + frame.poly_pad
    right = max(gates) + clear - pitch // 2
    options.add((pitch, right + (-right) % 5))
    left = min(gates) - clear + pitch // 2 - (size - 1) * pitch
    options.add((pitch, left - left % 5))
    options.add((pitch, nmos_x[-1] + frame.strip_gap))
    options.add((pitch, nmos_x[0] - frame.strip_gap - (size - 1) * pitch))
    return sorted(options)


# ------------------------------------------------------------------------------
# Drive 2, end arrangement: inverters past the ends of a drive-1 cell
# ------------------------------------------------------------------------------

SIDES = (("left", "right"), ("right", "right"), ("left", "left"))


def with_buffers(frame, placement, sides=SIDES[0]):
    """A drive-1 placement with the two output inverters past the ends of its rows.

    sides gives the end for the inverter fed by the pair's left drain and for the one fed
    by its right drain; an inverter further out is fed over the nearer one. Each inverter's
    pMOS fingers share a comb with the nMOS gate under the finger nearest the cell, so its
    input needs no contact of its own.
    """
    names = {"Z": "F", "Z_N": "F_N"}
    pair = sorted((x, names[net]) for x, net in zip(placement.pmos_x, placement.pmos[0])
                  if net in names)
    inputs = [pair[0][1], pair[-1][1]]
    outputs = {"F_N": "Z", "F": "Z_N"}
    pitch, half = frame.pitch, frame.pitch // 2
    wide = half + frame.riser_clearance

    def rename(nets):
        return tuple(names.get(net, net) if net else net for net in nets)

    nmos_nets, nmos_gates = rename(placement.nmos[0]), rename(placement.nmos[1])
    nmos_x, nmos_gate_x = placement.nmos_x, placement.nmos_gate_x
    pmos_nets, pmos_gates = rename(placement.pmos[0]), rename(placement.pmos[1])
    pmos_x, pmos_gate_x = placement.pmos_x, placement.pmos_gate_x

    # right end, nearest first: VDD, output, VDD, output ... with the nMOS VSS and output
    # under the first two, so that the input comes in beside the cell without crossing
    # the output, whose riser keeps the shared gate's pad clear
    right = [net for net, side in zip(inputs, sides) if side == "right"][::-1]
    for net in right:
        strip = chain("VDD", outputs[net], net, PMOS_FINGERS)
        start = max(nmos_x[-1], pmos_x[-1]) + frame.strip_gap
        xs = [start] + [start + wide + index * pitch for index in range(len(strip.nets) - 1)]
        nmos_nets += ("VSS", strip.nets[1])
        nmos_gates += (None, strip.gates[0])
        nmos_x += (xs[0], xs[1])
        nmos_gate_x += (None, xs[0] + half)
        pmos_nets += strip.nets
        pmos_gates += (None,) + strip.gates
        pmos_x += tuple(xs)
        pmos_gate_x += (None, xs[0] + half) + tuple(x + half for x in xs[1:-1])

    # left end: the mirror image
    left = [net for net, side in zip(inputs, sides) if side == "left"]
    for net in left:
        strip = chain("VDD", outputs[net], net, PMOS_FINGERS).reversed()
        end = min(nmos_x[0], pmos_x[0]) - frame.strip_gap
        xs = [end - wide - (len(strip.nets) - 2 - index) * pitch
              for index in range(len(strip.nets) - 1)] + [end]
        nmos_nets = (strip.nets[-2], "VSS") + nmos_nets
        nmos_gates = (strip.gates[-1], None) + nmos_gates
        nmos_x = (xs[-2], xs[-1]) + nmos_x
        nmos_gate_x = (xs[-1] - half, None) + nmos_gate_x
        pmos_nets = strip.nets + pmos_nets
        pmos_gates = strip.gates + (None,) + pmos_gates
        pmos_x = tuple(xs) + pmos_x
        pmos_gate_x = tuple(x + half for x in xs[:-2]) + (xs[-1] - half, None) + pmos_gate_x

    # whole sites, so that the pins of the drive-1 cell stay on the grid
    low = min(nmos_x[0] - frame.margin, pmos_x[0] - frame.pmos_margin)
    move = -(-(-low) // frame.site) * frame.site
    used = max(nmos_x[-1] + frame.margin, pmos_x[-1] + frame.pmos_margin) + move
    width = -(-used // frame.site) * frame.site

    def moved(xs):
        return tuple(x + move if x is not None else None for x in xs)

    shifted = Placement((nmos_nets, nmos_gates), (pmos_nets, pmos_gates), moved(nmos_x),
                        moved(nmos_gate_x), moved(pmos_x), moved(pmos_gate_x), width)
    return shifted, move


# ------------------------------------------------------------------------------
# Drive 2, compact: inverters' pMOS over the network
# ------------------------------------------------------------------------------

# pair drains at drive 2
INNER = {"Z": "F", "Z_N": "F_N"}
# nMOS rows more than this many sites longer than the shortest are left out
DRIVE2_SLACK = 2


def inverter_nmos():
    """The inverters' nMOS as one strip on a shared VSS, and as one piece for each output."""
    z = chain("Z", "VSS", "F_N", NMOS_FINGERS)
    z_n = chain("VSS", "Z_N", "F", NMOS_FINGERS)
    if z.nets[-1] != "VSS" or z_n.nets[0] != "VSS":
        raise RecipeError("an even count of inverter nMOS fingers leaves no shared VSS")
    return Strip(z.nets + z_n.nets[1:], z.gates + z_n.gates), (z, z_n)


def inverter_pmos(output, gate, drain):
    """One inverter's pMOS fingers and the pair device on the same gate, as one strip
    from the output to the pair drain, so that both take one GatPoly comb."""
    strip = chain(output, "VDD", gate, PMOS_FINGERS)
    if strip.nets[-1] != "VDD":
        raise RecipeError("an even count of inverter pMOS fingers leaves no VDD for the pair")
    return Strip(strip.nets + (drain,), strip.gates + (gate,))


def compact_rows(gate):
    """nMOS rows of drive 2: the network with its outputs renamed F and F_N, and the
    inverters' nMOS at one end, or one piece at each end. A VSS column inside the row
    would cut the gate track under it, which the network's gates need."""
    whole, (z, z_n) = inverter_nmos()
    rows = []
    for segments in segments_of(gate):
        network = [strip.renamed(INNER) for strip in segments]
        found = []
        for strip in (whole, whole.reversed()):
            found += [[strip] + network, network + [strip]]
        for left, right in ((z, z_n), (z_n, z)):
            for first in (left, left.reversed()):
                for last in (right, right.reversed()):
                    found.append([first] + network + [last])
        for order in found:
            row = join(order)
            if row not in rows:
                rows.append(row)
    return rows


def pmos_rows():
    """pMOS rows of drive 2: each output's inverter strip, its pair drain inward or
    outward, in both orders."""
    left = inverter_pmos("Z", "F_N", "F")
    right = inverter_pmos("Z_N", "F", "F_N")
    rows = []
    for first, second in ((left, right.reversed()), (right, left.reversed())):
        for strips in ((first, second), (first.reversed(), second), (first, second.reversed()),
                       (first.reversed(), second.reversed())):
            rows.append(strips)
    return rows


def net_span(net, nmos, nmos_x, nmos_gate_x, pmos, pmos_x, pmos_gate_x):
    xs = [x for n, x in zip(nmos[0], nmos_x) if n == net]
    xs += [x for n, x in zip(nmos[1], nmos_gate_x) if n == net]
    xs += [x for n, x in zip(pmos[0], pmos_x) if n == net]
    xs += [x for n, x in zip(pmos[1], pmos_gate_x) if n == net]
    return max(xs) - min(xs) if xs else 0


def compact_placements(frame, gate):
    """Drive-2 placements: the inverters' pMOS in the pMOS row over the network beside the
    pair, their nMOS in the nMOS row. Those with the least span of F and F_N come first,
    then those with the least span of Z and Z_N, and the narrowest."""
    wide = ("F", "F_N", "Z", "Z_N", "VDD")
    rows = []
    for nmos in compact_rows(gate):
        nmos_x, nmos_gate_x = columns(frame, *nmos, wide)
        rows.append((nmos, nmos_x, nmos_gate_x))
    narrowest = min(xs[-1] for _, xs, _ in rows)
    limit = narrowest + DRIVE2_SLACK * frame.site
    found = []
    for nmos, nmos_x, nmos_gate_x in rows:
        if nmos_x[-1] > limit:
            continue
        # features of the nMOS row that a pMOS column or gate may stand over
        columns_at = {net: [x for n, x in zip(nmos[0], nmos_x) if n == net]
                      for net in ("F", "F_N", "Z", "Z_N")}
        gates_at = {net: [x for n, x in zip(nmos[1], nmos_gate_x) if n == net]
                    for net in ("F", "F_N")}
        for strips in pmos_rows():
            parts = [columns(frame, strip.nets, strip.gates, ()) for strip in strips]
            size = parts[0][0][-1]

            def features(index):
                xs, gate_xs = parts[index]
                strip = strips[index]
                for net, x in zip(strip.nets, xs):
                    for target in columns_at.get(net, ()):
                        yield target - x
                for net, x in zip(strip.gates, gate_xs):
                    for target in gates_at.get(net, ()):
                        yield target - x

            # offsets of the first strip and gaps to the second
            options = set()
            firsts = set(features(0))
            seconds = set(features(1))
            for offset in firsts:
                options.add((offset, frame.strip_gap))
                for other in seconds:
                    gap = other - offset - size
                    if gap >= frame.strip_gap and gap % 5 == 0:
                        options.add((offset, gap))
            for other in seconds:
                options.add((other - size - frame.strip_gap, frame.strip_gap))
            for offset, gap in sorted(options):
                if offset % 5:
                    continue
                first_xs, first_gates = parts[0]
                second_xs, second_gates = parts[1]
                start = offset + size + gap
                pmos_x = tuple(offset + x for x in first_xs) + tuple(start + x for x in second_xs)
                pmos_gate_x = tuple(offset + x for x in first_gates) + (None,) + \
                    tuple(start + x for x in second_gates)
                pmos = (strips[0].nets + strips[1].nets, strips[0].gates + (None,) + strips[1].gates)
                # an inverter gate under the other net's comb cannot reach a lane past it
                combs = {strip.gates[0]: (begin + gates[0] - frame.pitch,
                                          begin + gates[-1] + frame.pitch)
                         for strip, begin, (_, gates) in zip(strips, (offset, start), parts)}
                inverter_gates = [(net, x) for net, x in zip(nmos[1], nmos_gate_x) if net in combs]
                if any(low < x < high for net, x in inverter_gates
                       for other, (low, high) in combs.items() if other != net):
                    continue
                left = min(nmos_x[0] - frame.margin, pmos_x[0] - frame.pmos_margin)
                right = max(nmos_x[-1] + frame.margin, pmos_x[-1] + frame.pmos_margin)
                spans = [net_span(net, nmos, nmos_x, nmos_gate_x, pmos, pmos_x, pmos_gate_x)
                         for net in ("F", "F_N", "Z", "Z_N")]
                wire = (spans[0] + spans[1], spans[2] + spans[3])
                for width, centring, shift, placement in widened(
                        frame, nmos, pmos, (nmos_x, nmos_gate_x, pmos_x, pmos_gate_x), left,
                        right - left):
                    found.append((wire, width, centring, shift, placement))
    found.sort(key=lambda item: item[:4])
    return [item[-1] for item in found]


def widened(frame, nmos, pmos, positions, left, used):
    """A placement at its least whole sites and one and two sites wider, each flush left,
    centred and flush right, as (width, distance from centred, shift, placement); left is
    the placement's left edge and used its width."""
    nmos_x, nmos_gate_x, pmos_x, pmos_gate_x = positions
    least = -(-used // frame.site) * frame.site
    for width in (least + extra * frame.site for extra in WIDER):
        slack = width - used
        for shift in sorted({0, slack // 2 // 5 * 5, slack}):
            move = shift - left
            yield width, abs(2 * shift - slack), shift, Placement(
                nmos, pmos,
                tuple(x + move for x in nmos_x),
                tuple(x + move if x is not None else None for x in nmos_gate_x),
                tuple(x + move for x in pmos_x),
                tuple(x + move if x is not None else None for x in pmos_gate_x),
                width)


def placements(frame, gate, pitches):
    """Drive-1 placements, narrowest first and then with the least wire from the network
    outputs to the pair's drains. Each also comes one and two sites wider, for a cell
    whose Metal2 lanes leave no track free at its own width, and is tried centred first,
    so that the tracks it leaves free lie at both ends."""
    outputs = ("Z", "Z_N")
    pairs = [join([PAIR]), join([PAIR.reversed()])]
    found = []
    for nmos in rows_of(gate):
        nmos_x, nmos_gate_x = columns(frame, *nmos, outputs + ("VDD",))
        for pmos in pairs:
            size = len(pmos[0])
            options = set()
            for pitch in pitches:
                options.update(pmos_offsets(frame, nmos, nmos_x, nmos_gate_x, pmos, pitch, outputs))
            for pitch, offset in sorted(options):
                pmos_x = [offset + j * pitch for j in range(size)]
                # a gate off the middle by 2.5 nm goes to the grid on its left
                pmos_gate_x = [x + pitch // 10 * 5 if g else None for x, g in zip(pmos_x, pmos[1])]
                left = min(-frame.margin, pmos_x[0] - frame.pmos_margin)
                right = max(nmos_x[-1] + frame.margin, pmos_x[-1] + frame.pmos_margin)
                # wire from each network output to its pair drain
                wire = sum(min(abs(pmos_x[j] - nmos_x[i])
                               for i, other in enumerate(nmos[0]) if other == net)
                           for j, net in enumerate(pmos[0]) if net in outputs)
                for width, centring, shift, placement in widened(
                        frame, nmos, pmos, (nmos_x, nmos_gate_x, pmos_x, pmos_gate_x), left,
                        right - left):
                    found.append((width, wire, centring, shift, placement))
    found.sort(key=lambda item: item[:4])
    return [item[-1] for item in found]


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

class Router:
    def __init__(self, frame, board, terminals, pins, budget=ROUTE_BUDGET, exits=False,
                 passage=None):
        self.frame = frame
        self.width = board.width
        self.board = board
        self.terminals = terminals
        self.pins = pins
        self.budget = budget
        self.tries = 0
        self.exits = exits
        self.passage = exits if passage is None else passage

    # ------------------------------------------------------------------------------
    # Reaching a lane from one terminal
    # ------------------------------------------------------------------------------

    def reach(self, terminal, layer, y):
        frame, x, net = self.frame, terminal.x, terminal.net
        wire, kind = frame.wire, terminal.kind
        low, high = frame.nmos_strap

        if kind == "ndiff":
            if layer == "Metal1":
                return [span("Metal1", x - wire, min(y - wire, low), x + wire, max(y + wire, high), net)]
            if layer == "Metal2":
                if y < frame.nmos_top:
                    landing = frame.landing(x, y, net, "x")
                else:
                    landing = frame.landing(x, y, net, "y")
                strap = span("Metal1", x - wire, min(landing[0].y0, low), x + wire,
                             max(landing[0].y1, high), net)
                return [strap] + landing
            if y < frame.nmos_top:
                return None
            return [span("Metal1", x - wire, low, x + wire, y + frame.contact + frame.endcap, net)] \
                + frame.gate_contact(x, y, net, metal1=False)

        if kind == "pdiff":
            top = frame.pmos_strap[1]
            if not frame.nmos_top < y < frame.pmos_bottom:
                return None
            if layer == "Metal1":
                return [span("Metal1", x - wire, y - wire, x + wire, top, net)]
            if layer == "Metal2":
                landing = frame.landing(x, y, net, "y")
                return [span("Metal1", x - wire, landing[0].y0, x + wire, top, net)] + landing
            return [span("Metal1", x - wire, y - frame.contact - frame.endcap, x + wire, top, net)] \
                + frame.gate_contact(x, y, net, metal1=False)

        # gates
        poly = []
        if kind == "ngate":
            bottom, top = frame.nmos_gate
            if y > frame.nmos_top:
                poly = [span("GatPoly", x - frame.gate, top, x + frame.gate, y, net)]
            elif layer == "Metal1" and y < frame.nmos_bottom:
                poly = [span("GatPoly", x - frame.gate, y, x + frame.gate, bottom, net)]
            else:
                return None
        elif kind == "pgate":
            bottom, top = frame.pmos_gate
            if not frame.nmos_top < y < frame.pmos_bottom:
                return None
            poly = [span("GatPoly", x - frame.gate, y, x + frame.gate, bottom, net)]
        elif not frame.nmos_top < y < frame.pmos_bottom:
            return None

        if layer == "GatPoly":
            return poly
        if layer == "Metal1":
            return poly + frame.gate_contact(x, y, net)
        pad = frame.poly_pad
        return poly + frame.gate_contact(x, y, net, metal1=False) + [
            box("Metal1", x, y, pad, pad, net), box("Via1", x, y, frame.via, frame.via, net)]

    # ------------------------------------------------------------------------------
    # Runs and pins
    # ------------------------------------------------------------------------------

    def run(self, layer, y, xs, net, stretch=True):
        frame = self.frame
        if layer == "Metal1":
            half, reach, least = frame.wire, frame.wire, frame.metal1_length
        elif layer == "Metal2":
            half, reach, least = frame.metal2_half, frame.via + frame.metal2_end, frame.metal2_length
        else:
            half, reach, least = frame.gate, frame.gate, 0
        left, right = min(xs) - reach, max(xs) + reach
        if stretch and layer != "GatPoly" and right - left < least:
            grow = -(-(least - (right - left)) // 10) * 5
            left, right = left - grow, right + grow
        if layer == "GatPoly" and len(xs) < 2:
            return []
        return [span(layer, left, y - half, right, y + half, net)]

    def pin_points(self, xs, y):
        frame = self.frame
        center = (min(xs) + max(xs)) / 2
        first = frame.pin_x0
        points = []
        for index in range(round(self.width / frame.site)):
            x = first + index * frame.site
            if min(xs) - frame.site <= x <= max(xs) + frame.site:
                points.append(x)
        return sorted(points, key=lambda x: (abs(x - center), x))

    def with_pin(self, net, y, xs, shapes, risers=()):
        """Shapes of a Metal1 run on a pin track, each with one pad on the grid.

        A pad that would leave a notch beside a riser of its own net is stretched to it.
        """
        frame = self.frame
        half_x, half_y = frame.via + frame.via_end, frame.via + frame.via_side
        notch = self.board.space["Metal1"]
        for x in self.pin_points(xs, y):
            left, right = x - half_x, x + half_x
            for riser in risers:
                if 0 < left - (riser + frame.wire) < notch:
                    left = riser - frame.wire
                if 0 < (riser - frame.wire) - right < notch:
                    right = riser + frame.wire
            pad = [span("Metal1", left, y - half_y, right, y + half_y, net)]
            # a pad that hangs on a gate contact alone needs the least Metal1 area
            run = self.run("Metal1", y, xs + [x], net, stretch=not risers)
            for reserved in self.reserved(x, y, net):
                yield shapes + run + pad + reserved

    def reserved(self, x, y, net):
        """Keep-outs of a pin's grid point: its Metal2 exits, or the Via1 landing alone.

        A pin whose own Metal2 holds a Via2 on the grid needs no exit, so its landing only
        keeps other nets' drawn Metal2 away.
        """
        if not self.exits:
            return [[self.frame.keepout(x, y, net)]]
        if self.via2_spot(net) is not None:
            return [[self.frame.keepout(x, y, net, "landing")]]
        return self.frame.exits(x, y, net, self.width) + self.frame.bars(x, y, net, self.width)

    def via2_spot(self, net):
        """First grid point where a Via2 lands on the drawn Metal2 of a net, or None."""
        frame = self.frame
        metal2 = [shape.box for shape in self.board.shapes
                  if shape.layer == "Metal2" and shape.net == net and not shape.reserved]
        if not metal2:
            return None
        low, high = min(b[1] for b in metal2), max(b[3] for b in metal2)
        for y in range(frame.track, frame.height, frame.track):
            if not low < y < high:
                continue
            for x in range(frame.site // 2, self.width, frame.site):
                for half_x, half_y in frame.via2_halves:
                    if covered((x - half_x, y - half_y, x + half_x, y + half_y), metal2):
                        return x, y
        return None

    def stubs(self, net, terminals, shapes):
        """A pin for a net whose lane is not a Metal1 track: one terminal reaches a track."""
        frame = self.frame
        tracks = frame.band_tracks[::-1] + [frame.bottom_track] + frame.gap_tracks
        if self.exits:
            tracks += frame.upper_tracks
        for y in tracks:
            for terminal in terminals:
                if y in frame.band_tracks and terminal.kind != "ndiff":
                    continue
                reach = self.stub(terminal, y)
                if reach is None:
                    continue
                risers = [terminal.x] if terminal.kind in ("ndiff", "pdiff") else []
                yield from self.with_pin(net, y, [terminal.x], shapes + reach, risers)

    def stub(self, terminal, y):
        """Metal1 from a terminal to a pin track; a pMOS drain reaches the tracks over its
        row along its own strap."""
        frame = self.frame
        if terminal.kind == "pdiff" and y > frame.pmos_bottom:
            low, high = frame.pmos_strap
            return [span("Metal1", terminal.x - frame.wire, min(y - frame.wire, low),
                         terminal.x + frame.wire, max(y + frame.wire, high), terminal.net)]
        return self.reach(terminal, "Metal1", y)

    # ------------------------------------------------------------------------------
    # Plans for one net
    # ------------------------------------------------------------------------------

    def lanes(self, net):
        frame = self.frame
        kinds = {terminal.kind for terminal in self.terminals[net]}
        metal1 = [("Metal1", y) for y in frame.gap_tracks + frame.upper_tracks]
        inner = [("Metal1", y) for y in frame.inner_tracks]
        bottom = [("Metal1", frame.bottom_track)] if kinds <= {"ndiff", "ngate"} else []
        levels = list(frame.metal2_levels) + [frame.bottom_track]
        band = [("Metal2", y) for y in levels] if kinds == {"ndiff"} else []
        metal2 = [("Metal2", y) for y in frame.gap_tracks + frame.upper_tracks]
        # GatPoly only for short crossings, as in the cross-coupled pair
        xs = [terminal.x for terminal in self.terminals[net]]
        poly = [("GatPoly", y) for y in frame.poly_lanes] if max(xs) - min(xs) <= frame.poly_reach else []
        if kinds == {"ndiff"}:
            return band + bottom + metal1 + inner + poly + metal2
        if kinds <= {"ngate", "pgate", "cgate"}:
            return metal1 + metal2 + bottom + poly + inner
        return metal1 + inner + poly + metal2 + bottom

    def plans(self, net):
        """Ways to join every terminal of a net on one lane, with the lane they use."""
        terminals = self.terminals[net]
        if net == "VDD":
            for shapes in self.supply_plans(terminals):
                yield shapes, None
            return
        if len(terminals) < 2:
            yield [], None
            return
        for layer, y in self.lanes(net):
            for variant in self.variants(terminals):
                shapes = []
                for terminal in variant:
                    reach = self.reach(terminal, layer, y)
                    if reach is None:
                        break
                    shapes += reach + self.extension(terminal)
                else:
                    xs = [terminal.x for terminal in variant]
                    run = self.run(layer, y, xs, net)
                    if layer == "Metal2" and self.passage and not self.passable(run[0]):
                        continue
                    yield shapes + run, (layer, y)

    def passable(self, lane):
        """True when PASSAGE Metal2 tracks still cross the row of a new Metal2 lane.

        A row of lanes that covers every Metal2 track leaves the pins on one side of it
        nothing but Metal3 against its preferred direction to climb over it. Over a cell
        and its flipped copy, a single free track at one end still left the router with
        shorts on Metal3, so two are kept.
        """
        frame = self.frame
        space = self.board.space["Metal2"]
        row = [lane.box] + [shape.box for shape in self.board.shapes
                            if shape.layer == "Metal2" and not shape.reserved
                            and shape.y0 < lane.y1 and lane.y0 < shape.y1]
        free = 0
        for x in range(frame.site // 2, self.width, frame.site):
            track = (x - frame.metal2_half, lane.y0, x + frame.metal2_half, lane.y1)
            if all(spacing(track, box) >= space for box in row):
                free += 1
        return free >= PASSAGE

    @staticmethod
    def variants(terminals):
        found = [[]]
        for terminal in terminals:
            options = terminal.choices or (terminal.x,)
            found = [done + [Terminal(terminal.net, terminal.kind, x, (), terminal.comb)]
                     for done in found for x in options]
        return found

    def extension(self, terminal):
        """GatPoly from the end of a comb to a contact past it."""
        if not terminal.comb:
            return []
        first, last = terminal.comb
        if first <= terminal.x <= last:
            return []
        frame = self.frame
        bottom = frame.pmos_gate[0]
        return [span("GatPoly", min(terminal.x, first) - frame.gate, bottom - 2 * frame.gate,
                     max(terminal.x, last) + frame.gate, bottom, terminal.net)]

    def pin_plans(self, net):
        """Pads on the grid: on the net's own Metal1 track, or on a stub from one terminal."""
        frame = self.frame
        terminals = self.terminals[net]
        xs = [terminal.x for terminal in terminals]
        risers = [t.x for t in terminals if t.kind in ("ndiff", "pdiff")]
        lane = self.routes.get(net)
        if lane and lane[0] == "Metal1" and lane[1] % frame.track == 0:
            yield from self.with_pin(net, lane[1], xs, [], risers)
        if lane and lane[0] == "Metal2" and lane[1] % frame.track == 0:
            for terminal in terminals:
                yield from self.with_pin(net, lane[1], [terminal.x], [], [])
        yield from self.stubs(net, terminals, [])

    def supply_plans(self, terminals):
        """nMOS sources on VDD rise to the rail, or join a pMOS source on a gap track."""
        frame = self.frame
        sources = [terminal for terminal in terminals if terminal.kind == "ndiff"]
        rail = [span("Metal1", t.x - frame.wire, frame.nmos_strap[0], t.x + frame.wire,
                     frame.height, "VDD") for t in sources]
        yield rail
        drains = [terminal for terminal in terminals if terminal.kind == "pdiff"]
        for layer, y in [("Metal1", y) for y in frame.gap_tracks]:
            for drain in sorted(drains, key=lambda t: min(abs(t.x - s.x) for s in sources)):
                shapes = []
                for terminal in sources + [drain]:
                    shapes += self.reach(terminal, layer, y)
                yield shapes + self.run(layer, y, [t.x for t in sources + [drain]], "VDD")

    # ------------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------------

    def order(self):
        def key(net):
            terminals = self.terminals[net]
            kinds = {terminal.kind for terminal in terminals}
            xs = [terminal.x for terminal in terminals]
            width = max(xs) - min(xs)
            if kinds & {"pdiff", "pgate", "cgate"}:
                return (0, -width, net)
            # short diffusion joins take the Metal2 levels before the long ones
            if kinds == {"ndiff"}:
                return (1, width, net)
            return (2, -width, net)
        nets = [net for net, terminals in self.terminals.items()
                if (len(terminals) > 1 and net != "VDD")
                or (net == "VDD" and any(t.kind == "ndiff" for t in terminals))]
        return sorted(nets, key=key)

    def route(self):
        self.routes, self.depths, self.marks = {}, {}, []
        self.start = len(self.board.shapes)
        nets = [(net, False) for net in self.order()]
        pins = [(net, True) for net in self.pins]
        steps = nets + pins
        try:
            return self.search(steps, 0) is None
        except Exhausted:
            return False

    def options(self, step):
        net, pin = step
        if pin:
            return ((shapes, None) for shapes in self.pin_plans(net))
        return self.plans(net)

    def feasible(self, step, limit):
        found = []
        for shapes, lane in self.options(step):
            self.tries += 1
            if self.board.fits(shapes):
                found.append((shapes, lane))
                if len(found) >= limit:
                    break
        return found

    # ------------------------------------------------------------------------------
    # Search
    # ------------------------------------------------------------------------------

    def owner(self, index):
        """Depth of the step that placed a shape, or None for the devices and the frame."""
        if index < self.start:
            return None
        position = bisect.bisect_right(self.marks, (index, math.inf)) - 1
        return self.marks[position][1] if position >= 0 else None

    def culprit(self, shapes):
        """Shallowest placed step that rules out one option, None when the option fits,
        or -1 when nothing placed by the search is to blame."""
        found = self.board.blame(shapes)
        if found is None:
            return -1
        if not found:
            return None
        depths = {self.owner(index) for index in found}
        return -1 if None in depths else min(depths)

    def conflicts(self, step):
        """Steps whose choices leave a dead step without options."""
        found = set()
        for shapes, _ in self.options(step):
            depth = self.culprit(shapes)
            if depth is not None and depth >= 0:
                found.add(depth)
        net, pin = step
        if pin and net in self.depths:
            found.add(self.depths[net])
        return found

    def search(self, steps, depth):
        """Most constrained step first. A dead end returns the depths of the steps that
        caused it, so that the search jumps back over choices that do not matter; None
        means every step found its place."""
        if not steps:
            return None
        if self.tries > self.budget:
            raise Exhausted
        if self.exits:
            waiting = {net for net, pin in steps if not pin}
            candidates = [step for step in steps if not step[1] or step[0] not in waiting]
        else:
            candidates = [step for step in steps if not step[1]] or steps
        best, best_options = None, None
        for step in candidates:
            options = self.feasible(step, 2)
            if not options:
                return self.conflicts(step)
            if best is None or len(options) < len(best_options):
                best, best_options = step, options
                if len(options) == 1:
                    break
        rest = [step for step in steps if step != best]
        net, pin = best
        found = set()
        for shapes, lane in self.options(best):
            self.tries += 1
            if self.tries > self.budget:
                raise Exhausted
            culprit = self.culprit(shapes)
            if culprit is not None:
                if culprit >= 0:
                    found.add(culprit)
                continue
            mark = self.board.place(shapes)
            self.marks.append((mark, depth))
            if not pin:
                self.routes[net], self.depths[net] = lane, depth
            result = self.search(rest, depth + 1)
            if result is None:
                return None
            self.board.undo(mark)
            self.marks.pop()
            if not pin:
                del self.routes[net], self.depths[net]
            if depth not in result:
                return result
            found |= result - {depth}
        if pin and net in self.depths:
            found.add(self.depths[net])
        return found


# ------------------------------------------------------------------------------
# Devices and fixed shapes
# ------------------------------------------------------------------------------

def count_terminals(nmos, pmos):
    counts = {}
    for nets in (nmos[0], pmos[0]):
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    for gates in (nmos[1], pmos[1]):
        for net in gates:
            if net:
                counts[net] = counts.get(net, 0) + 1
    return counts


def devices(frame, placement, pins):
    """Fixed shapes of both rows and the terminals that the router must join."""
    nmos_nets, nmos_gates = placement.nmos
    pmos_nets, pmos_gates = placement.pmos
    counts = count_terminals(placement.nmos, placement.pmos)
    shapes, terminals = [], {}
    wire, contact = frame.wire, frame.contact

    def terminal(net, kind, x):
        terminals.setdefault(net, []).append(Terminal(net, kind, x))

    # Activ of each strip
    for nets, gates, xs, (bottom, top) in (
            (nmos_nets, nmos_gates, placement.nmos_x, (frame.nmos_bottom, frame.nmos_top)),
            (pmos_nets, pmos_gates, placement.pmos_x, (frame.pmos_bottom, frame.pmos_top))):
        first = 0
        for index in range(len(nets)):
            if index == len(nets) - 1 or gates[index] is None:
                shapes.append(span("Activ", xs[first] - frame.diffusion_end, bottom,
                                   xs[index] + frame.diffusion_end, top))
                first = index + 1

    # nMOS columns
    low, high = frame.nmos_strap
    for index, net in enumerate(nmos_nets):
        x = placement.nmos_x[index]
        if net == "VSS":
            shapes += [box("Cont", x, frame.nmos_contact, contact, contact, net, "diffusion"),
                       span("Metal1", x - wire, 0, x + wire, high, net)]
        elif counts[net] > 1 or net in pins or net == "VDD":
            shapes += [box("Cont", x, frame.nmos_contact, contact, contact, net, "diffusion"),
                       span("Metal1", x - wire, low, x + wire, high, net)]
            terminal(net, "ndiff", x)

    # pMOS columns
    low, high = frame.pmos_strap
    for index, net in enumerate(pmos_nets):
        x = placement.pmos_x[index]
        shapes.append(box("Cont", x, frame.pmos_contact, contact, contact, net, "diffusion"))
        if net == "VDD":
            shapes.append(span("Metal1", x - wire, low, x + wire, frame.height, net))
        else:
            shapes.append(span("Metal1", x - wire, low, x + wire, high, net))
        terminal(net, "pdiff", x)

    # gates; a gate shared by both rows is one straight GatPoly
    upper = {}
    for index, net in enumerate(pmos_gates):
        if net:
            upper[placement.pmos_gate_x[index]] = net
    for index, net in enumerate(nmos_gates):
        if net is None:
            continue
        x = placement.nmos_gate_x[index]
        if upper.get(x) == net:
            shapes.append(span("GatPoly", x - frame.gate, frame.nmos_gate[0], x + frame.gate,
                               frame.pmos_gate[1], net, "gate"))
            terminal(net, "cgate", x)
            del upper[x]
        else:
            shapes.append(span("GatPoly", x - frame.gate, frame.nmos_gate[0], x + frame.gate,
                               frame.nmos_gate[1], net, "gate"))
            terminal(net, "ngate", x)
    for x, net in upper.items():
        shapes.append(span("GatPoly", x - frame.gate, frame.pmos_gate[0], x + frame.gate,
                           frame.pmos_gate[1], net, "gate"))

    # neighbouring pMOS gates of one net share a comb under the row and one terminal
    joined = {x: (x, x) for x in upper}
    for index in range(1, len(pmos_gates)):
        net, before = pmos_gates[index], pmos_gates[index - 1]
        if net and net == before:
            x, left = placement.pmos_gate_x[index], placement.pmos_gate_x[index - 1]
            first = joined.pop(left, (left, left))[0]
            joined.pop(x, None)
            joined[x] = (first, x)
    through = {t.x for ts in terminals.values() for t in ts if t.kind == "cgate"}
    for x, (first, last) in joined.items():
        net = next(n for g, n in zip(placement.pmos_gate_x, pmos_gates) if g == x)
        if first != last:
            shapes.append(span("GatPoly", first - frame.gate, frame.pmos_gate[0] - 2 * frame.gate,
                               last + frame.gate, frame.pmos_gate[0], net))
        members = [g for g in placement.pmos_gate_x if g is not None and first <= g <= last]
        if any(g in through for g in members):
            continue
        middle = members[len(members) // 2]
        reach = frame.pitch // 2 + frame.riser_clearance
        choices = (middle, first - reach, last + reach)
        terminals.setdefault(net, []).append(Terminal(net, "pgate", middle, choices, (first, last)))
    return shapes, terminals


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def frame_shapes(cell):
    shapes = []
    for shape in cell.shapes:
        if shape.layer in ("Metal1", "Activ", "Cont", "GatPoly"):
            role = "diffusion" if shape.layer == "Cont" else ""
            shapes.append(span(shape.layer, nm(shape.x0), nm(shape.y0), nm(shape.x1), nm(shape.y1),
                               shape.net, role))
    return shapes


def small_pieces(frame, shapes):
    """Merged Metal1 and Metal2 pieces under the kit's least area."""
    small = []
    for layer, least in (("Metal1", frame.metal1_area), ("Metal2", frame.metal2_area)):
        rectangles = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1))
                      for s in shapes if s.layer == layer and not s.reserved]
        for polygon in gdstk.boolean(rectangles, [], "or"):
            if polygon.area() < least - 1:
                small.append((layer, polygon.bounding_box()))
    return small


def routed(frame, template, placement, pins, fixed_routes=(), keep=None, ports=None,
           exits=False, passage=None):
    """Board of one placement with every net joined and every pin on the grid, or None.

    fixed_routes are shapes placed before the router starts; keep filters the terminals
    that the router must still join, and ports, when given, are the cell's pins that the
    device columns carry, of which the router places only pins. passage, on with exits
    unless given, keeps PASSAGE Metal2 tracks free across every row of Metal2 lanes.
    """
    board = Board(template.rules, placement.width, frame.height, shared_keepouts=not exits)
    cell = CellLayout("", placement.width / NM, frame.height / NM)
    Painter(cell, template).frame()
    board.place(frame_shapes(cell))
    start = len(board.shapes)
    fixed, terminals = devices(frame, placement, ports or pins)
    if not board.fits(fixed):
        return None
    board.place(fixed)
    if fixed_routes:
        board.place(list(fixed_routes))
    if keep:
        terminals = {net: [t for t in found if keep(t)] for net, found in terminals.items()}
        terminals = {net: found for net, found in terminals.items() if found}
    missing = [pin for pin in pins if pin not in terminals]
    if missing:
        raise RecipeError(f"no device on {', '.join(missing)}")
    router = Router(frame, board, terminals, pins, exits=exits, passage=passage)
    if router.passage and not all(router.passable(shape) for shape in fixed_routes
                                  if shape.layer == "Metal2" and not shape.reserved):
        return None
    if not router.route() or small_pieces(frame, board.shapes):
        return None
    return board.shapes[start:]


def buffered_on(frame, template, placement, shapes, pins, sides, exits=False):
    """Drive 2 from a routed drive-1 cell: its metal stays, and F, F_N, Z and Z_N are joined
    to the inverters past its ends."""
    names = {"Z": "F", "Z_N": "F_N"}
    fixed_count = len(devices(frame, placement, pins)[0])
    buffers, move = with_buffers(frame, placement, sides)
    routes = [Rect(shape.layer, shape.x0 + move, shape.y0, shape.x1 + move, shape.y1,
                   names.get(shape.net, shape.net), shape.role)
              for shape in shapes[fixed_count:] if not shape.reserved or shape.net not in names]
    low = min(placement.nmos_x[0], placement.pmos_x[0]) + move
    high = max(placement.nmos_x[-1], placement.pmos_x[-1]) + move
    pair = {x + move for x, net in zip(placement.pmos_x, placement.pmos[0]) if net in names}

    def keep(terminal):
        if not low <= terminal.x <= high:
            return True
        # F and F_N enter the new routing at the pair's drains
        return terminal.net in ("F", "F_N") and terminal.kind == "pdiff" and terminal.x in pair

    found = routed(frame, template, buffers, ["Z", "Z_N"], routes, keep, pins + ["Z", "Z_N"],
                   exits)
    return buffers, found


def first(items, hint):
    """Indices of items with the hinted one first."""
    order = list(range(len(items)))
    if hint is not None and 0 <= hint < len(items):
        order.remove(hint)
        order.insert(0, hint)
    return order


def nearest(placement):
    """Buffer sides in order of the wire from the pair's drains to the inverters."""
    pair = sorted(x for x, net in zip(placement.pmos_x, placement.pmos[0]) if net in ("Z", "Z_N"))
    low = min(placement.nmos_x[0], placement.pmos_x[0])
    high = max(placement.nmos_x[-1], placement.pmos_x[-1])

    def wire(index):
        ends = {"left": low, "right": high}
        return sum(abs(drain - ends[side]) for drain, side in zip(pair, SIDES[index]))
    return sorted(range(len(SIDES)), key=wire)


def draw(name, gate, template, ports, drive=1, hint=None, exits=False):
    """The cell and the index of the placement that routed.

    A hint from an earlier search is tried first; the search then goes on in order of
    width and stops after LAYOUT_BUDGET placements. At drive 2 the compact arrangement,
    routed whole, comes first, for COMPACT_BUDGET placements, and then the end arrangement,
    a routed drive-1 cell with the inverters past its ends; after a hint in the end
    arrangement that order is turned round.
    """
    for network in (gate.f, gate.fbar):
        if network.wires:
            raise RecipeError(f"network on {network.output} has a wire term, which no "
                              "transistor carries")
    # the f-bar strips mirror the f strips switch by switch
    if [switch.gate for switch in gate.f.switches] != [switch.gate for switch in gate.fbar.switches]:
        raise RecipeError("f and f-bar networks differ in their switches")

    frame = Frame(template)
    pins = [port for port in ports if port not in ("VDD", "VSS")]
    bases = placements(frame, gate, PMOS_PITCHES)
    if drive == 1:
        for count, index in enumerate(first(bases, hint)):
            if count >= LAYOUT_BUDGET:
                break
            shapes = routed(frame, template, bases[index], pins, exits=exits, passage=exits)
            if shapes is not None:
                return finished(name, frame, bases[index], shapes, ports, pins), index
        raise RecipeError(f"no placement of {name} routes within {LAYOUT_BUDGET} placements")

    # end placements are numbered first, so that their indices do not move with the
    # compact ones, which are listed only when a search needs them
    ends = len(bases) * len(SIDES)
    inputs = [pin for pin in pins if pin not in ("Z", "Z_N")]
    drive1, listed = {}, []

    def compact():
        if not listed:
            listed.append(compact_placements(frame, gate))
        return listed[0]

    def attempt(index):
        if index >= ends:
            if index - ends >= len(compact()):
                return None
            placement = compact()[index - ends]
            shapes = routed(frame, template, placement, pins, exits=exits, passage=exits)
            return None if shapes is None else (placement, shapes)
        base, sides = divmod(index, len(SIDES))
        if base not in drive1:
            # at drive 2 the inverters add Metal2 tracks, so the passage is checked there
            drive1[base] = routed(frame, template, bases[base], inputs, exits=exits, passage=False)
        if drive1[base] is None:
            return None
        placement, shapes = buffered_on(frame, template, bases[base], drive1[base], inputs,
                                        SIDES[sides], exits)
        return None if shapes is None else (placement, shapes)

    def compact_order():
        return (ends + index for index in range(min(COMPACT_BUDGET, len(compact()))))

    def end_order():
        for base in range(min(LAYOUT_BUDGET, len(bases))):
            for sides in nearest(bases[base]):
                yield base * len(SIDES) + sides

    def order():
        if hint is None:
            yield from compact_order()
            yield from end_order()
            return
        yield hint
        # a hint in the end arrangement records that no compact placement routed
        arrangements = (end_order, compact_order) if hint < ends else (compact_order, end_order)
        for arrangement in arrangements:
            yield from (index for index in arrangement() if index != hint)

    for index in order():
        found = attempt(index)
        if found is not None:
            return finished(name, frame, found[0], found[1], ports, pins), index
    raise RecipeError(f"no placement of {name} routes within {COMPACT_BUDGET} compact and "
                      f"{LAYOUT_BUDGET} end placements")


def finished(name, frame, placement, shapes, ports, pins):
    cell = cell_frame(name, frame, placement.width, ports)
    finish(cell, shapes, pins)
    return cell


def cell_frame(name, frame, width, ports):
    """An empty cell of the row with its pins declared."""
    cell = CellLayout(name, width / NM, frame.height / NM)
    outputs = ("Z", "Z_N")
    for port in ports:
        if port == "VDD":
            cell.pins[port] = Pin(port, "INOUT", "POWER")
        elif port == "VSS":
            cell.pins[port] = Pin(port, "INOUT", "GROUND")
        elif port in outputs:
            cell.pins[port] = Pin(port, "OUTPUT")
        else:
            cell.pins[port] = Pin(port, "INPUT")
    Painter(cell, frame.template).frame()
    return cell


def finish(cell, shapes, pins):
    """Routed shapes into the cell, with a label on each pin's grid point."""
    for shape in shapes:
        if shape.reserved:
            if shape.net in pins and all(label[1] != shape.net for label in cell.labels):
                cell.label(shape.net, (shape.x0 + shape.x1) / 2 / NM, (shape.y0 + shape.y1) / 2 / NM)
            continue
        net = shape.net if shape.layer in ("Metal1", "Metal2") else None
        cell.add(shape.layer, shape.x0 / NM, shape.y0 / NM, shape.x1 / NM, shape.y1 / NM, net)
