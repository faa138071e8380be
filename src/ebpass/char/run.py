# ------------------------------------------------------------------------------
# run.py  Characterisation runs and Liberty files
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ebpass.char import deck, tables, usage
from ebpass.char.plan import PlanError, plan, read_corners
from ebpass.views.liberty import CellView, library_name, library_text

NETLISTS  = "build/extracted/{cell}.spice"
LEFS      = "build/cells/{cell}.lef"
RUNS      = "build/char"
GENERATOR = "make char"
SIZE      = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


class CharError(Exception):
    pass


def ngspice_environment():
    environment = dict(os.environ)
    root = environment.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    environment["SPICE_USERINIT_DIR"] = str(Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice")
    environment["PDK"] = "ihp-sg13g2"
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def ngspice(deck_path, folder):
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    log = Path(folder) / (Path(deck_path).stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", Path(deck_path).name], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT,
                                env=ngspice_environment())
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CharError(f"ngspice exited with {result.returncode} on {deck_path}; see {log}")
    return text


def area(cell, lefs=LEFS):
    path = Path(lefs.format(cell=cell))
    try:
        match = SIZE.search(path.read_text())
    except OSError as error:
        raise CharError(f"{cell}: cannot read its LEF {path}: {error.strerror}") from None
    if not match:
        raise CharError(f"{cell}: no SIZE in {path}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def grid(slews, loads):
    return [(slew, load) for slew in slews for load in loads]


def characterise(cell, corner, runs=RUNS, netlists=NETLISTS):
    """Tables of one cell at one corner: the full grid, then the points of any bend."""
    cell_plan = plan(cell)
    netlist = Path(netlists.format(cell=cell))
    if not netlist.is_file():
        raise CharError(f"{cell}: no extracted netlist at {netlist}; run signoff extract first")
    folder = Path(runs) / corner.name / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    points = grid(cell_plan.slews, cell_plan.loads)
    first = deck.write(cell_plan, corner, netlist, folder / "arcs.sp", points)
    run = tables.read_run(ngspice(first, folder), cell_plan, points, f"{cell} at {corner.name}")
    result = tables.build(cell_plan, corner, run)

    slews, loads = tables.bends(result)
    if slews or loads:
        all_slews = tuple(sorted(set(cell_plan.slews) | set(slews)))
        all_loads = tuple(sorted(set(cell_plan.loads) | set(loads)))
        done = set(points)
        extra = [point for point in grid(all_slews, all_loads) if point not in done]
        second = deck.write(cell_plan, corner, netlist, folder / "bends.sp", extra,
                            leakage=False)
        more = tables.read_run(ngspice(second, folder), cell_plan, extra,
                               f"{cell} bends at {corner.name}")
        result = tables.build(cell_plan, corner, tables.merge(run, more))
    return result


def work(cells, corners):
    """Largest cells first, so that the pool ends together."""
    jobs = [(cell, corner) for cell in cells for corner in corners]
    return sorted(jobs, key=lambda job: -len(plan(job[0]).states))


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def library(cells, corner_names, out, runs=RUNS, workers=None, limits=None):
    """Liberty files of the cells at the corners, and the core-seconds that ngspice took."""
    corners = read_corners(limits) if limits else read_corners()
    unknown = [name for name in corner_names if name not in corners]
    if unknown:
        raise CharError(f"unknown corner {', '.join(unknown)}; known: {', '.join(corners)}")
    for cell in cells:
        try:
            plan(cell)
        except PlanError as error:
            raise CharError(str(error)) from None
    chosen = [corners[name] for name in corner_names]
    workers = workers or os.cpu_count() or 1

    results = {}
    start = child_seconds()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(characterise, job[0], job[1], runs)
                   for job in work(cells, chosen)}
        for (cell, corner), future in futures.items():
            try:
                results[(cell, corner.name)] = future.result()
            except (tables.TableError, deck.DeckError) as error:
                raise CharError(str(error)) from None

    written = []
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        views = []
        for cell in cells:
            cell_plan = plan(cell)
            cell_tables = results[(cell, corner.name)]
            max_slew = max(cell_plan.slews)
            limit = min(tables.max_load(cell_tables, max_slew), usage.MAX_LOAD[cell])
            views.append(CellView(cell_tables, area(cell), cell_plan.variables,
                                  cell_plan.minterms, max_slew, limit))
        path = out / f"{library_name(corner.name)}.lib"
        staging = path.with_suffix(".lib.part")
        staging.write_text(library_text(corner, views, GENERATOR))
        staging.replace(path)
        written.append(path)
    return written, child_seconds() - start
