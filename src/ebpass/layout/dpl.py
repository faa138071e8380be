# ------------------------------------------------------------------------------
# dpl.py  Recipe for double pass-transistor cells
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from itertools import islice, permutations, product

from ebpass.layout.board import NM, Board, box, nm, span
from ebpass.layout.draw import Painter
from ebpass.layout.geometry import CellLayout
from ebpass.layout.stack import (Frame, RecipeError, Router, cell_frame, finish, frame_shapes,
                                 small_pieces)
from ebpass.passnet.dpl import Mux, complement

ROUTE_BUDGET   = 5000
LAYOUT_BUDGET  = 40


@dataclass(frozen=True)
class Post:
    """A Metal1 column of one net that the router may stretch within limit and land on."""

    net:   str
    x:     int
    span:  tuple
    limit: tuple
    kind:  str = "post"


@dataclass(frozen=True)
class Tile:
    """A transmission-gate multiplexer: left, middle and right are diffusion columns, each
    one net in both rows. poly gates the nMOS beside left and the pMOS beside right and
    crosses in GatPoly; metal, its complement, crosses on Metal1 under the nMOS row."""

    left:   str
    middle: str
    right:  str
    poly:   str
    metal:  str


def tiles(tree, output, prefix, inner=None):
    """Tiles of a multiplexer tree, with the inner nets named as passnet names them."""
    inner = inner if inner is not None else []
    found = []
    branches = []
    for branch in (tree.one, tree.zero):
        if isinstance(branch, Mux):
            inner.append(f"{prefix}{len(inner) + 1}")
            net = inner[-1]
            found += tiles(branch, net, prefix, inner)
        else:
            net = branch
        branches.append(net)
    found.append(Tile(branches[0], output, branches[1], tree.select, complement(tree.select)))
    return found


INVERTERS = "inverters"


def mirrored(tile):
    return Tile(tile.right, tile.middle, tile.left, tile.metal, tile.poly)


# ------------------------------------------------------------------------------
# Numbers of the recipe, in nanometres
# ------------------------------------------------------------------------------

class Plan:
    def __init__(self, frame):
        rules = frame.rules
        self.frame = frame
        # a gate column's contact, with its Metal1 end caps across, keeps M1.b from a Via1
        # landing on either diffusion riser, so that every riser can take every lane
        space = nm(rules["M1.b"])
        self.step = -(-(frame.via + frame.via_side + space + frame.contact + frame.endcap) // 5) * 5
        self.riser = (frame.nmos_strap[0], frame.pmos_strap[1])
        rail = nm(frame.template.rail_width) // 2
        self.metal1_limit = (rail + space, frame.height - rail - space)

        # GatPoly of the crossing: the run clears the metal gate's end by Gat.b, and the
        # pMOS gate contacts sit one Gat.b above the run
        self.run_y = frame.nmos_gate[1] + frame.poly_space + frame.gate
        low_contact = self.run_y + frame.gate + frame.poly_space + frame.poly_pad
        self.contact_y = -(-low_contact // 10) * 10
        high_contact = frame.pmos_bottom - nm(rules["Cnt.e"]) - frame.contact
        if self.contact_y > high_contact:
            raise RecipeError("no room for the pMOS gate contact of a crossing")
        self.bottom_y = frame.bottom_track

        # Metal2 lanes: the tracks, with the one in the upper gap at the gate contacts
        levels = [frame.track * index for index in range(1, round(frame.height / frame.track))]
        self.levels = sorted({self.contact_y if abs(y - self.contact_y) < frame.track // 2 else y
                              for y in levels})


# ------------------------------------------------------------------------------
# Shapes of a tile and of the output inverters
# ------------------------------------------------------------------------------

def activ(frame, first, last):
    end = frame.diffusion_end
    return [span("Activ", first - end, frame.nmos_bottom, last + end, frame.nmos_top),
            span("Activ", first - end, frame.pmos_bottom, last + end, frame.pmos_top)]


def column(frame, plan, x, net):
    """Contacts in both rows joined by one Metal1 riser."""
    contact = frame.contact
    return [box("Cont", x, frame.nmos_contact, contact, contact, net, "diffusion"),
            box("Cont", x, frame.pmos_contact, contact, contact, net, "diffusion"),
            span("Metal1", x - frame.wire, plan.riser[0], x + frame.wire, plan.riser[1], net)]


def poly_contact(frame, x, y, net, along="x"):
    """GatPoly pad and contact, with Metal1 end caps along x or y."""
    contact, endcap = frame.contact, frame.endcap
    half = (contact + endcap, contact) if along == "x" else (contact, contact + endcap)
    return [box("GatPoly", x, y, frame.poly_pad, frame.poly_pad, net),
            box("Cont", x, y, contact, contact, net, "poly"),
            box("Metal1", x, y, *half, net)]


def tile_posts(frame, plan, tile, x0):
    """Posts of one tile whose left column is at x0, and its right column."""
    step, contact = plan.step, frame.contact
    posts = [Post(net, x0 + index * 2 * step, plan.riser, plan.metal1_limit)
             for index, net in enumerate((tile.left, tile.middle, tile.right))]
    # the poly post keeps clear of the metal net's contact under the nMOS row
    low = plan.bottom_y + contact + frame.endcap + nm(frame.rules["M1.b"])
    posts.append(Post(tile.poly, x0 + 3 * step, (plan.contact_y - contact, plan.contact_y + contact),
                      (low, plan.metal1_limit[1])))
    posts.append(Post(tile.metal, x0 + step, (plan.bottom_y - frame.wire, plan.contact_y + contact),
                      plan.metal1_limit))
    return posts, x0 + 4 * step


def tile_shapes(frame, plan, tile, x0):
    """Shapes of one tile whose left column is at x0."""
    step, gate = plan.step, frame.gate
    x1, middle, x2, right = x0 + step, x0 + 2 * step, x0 + 3 * step, x0 + 4 * step
    shapes = []
    for x, net in ((x0, tile.left), (middle, tile.middle), (right, tile.right)):
        shapes += column(frame, plan, x, net)

    # poly net: nMOS gate at x1, a run above the other nMOS gate's end, pMOS gate at x2
    top = frame.pmos_gate[1]
    run = plan.run_y
    shapes += [span("GatPoly", x1 - gate, frame.nmos_gate[0], x1 + gate, run + gate, tile.poly, "gate"),
               span("GatPoly", x1 - gate, run - gate, x2 + gate, run + gate, tile.poly),
               span("GatPoly", x2 - gate, run - gate, x2 + gate, top, tile.poly, "gate")]
    shapes += poly_contact(frame, x2, plan.contact_y, tile.poly)

    # metal net: nMOS gate at x2 contacted under the row, Metal1 to x1, pMOS gate at x1
    bottom = plan.bottom_y
    shapes += [span("GatPoly", x2 - gate, bottom, x2 + gate, frame.nmos_gate[1], tile.metal, "gate"),
               span("GatPoly", x1 - gate, plan.contact_y, x1 + gate, top, tile.metal, "gate")]
    shapes += poly_contact(frame, x2, bottom, tile.metal)[:2]
    shapes += poly_contact(frame, x1, plan.contact_y, tile.metal)
    wire = frame.wire
    shapes += [span("Metal1", x1 - wire, bottom - wire, x2 + frame.contact + frame.endcap,
                    bottom + wire, tile.metal),
               span("Metal1", x1 - wire, bottom - wire, x1 + wire, plan.contact_y + frame.contact,
                    tile.metal)]
    return shapes


def inverter_gate(frame, plan):
    """Height of the input contacts and the reach of their Metal1: down over the nMOS gate,
    short of the pMOS supply strap."""
    space = nm(frame.rules["M1.b"])
    limit = (plan.metal1_limit[0], frame.pmos_strap[0] - space)
    return (frame.nmos_top + frame.pmos_bottom) // 2 // 10 * 10, limit


def inverter_posts(frame, plan, inputs, outputs, x0):
    """Posts of two inverters sharing a supply column, outputs[0] from inputs[0] on the
    left, and their right column."""
    step = plan.step
    middle, limit = inverter_gate(frame, plan)
    half = frame.contact + frame.endcap
    posts = [Post(outputs[0], x0, plan.riser, plan.metal1_limit),
             Post(outputs[1], x0 + 4 * step, plan.riser, plan.metal1_limit),
             Post(inputs[0], x0 + step, (middle - half, middle + half), limit),
             Post(inputs[1], x0 + 3 * step, (middle - half, middle + half), limit)]
    return posts, x0 + 4 * step


def inverter_shapes(frame, plan, inputs, outputs, x0):
    """Shapes of two inverters sharing a supply column."""
    step, gate = plan.step, frame.gate
    first, supply = x0 + step, x0 + 2 * step
    second, right = x0 + 3 * step, x0 + 4 * step
    contact, wire = frame.contact, frame.wire
    shapes = []
    for x, net in ((x0, outputs[0]), (right, outputs[1])):
        shapes += column(frame, plan, x, net)
    shapes += [box("Cont", supply, frame.nmos_contact, contact, contact, "VSS", "diffusion"),
               span("Metal1", supply - wire, 0, supply + wire, frame.nmos_strap[1], "VSS"),
               box("Cont", supply, frame.pmos_contact, contact, contact, "VDD", "diffusion"),
               span("Metal1", supply - wire, frame.pmos_strap[0], supply + wire, frame.height, "VDD")]

    # inputs on straight gates, contacted in the gap
    middle, _ = inverter_gate(frame, plan)
    for x, net in ((first, inputs[0]), (second, inputs[1])):
        shapes.append(span("GatPoly", x - gate, frame.nmos_gate[0], x + gate, frame.pmos_gate[1],
                           net, "gate"))
        shapes += poly_contact(frame, x, middle, net, "y")
    return shapes


# ------------------------------------------------------------------------------
# Routing on Metal2 lanes
# ------------------------------------------------------------------------------

class LaneRouter(Router):
    """Each net on one Metal2 lane, reached by Via1 from its posts; pins on Metal1 pads at
    grid points, stretched from a post.

    With exits, a pin of one post reserves a Metal2 exit, and a pin with a lane of its own
    keeps that lane on a Metal1 track, where a Via2 can land on it, and places its pad
    after the lane."""

    def __init__(self, frame, plan, board, terminals, pins, budget=ROUTE_BUDGET, exits=False):
        super().__init__(frame, board, terminals, pins, budget, exits)
        self.plan = plan

    def column(self, post, low, high):
        """The post's Metal1 stretched to cover low and high and the least area."""
        frame = self.frame
        low, high = min(low, post.span[0]), max(high, post.span[1])
        short = frame.metal1_length - (high - low)
        if short > 0:
            grow = -(-short // 10) * 5
            low, high = low - grow, high + grow
            if low < post.limit[0]:
                high += post.limit[0] - low
                low = post.limit[0]
            if high > post.limit[1]:
                low -= high - post.limit[1]
                high = post.limit[1]
        if low < post.limit[0] or high > post.limit[1]:
            return None
        return span("Metal1", post.x - frame.wire, low, post.x + frame.wire, high, post.net)

    def landings(self, post, y):
        frame = self.frame
        for along in ("y", "x"):
            shapes = frame.landing(post.x, y, post.net, along)
            metal1 = shapes[0]
            stretched = self.column(post, metal1.y0, metal1.y1)
            if stretched is not None:
                yield [stretched] + shapes

    def plans(self, net):
        terminals = self.terminals[net]
        if len(terminals) < 2:
            yield [], None
            return
        xs = [post.x for post in terminals]
        for y in self.lanes(net):
            # the first landing that fits on its own, the orientations seldom matter later;
            # where none fits, the first is kept so that the search learns what blocks it
            shapes = []
            for post in terminals:
                landings = list(self.landings(post, y))
                if not landings:
                    break
                shapes += next((found for found in landings if self.board.fits(found)), landings[0])
            else:
                yield shapes + self.run("Metal2", y, xs, net), ("Metal2", y)

    def lanes(self, net):
        # lanes nearest the middle of the cell height first spread the nets evenly
        levels = sorted(self.plan.levels, key=lambda y: (abs(y - self.frame.height // 2), y))
        if self.exits and net in self.pins:
            # a pin's own lane takes its Via2, so it stays on a Metal1 track
            levels = [y for y in levels if y % self.frame.track == 0]
        return levels

    def reserved(self, x, y, net):
        """Metal2 exits for a pin of one post; a pin on its own lane keeps the Via1 landing
        alone."""
        if self.exits and len(self.terminals[net]) == 1:
            return self.frame.exits(x, y, net, self.width)
        return [[self.frame.keepout(x, y, net)]]

    def blocked(self, shapes):
        """Number of lane levels that the keep-outs of a pin close to other nets."""
        space, half = self.board.space["Metal2"], self.frame.metal2_half
        keepouts = [shape for shape in shapes if shape.role == "keepout"]
        low, high = min(shape.y0 for shape in keepouts), max(shape.y1 for shape in keepouts)
        return sum(1 for level in self.plan.levels
                   if level - half - space < high and level + half + space > low)

    def order(self):
        nets = [net for net, posts in self.terminals.items() if len(posts) > 1]
        return sorted(nets, key=lambda net: (-(max(p.x for p in self.terminals[net])
                                               - min(p.x for p in self.terminals[net])), net))

    def pin_plans(self, net):
        """A pad on a grid point of a Metal1 track, joined to one post by a short run; those
        whose keep-outs cross the fewest lanes first."""
        frame = self.frame
        half_x, half_y = frame.via + frame.via_end, frame.via + frame.via_side
        tracks = [frame.track * index for index in range(1, round(frame.height / frame.track))]
        # a pin on its own lane lands on it
        lane = self.routes.get(net)
        found = []
        for y in sorted(tracks, key=lambda y: (not lane or y != lane[1], -y)):
            for post in self.terminals[net]:
                stretched = self.column(post, y - frame.wire, y + frame.wire)
                if stretched is None:
                    continue
                for x in self.pin_points([post.x], y):
                    if abs(x - post.x) > frame.site:
                        continue
                    for wide, tall in ((half_x, half_y), (half_y, half_x)):
                        left = min(x - wide, post.x - frame.wire)
                        right = max(x + wide, post.x + frame.wire)
                        pad = span("Metal1", left, y - tall, right, y + tall, net)
                        for reserved in self.reserved(x, y, net):
                            found.append([stretched, pad] + reserved)
        if len(self.terminals[net]) > 1:
            return found
        return sorted(found, key=self.blocked)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def arrangements(gate):
    """Tile rows to try: the four leaf tiles in every order and mirror, neighbours that
    share a pass input on one column, then the two output multiplexers and the inverters in
    every order, each output tile mirrored or not."""
    f_tiles = tiles(gate.tree, "F", "f")
    fbar_tiles = tiles(gate.tree.complemented(), "F_N", "fb")
    leaves = f_tiles[:-1] + fbar_tiles[:-1]
    tops = [f_tiles[-1], fbar_tiles[-1]]
    for order in permutations(leaves):
        for mirrors in product((False, True), repeat=len(order)):
            blocks = []
            for tile, mirror in zip(order, mirrors):
                tile = mirrored(tile) if mirror else tile
                if blocks and blocks[-1][-1].right == tile.left:
                    blocks[-1].append(tile)
                else:
                    blocks.append([tile])
            for top_mirrors in product((False, True), repeat=2):
                outputs = [[mirrored(t) if m else t] for t, m in zip(tops, top_mirrors)]
                for tail in permutations(outputs + [INVERTERS]):
                    for aligned in product((1, 3), repeat=2):
                        moves = iter(aligned)
                        row = blocks + list(tail)
                        yield row, tuple(0 if block in blocks or block == INVERTERS
                                         else next(moves) for block in row)


def density(terminals):
    """Most nets that cross one gap between columns."""
    spans = [(min(p.x for p in posts), max(p.x for p in posts)) for posts in terminals.values()
             if len(posts) > 1]
    xs = sorted({x for span in spans for x in span})
    return max((sum(1 for low, high in spans if low <= x < high) for x in xs), default=0)


def crowded(frame, plan, terminals, pins, width):
    """Pins without a grid column, within a site of one of their posts, that leaves the two
    Metal2 levels of an exit free of other nets' lanes."""
    pad = frame.via + frame.metal2_end
    reach = 2 * pad + nm(frame.rules["M2.b"])
    spans = {net: (min(post.x for post in posts), max(post.x for post in posts))
             for net, posts in terminals.items() if len(posts) > 1}
    columns = range(frame.pin_x0, width, frame.site)
    found = []
    for pin in pins:
        counts = [sum(1 for net, (low, high) in spans.items()
                      if net != pin and low - reach < x < high + reach)
                  for post in terminals[pin] for x in columns if abs(x - post.x) <= frame.site]
        if min(counts, default=len(plan.levels)) > len(plan.levels) - 2:
            found.append(pin)
    return found


def place(frame, plan, row, inverters, aligned=(), with_shapes=True):
    """Shapes, posts and width of one row of tile blocks and the inverters.

    inverters maps each inverter input to its output; the input whose network lies to the
    left takes the left gate.

    aligned gives, for some blocks, the gate post (1 for the metal net, 3 for the poly
    net, in steps from the block's left column) that is moved onto a Metal2 track, because
    a gate post holds a pin pad only there.
    """
    shapes, posts = [], []
    x = frame.pmos_margin
    for index, block in enumerate(row):
        if index < len(aligned) and aligned[index]:
            post = x + aligned[index] * plan.step
            x += (frame.pin_x0 - post) % frame.site
        first = x
        if block == INVERTERS:
            placed = {post.net for post in posts}
            inputs = sorted(inverters, key=lambda net: net not in placed)
            outputs = [inverters[net] for net in inputs]
            if with_shapes:
                shapes += inverter_shapes(frame, plan, inputs, outputs, x)
            found, x = inverter_posts(frame, plan, inputs, outputs, x)
            posts += found
        else:
            for tile in block:
                if with_shapes:
                    shapes += tile_shapes(frame, plan, tile, x)
                found, x = tile_posts(frame, plan, tile, x)
                posts += found
        if with_shapes:
            shapes += activ(frame, first, x)
        x += frame.strip_gap
    used = x - frame.strip_gap + frame.pmos_margin
    width = -(-used // frame.site) * frame.site

    # shared columns appear once
    unique, seen = [], set()
    for shape in shapes:
        key = (shape.layer, shape.box, shape.net, shape.role)
        if key not in seen:
            seen.add(key)
            unique.append(shape)
    merged = {}
    for post in posts:
        merged.setdefault((post.net, post.x), post)
    terminals = {}
    for post in merged.values():
        terminals.setdefault(post.net, []).append(post)
    return unique, terminals, width


def single(terminals, pins):
    """Pins of one post, which have no Metal2 lane of their own to take a Via2."""
    return [pin for pin in pins if len(terminals[pin]) == 1]


def search_order(frame, plan, gate, inverters, pins, exits):
    """Indices into the arrangements, least crowded, least dense and narrowest first."""
    keys = []
    for index, (row, aligned) in enumerate(arrangements(gate)):
        _, terminals, width = place(frame, plan, row, inverters, aligned, with_shapes=False)
        found = crowded(frame, plan, terminals, single(terminals, pins), width) if exits else []
        keys.append((len(found), density(terminals), width, index))
    return [key[-1] for key in sorted(keys)]


def draw(name, gate, template, ports, hint=None, exits=False):
    """The cell and the index of the arrangement that routed, or RecipeError.

    The hinted arrangement is tried first, then the others in search order.
    """
    frame = Frame(template)
    plan = Plan(frame)
    pins = [port for port in ports if port not in ("VDD", "VSS")]
    inverters = {"F_N": "Z", "F": "Z_N"}

    def candidates():
        if hint is not None and hint >= 0:
            found = next(islice(arrangements(gate), hint, None), None)
            if found is not None:
                yield hint, found
        rows = None
        for index in search_order(frame, plan, gate, inverters, pins, exits):
            if index == hint:
                continue
            rows = rows or list(arrangements(gate))
            yield index, rows[index]

    row, aligned = next(arrangements(gate))
    _, terminals, _ = place(frame, plan, row, inverters, aligned, with_shapes=False)
    missing = [pin for pin in pins if pin not in terminals]
    if missing:
        raise RecipeError(f"no device on {', '.join(missing)}")

    for index, (row, aligned) in islice(candidates(), LAYOUT_BUDGET):
        fixed, terminals, width = place(frame, plan, row, inverters, aligned)
        board = Board(template.rules, width, frame.height, shared_keepouts=not exits)
        cell = CellLayout(name, width / NM, frame.height / NM)
        Painter(cell, template).frame()
        board.place(frame_shapes(cell))
        if not board.fits(fixed):
            raise RecipeError(f"the tiles of {name} break a spacing rule")
        start = len(board.shapes)
        board.place(fixed)
        router = LaneRouter(frame, plan, board, terminals, pins, exits=exits)
        if not router.route() or small_pieces(frame, board.shapes):
            continue
        cell = cell_frame(name, frame, width, ports)
        finish(cell, board.shapes[start:], pins)
        return cell, index
    raise RecipeError(f"no arrangement of {name} routes within {LAYOUT_BUDGET} rows")
