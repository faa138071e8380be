# ------------------------------------------------------------------------------
# test_reference.py  Period sweep, stage budget and reference settings
# ------------------------------------------------------------------------------

import json
import re
import tomllib
from pathlib import Path

import pytest

from ebpass.compare import budget, sweep
from ebpass.compare import netlist as verilog
from ebpass.compare.budget import BudgetError
from ebpass.compare.sweep import Point, SweepError

ROOT = Path(__file__).parents[1]


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def report(tmp_path, figures, name="report.json"):
    path = tmp_path / name
    path.write_text(json.dumps({"figures": figures}))
    return path


def slacks(slow, typical):
    return {"setup_slack_func_slow_1p08V_125C_ns": slow, "setup_slack_func_typ_1p20V_25C_ns": typical}


def test_slacks_read(tmp_path):
    assert sweep.read_slacks(report(tmp_path, slacks(-0.05, 0.4))) == (-0.05, 0.4)


@pytest.mark.parametrize("figures", [{}, slacks("fast", 0.4), slacks(None, 0.4), slacks(True, 0.4),
                                     {"setup_slack_func_slow_1p08V_125C_ns": 0.1}])
def test_slacks_missing_or_garbled(tmp_path, figures):
    with pytest.raises(SweepError):
        sweep.read_slacks(report(tmp_path, figures))


def test_slacks_no_report(tmp_path):
    with pytest.raises(SweepError):
        sweep.read_slacks(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"figures": {')
    with pytest.raises(SweepError):
        sweep.read_slacks(tmp_path / "cut.json")


def test_core_read(tmp_path):
    assert sweep.read_core(report(tmp_path, {"core_area_um2": 1550.2})) == 1550.2
    with pytest.raises(SweepError):
        sweep.read_core(report(tmp_path, {"core_area_um2": "wide"}))


def test_closing_at_zero_slack():
    assert Point("delay", 2.0, "ok", 0.0, 0.5).closes
    assert not Point("delay", 2.0, "ok", -0.0001, 0.5).closes
    assert not Point("delay", 2.0, "routing fails", 0.3, 0.5).closes
    assert not Point("delay", 2.0, "flow exit 2").closes


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_closing_either_order(order):
    points = [Point("delay", 1.9, "ok", -0.01, 0.6), Point("delay", 2.1, "ok", 0.1, 0.8),
              Point("delay", 2.0, "ok", 0.02, 0.7), Point("delay", 1.8, "routing fails", 0.05, 0.5)][::order]
    assert sweep.shortest_closing(points).value == 2.0


def test_shortest_closing_none():
    with pytest.raises(SweepError):
        sweep.shortest_closing([Point("delay", 1.9, "ok", -0.01, 0.6), Point("delay", 1.8, "flow exit 2")])


@pytest.mark.parametrize("order", [1, -1])
def test_least_core_either_order(order):
    points = [Point("area", 60, "ok", 7.0, 8.0, 1800.0), Point("area", 70, "ok", 7.0, 8.0, 1550.0),
              Point("area", 75, "routing fails", 7.0, 8.0, 1450.0), Point("area", 65, "ok", 7.0, 8.0, 1660.0),
              Point("area", 80, "flow exit 2")][::order]
    assert sweep.least_core(points).value == 70


def test_least_core_none():
    with pytest.raises(SweepError):
        sweep.least_core([Point("area", 80, "flow exit 2"), Point("area", 75, "ok", -0.2, 8.0, 1450.0)])


def test_area_density_follows_utilisation():
    command = sweep.flow_command("area", 70, Path("work"), 1)
    assert "CORE_UTILIZATION=70" in command and "PLACE_DENSITY=0.82" in command
    assert "PLACE_DENSITY=0.98" in sweep.flow_command("area", 95, Path("work"), 1)
    assert "LU8_PERIOD_NS=2.05" in sweep.flow_command("delay", 2.05, Path("work"), 1)


def test_routing_verdict(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"routing": {"status": "pass"}}}))
    assert sweep.routed(path)
    path.write_text(json.dumps({"checks": {"routing": {"status": "fail"}}}))
    assert not sweep.routed(path)
    path.write_text(json.dumps({"checks": {}}))
    with pytest.raises(SweepError):
        sweep.routed(path)


@pytest.mark.parametrize("setting, chosen", [("delay", 1), ("area", 0)])
def test_record_round_trip(tmp_path, setting, chosen):
    points = [Point(setting, 70, "ok", 0.01, 0.6, 1500.0), Point(setting, 2.0, "ok", 0.02, 0.7, 1600.0)]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(sweep.record_lines(setting, points, points[chosen])) + "\n")
    assert sweep.read_record(setting, path) == points[chosen].value


@pytest.mark.parametrize("text", ["", "chosen period_ns\n", "chosen period_ns two\n",
                                  "chosen utilisation_pct 70\n", "period 2.0 ns\n"])
def test_record_garbled(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(SweepError):
        sweep.read_record("delay", path)


# ------------------------------------------------------------------------------
# Settings in use
# ------------------------------------------------------------------------------

def make_variable(path, name):
    found = re.findall(rf"^export\s+{name}\s*\??=\s*(\S+)", Path(path).read_text(), re.M)
    assert len(found) == 1, f"{path} sets {name} {len(found)} times"
    return found[0]


def test_delay_setting_is_the_sweep_result():
    chosen = sweep.read_record("delay")
    setting = float(make_variable(ROOT / "flow" / "reference" / "delay.mk", "LU8_PERIOD_NS"))
    config = tomllib.loads((ROOT / "signoff" / "lu8_ref.toml").read_text())
    assert setting == chosen
    assert float(config["vars"]["period"]) == chosen


def test_area_setting_is_the_sweep_result():
    chosen = sweep.read_record("area")
    area = ROOT / "flow" / "reference" / "area.mk"
    assert float(make_variable(area, "CORE_UTILIZATION")) == chosen
    assert float(make_variable(area, "PLACE_DENSITY")) == pytest.approx(min(chosen / 100 + sweep.DENSITY_ADD, 0.98))
    assert float(make_variable(area, "LU8_PERIOD_NS")) == sweep.AREA_PERIOD


def test_sdc_ports_match_the_limits():
    limits = tomllib.loads((ROOT / "signoff" / "lu8_ref.limits.toml").read_text())
    port = limits["timing"]["port"][0]
    sdc = (ROOT / "flow" / "reference" / "lu8.sdc").read_text()
    assert re.search(rf"set_driving_cell -lib_cell {port['driver']} ", sdc)
    load = float(re.search(r"set_load (\S+) \[all_outputs\]", sdc)[1])
    assert load * 1000 == pytest.approx(port["load_ff"])


# ------------------------------------------------------------------------------
# Stage budget
# ------------------------------------------------------------------------------

SLEWS = (0.01, 0.1)
LOADS = (0.001, 0.02)


def table_text(kind, values):
    rows = ", ".join('"' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)
    return f"{kind} (stage) {{ values ({rows}); }}"


def linear(constant, per_slew, per_load):
    return [[constant + per_slew * slew + per_load * load for load in LOADS] for slew in SLEWS]


def library(rise=(0.10, 0.5), fall=(0.12, 0.5), sense="positive_unate", carry="dcvspg_fa_carry_x2"):
    """Tables linear in slew and load: delay = d0 + slew, slew out = s0 + k slew."""
    arcs = []
    for edge, (delay, gain) in (("rise", rise), ("fall", fall)):
        arcs.append(table_text(f"cell_{edge}", linear(delay, 1.0, 0.0)))
        arcs.append(table_text(f"{edge}_transition", linear(0.02, gain, 0.0)))
    index = ", ".join(f"{slew:g}" for slew in SLEWS), ", ".join(f"{load:g}" for load in LOADS)
    return f"""library (test) {{
  lu_table_template (stage) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("{index[0]}"); index_2 ("{index[1]}"); }}
  cell ({carry}) {{
    pin (CI) {{ direction : input; capacitance : 0.003; }}
    pin (Z) {{ direction : output;
      timing () {{ related_pin : "CI"; timing_sense : {sense}; {' '.join(arcs)} }} }}
  }}
  cell (dcvspg_fa_sum_x2) {{ pin (CI) {{ direction : input; capacitance : 0.0035; }} }}
}}
"""


def test_stage_fixed_point_by_hand():
    # slew out = 0.02 + 0.5 slew settles at 0.04 ns, so the stage is 0.12 + 0.04 ns
    result = budget.carry_stage(library())
    assert result["stage_ns"] == pytest.approx(0.16, abs=1e-5)
    assert result["fall_ns"] == pytest.approx(0.16, abs=1e-5)
    assert result["rise_ns"] == pytest.approx(0.14, abs=1e-5)
    assert result["load_pf"] == pytest.approx(0.0075)


@pytest.mark.parametrize("rise, fall, expected", [((0.15, 0.5), (0.12, 0.5), 0.19),
                                                  ((0.12, 0.5), (0.15, 0.5), 0.19)])
def test_stage_worse_edge_either_order(rise, fall, expected):
    assert budget.carry_stage(library(rise=rise, fall=fall))["stage_ns"] == pytest.approx(expected, abs=1e-5)


def test_stage_slew_that_never_settles():
    with pytest.raises(BudgetError):
        budget.carry_stage(library(rise=(0.1, 1.2)))


@pytest.mark.parametrize("text", [library(sense="negative_unate"), library(carry="nokit_carry"),
                                  library().replace("capacitance : 0.003;", ""), "library (cut) {",
                                  library().replace("cell_fall", "cell_fell")])
def test_stage_garbled_liberty(text):
    with pytest.raises(BudgetError):
        budget.carry_stage(text)


def test_per_stage():
    assert budget.per_stage(2.0) == pytest.approx(0.2)
    for delay in (0.0, -1.0, float("nan")):
        with pytest.raises(BudgetError):
            budget.per_stage(delay)


def test_budget_lines_of_the_library():
    figures = {"delay": {"typ_1p20V_25C": {"worst_ns": 1.2}, "slow_1p08V_125C": {"worst_ns": 2.0}}}
    lines = budget.budget_lines(figures)
    assert lines[1].split()[:3] == ["typ_1p20V_25C", "1.200", "120.0"]
    assert lines[2].split()[:3] == ["slow_1p08V_125C", "2.000", "200.0"]


@pytest.mark.parametrize("figures", [{}, {"delay": {"typ_1p20V_25C": {"worst_ns": 1.2}}},
                                     {"delay": {"typ_1p20V_25C": {"worst_ns": "late"},
                                                "slow_1p08V_125C": {"worst_ns": 2.0}}}])
def test_budget_lines_garbled(figures):
    with pytest.raises(BudgetError):
        budget.budget_lines(figures)


# ------------------------------------------------------------------------------
# Flat netlist reader
# ------------------------------------------------------------------------------

NAND = """module top (a, b, y);
 input a;
 input b;
 output y;
 sg13g2_nand2_1 gate (.A(a), .B(b), .Y(y));
endmodule
"""


def test_netlist_one_port_a_line():
    design = verilog.parse(NAND)
    assert (design.inputs, design.outputs) == (["a", "b"], ["y"])
    assert design.instances[0].pins == {"A": "a", "B": "b", "Y": "y"}


@pytest.mark.parametrize("text", [NAND.replace("endmodule", ""), NAND.replace(".B(b),", ".B(b) b,"),
                                  NAND + NAND, NAND.replace(" inout", "").replace("input b;", "inout b;")])
def test_netlist_garbled(text):
    with pytest.raises(verilog.NetlistError):
        verilog.parse(text)


def test_netlist_supply_ports():
    text = NAND.replace(" output y;", " output y;\n inout VDD;\n inout VSS;")
    design = verilog.parse(text)
    assert design.supplies == ["VDD", "VSS"]
    assert (design.inputs, design.outputs) == (["a", "b"], ["y"])


@pytest.mark.parametrize("port", ["inout VDD2;", "inout [1:0] VDD;", "inout vss;"])
def test_netlist_other_inout_ports_fail(port):
    with pytest.raises(verilog.NetlistError):
        verilog.parse(NAND.replace(" output y;", f" output y;\n {port}"))


# OpenROAD writes one declaration a line, so these forms were never needed; the reader
# stops on them rather than misreading them
@pytest.mark.xfail(strict=True, reason="listed miss: two declarations on one line are not read")
def test_netlist_two_declarations_a_line():
    assert verilog.parse(NAND.replace(" input a;\n input b;", " input a; input b;")).inputs == ["a", "b"]


@pytest.mark.xfail(strict=True, reason="listed miss: a list of names in one declaration is not read")
def test_netlist_name_list():
    assert verilog.parse(NAND.replace(" input a;\n input b;", " input a, b;")).inputs == ["a", "b"]
