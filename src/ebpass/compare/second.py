# ------------------------------------------------------------------------------
# second.py  ngspice second opinion on the reference's path and energy
# ------------------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from ebpass.compare import energy_spice, retime
from ebpass.compare.spice import SpiceError


def run(path_file, folder, vectors=energy_spice.VECTORS, sensitising=retime.SENSITISING,
        cells=None):
    """Delay and, unless vectors is 0, energy of the path's block at the path's corner;
    the record and whether the ratios lie within the bounds. cells names the cell
    netlists by {cell} when they are not the kit's."""
    folder = Path(folder)
    for part in ("delay", "energy"):
        shutil.rmtree(folder / part, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    path = retime.read_path(path_file)
    bench = retime.bench_of(path, cells=cells)

    started = time.monotonic()
    delay = retime.retime(path, folder / "delay", sensitising, bench)
    delay["seconds"] = round(time.monotonic() - started, 1)

    energy = None
    if vectors:
        started = time.monotonic()
        energy = energy_spice.compare(path, bench, folder / "energy", vectors)
        energy["seconds"] = round(time.monotonic() - started, 1)

    record = {"path_file": str(Path(path_file).resolve()), "corner": path.corner,
              "netlist": str(path.netlist), "spef": str(path.spef),
              "liberty": [str(library) for library in path.liberty],
              "cells": cells or str(bench.cdl), "arrival_ns": path.arrival_ns,
              "capacitance": "each net's SPEF total as one lumped capacitor to ground",
              "complements": bench.design.pairs, "delay": delay, "energy": energy,
              "passed": delay["passed"] and (energy is None or energy["passed"])}
    return record


def summary(record):
    delay, energy = record["delay"], record["energy"]
    verdict = {True: "ok", False: "FAILS"}
    lines = [f"corner {record['corner']}: {delay['start']} {delay['start_edge']} to "
             f"{delay['end']} {delay['end_edge']}",
             f"delay   ngspice {delay['spice']:.4f} ns  OpenSTA {delay['opensta']:.4f} ns  "
             f"ratio {delay['ratio']:.3f}  {verdict[delay['passed']]}"]
    if energy:
        lines.append(f"energy  ngspice {energy['spice'] * 1e12:.3f} pJ  OpenSTA "
                     f"{energy['opensta'] * 1e12:.3f} pJ  ratio {energy['ratio']:.3f}  "
                     f"{verdict[energy['passed']]}  ({energy['vectors']} vectors)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebpass.compare.second",
                                     description="ngspice second opinion on the worst path "
                                                 "and workload energy of a routed block")
    parser.add_argument("--run", required=True, help="run folder for decks and logs")
    parser.add_argument("--path", required=True, help="worst path JSON of one corner")
    parser.add_argument("--out", required=True, help="results JSON")
    parser.add_argument("--vectors", type=int, default=energy_spice.VECTORS,
                        help="workload vectors for the energy, 0 for none")
    parser.add_argument("--sensitising", type=int, default=retime.SENSITISING,
                        help="sensitising vectors simulated on the path")
    parser.add_argument("--cells", help="cell netlists as a path with {cell}, for cells "
                                        "other than the kit's")
    arguments = parser.parse_args(argv)
    if arguments.vectors < 0 or arguments.sensitising < 1:
        parser.error("--vectors must be at least 0 and --sensitising at least 1")
    if arguments.cells is not None and "{cell}" not in arguments.cells:
        parser.error("--cells must hold {cell}")
    try:
        record = run(arguments.path, arguments.run, arguments.vectors, arguments.sensitising,
                     arguments.cells)
    except SpiceError as error:
        print(f"second opinion: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    print("\n".join(summary(record)))
    return 0 if record["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
