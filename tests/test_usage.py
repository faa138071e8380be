# ------------------------------------------------------------------------------
# test_usage.py  Usage rule of the library cells
# ------------------------------------------------------------------------------

import math

import pytest

from ebpass.char import usage
from ebpass.char.usage import (CELL_NAMES, DRIVER_RESISTANCE, LEAST_DRIVER, LEAST_LOAD,
                               MAX_LOAD, OTHER_LOAD_RATIO, UsageError, check, describe)

DIRECT = ("dcvspg_xor2", "dcvspg_mux2", "dcvspg_fa_sum", "dcvspg_fa_carry")
JUST   = 1e-3


def strongest():
    return min(DRIVER_RESISTANCE, key=DRIVER_RESISTANCE.get)


def drivers_of(cell, driver=None):
    """Every pass pin of the cell on one driver, the strongest by default."""
    return {pin: driver or strongest() for pin in usage.pass_pins(cell)}


def loads_of(z, z_n):
    return {"Z": z, "Z_N": z_n}


def next_weaker(driver):
    """Known driver just weaker than the given one, or None."""
    weaker = [name for name, value in DRIVER_RESISTANCE.items()
              if value > DRIVER_RESISTANCE[driver]]
    return min(weaker, key=DRIVER_RESISTANCE.get) if weaker else None


# ------------------------------------------------------------------------------
# Coverage of the rule table
# ------------------------------------------------------------------------------

def test_every_cell_has_a_rule():
    assert set(MAX_LOAD) == set(CELL_NAMES) == set(LEAST_DRIVER) == set(LEAST_LOAD)
    assert set(OTHER_LOAD_RATIO) == set(DIRECT)
    for cell in CELL_NAMES:
        assert set(LEAST_DRIVER[cell]) == set(usage.pass_variables(cell))
        assert all(driver in DRIVER_RESISTANCE for driver in LEAST_DRIVER[cell].values())


def test_pass_inputs_follow_the_pin_roles():
    assert usage.pass_variables("dcvspg_xor2") == ("A",)
    assert usage.pass_variables("dcvspg_mux2_x2") == ("A", "B")
    assert usage.pass_variables("dcvspg_fa_carry") == ("A",)
    assert usage.pass_variables("dpl_lu") == ("A", "S0", "S1")


# ------------------------------------------------------------------------------
# Output loads
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELL_NAMES)
def test_max_load_just_inside_passes(cell):
    limit = MAX_LOAD[cell]
    assert check(cell, loads_of(limit, limit), drivers_of(cell)) == []


@pytest.mark.parametrize("cell", CELL_NAMES)
@pytest.mark.parametrize("heavier", ["Z", "Z_N"])
def test_max_load_just_past_fails(cell, heavier):
    limit = MAX_LOAD[cell]
    loads = {"Z": limit, "Z_N": limit}
    loads[heavier] = limit * (1 + JUST)
    broken = check(cell, loads, drivers_of(cell))
    assert any(line.startswith(f"{heavier} carries") and "max_capacitance" in line
               for line in broken), broken


@pytest.mark.parametrize("cell", DIRECT)
@pytest.mark.parametrize("heavier", ["Z", "Z_N"])
@pytest.mark.parametrize("lighter_load", [0.002, 0.01])
def test_other_load_band_edge(cell, heavier, lighter_load):
    ratio = OTHER_LOAD_RATIO[cell]["Z"]
    lighter = "Z_N" if heavier == "Z" else "Z"
    inside = {lighter: lighter_load, heavier: lighter_load * ratio * (1 - JUST)}
    past = {lighter: lighter_load, heavier: lighter_load * ratio * (1 + JUST)}
    assert check(cell, inside, drivers_of(cell)) == []
    broken = check(cell, past, drivers_of(cell))
    assert broken and all("band" in line for line in broken), broken


@pytest.mark.parametrize("cell", DIRECT)
def test_light_loads_count_as_the_least_table_load(cell):
    floor = LEAST_LOAD[cell]
    ratio = OTHER_LOAD_RATIO[cell]["Z"]
    assert check(cell, loads_of(0.0, floor * ratio * (1 - JUST)), drivers_of(cell)) == []
    assert check(cell, loads_of(floor * ratio * (1 + JUST), 0.0), drivers_of(cell)) != []


@pytest.mark.parametrize("cell", [cell for cell in CELL_NAMES if cell not in DIRECT])
def test_buffered_outputs_take_any_split(cell):
    assert check(cell, loads_of(MAX_LOAD[cell], 0.0), drivers_of(cell)) == []
    assert check(cell, loads_of(0.0, MAX_LOAD[cell]), drivers_of(cell)) == []


# ------------------------------------------------------------------------------
# Pass-input drivers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELL_NAMES)
def test_least_driver_passes(cell):
    drivers = {pin: LEAST_DRIVER[cell][pin.removesuffix("_N")]
               for pin in usage.pass_pins(cell)}
    load = MAX_LOAD[cell]
    assert check(cell, loads_of(load, load), drivers) == []


@pytest.mark.parametrize("cell", CELL_NAMES)
@pytest.mark.parametrize("rail", ["", "_N"])
def test_next_weaker_driver_fails_on_either_rail(cell, rail):
    load = MAX_LOAD[cell]
    for variable, least in LEAST_DRIVER[cell].items():
        weaker = next_weaker(least)
        if weaker is None:
            continue
        drivers = drivers_of(cell)
        drivers[variable + rail] = weaker
        broken = check(cell, loads_of(load, load), drivers)
        assert len(broken) == 1 and broken[0].startswith(f"{variable + rail} is driven by "
                                                          f"{weaker}"), broken


@pytest.mark.parametrize("cell", CELL_NAMES)
def test_unbuffered_output_never_drives_a_pass_input(cell):
    drivers = drivers_of(cell)
    pin = usage.pass_pins(cell)[0]
    drivers[pin] = "dcvspg_xor2"
    broken = check(cell, loads_of(MAX_LOAD[cell], MAX_LOAD[cell]), drivers)
    assert broken == [f"{pin} is driven by dcvspg_xor2, an unbuffered DCVSPG output, which "
                      f"drives gates only (family rule 1)"]


def test_control_inputs_take_any_known_driver():
    drivers = drivers_of("dcvspg_fa_carry")
    drivers.update({"B": "dcvspg_fa_carry", "B_N": "dcvspg_fa_carry", "CI": "sg13g2_inv_1"})
    assert check("dcvspg_fa_carry", loads_of(0.004, 0.004), drivers) == []


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

def test_unknown_cell_is_refused():
    with pytest.raises(UsageError, match="nokit_cell"):
        check("nokit_cell", loads_of(0.001, 0.001), {})
    with pytest.raises(UsageError, match="nokit_cell"):
        describe("nokit_cell")


@pytest.mark.parametrize("loads", [
    {"Z": 0.001},
    {"Z_N": 0.001},
    {},
    {"Z": 0.001, "Z_N": 0.001, "Y": 0.001},
])
def test_missing_or_unknown_output_is_refused(loads):
    with pytest.raises(UsageError):
        check("dcvspg_xor2", loads, drivers_of("dcvspg_xor2"))


@pytest.mark.parametrize("value", [-1e-6, "2f", None, math.nan, math.inf, True, [0.001]])
@pytest.mark.parametrize("output", ["Z", "Z_N"])
def test_garbled_load_is_refused(value, output):
    loads = loads_of(0.001, 0.001)
    loads[output] = value
    with pytest.raises(UsageError):
        check("dcvspg_mux2", loads, drivers_of("dcvspg_mux2"))


def test_missing_pass_driver_is_refused():
    drivers = drivers_of("dcvspg_mux2")
    del drivers["B_N"]
    with pytest.raises(UsageError, match="B_N"):
        check("dcvspg_mux2", loads_of(0.001, 0.001), drivers)


@pytest.mark.parametrize("pin, driver", [
    ("A", "nokit_buf"),
    ("A", None),
    ("C", "sg13g2_buf_8"),
    ("Z", "sg13g2_buf_8"),
])
def test_unknown_pin_or_driver_is_refused(pin, driver):
    drivers = drivers_of("dcvspg_xor2")
    drivers[pin] = driver
    with pytest.raises(UsageError):
        check("dcvspg_xor2", loads_of(0.001, 0.001), drivers)


def test_loads_and_drivers_must_be_mappings():
    with pytest.raises(UsageError):
        check("dcvspg_xor2", [0.001, 0.001], drivers_of("dcvspg_xor2"))
    with pytest.raises(UsageError):
        check("dcvspg_xor2", loads_of(0.001, 0.001), ["sg13g2_buf_8"])


# ------------------------------------------------------------------------------
# Datasheet sentences
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELL_NAMES)
def test_describe_states_every_limit(cell):
    lines = describe(cell)
    text = " ".join(lines)
    assert all(line.endswith(".") and line[0].isupper() for line in lines)
    assert usage.fF(MAX_LOAD[cell]) in text
    for variable, driver in LEAST_DRIVER[cell].items():
        assert f"pass input {variable} " in text and driver in text
    if cell in OTHER_LOAD_RATIO:
        assert f"{OTHER_LOAD_RATIO[cell]['Z']:g} times" in text


# ------------------------------------------------------------------------------
# Study scripts
# ------------------------------------------------------------------------------

import sys  # noqa: E402
from pathlib import Path  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "usage"))

import common  # noqa: E402
import drivers  # noqa: E402
import other_load  # noqa: E402
import rule  # noqa: E402
from common import StudyError  # noqa: E402


@pytest.mark.parametrize("reference, inside, past", [
    (0.1, 0.105 - 1e-9, 0.105 + 1e-9),
    (0.02, 0.022 - 1e-9, 0.022 + 1e-9),
])
def test_tolerance_edges_both_ways(reference, inside, past):
    below_inside, below_past = 2 * reference - inside, 2 * reference - past
    assert common.within(inside, reference) and common.within(below_inside, reference)
    assert not common.within(past, reference) and not common.within(below_past, reference)
    assert common.excess(inside, reference) < 0 < common.excess(past, reference)


def band_row(own, other, delay, equal=0.1, transition=0.05, equal_transition=0.05):
    return {"own": own, "other": other, "delay": delay, "equal_delay": equal,
            "transition": transition, "equal_transition": equal_transition,
            "delay_ok": common.within(delay, equal),
            "transition_ok": common.within(transition, equal_transition)}


@pytest.mark.parametrize("heavier_first", [True, False])
def test_other_load_band_stops_at_the_first_miss(heavier_first):
    rows = [band_row(0.01, 0.0105, 0.104), band_row(0.01, 0.01 / 1.05, 0.096),
            band_row(0.01, 0.011, 0.104), band_row(0.01, 0.01 / 1.1, 0.094)]
    if not heavier_first:
        rows.reverse()
    difference, ratio = other_load.band(rows)
    assert ratio == pytest.approx(1.05)
    assert difference == pytest.approx(0.0005, abs=1e-9)


def test_other_load_band_counts_a_transition_miss():
    rows = [band_row(0.01, 0.0105, 0.1, transition=0.06)]
    assert other_load.band(rows) == (0.0, 1.0)


def test_other_load_deck_refuses_a_changed_characterisation_deck(monkeypatch, tmp_path):
    from ebpass.char.plan import plan, read_corners

    monkeypatch.setattr(other_load.deck, "arc_lines",
                        lambda *arguments: ["let count = 1", "alter cz = loads[k]"])
    with pytest.raises(StudyError, match="Z_N loads"):
        other_load.write_deck(plan("dcvspg_xor2"), read_corners()["typ_1p20V_25C"],
                              tmp_path / "cell.spice", tmp_path / "deck.sp",
                              [(0.005, 0.001, 0.002)])


class FakeRun:
    def __init__(self, rows):
        self.rows = rows


@pytest.mark.parametrize("slow_state", [0, 1])
def test_other_load_takes_the_slowest_side_state(slow_state):
    from ebpass.char.plan import plan

    cell_plan = plan("dcvspg_xor2")
    numbers = [number for number, state in enumerate(cell_plan.states) if state.variable == "A"]
    rows = {}
    for position, number in enumerate(numbers):
        delay = 0.2e-9 if position == slow_state else 0.1e-9
        rows[(number, 0.005, 0.001, 0.002)] = {f"{kind}_{node}_{edge}": delay
                                              for kind in ("d", "s") for node in ("z", "z_n")
                                              for edge in ("r", "f")}
    found = other_load.worst(cell_plan, FakeRun(rows), "Z", "A", "rise", 0.005, 0.001, 0.002)
    assert found == (0.2e-9, 0.2e-9)


def driver_line(kind, slew, tag, values):
    return f"{kind} {slew} {tag} " + " ".join(str(value) for value in values)


def driver_case():
    found = [("0_0_0", drivers.DriverState("", (), False), None, 0.001)]
    references = [("r0", drivers.DriverState("", (), False))]
    lines = []
    for slew in range(len(drivers.INPUT_SLEWS)):
        lines.append(driver_line("M", slew, "0_0_0", [1e-11] * len(drivers.FIELDS)))
        lines.append(driver_line("R", slew, "r0", [1e-11] * len(drivers.REFERENCE_FIELDS)))
    return found, references, lines


def test_driver_log_reads_a_whole_run():
    found, references, lines = driver_case()
    values = drivers.read_log("\n".join(lines), found, references, "case")
    assert len(values) == 2 * len(drivers.INPUT_SLEWS)


@pytest.mark.parametrize("change", ["drop", "garble", "unset", "error", "unknown", "kind"])
def test_driver_log_refuses_missing_or_garbled_lines(change):
    found, references, lines = driver_case()
    if change == "drop":
        lines.pop()
    elif change == "garble":
        lines[0] = lines[0].replace("1e-11", "1e-11x", 1)
    elif change == "unset":
        lines[0] = lines[0].replace("1e-11", str(drivers.UNSET), 1)
    elif change == "error":
        lines.append("Error: no such vector")
    elif change == "unknown":
        lines[0] = lines[0].replace("0_0_0", "9_9_9")
    else:
        lines[0] = "R" + lines[0][1:]
    with pytest.raises(StudyError):
        drivers.read_log("\n".join(lines), found, references, "case")


@pytest.mark.parametrize("slow_first", [True, False])
def test_driver_reference_takes_the_slowest_driver_state(slow_first):
    references = [("r0", drivers.DriverState("", (), False)),
                  ("r1", drivers.DriverState("", (), True))]
    fast = dict.fromkeys(drivers.REFERENCE_FIELDS, 1e-11)
    slow = dict.fromkeys(drivers.REFERENCE_FIELDS, 3e-11)
    values = {(0, "r0"): slow if slow_first else fast, (0, "r1"): fast if slow_first else slow}
    arrival, transition = drivers.driver_reference(references, values, 0)
    assert set(arrival) == {("true", "rise"), ("true", "fall"), ("complement", "rise"),
                            ("complement", "fall")}
    assert all(value == pytest.approx(0.03) for value in arrival.values())
    assert all(value == pytest.approx(0.03) for value in transition.values())


@pytest.mark.parametrize("slow_first", [True, False])
def test_driver_measured_worst_takes_the_slowest_instance(slow_first):
    from ebpass.char.plan import plan

    states = plan("dcvspg_mux2").states_of("A")
    found = [("a", drivers.DriverState("", (), False), states[0], 0.001),
             ("b", drivers.DriverState("", (), False), states[1], 0.001)]
    fast = dict.fromkeys(drivers.FIELDS, 1e-11)
    slow = dict.fromkeys(drivers.FIELDS, 4e-11)
    values = {(0, "a"): slow if slow_first else fast, (0, "b"): fast if slow_first else slow}
    worst = drivers.measured_worst(found, values, 0, 0.001)
    assert worst and all(value == pytest.approx(0.04) for value in worst.values())


def test_edges_of_every_sense_and_a_garbled_one():
    assert drivers.edges_of("positive_unate", "rise") == ("rise",)
    assert drivers.edges_of("negative_unate", "rise") == ("fall",)
    assert drivers.edges_of("non_unate", "fall") == ("rise", "fall")
    with pytest.raises(StudyError):
        drivers.edges_of("unate", "rise")


def figures(late, outside=None):
    side = dict(zip(rule.SIDES, (late, 0.0, 0.0, late if outside is None else outside, 0.0,
                                 0.0)))
    return {kind: side for kind in rule.KINDS}


@pytest.mark.parametrize("failing_corner", ["typ", "slow"])
def test_least_driver_stops_below_the_first_failure_at_any_corner(failing_corner):
    strength = {"strong": 0.2, "middle": 0.4, "weak": 0.8, "weakest": 1.6}
    good, bad = figures(-0.5), figures(0.5)
    cases = {"typ": {"strong": good, "middle": good, "weak": good, "weakest": good},
             "slow": {"strong": good, "middle": good, "weak": good, "weakest": good}}
    cases[failing_corner]["weak"] = bad
    assert rule.least_driver(cases, strength) == "middle"


def test_least_driver_skips_past_a_stronger_failure():
    strength = {"strong": 0.2, "weak": 0.8}
    cases = {"typ": {"strong": figures(0.01), "weak": figures(-1.0)}}
    assert rule.least_driver(cases, strength) is None


def test_least_driver_sides():
    strength = {"only": 1.0}
    pessimistic = {"typ": {"only": figures(-3.0, outside=4.0)}}
    assert rule.least_driver(pessimistic, strength) == "only"
    assert rule.least_driver(pessimistic, strength, "outside") is None
    with pytest.raises(StudyError):
        rule.least_driver({"typ": {"other": figures(-1.0)}}, strength)


@pytest.mark.parametrize("better_first", [True, False])
def test_closest_driver_takes_the_least_worst_miss(better_first):
    better = {"typ": figures(0.0, outside=-1.0), "slow": figures(0.0, outside=0.5)}
    worse = {"typ": figures(0.0, outside=-3.0), "slow": figures(0.0, outside=0.7)}
    names = ("one", "two") if better_first else ("two", "one")
    cases = {corner: {names[0]: better[corner], names[1]: worse[corner]}
             for corner in ("typ", "slow")}
    assert rule.closest(cases)[:2] == (names[0], 0.5)


@pytest.mark.parametrize("tighter", ["typ", "slow"])
def test_band_takes_the_tightest_own_load_and_corner(tighter):
    loose = {"dcvspg_xor2": {"limit": rule.SLEW_LIMIT, "reach": {0.001: 1.3, 0.011: 1.15}}}
    tight = {"dcvspg_xor2": {"limit": rule.SLEW_LIMIT, "reach": {0.001: 1.3, 0.011: 1.1}}}
    ratios = {"typ": tight if tighter == "typ" else loose,
              "slow": tight if tighter == "slow" else loose}
    assert rule.band(ratios, ["dcvspg_xor2"]) == {"dcvspg_xor2": 1.1}
    with pytest.raises(StudyError):
        rule.band(ratios, ["dcvspg_mux2"])
    other_limit = {"typ": {"dcvspg_xor2": {"limit": 0.6, "reach": {0.001: 1.3}}}}
    with pytest.raises(StudyError):
        rule.band(other_limit, ["dcvspg_xor2"])


@pytest.mark.parametrize("lower, upper, reach", [
    ("1.000", "1.500", 1.5),
    ("0.870", "1.000", 1 / 0.87),
    ("0.909", "1.100", 1.1),
    ("0.870", "1.143", 1.143),
])
def test_band_reader_takes_the_nearer_side(tmp_path, lower, upper, reach):
    path = tmp_path / "record.txt"
    path.write_text("# Generated by a test. Do not edit.\n"
                    "band dcvspg_xor2 up to 300 ps: header\n"
                    f"  own     7  other      6 to   8.05  ratio {lower} to {upper}  worst "
                    "delay change  4.99 %\n")
    found = rule.read_ratios(path)
    assert found["dcvspg_xor2"]["limit"] == pytest.approx(0.3)
    assert found["dcvspg_xor2"]["reach"][0.007] == pytest.approx(reach)


@pytest.mark.parametrize("reader, body", [
    (rule.read_strength, "drive resistance\n  sg13g2_inv_1 2.87x\n"),
    (rule.read_strength, "drive resistance\n"),
    (rule.read_ratios, "band dcvspg_xor2 up to 300 ps: header\n  own 7 other 6 to 8\n"),
    (rule.read_ratios, "cell dcvspg_xor2: nothing\n"),
    (rule.read_drivers, "Figures: header\n  dcvspg_xor2 A sg13g2_inv_1" + " 1.0" * 23 + "\n"),
    (rule.read_drivers, "Figures: header\n"),
])
def test_record_readers_refuse_garbled_or_empty_records(tmp_path, reader, body):
    path = tmp_path / "record.txt"
    path.write_text("# Generated by a test. Do not edit.\n" + body)
    with pytest.raises(StudyError):
        reader(path)
    path.write_text(body)
    with pytest.raises(StudyError):
        reader(path)
    with pytest.raises(StudyError):
        reader(tmp_path / "missing.txt")


# ------------------------------------------------------------------------------
# Rule numbers against the committed study records
# ------------------------------------------------------------------------------

def test_rule_numbers_follow_the_records():
    strength = rule.read_strength(rule.RECORDS / "usage_strength_typ_1p20V_25C.txt")
    assert {name: round(value, 3) for name, value in strength.items()} == DRIVER_RESISTANCE

    records = {corner: rule.read_drivers(rule.RECORDS / f"usage_drivers_{corner}.txt")
               for corner in rule.CORNERS}
    for cell in CELL_NAMES:
        for variable in usage.pass_variables(cell):
            cases = {corner: {driver: found for (name, pin, driver), found in rows.items()
                              if (name, pin) == (cell, variable)}
                     for corner, rows in records.items()}
            assert rule.least_driver(cases, strength) == LEAST_DRIVER[cell][variable]

    ratios = {corner: rule.read_ratios(rule.RECORDS / f"usage_other_load_{corner}.txt")
              for corner in rule.CORNERS}
    for cell, ratio in rule.band(ratios, DIRECT).items():
        assert OTHER_LOAD_RATIO[cell] == {"Z": rule.rounded(ratio), "Z_N": rule.rounded(ratio)}


# ------------------------------------------------------------------------------
# Listed misses of the study
# ------------------------------------------------------------------------------

def pass_cases():
    strength = rule.read_strength(rule.RECORDS / "usage_strength_typ_1p20V_25C.txt")
    records = {corner: rule.read_drivers(rule.RECORDS / f"usage_drivers_{corner}.txt")
               for corner in rule.CORNERS}
    for cell in CELL_NAMES:
        for variable in usage.pass_variables(cell):
            yield cell, variable, strength, {
                corner: {driver: found for (name, pin, driver), found in rows.items()
                         if (name, pin) == (cell, variable)}
                for corner, rows in records.items()}


@pytest.mark.xfail(strict=True, reason="the Liberty arcs start at the true rail only, so a "
                   "later complement rail is missed: with the drivers simulated, dcvspg_fa_carry "
                   "A has no allowed driver, A and B of dcvspg_mux2 and dcvspg_mux2_x2 need "
                   "sg13g2_inv_16, dcvspg_xor2 A sg13g2_buf_8, dcvspg_fa_carry_x2 A "
                   "sg13g2_buf_1 and dpl_lu S1 sg13g2_buf_2")
def test_least_drivers_hold_with_the_present_arcs():
    for cell, variable, strength, cases in pass_cases():
        least = rule.least_driver(cases, strength, kind="matched")
        assert least is not None, (cell, variable)
        assert strength[least] >= DRIVER_RESISTANCE[LEAST_DRIVER[cell][variable]], \
            (cell, variable, least)


@pytest.mark.xfail(strict=True, reason="no driver threshold keeps both sides of 5 % or 2 ps: "
                   "inverters are early on every pass input, sg13g2_buf_16 on dpl_lu S1")
def test_least_drivers_hold_on_both_sides():
    for cell, variable, strength, cases in pass_cases():
        assert rule.least_driver(cases, strength, "outside") is not None, (cell, variable)


@pytest.mark.xfail(strict=True, reason="control inputs driven by kit inverters are late by up "
                   "to 10.1 % (dcvspg_fa_carry B, sg13g2_inv_1, slow corner)")
def test_control_inputs_hold_with_every_kit_driver():
    for corner in rule.CORNERS:
        found = rule.read_drivers(rule.RECORDS / f"usage_drivers_control_{corner}.txt")
        late = {key: value for key, value in found.items()
                if value[rule.JUDGED]["late"] > 0}
        assert not late, sorted(late)
