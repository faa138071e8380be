# ------------------------------------------------------------------------------
# figures.py  Delay, area and energy figures of a flow run
# ------------------------------------------------------------------------------

import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from ebpass.compare import area, energy, sta
from ebpass.compare import netlist as verilog

NETLIST  = "6_final.v"
SPEF     = "6_final.spef"
DATABASE = "6_final.odb"
AREA_LIB = "typ_1p20V_25C"


class FiguresError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise FiguresError(message)


def parser():
    top = Parser(prog="python3 -m ebpass.compare.figures",
                 description="Delay, area and energy figures of a routed flow run.")
    top.add_argument("--run", required=True, help="results folder of the flow run")
    top.add_argument("--out", required=True, help="JSON file of the figures")
    return top


def write(path, record):
    """Writes a JSON file whole or not at all."""
    path = Path(path)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        json.dump(record, stream, indent=2)
        stream.write("\n")
    os.replace(temporary, path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def delay_figures(timing, path_file):
    worst = timing.worst
    return {"worst_ns":    worst.arrival_ns,
            "start":       worst.start,
            "end":         worst.end,
            "start_edge":  worst.start_edge,
            "end_edge":    worst.end_edge,
            "matrix_ns":   timing.matrix,
            "worst_path":  str(path_file),
            "inputs":      {"netlist": str(timing.netlist), "spef": str(timing.spef),
                            "liberty": str(timing.liberty)}}


def energy_figures(result):
    return {"energy_pj": {group: result.per_operation_pj(group) for group in energy.GROUPS},
            "power_w":   result.power_w,
            "inputs":    {"netlist": str(result.netlist), "spef": str(result.spef),
                          "liberty": str(result.liberty), "vcd": str(result.vcd),
                          "bench": str(energy.BENCH), "dump": str(energy.DUMP)}}


def figures(run, out):
    run = Path(run).resolve()
    out = Path(out).resolve()
    if not run.is_dir():
        raise FiguresError(f"no run folder at {run}")
    out.parent.mkdir(parents=True, exist_ok=True)
    work = out.parent / f"{out.stem}.work"
    netlist_path = run / NETLIST
    spef_path = run / SPEF
    database_path = run / DATABASE
    try:
        design = verilog.read(netlist_path)
    except verilog.NetlistError as error:
        raise FiguresError(f"{netlist_path}: {error}") from None

    # Delay, one sta process per corner
    delays = {}
    paths = {}
    for corner in sta.CORNERS:
        timing = sta.time_corner(netlist_path, spef_path, corner, work / f"sta_{corner}")
        paths[corner] = (out.parent / f"worst_path_{corner}.json", timing.path)
        delays[corner] = delay_figures(timing, paths[corner][0])

    # Area; a register would leave paths that port-to-port timing misses
    liberty = sta.liberty_path(AREA_LIB)
    registers = area.sequential_cells(netlist_path, liberty)
    if registers:
        raise FiguresError(f"{netlist_path} holds {len(registers)} registers ({registers[0]} first), "
                           "but the figures time ports to ports only")
    cell_um2 = area.cell_area(netlist_path, liberty)
    database = area.design_area(database_path, work / "openroad_area")
    areas = {"cell_um2":            cell_um2,
             "design_um2":          database.design_um2,
             "design_reported_um2": database.reported_um2,
             "ratio":               area.ratio(cell_um2, database.design_um2),
             "ratio_limit":         area.LIMIT,
             "core_um2":            database.core_um2,
             "cells":               database.cells,
             "fill_cells":          database.fill_cells,
             "registers":           0,
             "inputs":              {"netlist": str(netlist_path), "liberty": str(liberty),
                                     "database": str(database_path)}}

    # Energy, one simulation for both corners
    simulation = energy.simulate(netlist_path, work / "vvp_workload")
    energies = {"operations":      simulation.operations,
                "operations_from": "bench output, its line 'checked N vectors'",
                "time_ns":         simulation.time_ns,
                "time_from":       "simulator output, the time of $finish, equal to the VCD span",
                "plusargs":        list(energy.WORKLOAD)}
    for corner in sta.CORNERS:
        result = energy.energy(netlist_path, spef_path, corner, sta.liberty_path(corner),
                               simulation, work / f"sta_power_{corner}")
        energies[corner] = energy_figures(result)

    for path, record in paths.values():
        write(path, record)
    record = {"design": design.top, "run": str(run), "delay": delays, "area": areas,
              "energy": energies}
    write(out, record)
    return record, [path for path, _ in paths.values()] + [out]


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    errors = (FiguresError, sta.StaError, area.AreaError, energy.EnergyError)
    try:
        arguments = parser().parse_args(argv)
        _, written = figures(arguments.run, arguments.out)
    except errors as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
