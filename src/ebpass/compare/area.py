# ------------------------------------------------------------------------------
# area.py  Cell, design and core area of a routed block
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

from ebpass.compare import netlist as verilog
from ebpass.compare.sta import existing, run_tool
from ebpass.views import liberty

LIMIT = 0.01


class AreaError(Exception):
    pass


@dataclass
class Database:
    design_um2:     float
    reported_um2:   float
    core_um2:       float
    cells:          int
    fill_cells:     int
    masters_um2:    float


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def liberty_areas(text):
    """Area attribute of every cell group of a Liberty text, by cell name."""
    try:
        library = liberty.read(text)
    except liberty.LibertyError as error:
        raise AreaError(f"cannot read the Liberty: {error}") from None
    areas = {}
    for cell in library.all("cell"):
        if cell.name in areas:
            raise AreaError(f"cell {cell.name} is defined twice")
        if "area" not in cell.attributes:
            raise AreaError(f"cell {cell.name} has no area")
        try:
            areas[cell.name] = float(cell.attributes["area"])
        except ValueError:
            raise AreaError(f"cell {cell.name}: area {cell.attributes['area']!r} is not a number") from None
    if not areas:
        raise AreaError("the Liberty text holds no cell")
    return areas


def sequential_cells(netlist_path, liberty_path):
    """Instances whose Liberty cell holds a flip-flop, latch or state table."""
    try:
        library = liberty.read(existing(liberty_path, "Liberty", AreaError).read_text())
        design = verilog.read(existing(netlist_path, "netlist", AreaError))
    except (liberty.LibertyError, verilog.NetlistError) as error:
        raise AreaError(str(error)) from None
    stateful = {cell.name for cell in library.all("cell")
                if any(group.kind in ("ff", "latch", "ff_bank", "latch_bank", "statetable")
                       for group in cell.groups)}
    return sorted(instance.name for instance in design.instances if instance.cell in stateful)


def cell_area(netlist_path, liberty_path):
    netlist_path = existing(netlist_path, "netlist", AreaError)
    liberty_path = existing(liberty_path, "Liberty", AreaError)
    try:
        design = verilog.read(netlist_path)
    except verilog.NetlistError as error:
        raise AreaError(f"{netlist_path}: {error}") from None
    areas = liberty_areas(liberty_path.read_text())
    missing = sorted({instance.cell for instance in design.instances} - set(areas))
    if missing:
        raise AreaError(f"cell {missing[0]} is not in {liberty_path}")
    return sum(areas[instance.cell] for instance in design.instances)


# ------------------------------------------------------------------------------
# Database
# ------------------------------------------------------------------------------

def script(odb, folder):
    return f"""\
read_db {{{odb}}}
report_design_area

# Design area unrounded, core box, and a second sum of the non-filler masters
set block [ord::get_db_block]
set units [$block getDefUnits]
set core [$block getCoreArea]
set cells 0
set fill 0
set masters 0.0
foreach instance [$block getInsts] {{
  set master [$instance getMaster]
  if {{[$master isFiller]}} {{
    incr fill
  }} else {{
    incr cells
    set masters [expr {{$masters + double([$master getWidth]) * [$master getHeight]}}]
  }}
}}
set out [open {{{Path(folder) / "area.txt"}}} w]
puts $out [format "design %.6f" [expr {{[rsz::design_area] * 1e12}}]]
puts $out [format "core %.6f" [expr {{double([$core dx]) * [$core dy] / $units / $units}}]]
puts $out [format "masters %.6f" [expr {{$masters / $units / $units}}]]
puts $out "cells $cells"
puts $out "fill $fill"
puts $out "end"
close $out
"""


REPORTED = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 \S+% utilization\.$", re.M)
FIGURE   = re.compile(r"^(design|core|masters|cells|fill) (\d+(?:\.\d+)?)$")


def parse_database(log, text):
    reported = REPORTED.findall(log)
    if len(reported) != 1:
        raise AreaError(f"openroad printed {len(reported)} design area lines, expected one")
    values = {}
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise AreaError("the openroad area file is cut short")
    for line in lines[:-1]:
        match = FIGURE.match(line)
        if not match:
            raise AreaError(f"cannot read openroad line {line!r}")
        values[match.group(1)] = float(match.group(2))
    if set(values) != {"design", "core", "masters", "cells", "fill"}:
        raise AreaError("the openroad area file is incomplete")
    database = Database(design_um2=values["design"], reported_um2=float(reported[0]),
                        core_um2=values["core"], cells=int(values["cells"]),
                        fill_cells=int(values["fill"]), masters_um2=values["masters"])

    # The design area must leave the fill out and agree with its own rounded report
    if abs(database.design_um2 - database.masters_um2) > 1e-3:
        raise AreaError(f"design area {database.design_um2} um2 is not the sum of the "
                        f"non-filler masters {database.masters_um2} um2")
    if abs(database.design_um2 - database.reported_um2) > 0.5:
        raise AreaError("the reported design area differs from its unrounded value")
    return database


def design_area(odb_path, folder):
    odb_path = existing(odb_path, "database", AreaError)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "area.txt").unlink(missing_ok=True)
    tcl = folder / "area.tcl"
    tcl.write_text(script(odb_path, folder))
    log = run_tool(["openroad", "-no_splash", "-threads", "1", "-exit", tcl.name],
                   folder, "openroad", AreaError)
    if not (folder / "area.txt").is_file():
        raise AreaError(f"openroad wrote no area file; see {folder / 'openroad.log'}")
    return parse_database(log, (folder / "area.txt").read_text())


# ------------------------------------------------------------------------------
# Second opinion
# ------------------------------------------------------------------------------

def ratio(cell_um2, design_um2, limit=LIMIT):
    """Liberty cell area over the database design area, held within the limit of one."""
    if cell_um2 <= 0 or design_um2 <= 0:
        raise AreaError(f"areas must be positive, not {cell_um2} and {design_um2}")
    value = cell_um2 / design_um2
    if abs(value - 1.0) > limit:
        raise AreaError(f"cell area {cell_um2:.3f} um2 is {value:.4f} of the design area "
                        f"{design_um2:.3f} um2, outside 1 +- {limit}")
    return value
