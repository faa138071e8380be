# ------------------------------------------------------------------------------
# test_second_opinion.py  Hand energy and slew against the Liberty
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from ebpass.char import second
from ebpass.char.plan import read_corners
from ebpass.char.second import (LIMIT, Comparison, Curve, SecondError, compare_energy,
                                compare_slew, energy_hand, failures, load_library,
                                parse_library, pass_level, read_netlist, slew_hand, stronger,
                                transition)
from ebpass.views.liberty import numbers, templates_of

ROOT       = Path(__file__).parents[1]
LIBERTY    = ROOT / "lib" / "ebpass_typ_1p20V_25C.lib"
EXTRACTED  = ROOT / "build" / "extracted"
TYPICAL    = "typ_1p20V_25C"
ENERGY     = "dcvspg_xor2_x2"
SLEW_CELLS = ("dcvspg_xor2_x2", "dcvspg_xor2")
VDD        = 1.2


def typical():
    return read_corners()[TYPICAL]


def netlist(cell):
    return read_netlist(EXTRACTED / f"{cell}.spice", cell)


@pytest.fixture(scope="module")
def liberty_text():
    return LIBERTY.read_text()


@pytest.fixture(scope="module")
def energy(tmp_path_factory):
    return energy_hand(netlist(ENERGY), typical(), tmp_path_factory.mktemp("energy"))


@pytest.fixture(scope="module")
def slews(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slew")
    return {cell: slew_hand(netlist(cell), typical(), folder / cell) for cell in SLEW_CELLS}


def power_group(library, cell=ENERGY, variable="A"):
    pin = library.one("cell", cell).one("pin", "Z")
    return next(group for group in pin.all("internal_power")
                if group.attributes["related_pin"] == variable)


def timing_group(library, cell, variable="A"):
    pin = library.one("cell", cell).one("pin", "Z")
    return next(group for group in pin.all("timing")
                if group.attributes["related_pin"] == variable)


def rewrite(library, group, change):
    """Every value of a table through change(value, load in pF)."""
    loads = numbers(templates_of(library)[group.name].complex["index_2"][0][0])
    rows = [numbers(row) for row in group.complex["values"][0]]
    group.complex["values"] = [[", ".join(f"{change(value, load):.6g}"
                                          for value, load in zip(row, loads)) for row in rows]]


def swap(group, first, other):
    for table in group.groups:
        if table.kind in (first, other):
            table.kind = other if table.kind == first else first


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.0, LIMIT * 0.999, 1 / LIMIT * 1.001])
def test_inside_the_limit_passes(ratio):
    assert Comparison("case", 10.0, 10.0 * ratio, "fJ").passed


@pytest.mark.parametrize("ratio", [LIMIT * 1.001, 1 / (LIMIT * 1.001), 2.0, 0.5])
def test_just_past_the_limit_fails(ratio):
    assert not Comparison("case", 10.0, 10.0 * ratio, "fJ").passed


@pytest.mark.parametrize("hand, liberty", [(0.0, 1.0), (1.0, 0.0), (1.0, -1.0), (-1.0, -1.0),
                                           (math.nan, 1.0), (1.0, math.inf)])
def test_zero_negative_or_missing_value_fails(hand, liberty):
    assert not Comparison("case", hand, liberty, "fJ").passed


# ------------------------------------------------------------------------------
# Hand calculation steps
# ------------------------------------------------------------------------------

VOLTS = tuple(round(0.1 * index, 1) for index in range(13))


def test_stronger_takes_the_larger_current_in_both_orders():
    first = Curve((0.0, 0.5, 1.0), (1e-6, 5e-6, 2e-6))
    other = Curve((0.0, 0.5, 1.0), (3e-6, 4e-6, 6e-6))
    assert stronger(first, other).amperes == (3e-6, 5e-6, 6e-6)
    assert stronger(other, first).amperes == (3e-6, 5e-6, 6e-6)


def test_stronger_on_different_sweeps_fails():
    with pytest.raises(SecondError):
        stronger(Curve((0.0, 1.0), (1.0, 1.0)), Curve((0.0, 1.2), (1.0, 1.0)))


def test_pass_level_solves_v_plus_vth():
    curve = Curve(VOLTS, (1e-4,) * len(VOLTS), tuple(0.5 + 0.05 * volts for volts in VOLTS))
    assert pass_level(curve, VDD) == pytest.approx(0.7 / 1.05, abs=1e-6)


@pytest.mark.parametrize("vth", [(), (-0.1,) * 13, (1.5,) * 13])
def test_pass_level_without_a_crossing_fails(vth):
    with pytest.raises(SecondError):
        pass_level(Curve(VOLTS, (1e-4,) * len(VOLTS), vth), VDD)


def test_transition_of_a_constant_current():
    curve = Curve(VOLTS, (1e-4,) * len(VOLTS))
    assert transition(curve, 10e-15, VDD) == pytest.approx(10e-15 * 0.6 * VDD / 1e-4)


def test_transition_of_a_drive_that_stops_fails():
    amperes = tuple(1e-4 if volts < 0.5 else 0.0 for volts in VOLTS)
    with pytest.raises(SecondError):
        transition(Curve(VOLTS, amperes), 10e-15, VDD)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SecondError):
        load_library(tmp_path / "absent.lib")


def test_garbled_liberty_fails(liberty_text):
    with pytest.raises(SecondError):
        parse_library(liberty_text[:len(liberty_text) // 2])


def test_liberty_without_the_cell_fails(liberty_text, energy):
    library = parse_library(liberty_text.replace(f"cell ({ENERGY})", "cell (renamed)"))
    with pytest.raises(SecondError):
        compare_energy(energy, library)


def test_table_without_values_fails(liberty_text, energy):
    library = parse_library(liberty_text)
    del power_group(library).one("rise_power").complex["values"]
    with pytest.raises(SecondError):
        compare_energy(energy, library)


def test_garbled_max_capacitance_fails(liberty_text, slews):
    library = parse_library(liberty_text)
    library.one("cell", "dcvspg_xor2").one("pin", "Z").attributes["max_capacitance"] = "16f"
    with pytest.raises(SecondError):
        compare_slew(slews["dcvspg_xor2"], library)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SecondError):
        read_netlist(tmp_path / "absent.spice", ENERGY)


@pytest.mark.parametrize("change", [
    lambda text: re.sub(r"^(X\S+ .*?) sg13_lv_nmos", r"\1", text, count=1, flags=re.M),
    lambda text: re.sub(r"^(C\S+ \S+ \S+) \S+", r"\1 2.69x", text, count=1, flags=re.M),
    lambda text: text.replace(".ends dcvspg_xor2_x2", ""),
    lambda text: text.replace(".subckt dcvspg_xor2_x2", ".subckt other"),
    lambda text: text.replace("w=0.65u", "w=abc", 1),
])
def test_garbled_netlist_fails(tmp_path, change):
    text = (EXTRACTED / f"{ENERGY}.spice").read_text()
    garbled = change(text)
    assert garbled != text
    path = tmp_path / "garbled.spice"
    path.write_text(garbled)
    with pytest.raises(SecondError):
        read_netlist(path, ENERGY)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SecondError):
        energy_hand(netlist(ENERGY), typical(), tmp_path / "runs")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SecondError):
        slew_hand(netlist("dcvspg_xor2"), typical(), tmp_path / "runs")


# ------------------------------------------------------------------------------
# Against the committed Liberty
# ------------------------------------------------------------------------------

def test_committed_liberty_is_there():
    assert LIBERTY.is_file(), f"no committed Liberty at {LIBERTY}"


def test_energy_agrees(liberty_text, energy):
    comparisons = compare_energy(energy, parse_library(liberty_text))
    assert not failures(comparisons), "\n".join(comparison.line() for comparison in comparisons)


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_energy_at_the_limit(liberty_text, energy, share, passes):
    library = parse_library(liberty_text)
    value = energy.internal("rise") * 1e12 * LIMIT * share
    rewrite(library, power_group(library).one("rise_power"), lambda _, load: value)
    assert (not failures(compare_energy(energy, library))) == passes


ENERGY_FAULTS = {
    "doubled":          {"rise_power": lambda value, load: value * 2,
                         "fall_power": lambda value, load: value * 2},
    "halved":           {"rise_power": lambda value, load: value / 2,
                         "fall_power": lambda value, load: value / 2},
    "load taken twice": {"rise_power": lambda value, load: value - load * VDD ** 2,
                         "fall_power": lambda value, load: value - load * VDD ** 2},
    "load never taken": {"rise_power": lambda value, load: value + load * VDD ** 2,
                         "fall_power": lambda value, load: value + load * VDD ** 2},
    "load on one edge": {"rise_power": lambda value, load: value - load * VDD ** 2,
                         "fall_power": lambda value, load: value + load * VDD ** 2},
}


@pytest.mark.parametrize("fault", sorted(ENERGY_FAULTS))
def test_energy_fault_fails(liberty_text, energy, fault):
    library = parse_library(liberty_text)
    group = power_group(library)
    for kind, change in ENERGY_FAULTS[fault].items():
        rewrite(library, group.one(kind), change)
    assert failures(compare_energy(energy, library))


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the two halves of dcvspg_xor2_x2 mirror each other, so rise_power "
                          "and fall_power differ by 3 % and the hand values by under 1 %")
def test_energy_swapped_rise_and_fall_fails(liberty_text, energy):
    library = parse_library(liberty_text)
    swap(power_group(library), "rise_power", "fall_power")
    assert failures(compare_energy(energy, library))


@pytest.mark.parametrize("cell", SLEW_CELLS)
def test_slew_at_max_capacitance_agrees(liberty_text, slews, cell):
    comparisons = compare_slew(slews[cell], parse_library(liberty_text))
    assert not failures(comparisons), "\n".join(comparison.line() for comparison in comparisons)


@pytest.mark.parametrize("cell", SLEW_CELLS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_slew_scaled_fails(liberty_text, slews, cell, factor):
    library = parse_library(liberty_text)
    group = timing_group(library, cell)
    for kind in ("rise_transition", "fall_transition"):
        rewrite(library, group.one(kind), lambda value, load: value * factor)
    assert failures(compare_slew(slews[cell], library))


@pytest.mark.parametrize("cell", [
    pytest.param("dcvspg_xor2_x2", marks=pytest.mark.xfail(
        strict=True, raises=AssertionError,
        reason="the output inverter of dcvspg_xor2_x2 is balanced, so its rise and fall "
               "transitions differ by 3 %")),
    "dcvspg_xor2",
])
def test_slew_swapped_rise_and_fall_fails(liberty_text, slews, cell):
    library = parse_library(liberty_text)
    swap(timing_group(library, cell), "rise_transition", "fall_transition")
    assert failures(compare_slew(slews[cell], library))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_refuses_a_missing_liberty(tmp_path, capsys):
    assert second.main(["--liberty", str(tmp_path / "absent.lib"), "--corner", TYPICAL,
                        "--runs", str(tmp_path / "runs")]) == 2
    assert capsys.readouterr().err.startswith("second: cannot read the Liberty")


def test_command_refuses_an_unknown_corner(tmp_path, capsys):
    assert second.main(["--liberty", str(LIBERTY), "--corner", "nocorner",
                        "--runs", str(tmp_path / "runs")]) == 2
    assert "unknown corner" in capsys.readouterr().err
