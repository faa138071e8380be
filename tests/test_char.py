# ------------------------------------------------------------------------------
# test_char.py  Characteriser, Liberty views and specify delays
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from ebpass import cli
from ebpass.char import deck
from ebpass.char import run as characterisation
from ebpass.char.plan import PlanError, plan, read_corners
from ebpass.char.tables import (MOST_ADDED, MOST_ADDED_LOADS, Arc, CellTables, Run, TableError,
                                bends, build, max_load, read_run)
from ebpass.views.liberty import (CellView, LibertyError, interpolate, library_text, read,
                                  table, templates_of)
from ebpass.views.specify import path_delays

ROOT    = Path(__file__).parents[1]
CASES   = Path(__file__).parent / "cases" / "char"
NETLIST = ROOT / "build" / "extracted" / "dcvspg_xor2.spice"
TYPICAL = "typ_1p20V_25C"
VDD     = 1.2


def mux2(values):
    return values["B"] if values["S"] else values["A"]


def logic_unit(values):
    a, b = values["A"], values["B"]
    select = (values["S0"], values["S1"])
    return {(0, 0): a ^ b, (0, 1): a | b, (1, 0): 1 - (a & b), (1, 1): 0}[select]


TRUTH = {"dcvspg_mux2": mux2, "dpl_lu": logic_unit}


def assignments(names):
    count = len(names)
    return [{name: (index >> (count - 1 - position)) & 1 for position, name in enumerate(names)}
            for index in range(1 << count)]


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_side_states_toggle_z(cell):
    function = TRUTH[cell]
    cell_plan = plan(cell)

    expected = set()
    for variable in cell_plan.variables:
        others = [name for name in cell_plan.variables if name != variable]
        for side in assignments(others):
            low, high = function({**side, variable: 0}), function({**side, variable: 1})
            if low != high:
                expected.add((variable, frozenset(side.items()), high))

    found = [(state.variable, frozenset(state.side), state.rise_out)
             for state in cell_plan.states]
    assert len(found) == len(set(found))
    assert set(found) == expected

    for state in cell_plan.states:
        side = dict(state.side)
        assert function({**side, state.variable: 0}) == 1 - state.rise_out
        assert function({**side, state.variable: 1}) == state.rise_out


@pytest.mark.parametrize("cell", sorted(TRUTH))
def test_timing_senses(cell):
    function = TRUTH[cell]
    cell_plan = plan(cell)
    for variable in cell_plan.variables:
        others = [name for name in cell_plan.variables if name != variable]
        directions = {function({**side, variable: 1}) - function({**side, variable: 0})
                      for side in assignments(others)} - {0}
        expected = {frozenset({1}): "positive_unate",
                    frozenset({-1}): "negative_unate"}.get(frozenset(directions), "non_unate")
        assert cell_plan.sense(variable) == expected


def test_mux2_senses_by_name():
    cell_plan = plan("dcvspg_mux2")
    senses = {variable: cell_plan.sense(variable) for variable in cell_plan.variables}
    assert senses == {"S": "non_unate", "A": "positive_unate", "B": "positive_unate"}


def test_corners_read():
    corners = read_corners(CASES / "corners.toml")
    assert list(corners) == ["typ_test", "fast_test"]
    fast = corners["fast_test"]
    assert (fast.process, fast.vdd, fast.temp, fast.models) == ("ff", 1.32, -40.0, "mos_ff")


@pytest.mark.parametrize("name", [
    "corner_no_vdd.toml",
    "corner_bad_vdd.toml",
    "corner_unknown_process.toml",
    "corner_none.toml",
    "corner_garbled.toml",
    "absent.toml",
])
def test_bad_corner_files_fail(name):
    with pytest.raises(PlanError):
        read_corners(CASES / name)


def test_corner_single_table_fails():
    with pytest.raises(PlanError):
        read_corners(CASES / "corner_single_table.toml")


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

FIELD_VALUES = {"d": 3e-11, "s": 6e-11, "q_vdd": -4e-15, "q_pin": -5e-15, "q_pin_n": 8e-15}


def field_value(name, values=FIELD_VALUES):
    for prefix in ("q_vdd", "q_pin_n", "q_pin", "d", "s"):
        if name.startswith(prefix + "_"):
            return values[prefix]
    raise KeyError(name)


def synthetic_log(cell_plan, points):
    lines = ["Circuit: * synthetic", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
    lines += [f"L {index} 8.04779E-11" for index in range(len(cell_plan.legal_states()))]
    values = " ".join(f"{field_value(name):.6E}" for name in deck.field_names())
    for state in range(len(cell_plan.states)):
        for point in range(len(points)):
            lines.append(f"A {state} {point} {values}")
    return "\n".join(lines) + "\n"


def xor2_log():
    cell_plan = plan("dcvspg_xor2")
    points = [(0.015, 0.001), (0.015, 0.002)]
    return cell_plan, points, synthetic_log(cell_plan, points)


def test_read_run_good_log():
    cell_plan, points, text = xor2_log()
    run = read_run(text, cell_plan, points, "xor2")
    assert len(run.rows) == len(cell_plan.states) * len(points)
    assert run.leakage == {index: 8.04779e-11 for index in range(4)}
    row = run.rows[(3, 0.015, 0.002)]
    assert row["d_z_n_f"] == pytest.approx(3e-11)
    assert row["q_pin_n_r"] == pytest.approx(8e-15)


def replace_first(prefix, old, new):
    def change(lines):
        index = next(index for index, line in enumerate(lines) if line.startswith(prefix))
        lines[index] = lines[index].replace(old, new, 1)
        return lines
    return change


BAD_LOGS = {
    "ngspice error":   lambda lines: lines + ["Error: measure limited to tran, dc, sp, or ac "
                                              "analysis"],
    "unreadable arc":  replace_first("A 0 0", "6.000000E-11", "6.0E-1l"),
    "unreadable leak": replace_first("L 0", "8.04779E-11", "nan"),
    "sentinel value":  replace_first("A 1 1", "6.000000E-11", "9E+99"),
    "short arc line":  lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("A 2 0")
                                      else line for line in lines],
    "missing state":   lambda lines: [line for line in lines if not line.startswith("A 1 ")],
    "missing point":   lambda lines: [line for line in lines if not line.startswith("A 3 1 ")],
    "unknown state":   lambda lines: lines + [lines[-1].replace("A 3 1", "A 4 1", 1)],
}


@pytest.mark.parametrize("fault", sorted(BAD_LOGS))
def test_read_run_bad_log_fails(fault):
    cell_plan, points, text = xor2_log()
    lines = BAD_LOGS[fault](text.splitlines())
    assert "\n".join(lines) != text.rstrip("\n")
    with pytest.raises(TableError):
        read_run("\n".join(lines), cell_plan, points, "xor2")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

SLEWS = (0.03, 0.06)
LOADS = (0.001, 0.004)
LEAK  = 1e-7


def typical():
    return read_corners()[TYPICAL]


def synthetic_run(cell_plan):
    run = Run(leakage={index: LEAK for index in range(len(cell_plan.legal_states()))})
    defaults = {"d": 3e-11, "s": 6e-11, "q_vdd": -4e-15, "q_pin": 1.2e-15, "q_pin_n": 1.2e-15}
    for state in range(len(cell_plan.states)):
        for slew in SLEWS:
            for load in LOADS:
                row = {name: field_value(name, defaults) for name in deck.field_names()}
                # charges into the pin on its rising edge are negative
                row["q_pin_r"] = -row["q_pin_r"]
                row["q_pin_n_f"] = -row["q_pin_n_f"]
                run.rows[(state, slew, load)] = row
    return run


def set_all(run, state, values):
    for slew in SLEWS:
        for load in LOADS:
            run.rows[(state, slew, load)].update(values)


def z_arc(tables, variable):
    return next(arc for arc in tables.arcs if arc.variable == variable and arc.output == "Z")


# State 0 of dcvspg_xor2 is A at B=0, where Z follows A, and state 1 is A at B=1.
@pytest.mark.parametrize("first, second, delay, slew, worst", [
    ({"d_z_r": 50e-12, "s_z_r": 20e-12}, {"d_z_f": 30e-12, "s_z_f": 80e-12},
     0.05, 0.02, "B=0 rising"),
    ({"d_z_r": 50e-12, "s_z_r": 90e-12}, {"d_z_f": 70e-12, "s_z_f": 10e-12},
     0.07, 0.01, "B=1 falling"),
], ids=["state 0 slower", "state 1 slower"])
def test_build_takes_slowest_event(first, second, delay, slew, worst):
    cell_plan = plan("dcvspg_xor2")
    assert [state.label for state in cell_plan.states_of("A")] == ["B=0", "B=1"]
    run = synthetic_run(cell_plan)
    set_all(run, 0, first)
    set_all(run, 1, second)

    arc = z_arc(build(cell_plan, typical(), run), "A")
    assert arc.sense == "non_unate"
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            assert arc.delay["rise"][row][column] == pytest.approx(delay)
            assert arc.slew["rise"][row][column] == pytest.approx(slew)
            assert arc.worst["rise"][row][column] == worst


def test_build_energy_by_hand():
    cell_plan = plan("dcvspg_xor2")
    run = synthetic_run(cell_plan)
    set_all(run, 0, {"q_vdd_r": -10e-15})
    set_all(run, 1, {"q_vdd_f": -20e-15})

    # Z rises on state 0 rising (12 fJ drawn) and state 1 falling (24 fJ drawn).
    # Leakage over 2.1 ns at 100 nW is 0.21 fJ, the load takes C VDD^2 once per edge.
    energy = build(cell_plan, typical(), run).energy["A"]["rise"]
    assert energy[0][1] == pytest.approx(((12 + 24) / 2 - 0.21 - 5.76) * 1e-3)
    assert energy[0][0] == pytest.approx(((12 + 24) / 2 - 0.21 - 1.44) * 1e-3)


@pytest.mark.parametrize("first, second, expected", [
    ({"q_pin_r": -2.4e-15}, {"q_pin_r": -3.6e-15}, 0.003),
    ({"q_pin_r": -3.6e-15}, {"q_pin_r": -2.4e-15}, 0.003),
    ({"q_pin_r": -2.4e-15}, {"q_pin_f": 4.8e-15}, 0.004),
], ids=["state 1 larger", "state 0 larger", "falling edge larger"])
def test_build_capacitance_takes_largest(first, second, expected):
    cell_plan = plan("dcvspg_xor2")
    run = synthetic_run(cell_plan)
    set_all(run, 0, first)
    set_all(run, 1, second)

    # larger charges away from the smallest slew and the 1 fF load must be ignored
    run.rows[(0, SLEWS[1], LOADS[0])]["q_pin_r"] = -12e-15
    run.rows[(1, SLEWS[0], LOADS[1])]["q_pin_r"] = -12e-15

    capacitance = build(cell_plan, typical(), run).capacitance
    assert capacitance["A"] == pytest.approx(expected)
    assert capacitance["A_N"] == pytest.approx(0.001)


def test_build_missing_point_fails():
    cell_plan = plan("dcvspg_xor2")
    run = synthetic_run(cell_plan)
    del run.rows[(2, SLEWS[1], LOADS[1])]
    with pytest.raises(TableError):
        build(cell_plan, typical(), run)


def test_build_missing_leakage_fails():
    cell_plan = plan("dcvspg_xor2")
    run = synthetic_run(cell_plan)
    del run.leakage[3]
    with pytest.raises(TableError):
        build(cell_plan, typical(), run)


# ------------------------------------------------------------------------------
# Bends
# ------------------------------------------------------------------------------

def plane(slews, loads):
    return [[0.02 + 0.5 * slew + 10 * load for load in loads] for slew in slews]


def bend_tables(slews, loads, grid):
    flat = plane(slews, loads)
    arc = Arc("A", "Z", "positive_unate", {"rise": grid, "fall": flat},
              {"rise": flat, "fall": flat}, {})
    return CellTables("demo", TYPICAL, VDD, slews, loads, [arc], {}, {}, [])


def test_straight_table_adds_nothing():
    slews, loads = (0.01, 0.02, 0.04, 0.08), (0.001, 0.003, 0.007)
    assert bends(bend_tables(slews, loads, plane(slews, loads))) == ([], [])


# A step of 0.00526 ns off the line at 0.1 ns meets the 5 % limit. At 0.02 ns the 2 ps
# floor governs instead.
@pytest.mark.parametrize("low, step, added", [
    (0.05, 0.0053, [0.015, 0.025]),
    (0.05, 0.0052, []),
    (0.01, 0.00205, [0.015, 0.025]),
    (0.01, 0.00195, []),
], ids=["past 5 %", "inside 5 %", "past 2 ps", "inside 2 ps"])
def test_knee_limits(low, step, added):
    slews, loads = (0.01, 0.02, 0.03), (0.001, 0.002)
    column = [low, 2 * low + step, 3 * low]
    grid = [[value, value] for value in column]
    assert bends(bend_tables(slews, loads, grid)) == (added, [])

    # the same knee along the load axis
    transposed = bend_tables(loads, slews, [column, column])
    assert bends(transposed) == ([], added[:MOST_ADDED_LOADS])


def test_most_added_per_axis():
    assert MOST_ADDED_LOADS <= MOST_ADDED <= 3

    # a zigzag axis of MOST_ADDED + 2 points offers one midpoint more than the limit
    axis = tuple(0.01 * (index + 1) for index in range(MOST_ADDED + 2))
    grid = [[0.1 + 0.1 * ((row + column) % 2) for column in range(len(axis))]
            for row in range(len(axis))]
    slews, loads = bends(bend_tables(axis, axis, grid))
    midpoints = {round((low + high) / 2, 6) for low, high in zip(axis, axis[1:])}
    assert len(midpoints) == MOST_ADDED + 1
    assert len(slews) == MOST_ADDED and set(slews) <= midpoints
    assert len(loads) == MOST_ADDED_LOADS and set(loads) <= midpoints


def two_bumps(first, second):
    """Column 0 bumped at slew index 1, column 1 at index 3, on lines of 0.1 ns per step."""
    slews, loads = (0.01, 0.02, 0.03, 0.04, 0.05), (0.001, 0.002)
    grid = [[0.1 * (index + 1), 0.1 * (index + 1)] for index in range(5)]
    grid[1][0] += first
    grid[3][1] += second
    return bends(bend_tables(slews, loads, grid))


# Both bumps and index 2 between them are bent. Largest first, the bump of 0.1 ns gives its
# two midpoints, then index 2 (0.05 ns off) and the small bump give theirs.
def test_larger_bend_first_low_index():
    order = [0.015, 0.025, 0.035, 0.045]
    assert two_bumps(0.1, 0.022) == (sorted(order[:MOST_ADDED]), [])


def test_larger_bend_first_high_index():
    order = [0.035, 0.045, 0.025, 0.015]
    assert two_bumps(0.012, 0.1) == (sorted(order[:MOST_ADDED]), [])


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

LIB_SLEWS = (0.01, 0.05, 0.2)
LIB_LOADS = (0.001, 0.004, 0.01)
RISE      = [[0.02, 0.03, 0.05], [0.04, 0.05, 0.08], [0.1, 0.12, 0.16]]


def demo_tables():
    corner = typical()
    other = [[value + 0.01 for value in row] for row in RISE]
    arcs = []
    for variable in ("A", "B"):
        for output in ("Z", "Z_N"):
            arcs.append(Arc(variable, output, "non_unate", {"rise": RISE, "fall": other},
                            {"rise": other, "fall": other}, {}))
    energy = {variable: {"rise": other, "fall": other} for variable in ("A", "B")}
    capacitance = {"A": 0.0021, "A_N": 0.0022, "B": 0.0023, "B_N": 0.0024}
    leakage = [(f"condition{index}", 8e-11) for index in range(4)]
    tables = CellTables("dcvspg_xor2", corner.name, corner.vdd, LIB_SLEWS, LIB_LOADS, arcs,
                        energy, capacitance, leakage)
    view = CellView(tables, 5.5, ("A", "B"), frozenset({1, 2}), 0.6, LIB_LOADS[-1])
    return library_text(corner, [view], "test_char")


def rise_table(library, output="Z", variable="A"):
    cell = library.one("cell", "dcvspg_xor2")
    pin = cell.one("pin", output)
    timing = next(group for group in pin.all("timing")
                  if group.attributes["related_pin"] == variable)
    return table(timing.one("cell_rise"), templates_of(library))


def test_liberty_round_trip():
    library = read(demo_tables())
    assert library.name == f"ebpass_{TYPICAL}"
    cell = library.one("cell", "dcvspg_xor2")
    assert float(cell.attributes["area"]) == 5.5
    assert float(cell.one("pin", "B_N").attributes["capacitance"]) == 0.0024
    assert cell.one("pin", "Z").attributes["function"] == "(!A&B)|(A&!B)"

    first, second, rows = rise_table(library)
    assert first == list(LIB_SLEWS) and second == list(LIB_LOADS)
    assert rows == RISE


# Fractions are 0.5 and 0.5 between points, 2 and 2 on the last intervals past the ends,
# and -0.25 on the first slew interval before its start.
@pytest.mark.parametrize("slew, load, expected", [
    (0.03, 0.0025, 0.035),
    (0.35, 0.016, 0.29),
    (0.0, 0.001, 0.015),
    (0.05, 0.004, 0.05),
], ids=["between", "past last", "before first", "on grid"])
def test_liberty_interpolate(slew, load, expected):
    first, second, rows = rise_table(read(demo_tables()))
    assert interpolate(first, second, rows, slew, load) == pytest.approx(expected)


def garble(text, fault):
    if fault == "unclosed group":
        return text.rstrip().removesuffix("}")
    if fault == "missing semicolon":
        return text.replace("area : 5.5;", "area : 5.5", 1)
    if fault == "unclosed string":
        return text.replace('related_pin : "A";', 'related_pin : "A;', 1)
    raise KeyError(fault)


@pytest.mark.parametrize("fault", ["unclosed group", "missing semicolon", "unclosed string"])
def test_liberty_garbled_fails(fault):
    text = demo_tables()
    garbled = garble(text, fault)
    assert garbled != text
    with pytest.raises(LibertyError):
        read(garbled)


def test_liberty_cut_short_fails():
    text = demo_tables()
    cut = text[:text.index("pin (Z)") + len("pin")]
    with pytest.raises(LibertyError):
        read(cut)


@pytest.mark.parametrize("old, new", [
    ('"0.02, 0.03, 0.05"', '"0.02, 0.03"'),
    ('"0.02, 0.03, 0.05"', '"0.02, 0.03, five"'),
], ids=["short row", "word in row"])
def test_liberty_bad_row_fails(old, new):
    text = demo_tables()
    assert old in text
    library = read(text.replace(old, new, 1))
    with pytest.raises(LibertyError):
        rise_table(library)


# ------------------------------------------------------------------------------
# Specify
# ------------------------------------------------------------------------------

def test_path_delays_by_hand():
    # Arc A sits at fractions 0.5 and 0.25 of the template, arc B at 0.5 and 0.5 of its own.
    delays = path_delays("demo_and", CASES / "small.lib")
    assert [(related, output) for related, output, _, _ in delays] == [("A", "Z"), ("B", "Z")]
    assert [delay[2:] for delay in delays] == [pytest.approx((0.045, 0.0375)),
                                              pytest.approx((0.105, 0.09))]


def test_path_delays_other_point():
    # a grid point of the template
    delays = path_delays("demo_and", CASES / "small.lib", slew=0.055, load=0.002)
    assert delays[0][2:] == pytest.approx((0.04, 0.05))


def test_path_delays_cell_not_there():
    assert path_delays("dcvspg_mux2", CASES / "small.lib") is None


@pytest.mark.parametrize("cell, name", [
    ("demo_and", "absent.lib"),
    ("demo_and", "garbled.lib"),
    ("demo_no_arcs", "small.lib"),
    ("demo_no_related", "small.lib"),
])
def test_path_delays_fail(cell, name):
    with pytest.raises(LibertyError):
        path_delays(cell, CASES / name)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def ngspice_run(folder, points):
    assert NETLIST.is_file(), f"{NETLIST} is missing; extract dcvspg_xor2 before the tests"
    cell_plan = plan("dcvspg_xor2")
    path = deck.write(cell_plan, typical(), NETLIST, folder / "arcs.sp", points)

    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" /
                                            "libs.tech" / "ngspice")
    environment["PDK"] = "ihp-sg13g2"
    environment["OMP_NUM_THREADS"] = "1"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    run = read_run(result.stdout, cell_plan, points, "dcvspg_xor2")
    return cell_plan, run


def check_ngspice_run(cell_plan, run):
    for row in run.rows.values():
        assert all(row[name] > 0 for name in deck.field_names() if name.startswith("d_"))
    tables = build(cell_plan, typical(), run)
    for variable in cell_plan.variables:
        arc = z_arc(tables, variable)
        assert all(0.005 <= value <= 0.5 for row in arc.slew["rise"] for value in row)


def test_ngspice_one_point(tmp_path):
    check_ngspice_run(*ngspice_run(tmp_path, [(0.015, 0.001)]))


def test_ngspice_two_points(tmp_path):
    check_ngspice_run(*ngspice_run(tmp_path, [(0.015, 0.001), (0.015, 0.002)]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def char(capsys, *arguments):
    code = cli.main(["char", *[str(argument) for argument in arguments]])
    errors = capsys.readouterr().err.splitlines()
    return code, errors


def no_library(*arguments, **options):
    raise AssertionError("characterisation started")


def test_char_unknown_cell(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(characterisation, "library", no_library)
    code, errors = char(capsys, "--cells", "nokit_cell", "--out", tmp_path / "lib")
    assert code == 2
    assert len(errors) == 1 and errors[0].startswith("ebpass: ") and "nokit_cell" in errors[0]


def test_char_unknown_corner(capsys, tmp_path):
    code, errors = char(capsys, "--cells", "dcvspg_xor2", "--corners", "nokit_corner",
                        "--out", tmp_path / "lib", "--runs", tmp_path / "runs", "--jobs", 1)
    assert code == 2
    assert len(errors) == 1 and errors[0].startswith("ebpass: ") and "nokit_corner" in errors[0]
    assert not (tmp_path / "runs").exists()


def test_char_unwritable_out(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(characterisation, "library", no_library)
    blocker = tmp_path / "file"
    blocker.write_text("")
    code, errors = char(capsys, "--cells", "dcvspg_xor2", "--out", blocker / "lib")
    assert code == 2
    assert len(errors) == 1 and errors[0].startswith("ebpass: ")


# ------------------------------------------------------------------------------
# Load limit
# ------------------------------------------------------------------------------

def limit_tables(rows):
    """One arc per row of transitions at the fastest input, over loads 1, 2 and 4 fF."""
    loads = (0.001, 0.002, 0.004)
    arcs = []
    for row in rows:
        grid = [list(row), [value * 2 for value in row]]
        arcs.append(Arc("A", "Z", "positive_unate", {"rise": grid, "fall": grid},
                        {"rise": grid, "fall": [[0.01] * 3, [0.01] * 3]}, {}))
    return CellTables("demo", TYPICAL, VDD, (0.005, 0.6), loads, arcs, {}, {}, [])


def test_max_load_within_transition_is_last_load():
    assert max_load(limit_tables([(0.1, 0.2, 0.59)]), 0.6) == 0.004


def test_max_load_just_past_transition_is_cut():
    # 0.61 ns at 4 fF crosses 0.6 ns at 3.95 fF
    assert max_load(limit_tables([(0.1, 0.2, 0.61)]), 0.6) == pytest.approx(0.00395)


def test_max_load_takes_the_least_in_both_orders():
    # 0.5 ns at 2 fF and 0.7 ns at 4 fF cross 0.6 ns at 3 fF
    slower, faster = (0.1, 0.5, 0.7), (0.1, 0.2, 0.61)
    assert max_load(limit_tables([slower, faster]), 0.6) == pytest.approx(0.003)
    assert max_load(limit_tables([faster, slower]), 0.6) == pytest.approx(0.003)


def test_max_load_past_transition_at_least_load_fails():
    with pytest.raises(TableError):
        max_load(limit_tables([(0.61, 0.7, 0.8)]), 0.6)


def test_corner_by_name():
    from ebpass.char.plan import corner

    assert corner("typ_1p20V_25C").vdd == pytest.approx(1.2)
    with pytest.raises(PlanError):
        corner("nokit_corner")
