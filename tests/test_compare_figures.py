# ------------------------------------------------------------------------------
# test_compare_figures.py  Delay, area and energy figures of the reference
# ------------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import pytest

from ebpass.compare import area, energy, figures, sta
from ebpass.compare.sta import Arrival, StaError

ROOT     = Path(__file__).parents[1]
CASES    = ROOT / "tests" / "cases" / "reference"
NETLIST  = CASES / "pair.v"
SPEF     = CASES / "pair.spef"
BENCH    = CASES / "pair_tb.v"
SDC      = ROOT / "flow" / "reference" / "lu8.sdc"
RUN      = ROOT / "build" / "reference" / "delay" / "results" / "ihp-sg13g2" / "lu8" / "base"
TYPICAL  = "typ_1p20V_25C"
VDD      = 1.2
SAMPLES  = 16

# Fixture wire caps from pair.spef, in pF
WIRE_PF  = {"a": 0.002, "b": 0.001, "n1": 0.004, "y": 0.002, "z": 0.003}

PATH_KEYS  = ["corner", "liberty", "netlist", "spef", "start", "end", "start_edge",
              "end_edge", "arrival_ns", "driver", "driver_pin", "load_pf", "points"]
POINT_KEYS = ["pin", "net", "edge", "arrival_ns"]
OTHER      = {"rise": "fall", "fall": "rise"}


def kit_liberty(corner=TYPICAL):
    return Path(os.environ["FLOW_HOME"]) / sta.KIT_LIBS / f"sg13g2_stdcell_{corner}.lib"


@pytest.fixture(scope="module")
def pair_timing(tmp_path_factory):
    return sta.time_corner(NETLIST, SPEF, TYPICAL, tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def pair_database(tmp_path_factory):
    """The pair netlist on a small floorplan, with one fill cell added."""
    folder = tmp_path_factory.mktemp("odb")
    lefs = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lef"
    (folder / "build.tcl").write_text(f"""\
read_lef {lefs / "sg13g2_tech.lef"}
read_lef {lefs / "sg13g2_stdcell.lef"}
read_verilog {NETLIST}
link_design pair
initialize_floorplan -die_area {{0 0 20.16 15.12}} -core_area {{0.96 3.78 19.2 11.34}} -site CoreSite
odb::dbInst_create [ord::get_db_block] [[ord::get_db] findMaster sg13g2_fill_2] fill0
write_db pair.odb
""")
    sta.run_tool(["openroad", "-no_splash", "-threads", "1", "-exit", "build.tcl"], folder,
                 "build")
    return folder / "pair.odb"


# ------------------------------------------------------------------------------
# Hand table lookup
# ------------------------------------------------------------------------------

class Kit:
    """Timing tables and pin caps read straight from the kit Liberty text."""

    def __init__(self, path):
        self.text = Path(path).read_text()

    def cell(self, name):
        start = self.text.index(f"cell ({name})")
        return self.text[start:self.text.index("\n  cell (", start + 1)]

    def table(self, cell, related, kind):
        body = self.cell(cell)
        body = body[body.index(f'related_pin : "{related}"'):]
        group = body[body.index(f"{kind} ("):]
        group = group[:group.index("}")]
        first, second = [[float(value) for value in axis.split(",")]
                         for axis in re.findall(r'index_\d \("([^"]+)"\)', group)]
        rows = [[float(value) for value in row.split(",")]
                for row in re.findall(r'"([^"]+)"', group.split("values")[1])]
        return first, second, rows

    def pin_cap(self, cell, pin, edge):
        body = self.cell(cell)
        body = body[body.index(f"pin ({pin})"):]
        return float(re.search(rf"{edge}_capacitance : ([\d.]+);", body).group(1))

    def lookup(self, cell, related, kind, slew, load):
        first, second, rows = self.table(cell, related, kind)

        # Bilinear, extrapolated past the ends like OpenSTA
        def segment(axis, value):
            index = 0
            while index < len(axis) - 2 and value > axis[index + 1]:
                index += 1
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])

        i, u = segment(first, slew)
        j, v = segment(second, load)
        low = rows[i][j] + (rows[i][j + 1] - rows[i][j]) * v
        high = rows[i + 1][j] + (rows[i + 1][j + 1] - rows[i + 1][j]) * v
        return low + (high - low) * u


def hand_delay(kit, edge):
    """Arrival at z for edge at a, through u1 and u3, lumped wire caps."""
    middle = OTHER[edge]

    # The driving cell adds only its load-dependent delay, as in OpenSTA
    load_a = WIRE_PF["a"] + kit.pin_cap("sg13g2_inv_1", "A", edge)
    driver = (kit.lookup(sta.DRIVER, "A", f"cell_{edge}", 0.0, load_a)
              - kit.lookup(sta.DRIVER, "A", f"cell_{edge}", 0.0, 0.0))
    slew_a = kit.lookup(sta.DRIVER, "A", f"{edge}_transition", 0.0, load_a)

    load_n1 = (WIRE_PF["n1"] + kit.pin_cap("sg13g2_inv_2", "A", middle)
               + kit.pin_cap("sg13g2_nand2_1", "A", middle))
    first = kit.lookup("sg13g2_inv_1", "A", f"cell_{middle}", slew_a, load_n1)
    slew_n1 = kit.lookup("sg13g2_inv_1", "A", f"{middle}_transition", slew_a, load_n1)

    load_z = WIRE_PF["z"] + sta.LOAD_PF
    second = kit.lookup("sg13g2_nand2_1", "A", f"cell_{edge}", slew_n1, load_z)
    return driver + first + second


# ------------------------------------------------------------------------------
# Delay
# ------------------------------------------------------------------------------

def test_port_constants_match_the_reference_constraints():
    text = SDC.read_text()
    driver = re.search(r"^set_driving_cell -lib_cell (\S+) -pin (\S+) \[all_inputs\]$", text,
                       re.M)
    load = re.search(r"^set_load (\S+) \[all_outputs\]$", text, re.M)
    assert driver and load
    assert (driver.group(1), driver.group(2)) == (sta.DRIVER, sta.DRIVER_PIN)
    assert float(load.group(1)) == sta.LOAD_PF


def test_worst_delay_matches_the_hand_table_lookup(pair_timing):
    kit = Kit(kit_liberty())
    hand = max(hand_delay(kit, "rise"), hand_delay(kit, "fall"))
    assert pair_timing.matrix["a"]["z"] == pytest.approx(hand, rel=0.01)
    assert pair_timing.worst.arrival_ns == pytest.approx(hand, rel=0.01)


def test_each_edge_matches_its_own_hand_lookup(pair_timing):
    kit = Kit(kit_liberty())
    hand = {edge: hand_delay(kit, edge) for edge in ("rise", "fall")}
    _, arrivals = sta.parse_pairs((pair_timing.folder / "pairs.txt").read_text())
    edges = [arrival for arrival in arrivals if (arrival.start, arrival.end) == ("a", "z")]
    assert sorted((arrival.start_edge, arrival.end_edge) for arrival in edges) \
        == [("fall", "fall"), ("rise", "rise")]
    for arrival in edges:
        assert arrival.arrival_ns == pytest.approx(hand[arrival.start_edge], rel=0.01)

        # A swapped edge or a doubled delay would land outside the tolerance
        assert arrival.arrival_ns != pytest.approx(hand[OTHER[arrival.start_edge]], rel=0.03)
        assert arrival.arrival_ns != pytest.approx(2 * hand[arrival.start_edge], rel=0.03)


def test_matrix_of_the_fixture(pair_timing):
    assert set(pair_timing.matrix) == {"a", "b"}
    assert set(pair_timing.matrix["a"]) == {"y", "z"}
    assert set(pair_timing.matrix["b"]) == {"z"}
    worst = max(value for row in pair_timing.matrix.values() for value in row.values())
    assert pair_timing.worst.arrival_ns == worst
    assert (pair_timing.worst.start, pair_timing.worst.end) == ("a", "z")


def test_worst_path_record_form(pair_timing):
    path = pair_timing.path
    assert list(path) == PATH_KEYS
    assert all(Path(path[key]).is_absolute() for key in ("liberty", "netlist", "spef"))
    assert (path["driver"], path["driver_pin"], path["load_pf"]) == ("sg13g2_buf_4", "X", 0.005)
    assert [list(point) for point in path["points"]] == [POINT_KEYS] * len(path["points"])
    assert [point["pin"] for point in path["points"]] == ["a", "u1/A", "u1/Y", "u3/A",
                                                          "u3/Y", "z"]
    assert [point["net"] for point in path["points"]] == ["a", "a", "n1", "n1", "z", "z"]
    assert path["start_edge"] == path["points"][0]["edge"]
    assert path["end_edge"] == path["points"][-1]["edge"]
    assert path["arrival_ns"] == path["points"][-1]["arrival_ns"]
    arrivals = [point["arrival_ns"] for point in path["points"]]
    assert arrivals == sorted(arrivals)
    json.dumps(path)


def test_latest_edge_of_a_pair_in_both_orders():
    early = Arrival("a", "z", "rise", "rise", 0.10)
    late = Arrival("a", "z", "fall", "fall", 0.13)
    for arrivals in ([early, late], [late, early]):
        assert sta.worst_by_pair(arrivals)[("a", "z")] == late
        assert sta.matrix(arrivals) == {"a": {"z": 0.13}}


def test_latest_pair_in_both_orders():
    first = Arrival("a", "y", "fall", "fall", 0.09)
    second = Arrival("b", "z", "rise", "fall", 0.07)
    for arrivals in ([first, second], [second, first]):
        assert sta.worst_of(arrivals) == first
        assert sta.matrix(arrivals) == {"a": {"y": 0.09}, "b": {"z": 0.07}}


def test_no_path_fails():
    with pytest.raises(StaError):
        sta.worst_of([])


def test_unreadable_pair_line_fails():
    text = "input a\noutput z\npair a z rise rise 0.100000\npair a z rise 0.1\nend\n"
    with pytest.raises(StaError, match="cannot read sta line"):
        sta.parse_pairs(text)


def test_cut_pair_file_fails():
    with pytest.raises(StaError, match="cut short"):
        sta.parse_pairs("input a\noutput z\npair a z rise rise 0.100000\n")


def test_unreadable_path_line_fails(pair_timing):
    lines = (pair_timing.folder / "worst.rpt").read_text().splitlines()
    sta.parse_path("\n".join(lines))
    index = next(number for number, line in enumerate(lines) if "u3/A" in line)
    lines[index] = lines[index].replace(" ^ ", " ~ ").replace(" v ", " ~ ")
    with pytest.raises(StaError, match="cannot read sta line"):
        sta.parse_path("\n".join(lines))


def test_unreadable_annotation_line_fails():
    with pytest.raises(StaError):
        sta.check_annotation("Found 0 unannotated drivers.\nFound some partially.\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StaError, match="no netlist"):
        sta.time_corner(CASES / "missing.v", SPEF, TYPICAL, tmp_path)


def test_garbled_spef_fails(tmp_path):
    with pytest.raises(StaError, match=r"garbled.spef line \d+, syntax error"):
        sta.time_corner(NETLIST, CASES / "garbled.spef", TYPICAL, tmp_path)


def test_spef_without_a_net_fails(tmp_path):
    text = SPEF.read_text()
    cut = tmp_path / "cut.spef"
    cut.write_text(text[:text.index("*D_NET z")])
    with pytest.raises(StaError, match="unannotated"):
        sta.time_corner(NETLIST, cut, TYPICAL, tmp_path / "sta")


def test_garbled_liberty_fails_in_sta(tmp_path):
    with pytest.raises(StaError, match=r"garbled.lib line \d+, syntax error"):
        sta.time_corner(NETLIST, SPEF, TYPICAL, tmp_path, liberty=CASES / "garbled.lib")


def test_unknown_kit_corner_fails():
    with pytest.raises(StaError, match="no Liberty"):
        sta.liberty_path("nokit")


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="not on PATH"):
        sta.time_corner(NETLIST, SPEF, TYPICAL, tmp_path / "sta")


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_cell_area_of_the_fixture_by_hand():
    # inv_1, inv_2 and nand2_1 from the kit Liberty
    assert area.cell_area(NETLIST, kit_liberty()) == pytest.approx(5.4432 + 7.2576 + 7.2576)


def test_liberty_areas_of_the_kit():
    areas = area.liberty_areas(kit_liberty().read_text())
    assert len(areas) == 84
    assert areas["sg13g2_buf_4"] == 14.5152
    assert areas["sg13g2_fill_1"] == 1.8144


def test_garbled_liberty_fails_in_area():
    with pytest.raises(area.AreaError, match="not closed"):
        area.liberty_areas((CASES / "garbled.lib").read_text())


def test_sequential_cells(tmp_path):
    assert area.sequential_cells(NETLIST, kit_liberty()) == []
    flop = tmp_path / "flop.v"
    flop.write_text("module top (d, q);\n input d;\n output q;\n"
                    " sg13g2_dfrbp_1 register (.D(d), .Q(q));\n"
                    " sg13g2_inv_1 inverter (.A(d), .Y());\nendmodule\n")
    assert area.sequential_cells(flop, kit_liberty()) == ["register"]
    with pytest.raises(area.AreaError):
        area.sequential_cells(tmp_path / "none.v", kit_liberty())


def test_cell_without_area_fails():
    with pytest.raises(area.AreaError, match="no area"):
        area.liberty_areas("library (x) {\n  cell (c) {\n    pin (A) { }\n  }\n}\n")
    with pytest.raises(area.AreaError, match="not a number"):
        area.liberty_areas("library (x) {\n  cell (c) {\n    area : wide;\n  }\n}\n")


def test_missing_netlist_fails_in_area():
    with pytest.raises(area.AreaError, match="no netlist"):
        area.cell_area(CASES / "missing.v", kit_liberty())


def test_design_area_leaves_the_fill_out(pair_database, tmp_path):
    database = area.design_area(pair_database, tmp_path)

    # 3.36 x 3.78 for inv_1, 3.84 x 3.78 twice, the fill_2 of 0.96 x 3.78 left out
    assert database.design_um2 == pytest.approx(5.4432 + 2 * 7.2576, abs=1e-4)
    assert database.fill_cells == 1 and database.cells == 3
    assert database.core_um2 == pytest.approx(18.24 * 7.56, abs=1e-4)
    assert area.ratio(area.cell_area(NETLIST, kit_liberty()), database.design_um2) \
        == pytest.approx(1.0, abs=1e-6)


def test_area_limit_is_one_percent():
    assert area.LIMIT == 0.01


@pytest.mark.parametrize("value", [1.0099, 0.9901, 1.0])
def test_inside_the_area_limit_passes(value):
    assert area.ratio(value * 100.0, 100.0) == pytest.approx(value)


@pytest.mark.parametrize("value", [1.0101, 0.9899])
def test_just_past_the_area_limit_fails(value):
    with pytest.raises(area.AreaError, match="outside"):
        area.ratio(value * 100.0, 100.0)


def test_unreadable_openroad_line_fails():
    log = "Design area 20 um^2 14% utilization.\n"
    text = "design 19.958400\ncore 137.894400\nmasters 19.958400\ncells 3\nfill one\nend\n"
    with pytest.raises(area.AreaError, match="cannot read openroad line"):
        area.parse_database(log, text)


def test_missing_database_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no database"):
        area.design_area(CASES / "missing.odb", tmp_path)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def toggles(tmp_path_factory):
    return energy.simulate(NETLIST, tmp_path_factory.mktemp("vvp"), bench=BENCH)


def test_energy_of_one_toggling_net_by_hand(toggles, tmp_path):
    result = energy.energy(NETLIST, SPEF, TYPICAL, kit_liberty(), toggles, tmp_path)
    assert (toggles.operations, toggles.time_ns) == (SAMPLES, 2.0 * SAMPLES)

    # Only z is driven by a cell and toggles, once per vector after the first
    transitions = SAMPLES - 1
    hand_pj = transitions * 0.5 * (WIRE_PF["z"] + sta.LOAD_PF) * VDD ** 2 / SAMPLES
    assert result.per_operation_pj("switching") == pytest.approx(hand_pj, rel=1e-3)
    assert result.per_operation_pj() == pytest.approx(
        result.power_w["total"] * toggles.time_ns * 1e3 / SAMPLES)


def test_bench_fail_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="BENCH FAIL"):
        energy.simulate(NETLIST, tmp_path, bench=BENCH, plusargs=("+test=fail",))


def test_bench_without_verdict_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="no BENCH PASS"):
        energy.simulate(NETLIST, tmp_path, bench=BENCH, plusargs=("+test=silent",))


def test_bench_output_gives_count_and_time():
    text = ("checked 4096 vectors, 0 errors\nBENCH PASS\n"
            "tb/lu8_tb.v:186: $finish called at 8192000 (1ps)\n")
    assert energy.parse_bench(text) == (4096, 8192.0)
    with pytest.raises(energy.EnergyError):
        energy.parse_bench(text.replace("BENCH PASS", "BENCH FAIL"))


def test_unreadable_power_report_fails():
    with pytest.raises(energy.EnergyError):
        energy.parse_power('{"Total": {"internal": 1e-6, "switching": "lots"}}')


def test_unreadable_activity_line_fails():
    with pytest.raises(energy.EnergyError, match="cannot read activity line"):
        energy.check_activity("vcd 11\nunannotated none\n")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(energy.EnergyError, match="not on PATH"):
        energy.simulate(NETLIST, tmp_path / "vvp", bench=BENCH)


def test_missing_netlist_fails_in_energy(tmp_path):
    with pytest.raises(energy.EnergyError, match="no netlist"):
        energy.simulate(CASES / "missing.v", tmp_path, bench=BENCH)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_figures_of_the_delay_driven_run(tmp_path, capsys):
    out = tmp_path / "figures.json"
    assert figures.main(["--run", str(RUN), "--out", str(out)]) == 0
    record = json.loads(out.read_text())

    for corner in sta.CORNERS:
        delay = record["delay"][corner]
        path = json.loads(Path(delay["worst_path"]).read_text())
        assert Path(delay["worst_path"]) == tmp_path / f"worst_path_{corner}.json"
        assert list(path) == PATH_KEYS
        assert path["arrival_ns"] == pytest.approx(delay["worst_ns"], abs=1e-6)
        assert set(delay["inputs"]) == {"netlist", "spef", "liberty"}

        # The cone of every output is the support of its function in the RTL
        reached = {(start, end) for start, row in delay["matrix_ns"].items() for end in row}
        expected = set()
        for bit in range(8):
            for operand in ("a", "b"):
                expected |= {(f"{operand}[{bit}]", f"y[{high}]") for high in range(bit, 8)}
                expected.add((f"{operand}[{bit}]", "co"))
            expected |= {(name, f"y[{bit}]") for name in ("ci", "sub", "m", "s0", "s1")}
        expected |= {("ci", "co"), ("sub", "co")}
        assert reached == expected

    figures_area = record["area"]
    assert abs(figures_area["ratio"] - 1.0) <= area.LIMIT
    assert figures_area["core_um2"] > figures_area["design_um2"] > 0
    assert set(figures_area["inputs"]) == {"netlist", "liberty", "database"}
    assert record["energy"]["operations"] == 4096
    assert record["energy"]["time_ns"] == 8192.0
    for corner in sta.CORNERS:
        split = record["energy"][corner]["energy_pj"]
        assert split["total"] == pytest.approx(
            split["internal"] + split["switching"] + split["leakage"], rel=1e-6)
        assert set(record["energy"][corner]["inputs"]) == {"netlist", "spef", "liberty",
                                                           "vcd", "bench", "dump"}


def test_figures_of_a_run_without_netlist_fails(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    out = tmp_path / "figures.json"
    assert figures.main(["--run", str(tmp_path / "run"), "--out", str(out)]) == 2
    assert capsys.readouterr().err.startswith("figures: ")
    assert not out.exists()
