# ------------------------------------------------------------------------------
# cli.py  Command line of ebpass
# ------------------------------------------------------------------------------

import argparse
import json
import re
import shutil
import sys
import tempfile
from pathlib import Path

from ebpass.char import run as characterisation
from ebpass.char.plan import PlanError, read_corners
from ebpass.layout import library
from ebpass.layout.stack import RecipeError
from ebpass.macro import family, tiler
from ebpass.macro import netlist as macro_netlist
from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet import TruthTable, synth
from ebpass.passnet.cover import NODE_LIMIT
from ebpass.tech import template as row_template
from ebpass.tech.rules import RuleTableError
from ebpass.tech.template import TemplateError
from ebpass.views.lef import cell_lef, site_lef
from ebpass.views.liberty import LibertyError
from ebpass.views.specify import LIBERTY as SPECIFY_LIBERTY
from ebpass.views.specify import path_delays, specify_lines
from ebpass.views.verilog import dual_rail_model


class UsageError(Exception):
    pass


class CheckFailed(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def _writable(folder):
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        probe = tempfile.NamedTemporaryFile(dir=folder, prefix=".ebpass", delete=True)
        probe.close()
    except OSError as error:
        raise UsageError(f"cannot write to {folder}: {error.strerror}") from None
    return folder


def _publish(files, folder):
    """Write every file beside the target first, then move them in, so nothing is half-written."""
    staging = Path(tempfile.mkdtemp(dir=folder, prefix=".ebpass-"))
    moved = []
    try:
        for name, writer in files.items():
            writer(staging / name)
        for name in files:
            (staging / name).replace(folder / name)
            moved.append(folder / name)
    except OSError as error:
        for path in moved:
            path.unlink(missing_ok=True)
        raise UsageError(f"cannot write to {folder}: {error.strerror}") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return moved


def cell_command(arguments):
    if arguments.name not in library.CELLS:
        raise UsageError(f"unknown cell {arguments.name}; known: {', '.join(library.CELLS)}")
    if arguments.drive not in library.drives(arguments.name):
        raise UsageError(f"unknown drive {arguments.drive} for {arguments.name}; "
                         f"known: {', '.join(map(str, library.drives(arguments.name)))}")
    network = NETWORKS[arguments.name]
    proof = network.gate.evaluate()
    if not proof.passed:
        # Drawn all the same, so that LVS judges the layout of the network as given.
        print(f"ebpass: warning: {arguments.name} fails the switch-level proof: "
              f"{proof.failures[0]}", file=sys.stderr)
    try:
        layout = library.draw(arguments.name, arguments.drive)
    except (RecipeError, TemplateError, RuleTableError, library.HintError) as error:
        raise UsageError(f"cannot draw {arguments.name}: {error}") from None
    name = layout.name
    command = f"ebpass cell {arguments.name} --drive {arguments.drive}"
    try:
        roles = network.pin_roles()
        lef = cell_lef(layout, generator=command, roles=roles)
        delays = path_delays(name)
        if delays is None:
            print(f"ebpass: warning: {name} is not in {SPECIFY_LIBERTY}, so its model has no "
                  f"specify block until make char and make views", file=sys.stderr)
        model = dual_rail_model(name, network.variables, set(network.table.minterms),
                                generator=command, roles=roles,
                                specify=specify_lines(delays) if delays else None)
    except LibertyError as error:
        raise UsageError(f"cannot take the path delays of {name}: {error}") from None
    except ValueError as error:
        raise UsageError(f"cannot write the views of {name}: {error}") from None
    files = {
        f"{name}.gds": layout.write_gds,
        f"{name}.lef": lambda path: path.write_text(lef),
        f"{name}.v": lambda path: path.write_text(model),
    }
    for path in _publish(files, _writable(arguments.out)):
        print(f"wrote {path}")
    area = layout.width * layout.height
    print(f"{name}: {layout.width:.2f} x {layout.height:.2f} um, {area:.2f} um2")


def hints_command(arguments):
    found = {}
    for name in library.CELLS:
        for drive in library.drives(name):
            try:
                _, found[library.cell_name(name, drive)] = library.search(name, drive)
            except (RecipeError, TemplateError, RuleTableError) as error:
                raise UsageError(f"cannot draw {name} at drive {drive}: {error}") from None
    library.write_hints(found, arguments.out)
    print(f"wrote {arguments.out}")


def site_command(arguments):
    try:
        template = row_template.build()
    except (TemplateError, RuleTableError) as error:
        raise UsageError(f"cannot build the row template: {error}") from None
    folder = _writable(arguments.out)
    text = site_lef(row_template.SITE_NAME, template.site_width, template.height,
                    generator="ebpass site")
    name = f"{row_template.SITE_NAME}.lef"
    for path in _publish({name: lambda path: path.write_text(text)}, folder):
        print(f"wrote {path}")


def check_command(arguments):
    failed = []
    for name in library.CELLS:
        gate = NETWORKS[name].gate
        result = gate.evaluate()
        stacks = gate.stack_rule_failures()
        if result.passed and not stacks:
            print(f"{name}: switch-level pass, worst stack {result.worst_stack}")
            continue
        failed.append(name)
        for line in result.failures + stacks:
            print(f"{name}: switch-level fail: {line}")
    if failed:
        raise CheckFailed(f"{len(failed)} of {len(library.CELLS)} cells fail: {', '.join(failed)}")


def _names(text):
    names = [name.strip() for name in text.split(",")]
    if "" in names:
        raise UsageError(f"--vars {text!r} holds an empty variable name")
    return tuple(names)


def _numbers(option, text):
    if not text.strip():
        return ()
    numbers = []
    for item in text.split(","):
        item = item.strip()
        if not re.fullmatch(r"-?[0-9]+", item):
            raise UsageError(f"{option} {item!r} is not an integer")
        numbers.append(int(item))
    return tuple(numbers)


def _count(text):
    try:
        value = int(text, 10)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def synth_command(arguments):
    variables = _names(arguments.vars)
    try:
        synth.check_size(variables)
        table = TruthTable(variables, _numbers("--minterms", arguments.minterms),
                           _numbers("--dontcares", arguments.dontcares))
    except ValueError as error:
        raise UsageError(str(error)) from None

    styles = synth.STYLES if arguments.style == "both" else (arguments.style,)
    forms = synth.synthesise(table, styles, arguments.node_limit)
    if arguments.json:
        print(json.dumps(synth.record(table, forms), indent=2))
    else:
        print(synth.report(table, forms))
    failed = [form.style for form in forms if not form.passed]
    if failed:
        raise CheckFailed(f"{' and '.join(failed)} form fails the switch-level proof")


def library_cells():
    return [library.cell_name(name, drive) for name in library.CELLS
            for drive in library.drives(name)]


def char_command(arguments):
    known = library_cells()
    cells = _names(arguments.cells) if arguments.cells else known
    unknown = [cell for cell in cells if cell not in known]
    if unknown:
        raise UsageError(f"unknown cell {', '.join(unknown)}; known: {', '.join(known)}")
    corners = _names(arguments.corners) if arguments.corners else tuple(read_corners())
    _writable(arguments.out)
    try:
        written, seconds = characterisation.library(cells, corners, arguments.out,
                                                    runs=arguments.runs, workers=arguments.jobs)
    except (characterisation.CharError, PlanError) as error:
        raise UsageError(str(error)) from None
    for path in written:
        print(f"wrote {path}")
    print(f"characterisation: {len(cells)} cells at {len(corners)} corners, "
          f"{seconds / 60:.1f} core-minutes of ngspice")


MACROS = ("lu8",)


def macro_command(arguments):
    if arguments.name not in MACROS:
        raise UsageError(f"unknown macro {arguments.name}; known: {', '.join(MACROS)}")
    try:
        design = macro_netlist.lu8(arguments.structure, arguments.bits)
        routed = macro_netlist.block(design, library_cells())
        sizes = tiler.cell_sizes([item.cell for item in routed.instances], arguments.lef)
        placements = {netlist.name: tiler.tile(netlist.instances, sizes)
                      for netlist in (design, routed)}
    except (macro_netlist.NetlistError, tiler.TileError) as error:
        raise UsageError(str(error)) from None
    for netlist in (design, routed):
        failures = family.check(netlist)
        if failures:
            raise CheckFailed(f"{netlist.name} breaks the family rules: {failures[0]}")

    command = f"ebpass macro {arguments.name} --bits {arguments.bits}"
    if arguments.structure != "ripple":
        command += f" --structure {arguments.structure}"
    texts = {}
    for netlist in (design, routed):
        placed = placements[netlist.name]
        texts[f"{netlist.name}.v"] = macro_netlist.verilog(netlist, command)
        texts[f"{netlist.name}_place.tcl"] = tiler.placement_tcl(placed, command)
        texts[f"{netlist.name}.json"] = tiler.placement_json(placed, sizes, command)
    files = {name: (lambda path, text=text: path.write_text(text)) for name, text in texts.items()}
    for path in _publish(files, _writable(arguments.out)):
        print(f"wrote {path}")
    for netlist in (design, routed):
        width, height, rows = tiler.extent(placements[netlist.name], sizes)
        print(f"{netlist.name}: {len(netlist.instances)} cells in {rows} rows, "
              f"{width:.2f} x {height:.2f} um")


def parser():
    top = Parser(prog="ebpass", description="Differential pass-gate cells for IHP SG13G2")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    cell = commands.add_parser("cell", help="draw one cell and write GDS, LEF and Verilog")
    cell.add_argument("name")
    cell.add_argument("--drive", type=int, default=1)
    cell.add_argument("--out", required=True)
    cell.set_defaults(run=cell_command)

    hints = commands.add_parser("hints", help="search every cell's placement and record it")
    hints.add_argument("--out", default=str(library.HINTS))
    hints.set_defaults(run=hints_command)

    check = commands.add_parser("check", help="switch-level proof of every cell network")
    check.set_defaults(run=check_command)

    synthesis = commands.add_parser("synth", help="pass functions of a truth table")
    synthesis.add_argument("--vars", required=True, help="variables, most significant first")
    synthesis.add_argument("--minterms", required=True)
    synthesis.add_argument("--dontcares", default="")
    synthesis.add_argument("--style", choices=("bts", "minimal", "both"), default="both")
    synthesis.add_argument("--node-limit", type=_count, default=NODE_LIMIT,
                           help="branch-and-bound nodes of the minimal search")
    synthesis.add_argument("--json", action="store_true")
    synthesis.set_defaults(run=synth_command)

    char = commands.add_parser("char", help="characterise cells with ngspice, write Liberty")
    char.add_argument("--cells", help="cells, comma-separated (default: every library cell)")
    char.add_argument("--corners", help="corners, comma-separated (default: every corner)")
    char.add_argument("--out", required=True)
    char.add_argument("--runs", default=characterisation.RUNS, help="run folders")
    char.add_argument("--jobs", type=_count, help="ngspice processes at once (default: cores)")
    char.set_defaults(run=char_command)

    macro = commands.add_parser("macro", help="write a macro's netlist and tiled placement")
    macro.add_argument("name")
    macro.add_argument("--bits", type=_count, required=True)
    macro.add_argument("--structure", default="ripple")
    macro.add_argument("--lef", default="lef", help="folder of the cell LEFs")
    macro.add_argument("--out", required=True)
    macro.set_defaults(run=macro_command)

    site = commands.add_parser("site", help="write the site LEF")
    site.add_argument("--out", required=True)
    site.set_defaults(run=site_command)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        arguments.run(arguments)
    except UsageError as error:
        print(f"ebpass: {error}", file=sys.stderr)
        return 2
    except CheckFailed as error:
        print(f"ebpass: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
