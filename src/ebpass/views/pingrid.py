# ------------------------------------------------------------------------------
# pingrid.py  Pin access on the routing grid
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from ebpass.layout.board import covered, spacing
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
