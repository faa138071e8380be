# ------------------------------------------------------------------------------
# board.py  Placed shapes with spacing checks, in nanometres
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

NM = 1000

# keep-outs are reserved, never drawn; a landing keep-out only keeps drawn metal away
RESERVED = ("keepout", "landing")


def nm(value):
    return round(value * NM)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0:    int
    y0:    int
    x1:    int
    y1:    int
    net:   str | None = None
    role:  str = ""
    box:   tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.x0} {self.y0} {self.x1} {self.y1}")
        object.__setattr__(self, "box", (self.x0, self.y0, self.x1, self.y1))

    @property
    def reserved(self):
        return self.role in RESERVED


def box(layer, x, y, half_x, half_y, net=None, role=""):
    return Rect(layer, x - half_x, y - half_y, x + half_x, y + half_y, net, role)


def span(layer, x0, y0, x1, y1, net=None, role=""):
    return Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net, role)


# Boxes are (x0, y0, x1, y1) in nm.

def gaps(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx, dy


def spacing(a, b):
    """Space between two boxes; the kit deck measures a corner on its diagonal."""
    dx, dy = gaps(a, b)
    if dx and dy:
        return math.hypot(dx, dy)
    return max(dx, dy)


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def between(a, b):
    """The rectangle that separates two shapes which do not touch."""
    x0, x1 = sorted((max(a.x0, b.x0), min(a.x1, b.x1)))
    y0, y1 = sorted((max(a.y0, b.y0), min(a.y1, b.y1)))
    return x0, y0, x1, y1


def covered(area, boxes):
    """True when the union of boxes covers the area."""
    left = [area]
    for piece_x0, piece_y0, piece_x1, piece_y1 in boxes:
        remaining = []
        for x0, y0, x1, y1 in left:
            if piece_x1 <= x0 or piece_x0 >= x1 or piece_y1 <= y0 or piece_y0 >= y1:
                remaining.append((x0, y0, x1, y1))
                continue
            if piece_y0 > y0:
                remaining.append((x0, y0, x1, piece_y0))
            if piece_y1 < y1:
                remaining.append((x0, piece_y1, x1, y1))
            middle0, middle1 = max(y0, piece_y0), min(y1, piece_y1)
            if piece_x0 > x0:
                remaining.append((x0, middle0, piece_x0, middle1))
            if piece_x1 < x1:
                remaining.append((piece_x1, middle0, x1, middle1))
        left = remaining
        if not left:
            return True
    return not left


class Board:
    """Shapes of one cell, checked against the rule table as they are placed.

    Shapes on one layer either touch and share a net, or keep the layer's space, the same
    net included, because the deck sees two pieces that do not touch as two polygons.
    Keep-outs of different nets pass each other unless shared_keepouts is off, as for the
    Metal2 exits of pins, which the router of the cell row must be able to use together.
    A landing keep-out, the Via1 landing of a pin that the router reaches by a Via2 on its
    own Metal2, passes every other keep-out.
    """

    CUTS = ("Cont", "Via1")

    def __init__(self, rules, width, height, shared_keepouts=True):
        self.width, self.height = width, height
        self.shared_keepouts = shared_keepouts
        self.space = {
            "Metal1":  nm(rules["M1.b"]),
            "Metal2":  nm(rules["M2.b"]),
            "GatPoly": nm(rules["Gat.b"]),
            "Cont":    nm(rules["Cnt.b"]),
            "Via1":    nm(rules["V1.b"]),
            "Activ":   nm(rules["Act.b"]),
        }
        self.poly_to_activ = nm(rules["Gat.d"])
        self.gate_contact_to_activ = nm(rules["Cnt.e"])
        self.diffusion_contact_to_poly = nm(rules["Cnt.f"])
        self.edge = {"Metal1": self.space["Metal1"] // 2, "Metal2": -(-self.space["Metal2"] // 2),
                     "GatPoly": self.space["GatPoly"] // 2}
        self.shapes = []
        self.buckets = {}
        self.reach = max(self.space.values())

    # ------------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------------

    def clash(self, new, old, pieces=()):
        if new.layer == old.layer:
            if new.layer in self.CUTS:
                if new == old:
                    return False
                return spacing(new.box, old.box) < self.space[new.layer]
            if new.reserved and old.reserved and (
                    new.net == old.net or self.shared_keepouts or "landing" in (new.role, old.role)):
                return False
            dx, dy = gaps(new.box, old.box)
            if dx == 0 and dy == 0:
                return new.net is None or new.net != old.net
            if spacing(new.box, old.box) >= self.space.get(new.layer, 0):
                return False
            # one net's pieces closer than the space are fine when its own metal fills the gap
            if new.net is not None and new.net == old.net and not new.reserved:
                same = [piece.box for piece in pieces if piece.layer == new.layer
                        and piece.net == new.net and not piece.reserved]
                return not covered(between(new, old), same)
            return True

        layers = {new.layer, old.layer}
        if layers == {"GatPoly", "Activ"}:
            poly = new if new.layer == "GatPoly" else old
            if poly.role == "gate":
                return False
            return overlaps(new, old) or spacing(new.box, old.box) < self.poly_to_activ
        if layers == {"Cont", "Activ"}:
            cut = new if new.layer == "Cont" else old
            return cut.role == "poly" and spacing(new.box, old.box) < self.gate_contact_to_activ
        if layers == {"Cont", "GatPoly"}:
            cut = new if new.layer == "Cont" else old
            return cut.role == "diffusion" and spacing(new.box, old.box) < self.diffusion_contact_to_poly
        return False

    def inside(self, shape):
        margin = self.edge.get(shape.layer)
        if margin is None or shape.net in ("VDD", "VSS") or shape.reserved:
            return True
        return shape.x0 >= margin and shape.x1 <= self.width - margin

    BUCKET = 1000
    RELATED = {
        "Metal1":  ("Metal1",),
        "Metal2":  ("Metal2",),
        "Via1":    ("Via1",),
        "GatPoly": ("GatPoly", "Activ", "Cont"),
        "Cont":    ("Cont", "Activ", "GatPoly"),
        "Activ":   ("Activ", "GatPoly", "Cont"),
    }

    def keys(self, shape, margin=0):
        return range((shape.x0 - margin) // self.BUCKET, (shape.x1 + margin) // self.BUCKET + 1)

    def indexed(self, shape):
        found = {}
        for layer in self.RELATED.get(shape.layer, (shape.layer,)):
            for key in self.keys(shape, self.reach):
                for index in self.buckets.get((layer, key), ()):
                    found[index] = self.shapes[index]
        return found

    def near(self, shape):
        return self.indexed(shape).values()

    def fits(self, shapes):
        for index, shape in enumerate(shapes):
            if not self.inside(shape):
                return False
            nearby = list(self.near(shape))
            pieces = nearby + shapes
            for old in nearby:
                if self.clash(shape, old, pieces):
                    return False
            for other in shapes[:index]:
                if self.clash(shape, other, pieces):
                    return False
        return True

    def blame(self, shapes):
        """Indices of the placed shapes that the new ones clash with, or None when the new
        shapes fail by themselves (outside the cell or against each other)."""
        found = set()
        for index, shape in enumerate(shapes):
            if not self.inside(shape):
                return None
            nearby = self.indexed(shape)
            pieces = list(nearby.values()) + shapes
            for other in shapes[:index]:
                if self.clash(shape, other, pieces):
                    return None
            for old_index, old in nearby.items():
                if self.clash(shape, old, pieces):
                    found.add(old_index)
        return found

    # ------------------------------------------------------------------------------
    # Placing and taking back
    # ------------------------------------------------------------------------------

    def place(self, shapes):
        mark = len(self.shapes)
        for shape in shapes:
            for key in self.keys(shape):
                self.buckets.setdefault((shape.layer, key), []).append(len(self.shapes))
            self.shapes.append(shape)
        return mark

    def undo(self, mark):
        for index in range(len(self.shapes) - 1, mark - 1, -1):
            shape = self.shapes[index]
            for key in self.keys(shape):
                self.buckets[(shape.layer, key)].pop()
        del self.shapes[mark:]
