#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# other_load.py  Output delay against the other output's load
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import (RUNS, command_line, StudyError, excess, run_all, run_folder, simulate,  # noqa: E402
                    within, write_record)

from ebpass.char import deck, tables  # noqa: E402
from ebpass.char.plan import (LOADS_BUFFER, LOADS_DIRECT, OUTPUTS, PlanError, buffered,  # noqa: E402
                              plan)
from ebpass.char.plan import corner as plan_corner  # noqa: E402
from ebpass.char.tables import output_edge  # noqa: E402

DIRECT    = ("dcvspg_xor2", "dcvspg_mux2", "dcvspg_fa_sum", "dcvspg_fa_carry")
BUFFERED  = ("dcvspg_xor2_x2", "dcvspg_mux2_x2", "dcvspg_fa_sum_x2", "dcvspg_fa_carry_x2",
             "dpl_lu")

# loads in pF, slews in ns
SLEWS        = (0.005, 0.035, 0.15, 0.3, 0.6)
RATIOS       = (1.05, 1.1, 1.15, 1.2, 1.3, 1.5, 2.0, 4.0)
STEPS        = (0.00025, 0.0005, 0.001, 0.002)
BUFFER_OTHER = (0.001, 0.01, 0.05)
NETLISTS     = Path("build/extracted")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def write_deck(cell_plan, corner, netlist, path, points):
    """The characterisation deck with its own load on Z_N at every point."""
    lines, inputs = deck.header(cell_plan, corner, netlist, "other-output load study")
    body = deck.arc_lines(cell_plan, corner, inputs, [(slew, own) for slew, own, _ in points])
    body = deck.vector("others", [other * 1e-12 for _, _, other in points]) + body
    replaced = 0
    for index, line in enumerate(body):
        if line.strip() == "alter cz_n = loads[k]":
            body[index] = line.replace("loads[k]", "others[k]")
            replaced += 1
    if replaced != len(cell_plan.states):
        raise StudyError(f"{cell_plan.name}: {replaced} Z_N loads set in the deck, expected "
                         f"{len(cell_plan.states)}")
    lines += body + ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def others(cell, own, loads):
    """Other-output loads tried against one own load, inside the table's load range."""
    low, high = min(loads), max(loads)
    if buffered(cell):
        return sorted({value for value in BUFFER_OTHER if low <= value <= high} | {own})
    found = {own}
    for ratio in RATIOS:
        found |= {round(own * ratio, 9), round(own / ratio, 9)}
    for step in STEPS:
        found |= {round(own + step, 9), round(own - step, 9)}
    return sorted(value for value in found if low - 1e-12 <= value <= high + 1e-12)


def measure(cell, corner, loads, slew, reuse=False):
    """One deck a cell and input slew, because ngspice cuts long vector lines."""
    cell_plan = plan(cell)
    netlist = NETLISTS / f"{cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"{cell}: no extracted netlist at {netlist}")
    pairs = sorted({pair for own in loads for other in others(cell, own, loads)
                    for pair in ((own, other), (other, own))})
    points = [(slew, z, z_n) for z, z_n in pairs]
    if reuse:
        log = RUNS / "other_load" / corner.name / cell / f"slew_{slew:g}" / "other_load.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise StudyError(f"cannot reuse {log}: {error.strerror}") from None
    else:
        folder = run_folder("other_load", corner.name, cell, f"slew_{slew:g}")
        path = write_deck(cell_plan, corner, netlist, folder / "other_load.sp", points)
        text = simulate(path, folder)
    try:
        return tables.read_run(text, cell_plan, points, f"{cell} at {corner.name}, slew {slew:g}")
    except tables.TableError as error:
        raise StudyError(str(error)) from None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(cell_plan, run, output, variable, sense, slew, own, other):
    """Slowest side state of one arc with the output at own and the other at other."""
    node = output.lower()
    key = (lambda state: (state, slew, own, other)) if output == "Z" else \
        (lambda state: (state, slew, other, own))
    best = None
    for number, state in enumerate(cell_plan.states):
        if state.variable != variable:
            continue
        for edge in ("r", "f"):
            if output_edge(state, edge, output) != sense:
                continue
            row = run.rows[key(number)]
            candidate = (row[f"d_{node}_{edge}"], row[f"s_{node}_{edge}"])
            if best is None or candidate[0] > best[0]:
                best = candidate
    if best is None:
        raise StudyError(f"{cell_plan.name}: no {sense} of {output} from {variable}")
    return best


def compare(cell_plan, run, loads, slews):
    """Every off-equal point against the equal-load point of the same own load."""
    rows = []
    for output in OUTPUTS:
        for variable in cell_plan.variables:
            for sense in ("rise", "fall"):
                for slew in slews:
                    for own in loads:
                        equal = worst(cell_plan, run, output, variable, sense, slew, own, own)
                        for other in others(cell_plan.name, own, loads):
                            if other == own:
                                continue
                            found = worst(cell_plan, run, output, variable, sense, slew, own,
                                          other)
                            rows.append({"output": output, "variable": variable,
                                         "sense": sense, "slew": slew, "own": own,
                                         "other": other, "delay": found[0] * 1e9,
                                         "equal_delay": equal[0] * 1e9,
                                         "transition": found[1] * 1e9,
                                         "equal_transition": equal[1] * 1e9})
    for row in rows:
        row["delay_ok"] = within(row["delay"], row["equal_delay"])
        row["transition_ok"] = within(row["transition"], row["equal_transition"])
        row["excess"] = max(excess(row["delay"], row["equal_delay"]),
                            excess(row["transition"], row["equal_transition"]))
    return rows


def band(rows):
    """Largest symmetric difference and ratio that every point inside them keeps."""
    def holds(rule):
        return all(row["delay_ok"] and row["transition_ok"] for row in rows if rule(row))

    differences = sorted({round(abs(row["other"] - row["own"]), 9) for row in rows})
    allowed_difference = 0.0
    for difference in differences:
        if holds(lambda row: abs(row["other"] - row["own"]) <= difference + 1e-12):
            allowed_difference = difference
        else:
            break
    ratios = sorted({round(max(row["other"], row["own"]) / min(row["other"], row["own"]), 6)
                     for row in rows})
    allowed_ratio = 1.0
    for ratio in ratios:
        if holds(lambda row: max(row["other"], row["own"]) / min(row["other"], row["own"])
                 <= ratio + 1e-9):
            allowed_ratio = ratio
        else:
            break
    return allowed_difference, allowed_ratio


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def fF(value):
    return f"{value * 1000:g}"


def record_lines(cell, rows, loads):
    difference, ratio = band(rows)
    misses = [row for row in rows if not (row["delay_ok"] and row["transition_ok"])]
    lines = [f"cell {cell}: {len(rows)} comparisons, {len(misses)} out of tolerance, "
             f"largest safe difference {fF(difference)} fF, largest safe ratio {ratio:g}"]
    # nearest misses: smallest mismatch first
    misses.sort(key=lambda row: (abs(row["other"] - row["own"]), -row["excess"]))
    for row in misses[:12]:
        lines.append(f"  miss {row['output']:3} {row['variable']:2} {row['sense']:4} "
                     f"slew {row['slew']:g} ns own {fF(row['own']):>5} fF other "
                     f"{fF(row['other']):>5} fF delay {row['delay'] * 1e3:8.2f} ps "
                     f"equal {row['equal_delay'] * 1e3:8.2f} ps transition "
                     f"{row['transition'] * 1e3:8.2f} ps equal "
                     f"{row['equal_transition'] * 1e3:8.2f} ps")
    return lines, difference, ratio


def table_lines(cell, rows, loads, slew_limit=None):
    """Per own load: the other-output loads reached without a miss, below and above."""
    if slew_limit is None:
        lines = [f"table {cell}: own load, lightest and heaviest other load kept in tolerance "
                 f"(fF), with their ratios to the own load and the worst delay ratio between"]
    else:
        rows = [row for row in rows if row["slew"] <= slew_limit + 1e-12]
        lines = [f"band {cell} up to {slew_limit * 1e3:g} ps: the same, input slews up to "
                 f"{slew_limit * 1e3:g} ps"]
    for own in loads:
        chosen = [row for row in rows if row["own"] == own]
        good = lambda row: row["delay_ok"] and row["transition_ok"]
        below = sorted({row["other"] for row in chosen if row["other"] < own}, reverse=True)
        above = sorted({row["other"] for row in chosen if row["other"] > own})

        def reach(side):
            kept = own
            for other in side:
                if all(good(row) for row in chosen if row["other"] == other):
                    kept = other
                else:
                    break
            return kept

        low, high = reach(below), reach(above)
        inside = [row for row in chosen if low <= row["other"] <= high]
        spread = max((abs(row["delay"] / row["equal_delay"] - 1) for row in inside), default=0)
        lines.append(f"  own {fF(own):>5}  other {fF(low):>6} to {fF(high):>6}  ratio "
                     f"{low / own:5.3f} to {high / own:5.3f}  worst delay change "
                     f"{spread * 100:5.2f} %")
    return lines


def slew_lines(cell, rows, slews):
    """Largest safe ratio and difference when input slews are kept at or below each slew."""
    lines = [f"slews {cell}: largest input slew, largest safe ratio and difference (fF)"]
    for slew in slews:
        chosen = [row for row in rows if row["slew"] <= slew]
        difference, ratio = band(chosen)
        lines.append(f"  slew {slew * 1e3:5g} ps  ratio {ratio:6.4f}  difference "
                     f"{fF(difference):>6}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay against the other output's load")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", default=",".join(DIRECT))
    parser.add_argument("--loads", help="comma-separated pF, default by drive")
    parser.add_argument("--slews", default=",".join(map(str, SLEWS)))
    parser.add_argument("--record", help="file name under benches/records")
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of the last run instead of simulating")
    parser.add_argument("--slew-limit", type=float, default=0.3,
                        help="largest input slew (ns) of the band table")
    arguments = parser.parse_args(argv)

    try:
        corner = plan_corner(arguments.corner)
        cells = arguments.cells.split(",")
        slews = tuple(float(value) for value in arguments.slews.split(","))
        jobs = []
        for cell in cells:
            if arguments.loads:
                loads = tuple(float(value) for value in arguments.loads.split(","))
            else:
                loads = LOADS_BUFFER if buffered(cell) else LOADS_DIRECT
            jobs += [((cell, slew), measure, (cell, corner, loads, slew, arguments.reuse))
                     for slew in slews]
        jobs.sort(key=lambda job: -len(plan(job[0][0]).states) * job[0][1])
        results = run_all(jobs)
        lines = []
        for cell in cells:
            loads = next(values[2] for key, _, values in jobs if key[0] == cell)
            run = tables.Run()
            for slew in slews:
                run = tables.merge(run, results[(cell, slew)])
            rows = compare(plan(cell), run, loads, slews)
            record, _, _ = record_lines(cell, rows, loads)
            lines += record + table_lines(cell, rows, loads) + slew_lines(cell, rows, slews)
            lines += table_lines(cell, rows, loads, arguments.slew_limit)
    except (StudyError, PlanError, ValueError) as error:
        print(f"other_load: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if arguments.record:
        command = command_line("other_load.py", argv)
        write_record(arguments.record, command, lines,
                     [(NETLISTS / f"{cell}.spice").resolve() for cell in cells])
    return 0


if __name__ == "__main__":
    sys.exit(main())
