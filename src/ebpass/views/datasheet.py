# ------------------------------------------------------------------------------
# datasheet.py  One-page datasheet and layout drawing per cell
# ------------------------------------------------------------------------------

import argparse
import importlib
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ebpass.layout import library
from ebpass.passnet import CELLS
from ebpass.views.liberty import (LibertyError, interpolate, library_name, read, table,
                                  templates_of)
from ebpass.views.specify import LOAD, SLEW

PROGRAM   = "python3 -m ebpass.views.datasheet"
CORNERS   = (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"))
OUTPUTS   = ("Z", "Z_N")
KIT_LIB   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SVG_LIMIT = 300_000

# units the conversions below assume
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}
LOAD_UNIT = ["1", "pf"]


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit forms
# ------------------------------------------------------------------------------

XOR2      = ("sg13g2_xor2_1",)
FA_SUM    = ("sg13g2_xor2_1", "sg13g2_xor2_1")
LU        = ("sg13g2_mux4_1", "sg13g2_xor2_1", "sg13g2_or2_1", "sg13g2_nand2_1")


def carry(output):
    return (output, "sg13g2_nand2_1", "sg13g2_o21ai_1")


KIT_FORMS = {
    "dcvspg_xor2":        [XOR2],
    "dcvspg_xor2_x2":     [XOR2],
    "dcvspg_mux2":        [("sg13g2_mux2_1",)],
    "dcvspg_mux2_x2":     [("sg13g2_mux2_2",)],
    "dcvspg_fa_sum":      [FA_SUM],
    "dcvspg_fa_sum_x2":   [FA_SUM],
    "dcvspg_fa_carry":    [carry("sg13g2_nand2_1")],
    "dcvspg_fa_carry_x2": [carry("sg13g2_nand2_2")],
    "dpl_lu":             [LU, LU + ("sg13g2_inv_1",)],
}

NO_XOR2_X2 = "The kit has no drive-2 XOR cell, so `sg13g2_xor2_1` is given."
SUM_NOTE   = ("The kit has no full-adder cell, so the sum is taken as two `sg13g2_xor2_1` "
              "in series.")


def carry_note(output):
    return ("The kit has no full-adder cell, so the carry is taken as A nand B "
            "(`sg13g2_nand2_1`) and (A or B) nand CI (`sg13g2_o21ai_1`) joined by a "
            f"`{output}`.")


KIT_NOTES = {
    "dcvspg_xor2_x2":     NO_XOR2_X2,
    "dcvspg_fa_sum":      SUM_NOTE,
    "dcvspg_fa_sum_x2":   f"{SUM_NOTE} {NO_XOR2_X2}",
    "dcvspg_fa_carry":    carry_note("sg13g2_nand2_1"),
    "dcvspg_fa_carry_x2": carry_note("sg13g2_nand2_2"),
    "dpl_lu": ("The kit has no logic-unit cell. The kit form is the one of *ebpass logic-unit "
               "slice dpl_lu*, section 3, a `sg13g2_mux4_1` selecting among `sg13g2_xor2_1`, "
               "`sg13g2_or2_1` and `sg13g2_nand2_1` with the tie-low cell of the 11 row left "
               "out, and the second row adds a `sg13g2_inv_1` for Z_N."),
}

# where the logic text of the cell does not read as a sentence
FUNCTIONS = {
    "dpl_lu": ("S0 and S1 select Z as A xor B (00), A or B (01), A nand B (10) or 0 (11), "
               "following Table 1 of *A differential double pass transistor logic unit* "
               "(Khedhiri, Karmani and Hamdi)"),
}


# ------------------------------------------------------------------------------
# Drawing style
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name:  str
    key:   tuple
    look:  str
    style: tuple


# bottom to top; implants as outlines so that the devices stay visible
LAYERS = (
    Layer("NWell",      (31, 0),  "shaded green",
          (("fill", "#268c6b"), ("fill-opacity", "0.10"), ("stroke", "#268c6b"),
           ("stroke-width", "2"))),
    Layer("pSD",        (14, 0),  "outlined in tan",
          (("fill", "none"), ("stroke", "#b08d57"), ("stroke-width", "2"),
           ("stroke-dasharray", "6,4"))),
    Layer("Activ",      (1, 0),   "in green",
          (("fill", "#2e9e2e"), ("fill-opacity", "0.45"), ("stroke", "#2e9e2e"),
           ("stroke-width", "1"))),
    Layer("GatPoly",    (5, 0),   "in red",
          (("fill", "#c0392b"), ("fill-opacity", "0.75"), ("stroke", "#c0392b"),
           ("stroke-width", "1"))),
    Layer("Cont",       (6, 0),   "in black",
          (("fill", "#000000"), ("fill-opacity", "0.85"), ("stroke", "none"))),
    Layer("Metal1",     (8, 0),   "in blue",
          (("fill", "#3b82c4"), ("fill-opacity", "0.40"), ("stroke", "#3b82c4"),
           ("stroke-width", "1"))),
    Layer("Via1",       (19, 0),  "in purple",
          (("fill", "#6a1b9a"), ("fill-opacity", "0.90"), ("stroke", "none"))),
    Layer("Metal2",     (10, 0),  "in orange",
          (("fill", "#e69a1e"), ("fill-opacity", "0.35"), ("stroke", "#e69a1e"),
           ("stroke-width", "1"))),
    Layer("prBoundary", (189, 4), "as a dashed grey outline",
          (("fill", "none"), ("stroke", "#555555"), ("stroke-width", "2"),
           ("stroke-dasharray", "10,6"))),
)
LABEL_STYLE = (("fill", "#000000"), ("stroke", "none"), ("font-size", "14px"),
               ("font-family", "sans-serif"))
PIN_TEXT    = ((8, 25), (10, 25))
SCALING     = 100
OBJECT_ID   = re.compile(r' id="0x[0-9a-fA-F]+"')


def drawing(gds, name, header):
    """SVG text of the cell's top structure, flattened, without object ids."""
    try:
        gds_library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise DatasheetError(f"cannot read {gds}: {error}") from None
    found = [cell for cell in gds_library.cells if cell.name == name]
    if len(found) != 1:
        raise DatasheetError(f"{gds} holds {len(found)} structures named {name}, expected one")

    polygons = found[0].get_polygons()
    if not polygons:
        raise DatasheetError(f"{name} in {gds} has no shapes")
    rank = {layer.key: index for index, layer in enumerate(LAYERS)}

    def order(polygon):
        key = (polygon.layer, polygon.datatype)
        return (rank.get(key, len(LAYERS)), key,
                tuple(tuple(point) for point in polygon.points.round(6).tolist()))

    flat = gdstk.Cell(name)
    flat.add(*sorted(polygons, key=order))
    labels = [label for label in found[0].get_labels()
              if (label.layer, label.texttype) in PIN_TEXT]
    flat.add(*sorted(labels, key=lambda label: (label.text, tuple(label.origin))))

    shape_style = {layer.key: dict(layer.style) for layer in LAYERS}
    label_style = {key: dict(LABEL_STYLE) for key in PIN_TEXT}
    with tempfile.TemporaryDirectory(prefix="ebpass-svg-") as folder:
        path = Path(folder) / f"{name}.svg"
        flat.write_svg(str(path), scaling=SCALING, shape_style=shape_style,
                       label_style=label_style, background="#ffffff", pad="4%")
        text = path.read_text()

    # an XML declaration must come first, so it gives way to the generated-by line
    lines = OBJECT_ID.sub("", text).splitlines()
    if lines and lines[0].startswith("<?xml"):
        lines = lines[1:]
    text = "\n".join([f"<!-- {header} -->", *lines]) + "\n"
    if len(text.encode()) > SVG_LIMIT:
        raise DatasheetError(f"drawing of {name} is {len(text.encode())} bytes, "
                             f"over the limit of {SVG_LIMIT}")
    return text


def layer_sentence():
    looks = [f"{layer.name} {layer.look}" for layer in LAYERS]
    return "It shows " + ", ".join(looks[:-1]) + f" and {looks[-1]}, with the pin names."


# ------------------------------------------------------------------------------
# LEF
# ------------------------------------------------------------------------------

MACRO     = re.compile(r"^\s*MACRO\s+(\S+)", re.M)
SIZE      = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)
PIN       = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.M | re.S)
DIRECTION = re.compile(r"^\s*DIRECTION\s+(\w+)\s*;", re.M)


@dataclass
class Abstract:
    width:      float
    height:     float
    directions: dict


def read_lef(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    macros = MACRO.findall(text)
    if macros != [name]:
        raise DatasheetError(f"{path} holds the macros {macros}, expected {name} alone")
    size = SIZE.search(text)
    if not size:
        raise DatasheetError(f"{path}: no SIZE in {name}")
    directions = {}
    for pin, body in PIN.findall(text):
        direction = DIRECTION.search(body)
        if not direction:
            raise DatasheetError(f"{path}: pin {pin} has no DIRECTION")
        directions[pin] = direction.group(1).lower()
    return Abstract(float(size.group(1)), float(size.group(2)), directions)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    capacitance: dict     # input pin -> fF
    limit:       dict     # output -> max_capacitance in fF
    arcs:        dict     # (variable, output) -> (rise, fall, rise slew, fall slew) in ps
    energy:      dict     # variable -> (rise, fall) on Z in fJ
    leakage:     float    # pW


def value(group, attribute, where):
    if attribute not in group.attributes:
        raise DatasheetError(f"{where}: no {attribute}")
    try:
        return float(group.attributes[attribute])
    except ValueError:
        raise DatasheetError(f"{where}: {attribute} is not a number: "
                             f"{group.attributes[attribute]!r}") from None


def only(groups, where):
    if len(groups) != 1:
        raise DatasheetError(f"{where}: {len(groups)} groups, expected one")
    return groups[0]


def at_point(group, templates, where):
    """Table value at SLEW and LOAD, which must lie inside the table."""
    first, second, rows = table(group, templates)
    inside = (first[0] - 1e-12 <= SLEW <= first[-1] + 1e-12 and
              second[0] - 1e-12 <= LOAD <= second[-1] + 1e-12)
    if not inside:
        raise DatasheetError(f"{where}: {SLEW} ns and {LOAD} pF lie outside the table "
                             f"({first[0]:g} to {first[-1]:g} ns, {second[0]:g} to "
                             f"{second[-1]:g} pF)")
    return interpolate(first, second, rows, SLEW, LOAD)


def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    try:
        liberty = read(text)
    except LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for attribute, unit in UNITS.items():
        if liberty.attributes.get(attribute) != unit:
            raise DatasheetError(f"{path}: {attribute} is "
                                 f"{liberty.attributes.get(attribute)!r}, expected {unit!r}")
    if liberty.complex.get("capacitive_load_unit") != [LOAD_UNIT]:
        raise DatasheetError(f"{path}: capacitive_load_unit is not (1,pf)")
    return liberty


def corner_figures(liberty, path, name, network):
    where = f"{path}: {name}"
    cells = [group for group in liberty.all("cell") if group.name == name]
    if len(cells) != 1:
        raise DatasheetError(f"{where}: {len(cells)} cell groups, expected one")
    cell = cells[0]
    templates = templates_of(liberty)
    pins = {}
    for pin in cell.all("pin"):
        if pin.name in pins:
            raise DatasheetError(f"{where}: pin {pin.name} appears twice")
        pins[pin.name] = pin
    expected = [port for port in network.ports if port not in ("VDD", "VSS")]
    if sorted(pins) != sorted(expected):
        raise DatasheetError(f"{where}: pins {sorted(pins)}, expected {sorted(expected)}")

    capacitance = {pin: value(pins[pin], "capacitance", f"{where}/{pin}") * 1000
                   for pin in network.pin_roles()}
    limit = {output: value(pins[output], "max_capacitance", f"{where}/{output}") * 1000
             for output in OUTPUTS}

    arcs = {}
    for output in OUTPUTS:
        for variable in network.variables:
            arc = f"{where}/{output} from {variable}"
            timing = only([group for group in pins[output].all("timing")
                           if group.attributes.get("related_pin") == variable], arc)
            try:
                arcs[(variable, output)] = tuple(
                    at_point(timing.one(kind), templates, f"{arc} {kind}") * 1000
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
            except LibertyError as error:
                raise DatasheetError(f"{arc}: {error}") from None
        known = {group.attributes.get("related_pin") for group in pins[output].all("timing")}
        if known - set(network.variables):
            raise DatasheetError(f"{where}/{output}: timing from unknown pins "
                                 f"{sorted(known - set(network.variables))}")

    energy = {}
    for variable in network.variables:
        arc = f"{where}/Z internal_power from {variable}"
        power = only([group for group in pins["Z"].all("internal_power")
                      if group.attributes.get("related_pin") == variable], arc)
        try:
            energy[variable] = tuple(at_point(power.one(kind), templates, f"{arc} {kind}") * 1000
                                     for kind in ("rise_power", "fall_power"))
        except LibertyError as error:
            raise DatasheetError(f"{arc}: {error}") from None

    leakage = value(cell, "cell_leakage_power", where)
    return Corner(capacitance, limit, arcs, energy, leakage)


def kit_areas(path):
    try:
        text = Path(path).read_text()
        liberty = read(text)
    except OSError as error:
        raise DatasheetError(f"cannot read the kit Liberty {path}: {error.strerror}") from None
    except LibertyError as error:
        raise DatasheetError(f"kit Liberty {path}: {error}") from None
    return {cell.name: cell for cell in liberty.all("cell")}


def kit_area(cells, name, path):
    if name not in cells:
        raise DatasheetError(f"kit Liberty {path} has no cell {name}")
    return value(cells[name], "area", f"kit Liberty {path}: {name}")


# ------------------------------------------------------------------------------
# Usage rule
# ------------------------------------------------------------------------------

def usage_rule(name):
    try:
        usage = importlib.import_module("ebpass.char.usage")
        sentences = usage.describe(name)
    except Exception as error:
        raise DatasheetError(f"no usage rule for {name}: "
                             f"{type(error).__name__}: {error}") from None
    if (not isinstance(sentences, list) or not sentences or
            not all(isinstance(item, str) and item.strip() for item in sentences)):
        raise DatasheetError(f"usage rule of {name} is not a list of sentences: {sentences!r}")
    return sentences


# ------------------------------------------------------------------------------
# Page
# ------------------------------------------------------------------------------

def fixed(number, places):
    text = f"{number:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def row(cells):
    return "| " + " | ".join(cells) + " |"


def rule(cells):
    return "|" + "|".join("-" * (len(cell) + 2) for cell in cells) + "|"


def grid(header, rows):
    return [row(header), rule(header), *(row(cells) for cells in rows)]


def run_line(corners):
    names = " and ".join(f"`{library_name(corner)}.lib`" for corner in corners)
    return f"Run: `make char`, Liberty {names}."


def page(name, network, abstract, figures, kit, usage, header, gds):
    base = name.removesuffix("_x2")
    family = "DPL" if network.style == "dpl" else "DCVSPG"
    typ, slow = (figures[label] for label, _ in CORNERS)
    corner_names = [corner for _, corner in CORNERS]
    lines = [f"<!-- {header} -->",
             f"# {name}",
             "",
             f"`{name}` is a {family} cell of the ebpass library for IHP SG13G2, "
             f"{abstract.width:.2f} um wide on a row of {abstract.height:.2f} um."]
    if name != base:
        lines[-1] += f" It is the drive-2 form of `{base}`, with an inverter on each output."
    named = [f"{label} ({corner})" for label, corner in CORNERS]
    lines[-1] += f" Figures are given at the corners {' and '.join(named)}."

    # Function
    variables = network.variables
    logic = FUNCTIONS.get(base, f"The logic is {network.logic}")
    lines += ["", "## 1. Function", "",
              f"{logic}, and Z_N is the complement of Z. Every input comes as a pair of "
              "complementary rails (A and A_N), so the legal inputs are given below by their "
              "true rails."]
    lines += [""] + grid([*variables, "Z", "Z_N"], [
        [*(str((minterm >> (len(variables) - 1 - position)) & 1)
           for position in range(len(variables))),
         str(int(minterm in network.table.minterms)),
         str(int(minterm not in network.table.minterms))]
        for minterm in range(1 << len(variables))])

    # Pins
    roles = network.pin_roles()
    lines += ["", "## 2. Pins", "",
              "The signal pins are listed below, with the input capacitance of the Liberty. "
              "VDD and VSS are the supply rails."]
    pin_rows = []
    for pin in network.ports:
        if pin in ("VDD", "VSS"):
            continue
        if pin in roles:
            pin_rows.append([pin, abstract.directions[pin], roles[pin],
                             fixed(typ.capacitance[pin], 2), fixed(slow.capacitance[pin], 2)])
        else:
            pin_rows.append([pin, abstract.directions[pin], "", "", ""])
    lines += [""] + grid(["Pin", "Direction", "Role", "Typ (fF)", "Slow (fF)"], pin_rows)
    lines += ["", run_line(corner_names)]

    # Area
    area = abstract.width * abstract.height
    lines += ["", "## 3. Area", "",
              "The area of the cell, from its LEF SIZE, is given below beside the kit's nearest "
              "form, whose area is the sum of the Liberty `area` of the kit cells named."]
    if name in KIT_NOTES:
        lines[-1] += " " + KIT_NOTES[name]
    area_rows = [[f"`{name}`", f"{abstract.width:.2f} x {abstract.height:.2f}", fixed(area, 2)]]
    for form in kit:
        total = sum(area for _, area in form)
        area_rows.append([" + ".join(f"`{cell}`" for cell, _ in form), "", fixed(total, 2)])
    lines += [""] + grid(["Form", "Size (um)", "Area (um2)"], area_rows)

    # Timing and energy
    slew_ps, load_ff = SLEW * 1000, LOAD * 1000
    lines += ["", "## 4. Timing and energy", "",
              f"The delays and output slews of every arc are given below at an input slew of "
              f"{slew_ps:g} ps and a load of {load_ff:g} fF, the point of the Verilog specify "
              "delays, as interpolated in the Liberty tables."]
    timing_rows = []
    for variable in variables:
        for output in OUTPUTS:
            timing_rows.append([f"{variable} to {output}",
                                *(fixed(number, 1) for number in typ.arcs[(variable, output)]),
                                *(fixed(number, 1) for number in slow.arcs[(variable, output)])])
    lines += [""] + grid(["Arc", "Rise typ (ps)", "Fall typ (ps)", "Rise slew typ (ps)",
                          "Fall slew typ (ps)", "Rise slow (ps)", "Fall slow (ps)",
                          "Rise slew slow (ps)", "Fall slew slow (ps)"], timing_rows)
    lines += ["", run_line(corner_names)]

    lines += ["",
              "The internal energy of one output event is given below for each related pin at "
              "the same point. It covers both outputs, which switch together, and leaves out the "
              "energy that charges the load. It is taken from the cell's VDD alone, so the charge "
              "that reaches the outputs through the pass inputs, which comes from their "
              "drivers, is not in it."]
    energy_rows = [[variable, *(fixed(number, 2) for number in typ.energy[variable]),
                    *(fixed(number, 2) for number in slow.energy[variable])]
                   for variable in variables]
    lines += [""] + grid(["Related pin", "Z rising typ (fJ)", "Z falling typ (fJ)",
                          "Z rising slow (fJ)", "Z falling slow (fJ)"], energy_rows)
    lines += ["", run_line(corner_names)]

    lines += ["", "The leakage, the mean over every legal input state, is given below."]
    lines += [""] + grid(["Corner", "Leakage (pW)"],
                         [[corner, fixed(figures[label].leakage, 1)] for label, corner in CORNERS])
    lines += ["", run_line(corner_names)]

    # Usage rule
    lines += ["", "## 5. Usage rule", "", " ".join(sentence.strip() for sentence in usage), "",
              "The Liberty limits the load of each output as given below."]
    lines += [""] + grid(["Output", "max_capacitance typ (fF)", "max_capacitance slow (fF)"],
                         [[output, fixed(typ.limit[output], 1), fixed(slow.limit[output], 1)]
                          for output in OUTPUTS])
    lines += ["", run_line(corner_names)]

    # Layout
    lines += ["", "## 6. Layout", "",
              f"The drawing below is made by `{PROGRAM}` from `{gds}`, the GDS that "
              f"`make cells` writes. {layer_sentence()}",
              "", f"![{name} layout]({name}.svg)"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------

def library_cells():
    return [library.cell_name(name, drive) for name in library.CELLS
            for drive in library.drives(name)]


def generate(names, lib_dir, gds_dir, kit_lib, header):
    """Page and drawing text of every cell, by file name; nothing is written here."""
    libraries = {}
    for label, corner in CORNERS:
        path = Path(lib_dir) / f"{library_name(corner)}.lib"
        libraries[label] = (path, read_library(path))
    kit_cells = kit_areas(kit_lib)

    files = {}
    for name in names:
        network = CELLS[name.removesuffix("_x2")]
        gds = Path(gds_dir) / f"{name}.gds"
        abstract = read_lef(Path(gds_dir) / f"{name}.lef", name)
        if sorted(abstract.directions) != sorted(network.ports):
            raise DatasheetError(f"{name}: LEF pins {sorted(abstract.directions)}, expected "
                                 f"{sorted(network.ports)}")
        figures = {label: corner_figures(liberty, path, name, network)
                   for label, (path, liberty) in libraries.items()}
        kit = [[(cell, kit_area(kit_cells, cell, kit_lib)) for cell in form]
               for form in KIT_FORMS[name]]
        usage = usage_rule(name)
        if not gds.is_file():
            raise DatasheetError(f"{name}: no GDS at {gds}")
        files[f"{name}.svg"] = drawing(gds, name, f"{header} Drawing of {gds}.")
        files[f"{name}.md"] = page(name, network, abstract, figures, kit, usage, header, gds)
    return files


def publish(files, out):
    """Write every file beside the target first, then move them in."""
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(dir=out, prefix=".datasheet-"))
    except OSError as error:
        raise DatasheetError(f"cannot write to {out}: {error.strerror}") from None
    try:
        for name, text in files.items():
            (staging / name).write_text(text)
        for name in files:
            (staging / name).replace(out / name)
    except OSError as error:
        raise DatasheetError(f"cannot write to {out}: {error.strerror}") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [out / name for name in files]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DatasheetError(message)


def parser():
    top = Parser(prog=PROGRAM, description="one-page datasheet and layout drawing per cell")
    top.add_argument("--lib-dir", required=True, help="folder of the Liberty of both corners")
    top.add_argument("--gds-dir", required=True, help="folder of the built GDS and LEF")
    top.add_argument("--out", default="doc/cells")
    top.add_argument("--kit-lib", help=f"kit Liberty, $PDK_ROOT/{KIT_LIB} by default")
    top.add_argument("--cells", help="comma-separated cells, every library cell by default")
    return top


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        arguments = parser().parse_args(argv)
        known = library_cells()
        names = known
        if arguments.cells:
            names = [item.strip() for item in arguments.cells.split(",") if item.strip()]
            unknown = [item for item in names if item not in known]
            if unknown or not names:
                raise DatasheetError(f"unknown cell {', '.join(unknown) or '(none)'}; "
                                     f"known: {', '.join(known)}")
        kit_lib = arguments.kit_lib
        if kit_lib is None:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise DatasheetError("PDK_ROOT is not set and no --kit-lib was given")
            kit_lib = str(Path(root) / KIT_LIB)

        command = [PROGRAM, "--lib-dir", arguments.lib_dir, "--gds-dir", arguments.gds_dir]
        if arguments.kit_lib:
            command += ["--kit-lib", arguments.kit_lib]
        if arguments.cells:
            command += ["--cells", arguments.cells]
        header = f"Generated by {' '.join(command)}. Do not edit."

        files = generate(names, arguments.lib_dir, arguments.gds_dir, kit_lib, header)
        for path in publish(files, arguments.out):
            print(f"wrote {path}")
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
