#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drivers.py  Pass inputs driven by real gates against static timing
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from common import (RUNS, command_line, TOLERANCE_NS, TOLERANCE_PCT, StudyError, excess,  # noqa: E402
                    kit_library, kit_netlist, own_library, read_library, run_all, run_folder,
                    simulate, within, write_record)

from ebpass.char.deck import MAX_STEP, OPTIONS, STEP, models_path, number  # noqa: E402
from ebpass.char.plan import (LOADS_BUFFER, LOADS_DIRECT, OUTPUTS, SLEW_HIGH,  # noqa: E402
                              SLEW_LOW, PlanError, buffered, plan)
from ebpass.char.plan import corner as plan_corner  # noqa: E402
from ebpass.passnet import CELLS  # noqa: E402
from ebpass.passnet.cells import CONTROL, PASS  # noqa: E402
from ebpass.views.liberty import LibertyError, interpolate, table  # noqa: E402

CELLS_UNDER_TEST = ("dcvspg_xor2", "dcvspg_mux2", "dcvspg_fa_sum", "dcvspg_fa_carry",
                    "dcvspg_xor2_x2", "dcvspg_mux2_x2", "dcvspg_fa_sum_x2",
                    "dcvspg_fa_carry_x2", "dpl_lu")
KIT_DRIVERS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_inv_2", "sg13g2_buf_2", "sg13g2_inv_4",
               "sg13g2_buf_4", "sg13g2_inv_8", "sg13g2_buf_8", "sg13g2_inv_16",
               "sg13g2_buf_16")
# own drivers: the input that is switched, the others held in every sensitising state
OWN_DRIVERS = {"dcvspg_xor2_x2": "A", "dcvspg_mux2_x2": "A", "dcvspg_fa_sum_x2": "A",
               "dcvspg_fa_carry_x2": "A", "dpl_lu": "A"}

# driver input slews on the kit's own grid points, in ns; wire in pF
INPUT_SLEWS = (0.0186, 0.0966)
WIRE        = 0.001
NETLISTS    = Path("build/extracted")

SETTLE = 3e-9
START  = 1e-10
UNSET  = 9e99


# ------------------------------------------------------------------------------
# Drivers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class DriverState:
    """One way a driver passes its input to its output pair."""

    label:  str
    side:   tuple       # (pin, level) held on the driver's other inputs
    invert: bool


def driver_states(driver):
    if driver.startswith("sg13g2_inv_"):
        return [DriverState("", (), True)]
    if driver.startswith("sg13g2_buf_"):
        return [DriverState("", (), False)]
    if driver not in OWN_DRIVERS:
        raise StudyError(f"unknown driver {driver}")
    variable = OWN_DRIVERS[driver]
    states = []
    for state in plan(driver).states_of(variable):
        side = tuple((pin, bit if pin == name else 1 - bit)
                     for name, bit in state.side for pin in (name, name + "_N"))
        states.append(DriverState(state.label, side, not state.rise_out))
    return states


def variables_of(cell, role=PASS):
    network = CELLS[cell.removesuffix("_x2")]
    return [variable for variable in network.variables if network.roles[variable] == role]


def study_loads(cell):
    loads = LOADS_BUFFER if buffered(cell) else LOADS_DIRECT
    return (loads[0], loads[-1])


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def driver_lines(driver, driver_state, pin_node, complement_node, tag):
    """A kit cell on each rail, or one own cell driving both rails."""
    if driver.startswith("sg13g2_"):
        return [f"xdt_{tag} {pin_node} in vdd vss {driver}",
                f"xdc_{tag} {complement_node} in_n vdd vss {driver}"]
    level = {"1": "vdd", "0": "vss"}
    held = dict(driver_state.side)
    switched = OWN_DRIVERS[driver]
    nodes = []
    for port in plan(driver).ports:
        nodes.append({switched: "in", switched + "_N": "in_n", "Z": pin_node,
                      "Z_N": complement_node, "VDD": "vdd", "VSS": "vss"}.get(port)
                     or level[str(held[port])])
    return [f"xd_{tag} {' '.join(nodes)} {driver}"]


def instance_lines(cell, variable, driver, driver_state, cell_state, load, tag):
    """Driver pair, cell under test and loads of one instance, nodes suffixed by tag."""
    cell_plan = plan(cell)
    level = {"1": "vdd", "0": "vss"}
    pin_node = f"p_{tag}"
    complement_node = f"pn_{tag}"

    lines = driver_lines(driver, driver_state, pin_node, complement_node, tag)
    lines += [f"cw_{tag} {pin_node} 0 {number(WIRE * 1e-12)}",
              f"cwn_{tag} {complement_node} 0 {number(WIRE * 1e-12)}"]

    side = dict(cell_state.side)
    nodes = []
    for port in cell_plan.ports:
        name = port.removesuffix("_N")
        if port == variable:
            nodes.append(pin_node)
        elif port == variable + "_N":
            nodes.append(complement_node)
        elif port in OUTPUTS:
            nodes.append(f"{port.lower()}_{tag}")
        elif port in ("VDD", "VSS"):
            nodes.append(port.lower())
        else:
            bit = side[name] if port == name else 1 - side[name]
            nodes.append(level[str(bit)])
    lines += [f"xc_{tag} {' '.join(nodes)} {cell}",
              f"cz_{tag} z_{tag} 0 {number(load * 1e-12)}",
              f"czn_{tag} z_n_{tag} 0 {number(load * 1e-12)}"]
    return lines


def reference_lines(cell, variable, driver, driver_state, capacitances, tag):
    """The driver alone into its Liberty load, as static timing sees it."""
    pin_node, complement_node = f"p_{tag}", f"pn_{tag}"
    lines = driver_lines(driver, driver_state, pin_node, complement_node, tag)
    lines += [f"cr_{tag} {pin_node} 0 {number((capacitances[0] + WIRE) * 1e-12)}",
              f"crn_{tag} {complement_node} 0 {number((capacitances[1] + WIRE) * 1e-12)}"]
    return lines


def events(cell, variable, driver, load_values):
    """Every instance of a deck: (tag, driver state, cell state, load)."""
    found = []
    for driver_number, driver_state in enumerate(driver_states(driver)):
        for cell_number, cell_state in enumerate(plan(cell).states_of(variable)):
            for load_number, load in enumerate(load_values):
                tag = f"{driver_number}_{cell_number}_{load_number}"
                found.append((tag, driver_state, cell_state, load))
    return found


def measure_lines(tag, driver_state, cell_state, vdd, times):
    """Delays from the driver input to the pass pin and both outputs, on both edges.

    A reference instance (no cell state) gives the pass pin alone.
    """
    half = number(vdd / 2)
    low, high = number(SLEW_LOW * vdd), number(SLEW_HIGH * vdd)
    lines, names = [], []
    for edge, start in (("r", times[0]), ("f", times[1])):
        input_rises = edge == "r"
        pin_rises = input_rises != driver_state.invert
        z_rises = cell_state is not None and pin_rises == bool(cell_state.rise_out)
        source = "rise" if input_rises else "fall"
        targets = [("p", f"p_{tag}", pin_rises)]
        if cell_state is not None:
            targets += [("z", f"z_{tag}", z_rises), ("zn", f"z_n_{tag}", not z_rises)]
        else:
            targets.append(("pn", f"pn_{tag}", not pin_rises))
        for short, node, rises in targets:
            sense = "rise" if rises else "fall"
            name = f"d_{short}_{edge}_{tag}"
            lines += [f"let {name} = {UNSET}",
                      f"meas tran {name} trig v(in) val={half} td={number(start)} {source}=1 "
                      f"targ v({node}) val={half} td={number(start)} {sense}=1"]
            names.append(name)
        rails = [("p", pin_rises)] + [("pn", not pin_rises)] * (cell_state is None)
        for short, rises in rails:
            first, last = (low, high) if rises else (high, low)
            sense = "rise" if rises else "fall"
            name = f"s_{short}_{edge}_{tag}"
            lines += [f"let {name} = {UNSET}",
                      f"meas tran {name} trig v({short}_{tag}) val={first} td={number(start)} "
                      f"{sense}=1 targ v({short}_{tag}) val={last} td={number(start)} {sense}=1"]
            names.append(name)
    return lines, names


def write_deck(cell, variable, driver, corner, load_values, capacitances, path):
    found = events(cell, variable, driver, load_values)
    references = [(f"r{number_}", state) for number_, state in enumerate(driver_states(driver))]
    vdd = corner.vdd
    includes = {cell} | ({driver} if not driver.startswith("sg13g2_") else set())
    lines = [f"* {cell} pass input {variable} driven by {driver} at {corner.name}",
             f".lib {models_path()} {corner.models}",
             f".temp {number(corner.temp)}",
             f'.include "{kit_netlist()}"']
    for name in sorted(includes):
        netlist = (NETLISTS / f"{name}.spice").resolve()
        if not netlist.is_file():
            raise StudyError(f"{name}: no extracted netlist at {netlist}")
        lines.append(f'.include "{netlist}"')
    lines += [f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0",
              "vin in 0 pwl(0 0 1 0)", f"vin_n in_n 0 pwl(0 {number(vdd)} 1 {number(vdd)})"]
    for tag, driver_state, cell_state, load in found:
        lines += instance_lines(cell, variable, driver, driver_state, cell_state, load, tag)
    for tag, driver_state in references:
        lines += reference_lines(cell, variable, driver, driver_state, capacitances, tag)
    lines += [OPTIONS, ".control", "set num_threads=1"]

    for slew_number, slew in enumerate(INPUT_SLEWS):
        ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        t1 = START
        t3 = t1 + ramp + SETTLE
        end = t3 + ramp + SETTLE
        rise = (f"0 0 {number(t1)} 0 {number(t1 + ramp)} {number(vdd)} {number(t3)} "
                f"{number(vdd)} {number(t3 + ramp)} 0")
        fall = (f"0 {number(vdd)} {number(t1)} {number(vdd)} {number(t1 + ramp)} 0 "
                f"{number(t3)} 0 {number(t3 + ramp)} {number(vdd)}")
        lines += [f"alter @vin[pwl] = [ {rise} ]", f"alter @vin_n[pwl] = [ {fall} ]",
                  f"tran {number(STEP)} {number(end)} 0 {number(MAX_STEP)}"]
        for tag, driver_state, cell_state, _ in found:
            measures, names = measure_lines(tag, driver_state, cell_state, vdd, (t1, t3))
            lines += measures
            lines.append(f'echo "M {slew_number} {tag} ' +
                         " ".join(f"$&{name}" for name in names) + '"')
        for tag, driver_state in references:
            measures, names = measure_lines(tag, driver_state, None, vdd, (t1, t3))
            lines += measures
            lines.append(f'echo "R {slew_number} {tag} ' +
                         " ".join(f"$&{name}" for name in names) + '"')
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return found, references


FIELDS           = ("d_p_r", "d_z_r", "d_zn_r", "s_p_r", "d_p_f", "d_z_f", "d_zn_f", "s_p_f")
REFERENCE_FIELDS = ("d_p_r", "d_pn_r", "s_p_r", "s_pn_r", "d_p_f", "d_pn_f", "s_p_f", "s_pn_f")


def read_log(text, found, references, what):
    """Values by (slew number, tag); reference tags start with r."""
    values = {}
    kinds = {tag: ("M", FIELDS) for tag, *_ in found}
    kinds.update({tag: ("R", REFERENCE_FIELDS) for tag, _ in references})
    for line in text.splitlines():
        line = line.strip()
        if line.lower().startswith("error"):
            raise StudyError(f"{what}: ngspice says {line!r}")
        if not line.startswith(("M ", "R ")):
            continue
        parts = line.split()
        try:
            slew_number, tag = int(parts[1]), parts[2]
            numbers = [float(part) for part in parts[3:]]
        except (IndexError, ValueError):
            raise StudyError(f"{what}: cannot read the line {line!r}") from None
        if kinds.get(tag, ("", ()))[0] != parts[0] or slew_number >= len(INPUT_SLEWS):
            raise StudyError(f"{what}: unknown instance in {line!r}")
        names = kinds[tag][1]
        if len(numbers) != len(names):
            raise StudyError(f"{what}: cannot read the line {line!r}")
        missing = [name for name, value in zip(names, numbers) if value >= UNSET / 10]
        if missing:
            raise StudyError(f"{what}: instance {tag}, slew {INPUT_SLEWS[slew_number]}: "
                             f"no value for {', '.join(missing)}")
        values[(slew_number, tag)] = dict(zip(names, numbers))
    expected = len(kinds) * len(INPUT_SLEWS)
    if len(values) != expected:
        raise StudyError(f"{what}: {len(values)} of {expected} instances printed a result")
    return values


def measure(cell, variable, driver, corner, capacitances, reuse=False):
    load_values = study_loads(cell)
    if reuse:
        folder = RUNS / "drivers" / corner.name / cell / f"{variable}_{driver}"
        found = events(cell, variable, driver, load_values)
        references = [(f"r{number_}", state) for number_, state in enumerate(driver_states(driver))]
        try:
            text = (folder / "drivers.log").read_text()
        except OSError as error:
            raise StudyError(f"cannot reuse {folder / 'drivers.log'}: {error.strerror}") from None
    else:
        folder = run_folder("drivers", corner.name, cell, f"{variable}_{driver}")
        path = folder / "drivers.sp"
        found, references = write_deck(cell, variable, driver, corner, load_values,
                                       capacitances, path)
        text = simulate(path, folder)
    values = read_log(text, found, references, f"{cell} {variable} from {driver} at "
                                               f"{corner.name}")
    return found, references, values


# ------------------------------------------------------------------------------
# Static timing
# ------------------------------------------------------------------------------

def timing_tables(library, templates, cell, output, related):
    try:
        group = library.one("cell", cell)
        pin = group.one("pin", output)
        arcs = [arc for arc in pin.all("timing") if arc.attributes.get("related_pin") == related]
        if len(arcs) != 1:
            raise StudyError(f"{cell}: {len(arcs)} arcs from {related} to {output}")
        arc = arcs[0]
        found = {"sense": arc.attributes.get("timing_sense", "")}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            found[kind] = table(arc.one(kind), templates)
    except LibertyError as error:
        raise StudyError(f"{cell} {related} to {output}: {error}") from None
    return found


def pin_capacitance(library, cell, pin):
    try:
        return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"])
    except (LibertyError, KeyError, ValueError) as error:
        raise StudyError(f"{cell} pin {pin}: no capacitance ({error})") from None


def look(tables_, kind, slew, load):
    first, second, rows = tables_[kind]
    return interpolate(first, second, rows, slew, load)


def edges_of(sense, output_sense):
    """Input edges that time an output edge under a Liberty timing sense."""
    if sense == "positive_unate":
        return (output_sense,)
    if sense == "negative_unate":
        return ("fall" if output_sense == "rise" else "rise",)
    if sense == "non_unate":
        return ("rise", "fall")
    raise StudyError(f"unknown timing sense {sense!r}")


def driver_liberty(libraries, cell, variable, driver, input_slew):
    """Arrival and transition by rail and rail edge, from the driver's Liberty.

    The complement rail is driven from the complement input, so its edge is the opposite of
    the true rail's on the same input edge.
    """
    kit, own = libraries
    arrival, transition = {}, {}
    for rail, pin, output in (("true", variable, "Z"), ("complement", variable + "_N", "Z_N")):
        pin_load = pin_capacitance(own[0], cell, pin) + WIRE
        if driver.startswith("sg13g2_"):
            kit_output = "Y" if driver.startswith("sg13g2_inv_") else "X"
            driver_tables = timing_tables(*kit, driver, kit_output, "A")
        else:
            driver_tables = timing_tables(*own, driver, output, OWN_DRIVERS[driver])
        for edge in ("rise", "fall"):
            arrival[(rail, edge)] = look(driver_tables, f"cell_{edge}", input_slew, pin_load)
            transition[(rail, edge)] = look(driver_tables, f"{edge}_transition", input_slew,
                                            pin_load)
    return arrival, transition


def driver_reference(references, values, slew_number):
    """Arrival and transition by rail and rail edge of the driver alone, slowest state."""
    arrival, transition = {}, {}
    for tag, driver_state in references:
        row = values[(slew_number, tag)]
        for edge in ("r", "f"):
            true_rises = (edge == "r") != driver_state.invert
            for rail, short, rises in (("true", "p", true_rises),
                                       ("complement", "pn", not true_rises)):
                key = (rail, "rise" if rises else "fall")
                arrival[key] = max(arrival.get(key, 0), row[f"d_{short}_{edge}"] * 1e9)
                transition[key] = max(transition.get(key, 0), row[f"s_{short}_{edge}"] * 1e9)
    if len(arrival) != 4:
        raise StudyError("the reference drivers do not give both edges of both rails")
    return arrival, transition


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def through_cell(libraries, cell, variable, load, arrival, transition, both_rails):
    """Arrival at each output edge as a table-lookup STA gives it.

    The library's arcs start at the true rail only. With both_rails the complement rail
    gets the same tables with the opposite sense, and the later of the two counts.
    """
    own = libraries[1]
    result = {}
    for output in OUTPUTS:
        arc = timing_tables(*own, cell, output, variable)
        for output_sense in ("rise", "fall"):
            candidates = []
            for edge in edges_of(arc["sense"], output_sense):
                rails = [("true", edge)] + [("complement", opposite(edge))] * both_rails
                candidates += [arrival[key] + look(arc, f"cell_{output_sense}", transition[key],
                                                   load) for key in rails]
            result[(output, output_sense)] = max(candidates)
    return result


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def measured_worst(found, values, slew_number, load):
    """Slowest instance of each output edge, over driver and side states."""
    worst = {}
    for tag, driver_state, cell_state, instance_load in found:
        if instance_load != load:
            continue
        row = values[(slew_number, tag)]
        for edge in ("r", "f"):
            pin_rises = (edge == "r") != driver_state.invert
            z_rises = pin_rises == bool(cell_state.rise_out)
            for output, rises, field in (("Z", z_rises, "d_z"), ("Z_N", not z_rises, "d_zn")):
                key = (output, "rise" if rises else "fall")
                delay = row[f"{field}_{edge}"] * 1e9
                if key not in worst or delay > worst[key]:
                    worst[key] = delay
    return worst


KINDS = ("matched", "matched_both", "liberty", "liberty_both")


def compare(cell, variable, driver, found, references, values, libraries):
    """Measured path delay against static timing.

    The driver comes from its Liberty or from the driver-alone instance (matched), and the
    cell's arcs from the true rail alone or from both rails.
    """
    rows = []
    for slew_number, input_slew in enumerate(INPUT_SLEWS):
        sources = {"liberty": driver_liberty(libraries, cell, variable, driver, input_slew),
                   "matched": driver_reference(references, values, slew_number)}
        for load in study_loads(cell):
            expected = {}
            for kind in KINDS:
                source = sources[kind.removesuffix("_both")]
                expected[kind] = through_cell(libraries, cell, variable, load, *source,
                                              kind.endswith("_both"))
            worst = measured_worst(found, values, slew_number, load)
            for key in sorted(worst):
                measured = worst[key]
                row = {"cell": cell, "variable": variable, "driver": driver,
                       "input_slew": input_slew, "load": load, "output": key[0],
                       "sense": key[1], "measured": measured,
                       "pin": {rail_edge: (sources["matched"][0][rail_edge],
                                           sources["liberty"][0][rail_edge],
                                           sources["matched"][1][rail_edge],
                                           sources["liberty"][1][rail_edge])
                               for rail_edge in sources["matched"][0]}}
                for kind in KINDS:
                    row[kind] = expected[kind][key]
                    row[f"{kind}_ok"] = within(measured, expected[kind][key])
                    row[f"{kind}_excess"] = excess(measured, expected[kind][key])
                rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def summary_lines(rows, drivers, kinds):
    lines = [f"Each row: driver, then for each static timing ({', '.join(kinds)}) the worst "
             f"difference of the measured path delay from it (ps, % and whether within 5 % "
             f"or 2 ps at every load, input slew and output edge, then where the worst lies)"]
    cases = sorted({(row["cell"], row["variable"]) for row in rows},
                   key=lambda case: (CELLS_UNDER_TEST.index(case[0]), case[1]))
    for cell, variable in cases:
        lines.append(f"{cell} {variable}")
        for driver in drivers:
            chosen = [row for row in rows if row["cell"] == cell and row["variable"] == variable
                      and row["driver"] == driver]
            if not chosen:
                continue
            text = f"  {driver:18}"
            for kind in kinds:
                worst = max(chosen, key=lambda row: row[f"{kind}_excess"])
                difference = worst["measured"] - worst[kind]
                verdict = "yes" if all(row[f"{kind}_ok"] for row in chosen) else "no "
                text += (f" | {difference * 1e3:7.2f} {difference / worst[kind] * 100:6.1f}% "
                         f"{verdict} {worst['load'] * 1e3:g}f {worst['input_slew'] * 1e3:g}p "
                         f"{worst['output']} {worst['sense']}")
            lines.append(text)
    return lines


def sides(rows, kind):
    """Worst lateness and worst difference either way against one static timing.

    Each is the distance past the tolerance in ps (negative inside), with the difference in
    ps and percent where it lies.
    """
    def allowance(row):
        return max(TOLERANCE_PCT / 100 * abs(row[kind]), TOLERANCE_NS) * 1e3

    def figure(row, past):
        difference = (row["measured"] - row[kind]) * 1e3
        return past, difference, difference / (row[kind] * 1e3) * 100

    late = max(rows, key=lambda row: (row["measured"] - row[kind]) * 1e3 - allowance(row))
    either = max(rows, key=lambda row: abs(row["measured"] - row[kind]) * 1e3 - allowance(row))
    return (figure(late, (late["measured"] - late[kind]) * 1e3 - allowance(late)) +
            figure(either, abs(either["measured"] - either[kind]) * 1e3 - allowance(either)))


def figure_lines(rows):
    lines = [f"Figures: cell, variable, driver, then for each static timing ({', '.join(KINDS)}) "
             "the worst lateness past the tolerance with its difference (ps, ps, %) and the "
             "worst difference either way past the tolerance with its difference (ps, ps, %)"]
    cases = {}
    for row in rows:
        cases.setdefault((row["cell"], row["variable"], row["driver"]), []).append(row)
    for (cell, variable, driver), chosen in cases.items():
        values = " ".join(f"{value:.2f}" for kind in KINDS for value in sides(chosen, kind))
        lines.append(f"  {cell} {variable} {driver} {values}")
    return lines


def detail_lines(rows):
    lines = ["Detail: cell, variable, driver, load (fF), input slew (ps), output edge, measured "
             f"and static timing {', '.join(KINDS)} (ps), then by rail and edge the "
             "driver-alone delay, its Liberty delay, the driver-alone transition and its "
             "Liberty transition (ps)"]
    for row in rows:
        pin = " ".join(f"{rail[0]}{edge[0]} {values[0] * 1e3:.2f} {values[1] * 1e3:.2f} "
                       f"{values[2] * 1e3:.2f} {values[3] * 1e3:.2f}"
                       for (rail, edge), values in sorted(row["pin"].items()))
        expected = " ".join(f"{row[kind] * 1e3:.2f}" for kind in KINDS)
        lines.append(f"  {row['cell']} {row['variable']} {row['driver']} {row['load'] * 1e3:g} "
                     f"{row['input_slew'] * 1e3:g} {row['output']} {row['sense']} "
                     f"{row['measured'] * 1e3:.2f} {expected}  {pin}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="pass inputs driven by real gates")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cells", default=",".join(CELLS_UNDER_TEST))
    parser.add_argument("--drivers", default=",".join(KIT_DRIVERS + tuple(OWN_DRIVERS)))
    parser.add_argument("--inputs", choices=(PASS, CONTROL), default=PASS,
                        help="drive the pass inputs, or the control inputs as a baseline")
    parser.add_argument("--record", help="file name under benches/records")
    parser.add_argument("--reuse", action="store_true",
                        help="read the logs of the last run instead of simulating")
    arguments = parser.parse_args(argv)

    try:
        corner = plan_corner(arguments.corner)
        cells = arguments.cells.split(",")
        drivers = arguments.drivers.split(",")
        for cell in cells:
            if cell not in CELLS_UNDER_TEST:
                raise StudyError(f"unknown cell {cell}")
        for driver in drivers:
            driver_states(driver)
        libraries = (read_library(kit_library(corner.name)),
                     read_library(own_library(corner.name)))
        jobs = []
        for cell in cells:
            for variable in variables_of(cell, arguments.inputs):
                capacitances = (pin_capacitance(libraries[1][0], cell, variable),
                                pin_capacitance(libraries[1][0], cell, variable + "_N"))
                jobs += [((cell, variable, driver), measure,
                          (cell, variable, driver, corner, capacitances, arguments.reuse))
                         for driver in drivers]
        results = run_all(jobs)
        rows = []
        for key, _, _ in jobs:
            found, references, values = results[key]
            rows += compare(*key, found, references, values, libraries)
    except (StudyError, PlanError, ValueError) as error:
        print(f"drivers: {error}", file=sys.stderr)
        return 2
    lines = summary_lines(rows, drivers, KINDS)
    print("\n".join(lines))
    detail = RUNS / "drivers" / corner.name / f"detail_{arguments.inputs}.txt"
    detail.write_text("\n".join(detail_lines(rows)) + "\n")
    if arguments.record:
        command = command_line("drivers.py", argv)
        netlists = sorted({(NETLISTS / f"{name}.spice").resolve() for row in rows
                           for name in (row["cell"], row["driver"])
                           if not name.startswith("sg13g2_")})
        write_record(arguments.record, command, lines + figure_lines(rows),
                     [kit_library(corner.name), own_library(corner.name), kit_netlist(),
                      *netlists])
    return 0


if __name__ == "__main__":
    sys.exit(main())
