# ------------------------------------------------------------------------------
# geometry.py  Layers, shapes and cell records for the generators
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ebpass.tech import rules as rule_table

GRID = rule_table.load()["grid"]

# GDS layer and datatype of each SG13G2 drawing layer
LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "nSD":          (7, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "NWell":        (31, 0),
    "prBoundary":   (189, 4),
}

ROUTING = ("Metal1", "Metal2")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def exact(value):
    """Drop float noise only; Shape refuses a value that is off the grid."""
    return round(value, 6)


@dataclass(frozen=True)
class Shape:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise ValueError(f"unknown layer {self.layer}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty {self.layer} rectangle {self.box}")
        for value in self.box:
            if abs(value / GRID - round(value / GRID)) > 1e-6:
                raise ValueError(f"{self.layer} rectangle {self.box} is off the {GRID} um grid")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return round(self.x1 - self.x0, 4)

    @property
    def height(self):
        return round(self.y1 - self.y0, 4)


@dataclass
class Pin:
    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass
class CellLayout:
    name: str
    width: float
    height: float
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1, net=None):
        shape = Shape(layer, exact(x0), exact(y0), exact(x1), exact(y1), net)
        self.shapes.append(shape)
        return shape

    def label(self, net, x, y, layer="Metal1"):
        self.labels.append((layer, net, exact(x), exact(y)))

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def nets(self, layer=None):
        return sorted({shape.net for shape in self.shapes
                       if shape.net and (layer is None or shape.layer == layer)})

    def to_gdstk(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=layer, datatype=datatype))
        for layer_name, text, x, y in self.labels:
            layer, _ = LAYERS[layer_name]
            cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=LAYERS[layer_name + ".text"][1]))
        layer, datatype = LAYERS["prBoundary"]
        cell.add(gdstk.rectangle((0, 0), (self.width, self.height), layer=layer, datatype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library("ebpass", unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk())
        library.write_gds(str(Path(path)))
