# ------------------------------------------------------------------------------
# test_compare_spice.py  ngspice second opinion on routed kit-cell blocks
# ------------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from ebpass.char.plan import corner
from ebpass.compare import energy_spice, retime, second, sta
from ebpass.compare.netlist import parse as parse_netlist
from ebpass.compare.spice import (RATIO_HIGH, RATIO_LOW, Bench, Comparison, SpiceError, apply,
                                  complements, design, evaluate, kit_cdl, kit_liberty,
                                  liberty_cells, net_caps, paired, parse_function, read_cdl,
                                  read_spef, waves, within)
from ebpass.views.liberty import interpolate, read, table, templates_of

ROOT      = Path(__file__).parents[1]
CASES     = ROOT / "tests" / "cases" / "reference_spice"
DUAL      = ROOT / "tests" / "cases" / "macro_spice"
SCHEMATIC = str(ROOT / "cells" / "{cell}" / "{cell}.cdl")
TYPICAL   = "typ_1p20V_25C"
DRIVER    = "sg13g2_buf_4"
LOAD      = 0.005        # pF on every output
HAND      = 0.10         # ngspice against a hand calculation, either way
WORKLOAD  = 20           # vectors checked against the testbench


def typical():
    return corner(TYPICAL)


def liberty():
    return kit_liberty(TYPICAL)


def chain_path(start_edge="rise", end_edge=None, arrival_ns=0.14, **changes):
    """The chain's path from a through u1 and u2 to y, side input b held high."""
    middle = "fall" if start_edge == "rise" else "rise"
    end_edge = end_edge or start_edge
    body = {"corner": TYPICAL, "liberty": str(liberty()), "netlist": str(CASES / "chain.v"),
            "spef": str(CASES / "chain.spef"), "start": "a", "end": "y",
            "start_edge": start_edge, "end_edge": end_edge, "arrival_ns": arrival_ns,
            "driver": DRIVER, "driver_pin": "X", "load_pf": LOAD,
            "points": [{"pin": "u1/A", "net": "a", "edge": start_edge, "arrival_ns": 0.0},
                       {"pin": "u1/Y", "net": "n1", "edge": middle, "arrival_ns": 0.05},
                       {"pin": "u2/A", "net": "n1", "edge": middle, "arrival_ns": 0.05},
                       {"pin": "u2/Y", "net": "y", "edge": end_edge,
                        "arrival_ns": arrival_ns}]}
    body.update(changes)
    return body


def write_path(folder, body, name="worst_path_typ_1p20V_25C.json"):
    path = Path(folder) / name
    path.write_text(json.dumps(body))
    return path


def chain_bench():
    block = design(CASES / "chain.v", liberty())
    return Bench(block, net_caps(block, CASES / "chain.spef"), typical(), kit_cdl())

# ------------------------------------------------------------------------------
# Function strings
# ------------------------------------------------------------------------------


def truth(text, pins):
    tree = parse_function(text)
    return [apply(tree, {pin: index >> (len(pins) - 1 - position) & 1
                         for position, pin in enumerate(pins)}, 1)
            for index in range(1 << len(pins))]


@pytest.mark.parametrize("text, table_", [
    ("!A",       [1, 0]),
    ("A'",       [1, 0]),
    ("(A*B)",    [0, 0, 0, 1]),
    ("A&B",      [0, 0, 0, 1]),
    ("A+B",      [0, 1, 1, 1]),
    ("A|B",      [0, 1, 1, 1]),
    ("(A^B)",    [0, 1, 1, 0]),
    ("!(A^B)",   [1, 0, 0, 1]),
    ("(A+B)'",   [1, 0, 0, 0]),
])
def test_each_operator(text, table_):
    pins = sorted(set(re.findall(r"[AB]", text)))
    assert truth(text, pins) == table_


def test_precedence_and_parentheses():
    # A+B*C is A+(B*C); A*B^C is A*(B^C); !A*B is (!A)*B
    assert truth("A+B*C", "ABC") == [0, 0, 0, 1, 1, 1, 1, 1]
    assert truth("(A+B)*C", "ABC") == [0, 0, 0, 1, 0, 1, 0, 1]
    assert truth("A*B^C", "ABC") == [0, 0, 0, 0, 0, 1, 1, 0]
    assert truth("!A*B", "AB") == [0, 1, 0, 0]
    assert truth("!(A+!B_N)", ["A", "B_N"]) == [0, 1, 0, 0]
    assert truth("1", []) == [1] and truth("0", []) == [0]


@pytest.mark.parametrize("text", ["", "(A+B", "A+", "A B", "A#B", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(SpiceError):
        parse_function(text)

# ------------------------------------------------------------------------------
# Bounds and picks
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("ratio, passes", [(0.69, False), (0.71, True), (1.39, True),
                                           (1.41, False)])
def test_ratio_just_inside_and_past_each_bound(ratio, passes):
    comparison = Comparison("delay", ratio * 2.0, 2.0, "ns")
    assert comparison.ratio == pytest.approx(ratio)
    assert comparison.passed is passes
    assert (RATIO_LOW, RATIO_HIGH) == (0.7, 1.4)


def test_a_swapped_sign_or_nothing_fails():
    assert not Comparison("energy", 1.0, 0.0, "J").passed
    assert not Comparison("energy", -1.0, 1.0, "J").passed
    assert not within(float("nan"))


@pytest.mark.parametrize("delays, index", [([1.1e-9, 1.3e-9], 1), ([1.3e-9, 1.1e-9], 0)])
def test_largest_delay_in_either_order(delays, index):
    assert retime.largest(delays) == (index, 1.3e-9)


def test_no_delay_to_pick_fails():
    with pytest.raises(SpiceError):
        retime.largest([])

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def test_spef_totals_in_pf():
    assert read_spef(CASES / "chain.spef") == pytest.approx(
        {"a": 0.002, "b": 0.002, "n1": 0.010, "y": 0.015})
    assert read_spef(CASES / "inverter.spef") == pytest.approx({"a": 0.002, "y": 0.050})


def test_garbled_spef_fails():
    with pytest.raises(SpiceError, match="not a number"):
        read_spef(CASES / "garbled.spef")


def test_spef_without_a_net_of_the_netlist_fails(tmp_path):
    text = (CASES / "chain.spef").read_text()
    cut = tmp_path / "cut.spef"
    cut.write_text(text[:text.index("*D_NET *4")])
    block = design(CASES / "chain.v", liberty())
    with pytest.raises(SpiceError, match="no D_NET for y"):
        net_caps(block, cut)


def test_missing_path_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        retime.read_path(tmp_path / "worst_path_typ_1p20V_25C.json")


def test_missing_netlist_fails(tmp_path):
    path = write_path(tmp_path, chain_path(netlist=str(tmp_path / "gone.v")))
    with pytest.raises(SpiceError, match="no netlist"):
        retime.read_path(path)


@pytest.mark.parametrize("text", ["{", "[]", '{"corner": "typ_1p20V_25C"}'])
def test_garbled_path_file_fails(tmp_path, text):
    path = tmp_path / "worst_path.json"
    path.write_text(text)
    with pytest.raises(SpiceError):
        retime.read_path(path)


def test_path_with_an_unknown_edge_fails(tmp_path):
    with pytest.raises(SpiceError, match="not rise or fall"):
        retime.read_path(write_path(tmp_path, chain_path(end_edge="up")))


def test_unknown_corner_fails(tmp_path):
    path = retime.read_path(write_path(tmp_path, chain_path(corner="nokit")))
    with pytest.raises(SpiceError, match="unknown corner"):
        retime.bench_of(path)


def test_cell_without_subcircuit_fails(tmp_path):
    kit = kit_cdl().read_text()
    start = kit.index(".SUBCKT sg13g2_nand2_1 ")
    end = kit.index(".ENDS", start) + len(".ENDS")
    cut = tmp_path / "cut.cdl"
    cut.write_text(kit[:start] + kit[end:])
    bench = replace(chain_bench(), cdl=cut)
    with pytest.raises(SpiceError, match="sg13g2_nand2_1 has no subcircuit"):
        retime.simulate(bench, retime.read_path(write_path(tmp_path, chain_path())),
                        {"b": 1}, tmp_path)


def test_cdl_cards_rewritten_for_ngspice(tmp_path):
    cdl = tmp_path / "cell.cdl"
    cdl.write_text("* comment\n.SUBCKT cell Y A VDD VSS\n*.PININFO A:I Y:O\n"
                   "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n $X=1 $Y=2\n"
                   "MP0 Y A VDD VDD sg13_lv_pmos m=1\n+ w=1.12u l=130.00n\n"
                   "X1 A VSS / other\nDD0 VSS A dantenna m=1\n.ENDS\n")
    cell = read_cdl(cdl, {"cell"})["cell"]
    assert cell.ports == ("Y", "A", "VDD", "VSS")
    assert cell.lines == ("XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n",
                          "XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n",
                          "X1 A VSS other", "XDD0 VSS A dantenna m=1")

# ------------------------------------------------------------------------------
# Zero-delay evaluation and sensitising vectors
# ------------------------------------------------------------------------------


def test_zero_delay_chain_is_a_and_not_b():
    block = design(CASES / "chain.v", liberty())
    for a in (0, 1):
        for b in (0, 1):
            values = evaluate(block, {"a": a, "b": b})
            assert (values["n1"], values["y"]) == (1 - a, int(not ((1 - a) and b)))


def test_chain_path_is_sensitised_by_b_high_only(tmp_path):
    path = retime.read_path(write_path(tmp_path, chain_path()))
    vectors, tried = retime.sensitising(design(path.netlist, path.liberty), path, 3)
    assert vectors == [{"b": 1}] and tried == 2


def test_unsensitisable_path_fails(tmp_path):
    # a rising a gives a rising y through u1 and u2 (b high), never a falling one
    path = retime.read_path(write_path(tmp_path, chain_path("rise", "fall")))
    with pytest.raises(SpiceError, match="sensitises"):
        retime.sensitising(design(path.netlist, path.liberty), path, 3)


def test_structured_candidates_propagate_every_bit():
    inputs = ["ci", "sub", *(f"a[{bit}]" for bit in range(8)),
              *(f"b[{bit}]" for bit in range(8))]
    vectors = list(retime.structured(inputs, "b[3]"))
    assert len(vectors) == 4 * len(retime.PATTERNS) * 2
    for vector in vectors:
        a = sum(vector[f"a[{bit}]"] << bit for bit in range(8))
        b = sum(vector.get(f"b[{bit}]", 0) << bit for bit in range(8))
        assert (a ^ b) & 0xF7 in (0xF7, 0x00)
        assert "b[3]" not in vector

# ------------------------------------------------------------------------------
# Workload
# ------------------------------------------------------------------------------


def test_workload_matches_the_testbench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    bench = (ROOT / "tb" / "lu8_tb.v").read_text()
    anchor = "                {a, b} = random_state[15:0];\n"
    assert anchor in bench
    probe = '$display("V %0d %b %b %b %b %b %h %h", vector, s0, s1, m, sub, ci, a, b);'
    copy = tmp_path / "lu8_tb.v"
    copy.write_text(bench.replace(anchor, anchor + "                " + probe + "\n"))
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(copy),
                    str(ROOT / "rtl" / "lu8.v")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "sim"), "+test=workload", "+seed=1",
                             f"+samples={WORKLOAD}"], capture_output=True, text=True,
                            check=True)
    lines = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("V ")]
    assert "BENCH PASS" in result.stdout
    expected = [[str(index), *(str(vector[name]) for name in energy_spice.FIELDS),
                 f"{vector['a']:02x}", f"{vector['b']:02x}"]
                for index, vector in enumerate(energy_spice.workload(WORKLOAD))]
    assert lines == expected


def test_model_is_the_testbench_table():
    # 0x99 - 0x4f with carry in: 0x99 + 0xb0 + 1 = 0x14a
    vector = {"s0": 1, "s1": 0, "m": 1, "sub": 1, "ci": 1, "a": 0x99, "b": 0x4F}
    assert energy_spice.model(vector) == (0x4A, 1)
    assert energy_spice.model({**vector, "m": 0}) == (0xFF ^ (0x99 & 0x4F), 1)


def test_workload_on_another_block_fails():
    with pytest.raises(SpiceError, match="ports of the lu8 slice"):
        energy_spice.check_model(design(CASES / "chain.v", liberty()), energy_spice.workload(2))


def test_vcd_holds_every_net_and_instance_pin():
    block = design(CASES / "chain.v", liberty())
    text = energy_spice.vcd_text(block, [{"a": 0, "b": 1}, {"a": 1, "b": 1}], 2e-9)
    variables = re.findall(r"\$var wire 1 (\S+) (\S+) \$end", text)
    codes = dict((name, code) for code, name in variables)
    assert {"a", "b", "n1", "y", "A", "B", "Y"} <= set(codes)
    assert text.index("#2000") < text.index(f"0{codes['n1']}", text.index("#2000"))
    assert text.rstrip().endswith("#4000")

# ------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def kit_library():
    return read(liberty().read_text())


def arc(library, cell, related, kind, slew, load):
    group = next(group for group in library.one("cell", cell).one("pin", "Y").all("timing")
                 if group.attributes["related_pin"] == related)
    return interpolate(*table(group.one(kind), templates_of(library)), slew, load)


def buffer_slew(library, edge, load):
    group = next(group for group in library.one("cell", DRIVER).one("pin", "X").all("timing")
                 if group.attributes["related_pin"] == "A")
    return interpolate(*table(group.one(f"{edge}_transition"), templates_of(library)),
                       0.010, load)


def pin_cap(library, cell, pin):
    return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"])


def chain_hand(library, edge):
    """a to y by the Liberty tables: the driver's slew into u1, u1's slew into u2."""
    other = "fall" if edge == "rise" else "rise"
    slew = buffer_slew(library, edge, 0.002 + pin_cap(library, "sg13g2_inv_1", "A"))
    middle = 0.010 + pin_cap(library, "sg13g2_nand2_1", "A")
    first = arc(library, "sg13g2_inv_1", "A", f"cell_{other}", slew, middle)
    inner = arc(library, "sg13g2_inv_1", "A", f"{other}_transition", slew, middle)
    return first + arc(library, "sg13g2_nand2_1", "A", f"cell_{edge}", inner, 0.015 + LOAD)


@pytest.fixture(scope="module")
def chain_delays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    results = {}
    for edge in ("rise", "fall"):
        path = retime.read_path(write_path(folder, chain_path(edge), f"{edge}.json"))
        results[edge] = retime.retime(path, folder / edge)
    return results


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_delay_against_liberty_tables(chain_delays, kit_library, edge):
    hand = chain_hand(kit_library, edge)
    spice = chain_delays[edge]["spice"]
    assert spice == pytest.approx(hand, rel=HAND)
    # the other edge's figure lies outside the same band, so a swapped edge is caught
    other = chain_hand(kit_library, "fall" if edge == "rise" else "rise")
    assert spice != pytest.approx(other, rel=HAND)


def test_chain_retime_record(chain_delays):
    record = chain_delays["rise"]
    assert record["vectors"] == [{"side": {"b": "1"}, "delay_ns": record["spice"]}]
    assert record["opensta"] == 0.14 and record["passed"]


def test_failed_ngspice_measure_fails(tmp_path):
    # with b low y stays high, so the delay measure finds no rising y
    path = retime.read_path(write_path(tmp_path, chain_path()))
    with pytest.raises(SpiceError, match="measure delay failed"):
        retime.simulate(chain_bench(), path, {"b": 0}, tmp_path)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    block = design(CASES / "inverter.v", liberty())
    bench = Bench(block, net_caps(block, CASES / "inverter.spef"), typical(), kit_cdl())
    body = chain_path(netlist=str(CASES / "inverter.v"), spef=str(CASES / "inverter.spef"))
    path = replace(retime.read_path(write_path(folder, body)), points=())
    vectors = [{"a": 1}, {"a": 0}, {"a": 1}]
    spice = energy_spice.spice_energy(bench, liberty(), vectors, folder)
    reference = energy_spice.sta_energy(path, bench, vectors, folder / "sta")
    return spice, reference


def inverter_hand():
    """One rise of y draws C V^2 from VDD: the 50 fF net and the 5 fF load."""
    return (0.050 + LOAD) * 1e-12 * typical().vdd ** 2


def test_inverter_energy_by_ngspice_is_c_v_squared(inverter):
    spice, _ = inverter
    assert spice.total == pytest.approx(inverter_hand(), rel=HAND)
    assert 0 < spice.leakage < 1e-3 * spice.total


def test_inverter_energy_by_opensta_is_c_v_squared(inverter):
    _, reference = inverter
    assert reference["total_j"] == pytest.approx(inverter_hand(), rel=HAND)

# ------------------------------------------------------------------------------
# Dual rails
# ------------------------------------------------------------------------------


def own_liberty():
    return ROOT / "lib" / "ebpass_typ_1p20V_25C.lib"


def pair_path(start="b", start_edge="rise", end_edge="fall", **changes):
    """The pair block's path from b through u1 and u2 to y, a and s held high; a start on
    b_n runs along the same nets."""
    middle = end_edge
    body = {"corner": TYPICAL, "liberty": [str(liberty()), str(own_liberty())],
            "netlist": str(DUAL / "pair.v"), "spef": str(DUAL / "pair.spef"), "start": start,
            "end": "y", "start_edge": start_edge, "end_edge": end_edge, "arrival_ns": 0.2,
            "driver": DRIVER, "driver_pin": "X", "load_pf": LOAD,
            "points": [{"pin": start, "net": start, "edge": start_edge, "arrival_ns": 0.0},
                       {"pin": f"u1/{start.upper()}", "net": start, "edge": start_edge,
                        "arrival_ns": 0.0},
                       {"pin": "u1/Z", "net": "x", "edge": middle, "arrival_ns": 0.1},
                       {"pin": "u2/B", "net": "x", "edge": middle, "arrival_ns": 0.1},
                       {"pin": "u2/Z", "net": "y", "edge": end_edge, "arrival_ns": 0.2}]}
    body.update(changes)
    return body


def pair_bench(tmp_path, **changes):
    path = retime.read_path(write_path(tmp_path, pair_path(**changes), "pair.json"))
    return path, retime.bench_of(path, cells=SCHEMATIC)


def sources(deck):
    """PWL points of every input source of a deck, by port node."""
    found = {}
    for node, points in re.findall(r"^vsource_(\S+) \S+ 0 pwl\(([^)]*)\)$", deck, re.M):
        values = [float(value) for value in points.split()]
        found[node] = list(zip(values[::2], values[1::2]))
    return found


PAIR_NETLIST = (DUAL / "pair.v").read_text()


def test_ports_pair_by_name_and_pins():
    assert design(DUAL / "pair.v", [liberty(), own_liberty()]).pairs == \
        {"a": "a_n", "b": "b_n", "s": "s_n"}
    assert design(CASES / "chain.v", liberty()).pairs == {}


@pytest.mark.parametrize("old, new", [
    (".A_N(a_n),\n    .B(b)", ".A_N(b_n),\n    .B(b)"),
    (".B(b),\n    .B_N(b_n)", ".B(b_n),\n    .B_N(b)"),
    (".S_N(s_n)", ".S_N(a_n)"),
])
def test_complement_off_its_true_pin_fails(old, new):
    assert old in PAIR_NETLIST
    with pytest.raises(SpiceError, match="complement"):
        complements(parse_netlist(PAIR_NETLIST.replace(old, new, 1)))


def test_paired_sets_the_other_rail():
    pairs = {"a": "a_n", "b": "b_n"}
    assert paired({"a": 1, "b_n": 1}, pairs) == {"a": 1, "a_n": 0, "b_n": 1, "b": 0}
    assert paired({"a": 0b1010}, pairs, 0b1111) == {"a": 0b1010, "a_n": 0b0101}
    assert paired({"a": 1, "a_n": 0}, pairs) == {"a": 1, "a_n": 0}


@pytest.mark.parametrize("bits, mask", [({"a": 1, "a_n": 1}, 1), ({"a": 0, "a_n": 0}, 1),
                                        ({"a": 0b10, "a_n": 0b11}, 0b11)])
def test_pair_at_one_level_fails(bits, mask):
    with pytest.raises(SpiceError, match="not complementary"):
        paired(bits, {"a": "a_n"}, mask)


def test_held_port_stays_at_its_rail():
    points = waves([(0.0, {"a": 1, "b": 0}), (1e-9, {"b": 1})], ["a", "b"], 1.2)
    assert points["a"] == [(0.0, 1.2)]
    assert [level for _, level in points["b"]] == [0.0, 0.0, 1.2]


def test_sensitising_decides_the_true_rails(tmp_path):
    path, bench = pair_bench(tmp_path)
    vectors, tried = retime.sensitising(bench.design, path, 3)
    assert vectors == [{"a": 1, "s": 1}] and tried == 4


def test_complement_sources_carry_the_inverted_wave(tmp_path):
    path, bench = pair_bench(tmp_path)
    deck, _ = retime.delay_deck(bench, path, {"a": 1, "s": 1}, "pair")
    waves_ = sources(deck)
    assert sorted(waves_) == ["a", "a_n", "b", "b_n", "s", "s_n"]
    assert len(re.findall(r"^xdrive_\S+ .* sg13g2_buf_4$", deck, re.M)) == 6
    vdd = typical().vdd
    for true in ("a", "b", "s"):
        times = [time for time, _ in waves_[true]]
        assert times == [time for time, _ in waves_[true + "_n"]]
        assert [vdd - level for _, level in waves_[true]] == \
            pytest.approx([level for _, level in waves_[true + "_n"]])
    assert [level for _, level in waves_["b"]] == [0.0, 0.0, vdd]
    assert waves_["a"] == [(0.0, vdd)] and waves_["s"] == [(0.0, vdd)]


def test_complement_start_switches_both_rails(tmp_path):
    # b_n rising is b falling: the same stimulus as a start on b, timed from b_n
    path, bench = pair_bench(tmp_path, start="b_n", end_edge="rise")
    vectors, _ = retime.sensitising(bench.design, path, 3)
    assert vectors == [{"a": 1, "s": 1}]
    deck, _ = retime.delay_deck(bench, path, vectors[0], "pair")
    falling, _ = retime.delay_deck(bench, replace(path, start="b", start_edge="fall"),
                                   vectors[0], "pair")
    assert [line for line in deck.splitlines() if not line.startswith("meas tran delay")] == \
        [line for line in falling.splitlines() if not line.startswith("meas tran delay")]
    assert "trig v(b_n) val=0.6 rise=1 targ v(y) val=0.6 rise=last" in deck


def test_complement_start_by_ngspice(tmp_path):
    path, bench = pair_bench(tmp_path, start="b_n", end_edge="rise")
    record = retime.retime(path, tmp_path / "runs", 3, bench)
    assert record["vectors"] == [{"side": {"a": "1", "s": "1"}, "delay_ns": record["spice"]}]
    assert 0.01 < record["spice"] < 0.5


def test_path_file_with_several_liberty_files(tmp_path):
    path, _ = pair_bench(tmp_path)
    assert path.liberty == (liberty(), own_liberty())


@pytest.mark.parametrize("value", [[], "", [""], [1], {"typ": "x"}, 3])
def test_garbled_liberty_field_fails(tmp_path, value):
    with pytest.raises(SpiceError, match="liberty"):
        retime.read_path(write_path(tmp_path, pair_path(liberty=value)))


def test_missing_second_liberty_fails(tmp_path):
    body = pair_path(liberty=[str(liberty()), str(tmp_path / "absent.lib")])
    with pytest.raises(SpiceError, match="no liberty"):
        retime.read_path(write_path(tmp_path, body))


@pytest.mark.parametrize("key", sorted(retime.FIELDS))
def test_path_file_without_a_field_fails(tmp_path, key):
    body = pair_path()
    del body[key]
    with pytest.raises(SpiceError, match=f"no {key}"):
        retime.read_path(write_path(tmp_path, body))


@pytest.mark.parametrize("key, value", [("start", 7), ("arrival_ns", "2.2"), ("arrival_ns", True),
                                        ("arrival_ns", 0), ("points", {}), ("start_edge", "up")])
def test_path_file_with_a_garbled_field_fails(tmp_path, key, value):
    body = pair_path()
    body[key] = value
    with pytest.raises(SpiceError):
        retime.read_path(write_path(tmp_path, body))


def test_start_off_the_block_fails(tmp_path):
    path = retime.read_path(write_path(tmp_path, pair_path(start="c_n")))
    with pytest.raises(SpiceError, match="not an input"):
        retime.bench_of(path, cells=SCHEMATIC)


def test_missing_cell_netlist_fails(tmp_path):
    path = retime.read_path(write_path(tmp_path, pair_path()))
    bench = retime.bench_of(path, cells=str(tmp_path / "{cell}.spice"))
    with pytest.raises(SpiceError, match="no netlist of cell dcvspg_mux2"):
        retime.simulate(bench, path, {"a": 1, "s": 1}, tmp_path)


def test_cell_in_two_liberty_files_fails():
    with pytest.raises(SpiceError, match="defined twice"):
        liberty_cells([own_liberty(), own_liberty()], {"dcvspg_xor2"})


def test_own_sta_run_gives_a_path_file(tmp_path):
    out = tmp_path / "worst.json"
    assert sta.main(["--netlist", str(DUAL / "pair.v"), "--spef", str(DUAL / "pair.spef"),
                     "--corner", TYPICAL, "--extra-liberty", str(own_liberty()),
                     "--run", str(tmp_path / "sta"), "--out", str(out)]) == 0
    path = retime.read_path(out)
    assert path.liberty == (liberty(), own_liberty())
    assert path.start in ("a", "b", "s") and path.end in ("y", "y_n")


def test_own_sta_run_without_the_cells_liberty_fails(tmp_path, capsys):
    assert sta.main(["--netlist", str(DUAL / "pair.v"), "--spef", str(DUAL / "pair.spef"),
                     "--corner", TYPICAL, "--extra-liberty", str(tmp_path / "absent.lib"),
                     "--run", str(tmp_path / "sta"), "--out", str(tmp_path / "worst.json")]) == 2
    assert "no Liberty" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def test_command_line_without_path_file_fails(tmp_path, capsys):
    code = second.main(["--run", str(tmp_path / "run"), "--path",
                        str(tmp_path / "worst_path_typ_1p20V_25C.json"), "--out",
                        str(tmp_path / "out.json")])
    assert code == 2
    assert "cannot read the path file" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("option", [["--vectors", "-1"], ["--sensitising", "0"],
                                    ["--cells", "cells/dcvspg_xor2.spice"]])
def test_command_line_past_a_limit_fails(tmp_path, option):
    with pytest.raises(SystemExit) as stop:
        second.main(["--run", str(tmp_path / "run"), "--path", str(tmp_path / "path.json"),
                     "--out", str(tmp_path / "out.json"), *option])
    assert stop.value.code == 2
