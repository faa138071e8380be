# ------------------------------------------------------------------------------
# pingrid.py  Pin access on the routing grid
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from ebpass.layout.board import covered, gaps, spacing
from ebpass.tech import rules as rule_table
from ebpass.tech.template import SITE_WIDTH, TRACK_PITCH, TRACKS
from ebpass.views.lef import DIRECTIONS, USES

SUPPLY_USES = ("POWER", "GROUND")


class LefError(Exception):
    pass


@dataclass
class Pin:
    name:       str
    direction:  str = ""
    use:        str = "SIGNAL"
    rects:      list = field(default_factory=list)


@dataclass
class Macro:
    name:          str
    width:         int = None
    height:        int = None
    pins:          dict = field(default_factory=dict)
    obstructions:  list = field(default_factory=list)


def nm(value):
    """Length in um (number or LEF text) as whole nanometres."""
    scaled = float(value) * 1000
    if abs(scaled - round(scaled)) > 1e-6:
        raise ValueError(f"{value} um is off the 1 nm grid")
    return round(scaled)


# ------------------------------------------------------------------------------
# LEF reader
# ------------------------------------------------------------------------------

NUMBER = r"(-?\d+(?:\.\d+)?)"
SHAPES = {
    "LAYER":  r"LAYER (\S+) ;",
    "RECT":   rf"RECT {NUMBER} {NUMBER} {NUMBER} {NUMBER} ;",
    "END":    r"END",
}
STATEMENTS = {
    "MACRO": {
        "CLASS":      r"CLASS \w+(?: \w+)? ;",
        "ORIGIN":     r"ORIGIN 0 0 ;",
        "FOREIGN":    r"FOREIGN \S+ 0 0 ;",
        "SIZE":       rf"SIZE {NUMBER} BY {NUMBER} ;",
        "SYMMETRY":   r"SYMMETRY(?: X| Y| R90)+ ;",
        "SITE":       r"SITE \S+ ;",
        "PIN":        r"PIN (\S+)",
        "OBS":        r"OBS",
        "END":        r"END (\S+)",
    },
    "PIN": {
        "DIRECTION":  rf"DIRECTION ({'|'.join(DIRECTIONS)}) ;",
        "USE":        rf"USE ({'|'.join(USES)}) ;",
        "SHAPE":      r"SHAPE (?:ABUTMENT|RING|FEEDTHRU) ;",
        "PORT":       r"PORT",
        "END":        r"END (\S+)",
    },
    "PORT": SHAPES,
    "OBS":  SHAPES,
}


def lengths(values, where):
    try:
        return [nm(value) for value in values]
    except ValueError as error:
        raise LefError(f"{where}: {error}") from None


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: cannot read the LEF ({error})") from None
    return parse(text, str(path))


def parse(text, source="<text>"):
    """MACRO blocks of a LEF, with every length in nm. Lines outside a MACRO are passed over."""
    macros = []
    macro = pin = layer = None
    block = None

    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"

        if macro is None:
            if words[0] == "MACRO":
                if len(words) != 2:
                    raise LefError(f"{where}: cannot read {line.strip()!r}")
                macro, block = Macro(words[1]), "MACRO"
            continue

        pattern = STATEMENTS[block].get(words[0])
        found = pattern and re.fullmatch(pattern, " ".join(words))
        if not found:
            raise LefError(f"{where}: cannot read {line.strip()!r} in MACRO {macro.name}")
        keyword, values = words[0], found.groups()

        # Shapes of a port or of the obstructions
        if block in ("PORT", "OBS"):
            if keyword == "LAYER":
                layer = values[0]
            elif keyword == "RECT":
                if layer is None:
                    raise LefError(f"{where}: RECT before any LAYER in MACRO {macro.name}")
                x1, y1, x2, y2 = lengths(values, where)
                box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                shapes = pin.rects if block == "PORT" else macro.obstructions
                shapes.append((layer, box))
            else:
                block = "PIN" if block == "PORT" else "MACRO"

        # Pin header
        elif block == "PIN":
            if keyword == "DIRECTION":
                pin.direction = values[0]
            elif keyword == "USE":
                pin.use = values[0]
            elif keyword == "PORT":
                block, layer = "PORT", None
            elif keyword == "END":
                if values[0] != pin.name:
                    raise LefError(f"{where}: END {values[0]} closes PIN {pin.name}")
                block = "MACRO"

        # Macro statements
        elif keyword == "SIZE":
            macro.width, macro.height = lengths(values, where)
        elif keyword == "PIN":
            if values[0] in macro.pins:
                raise LefError(f"{where}: PIN {values[0]} repeats in MACRO {macro.name}")
            pin = macro.pins[values[0]] = Pin(values[0])
            block = "PIN"
        elif keyword == "OBS":
            block, layer = "OBS", None
        elif keyword == "END":
            if values[0] != macro.name:
                raise LefError(f"{where}: END {values[0]} closes MACRO {macro.name}")
            if macro.width is None:
                raise LefError(f"{where}: MACRO {macro.name} has no SIZE")
            macros.append(macro)
            macro = None

    if macro is not None:
        raise LefError(f"{source}: MACRO {macro.name} is not closed")
    return macros


# ------------------------------------------------------------------------------
# Grid access
# ------------------------------------------------------------------------------

def clear(pad, boxes, space):
    return all(spacing(pad, box) >= space for box in boxes)


def around(x, y, half):
    return (x - half[0], y - half[1], x + half[0], y + half[1])


def landings(table):
    """Half sizes in nm of the Metal1 and Metal2 landings of Via1, both orientations of each."""
    cut = table["V1.a"] / 2
    metal1 = (cut + table["V1.c1"], cut + table["V1.c"])
    metal2 = (cut + table["M2.c1"], cut + table["M2.c"])
    return ([(nm(metal1[0]), nm(metal1[1])), (nm(metal1[1]), nm(metal1[0]))],
            [(nm(metal2[0]), nm(metal2[1])), (nm(metal2[1]), nm(metal2[0]))])


def access_points(macro, name, table=None):
    """Grid points (x, y) in nm where the pin takes a Via1 from a Metal2 track."""
    table = table if table is not None else rule_table.load()
    pin = macro.pins[name]
    metal1_halves, metal2_halves = landings(table)
    space = nm(table["M2.b"])

    metal1 = [box for layer, box in pin.rects if layer == "Metal1"]
    others = [box for other in macro.pins.values() if other is not pin
              for layer, box in other.rects if layer == "Metal2"]
    others += [box for layer, box in macro.obstructions if layer == "Metal2"]

    # Metal2 tracks on the site centres, Metal1 tracks between the rails
    pitch = nm(SITE_WIDTH)
    columns = range(nm(SITE_WIDTH / 2), macro.width, pitch)
    rows = [nm(TRACK_PITCH) * index for index in range(1, TRACKS)]

    points = []
    for x in columns:
        for y in rows:
            if not any(covered(around(x, y, half), metal1) for half in metal1_halves):
                continue
            if any(clear(around(x, y, half), others, space) for half in metal2_halves):
                points.append((x, y))
    return points


def check(macro, table=None):
    """Access points of every pin but the supplies, and one failure per pin without any."""
    table = table if table is not None else rule_table.load()
    points = {name: access_points(macro, name, table)
              for name, pin in macro.pins.items() if pin.use not in SUPPLY_USES}
    failures = [f"{macro.name}/{name}: no access point on the routing grid"
                for name, found in points.items() if not found]
    return points, failures


# ------------------------------------------------------------------------------
# Metal2 exits
# ------------------------------------------------------------------------------

# Backtracking steps of the joint choice; a choice left open at the limit fails.
CHOICE_LIMIT = 100000


@dataclass(frozen=True)
class Exit:
    """A Via1 landing with its Metal2 pad and the vertical segment that leaves it, or a
    Via2 landing on the pin's own Metal2 (direction "via2"), whose pad is its segment."""

    pin:        str
    x:          int
    y:          int
    direction:  str
    pad:        tuple
    segment:    tuple

    @property
    def shapes(self):
        return (self.pad, self.segment)


def exit_sizes(table):
    """Half width, least length and outline margin of an exit segment, in nm."""
    width = nm(table["M2.a"])
    length = -(-round(table["M2.d"] * 1e6) // width)
    margin = -(-nm(table["M2.b"]) // 2)
    return width // 2, length, margin


def via2_landings(table):
    """Half sizes in nm of the Metal2 under a Via2, flat and upright.

    The rule table holds no V2 rules, because the deck names them in its Via loop, which
    the deck reader does not expand. In the kit's rule JSON, Vn_a, Vn_c and Vn_c1 equal
    V1.a, M2.c and M2.c1, so those rules stand in.
    """
    cut = table["V1.a"] / 2
    flat = (nm(cut + table["M2.c1"]), nm(cut + table["M2.c"]))
    return [flat, flat[::-1]]


def grid_points(macro):
    pitch = nm(SITE_WIDTH)
    return [(x, nm(TRACK_PITCH) * index) for x in range(nm(SITE_WIDTH / 2), macro.width, pitch)
            for index in range(1, TRACKS)]


def segments(x, y, pad_half, sizes):
    """The segment above and the one below a pad, each counted from the pad's far edge."""
    half, length, _ = sizes
    bottom, top = y - pad_half[1], y + pad_half[1]
    return [("up", (x - half, bottom, x + half, bottom + length)),
            ("down", (x - half, top - length, x + half, top))]


def inside(box, macro, margin):
    return (box[0] >= margin and box[1] >= margin
            and box[2] <= macro.width - margin and box[3] <= macro.height - margin)


def foreign_metal2(macro, pin):
    boxes = [box for other in macro.pins.values() if other is not pin
             for layer, box in other.rects if layer == "Metal2"]
    return boxes + [box for layer, box in macro.obstructions if layer == "Metal2"]


def merges(shapes, own, space):
    """The pin's own Metal2 either joins the exit or keeps the space from it, because the
    kit deck measures the space between two pieces of one net too."""
    for box in own:
        if any(gaps(box, shape) == (0, 0) for shape in shapes):
            continue
        if not clear(box, shapes, space):
            return False
    return True


def exits(macro, name, table=None):
    """Every exit of one pin that stays inside the outline and clear of other nets' Metal2:
    a segment from a Via1 landing, or a Via2 landing on the pin's own Metal2."""
    table = table if table is not None else rule_table.load()
    pin = macro.pins[name]
    space = nm(table["M2.b"])
    sizes = exit_sizes(table)
    _, metal2_halves = landings(table)
    others = foreign_metal2(macro, pin)
    own = [box for layer, box in pin.rects if layer == "Metal2"]

    found = []
    for x, y in access_points(macro, name, table):
        for half in metal2_halves:
            pad = around(x, y, half)
            for direction, segment in segments(x, y, half, sizes):
                shapes = (pad, segment)
                if (all(inside(shape, macro, sizes[2]) and clear(shape, others, space)
                        for shape in shapes) and merges(shapes, own, space)):
                    found.append(Exit(name, x, y, direction, pad, segment))

    # Via2 straight onto the pin's own Metal2
    for x, y in grid_points(macro):
        for half in via2_landings(table):
            pad = around(x, y, half)
            if (covered(pad, own) and inside(pad, macro, sizes[2])
                    and clear(pad, others, space)):
                found.append(Exit(name, x, y, "via2", pad, pad))
    return sorted(set(found), key=lambda item: (item.x, item.y, item.direction, item.pad))


def conflict(one, other, space):
    return any(spacing(a, b) < space for a in one.shapes for b in other.shapes)


def prune(options, space):
    """Drop, in rounds, every exit that comes too near every exit left to some other pin.

    Each round decides on the state before it, so that the result does not depend on the
    order of the pins. A pin left with no exit blocks nothing further.
    """
    blockers = {name: set() for name in options}
    while True:
        dropped = {}
        for name, mine in options.items():
            for candidate in mine:
                for other, theirs in options.items():
                    if other == name or not theirs:
                        continue
                    if all(conflict(candidate, exit, space) for exit in theirs):
                        dropped.setdefault(name, set()).add(candidate)
                        blockers[name].add(other)
        if not dropped:
            return blockers
        for name, gone in dropped.items():
            options[name] = [exit for exit in options[name] if exit not in gone]


def assign(names, options, space, limit=None):
    """One exit for each pin, pairwise clear, or None; raises LefError past the step limit."""
    limit = CHOICE_LIMIT if limit is None else limit
    chosen = {}
    steps = 0

    def extend():
        nonlocal steps
        if len(chosen) == len(names):
            return True
        left = [name for name in names if name not in chosen]

        def fitting(name):
            return [exit for exit in options[name]
                    if not any(conflict(exit, taken, space) for taken in chosen.values())]
        name = min(left, key=lambda name: (len(fitting(name)), name))
        for exit in fitting(name):
            steps += 1
            if steps > limit:
                raise LefError(f"no decision on the pin exits within {limit} steps")
            chosen[name] = exit
            if extend():
                return True
            del chosen[name]
        return False

    return dict(chosen) if extend() else None


def check_exits(macro, table=None):
    """An exit for every pin but the supplies, chosen together, and one failure per pin
    that cannot have one."""
    table = table if table is not None else rule_table.load()
    space = nm(table["M2.b"])
    names = sorted(name for name, pin in macro.pins.items() if pin.use not in SUPPLY_USES)
    options = {name: exits(macro, name, table) for name in names}

    failures = {name: "no Metal2 exit to a Via2" for name in names if not options[name]}
    blockers = prune(options, space)
    for name in names:
        if name not in failures and not options[name]:
            others = ", ".join(sorted(blockers[name]))
            failures[name] = f"every exit comes too near the exits of {others}"

    open_names = [name for name in names if name not in failures]
    try:
        chosen = assign(open_names, options, space)
    except LefError as error:
        chosen = None
        failures.update({name: str(error) for name in open_names})
    if chosen is None:
        for name in open_names:
            failures.setdefault(name, f"no exits for {', '.join(open_names)} together")
        chosen = {}
    messages = [f"{macro.name}/{name}: {failures[name]}" for name in names if name in failures]
    return chosen, messages
