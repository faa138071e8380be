# ------------------------------------------------------------------------------
# test_macro.py  lu8 netlist, family rules and tiler
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from ebpass import cli
from ebpass.compare import area
from ebpass.compare import netlist as reader
from ebpass.macro import family, tiler
from ebpass.macro import netlist as macro
from ebpass.views import pingrid

ROOT    = Path(__file__).parents[1]
CASES   = Path(__file__).parent / "cases" / "macro"
LEF     = ROOT / "lef"
LIBRARY = cli.library_cells()
ROUTED  = ROOT / "build" / "block" / "lu8_block" / "lu8_block.v"
MACRO   = ROOT / "build" / "block" / "lu8_dual" / "lu8_dual.v"
LIBERTY = sorted((ROOT / "lib").glob("ebpass_*.lib"))


def planted(name):
    return reader.read(CASES / f"{name}.v")


def rules_broken(failures):
    return sorted({failure.split(":")[0] for failure in failures})


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_ripple_bit_cells():
    design = macro.lu8("ripple", 8)
    assert len(design.instances) == 40
    for index in range(8):
        cells = [item.cell for item in design.instances if item.group == f"bit{index}"]
        assert cells == list(macro.BIT_CELLS)


def test_ports_are_dual_rail():
    design = macro.lu8("ripple", 8)
    for port in design.ports():
        name, _, index = port.partition("[")
        if name.endswith("_n"):
            assert name[:-2] + ("[" + index if index else "") in design.ports()
    assert "co" in design.outputs and "co_n" in design.outputs
    assert len(design.outputs) == 18
    assert len(design.inputs) == 2 * (8 + 8 + 5)


def test_output_ports_leave_drive_2_cells():
    design = macro.lu8("ripple", 8)
    for instance in design.instances:
        if set(instance.pins[pin] for pin in ("Z", "Z_N")) & set(design.outputs):
            assert instance.cell.endswith("_x2")


def test_carry_reaches_next_bit_on_control_inputs():
    design = macro.lu8("ripple", 3)
    carry = {item.name: item for item in design.instances}
    out = carry["bit0_carry"].pins["Z"]
    assert carry["bit1_carry"].pins["CI"] == out
    assert carry["bit1_sum"].pins["CI"] == out
    assert carry["bit2_carry"].pins["Z"] == "co"


@pytest.mark.parametrize("bits", [0, -1])
def test_no_bits_refused(bits):
    with pytest.raises(macro.NetlistError):
        macro.lu8("ripple", bits)


def test_unknown_structure_refused():
    with pytest.raises(macro.NetlistError, match="unknown structure"):
        macro.lu8("tree", 8)


def test_block_adds_every_unused_cell():
    design = macro.lu8("ripple", 8)
    routed = macro.block(design, LIBRARY)
    assert {item.cell for item in routed.instances} == set(LIBRARY)
    spare = [item for item in routed.instances if item.group == "spare"]
    assert sorted(item.cell for item in spare) == sorted(macro.unused_cells(design, LIBRARY))


def test_spare_row_needs_drive_2_cell():
    with pytest.raises(macro.NetlistError, match="drive-2"):
        macro.spare_row(["dcvspg_mux2", "dcvspg_fa_sum"])


def test_written_netlist_reads_back():
    design = macro.lu8("ripple", 8)
    text = macro.verilog(design, "test")
    back = reader.parse(text)
    assert back.top == "lu8_dual"
    assert sorted(back.inputs) == sorted(design.inputs)
    assert sorted(back.outputs) == sorted(design.outputs)
    assert [item.name for item in back.instances] == [item.name for item in design.instances]
    assert back.instances[0].pins == design.instances[0].pins


# ------------------------------------------------------------------------------
# Family rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [1, 8])
def test_generated_netlists_keep_the_rules(bits):
    design = macro.lu8("ripple", bits)
    assert family.check(design) == []
    assert family.check(macro.block(design, LIBRARY)) == []
    assert family.check(reader.parse(macro.verilog(design, "test"))) == []


# OpenROAD writes this netlist from the routed database; make block runs first.
def test_routed_block_netlist_keeps_the_rules():
    if not ROUTED.is_file():
        pytest.fail(f"no routed netlist at {ROUTED}, run make block first")
    routed = reader.read(ROUTED)
    assert {item.cell for item in routed.instances} == set(LIBRARY)
    assert family.check(routed) == []


BLOCK_LEF = ROOT / "build" / "block" / "lu8_dual" / "lu8_dual.lef"


# One top name and one set of ports in RTL, generated netlist, routed netlist and block LEF
def test_macro_views_share_top_and_ports():
    for path in (MACRO, BLOCK_LEF):
        if not path.is_file():
            pytest.fail(f"no {path.name} at {path}, run make block first")
    design = json.loads((ROOT / "designs" / "lu8.json").read_text())
    generated = macro.lu8("ripple", 8)
    routed = reader.read(MACRO)
    (abstract,) = pingrid.read(BLOCK_LEF)
    assert design["top"] == generated.name == routed.top == abstract.name == "lu8_dual"
    ports = set(generated.ports())
    assert set(routed.inputs) | set(routed.outputs) == ports
    assert set(abstract.pins) - {"VDD", "VSS"} == ports
    for port in generated.inputs:
        assert abstract.pins[port].direction == "INPUT"
    for port in generated.outputs:
        assert abstract.pins[port].direction == "OUTPUT"


def test_routed_macro_netlist_keeps_the_rules():
    if not MACRO.is_file():
        pytest.fail(f"no routed netlist at {MACRO}, run make block first")
    assert family.check(reader.read(MACRO)) == []


# Stands in for signoff's crossings check, which cannot judge a design with no register
def test_routed_macro_holds_no_register():
    if not MACRO.is_file():
        pytest.fail(f"no routed netlist at {MACRO}, run make block first")
    assert LIBERTY
    assert {item.cell for item in reader.read(MACRO).instances} <= set(LIBRARY)
    for liberty in LIBERTY:
        assert area.sequential_cells(MACRO, liberty) == []


def test_macro_register_check_fails_on_a_kit_flop(tmp_path):
    netlist = tmp_path / "flop.v"
    netlist.write_text("module top (d, q);\n input d;\n output q;\n"
                       " sg13g2_dfrbp_1 register (.D(d), .Q(q));\nendmodule\n")
    assert not {item.cell for item in reader.read(netlist).instances} <= set(LIBRARY)


@pytest.mark.parametrize("name, rule", [
    ("rule1_pass_input", "rule 1"),
    ("rule1_output_port", "rule 1"),
    ("rule2_ripple_pass", "rule 2"),
    ("rule3_series_5", "rule 3"),
])
def test_planted_netlist_fails(name, rule):
    assert rule in rules_broken(family.check(planted(name)))


def test_four_series_devices_pass_rule_3():
    assert "rule 3" not in rules_broken(family.check(planted("rule3_series_4")))


def test_rule_2_alone_on_ripple_case():
    assert rules_broken(family.check(planted("rule2_ripple_pass"))) == ["rule 2"]


MUX = """module planted (a, a_n, b, b_n, s, s_n, y, y_n);
  input a;
  input a_n;
  input b;
  input b_n;
  input s;
  input s_n;
  output y;
  output y_n;
  wire x1;
  wire x1_n;
  wire x2;
  wire x2_n;
  wire x3;
  wire x3_n;
  wire x4;
  wire x4_n;
  dcvspg_xor2 stage1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Z(x1), .Z_N(x1_n));
  dcvspg_xor2 stage2 (.A(x1), .A_N(x1_n), .B(b), .B_N(b_n), .Z(x2), .Z_N(x2_n));
  dcvspg_xor2 stage3 (.A(x2), .A_N(x2_n), .B(b), .B_N(b_n), .Z(x3), .Z_N(x3_n));
  dcvspg_xor2 stage4 (.A(x3), .A_N(x3_n), .B(b), .B_N(b_n), .Z(x4), .Z_N(x4_n));
  dcvspg_mux2_x2 last (.S(s), .S_N(s_n), .A(DEEP), .A_N(DEEP_n), .B(SHALLOW), .B_N(SHALLOW_n), .Z(y), .Z_N(y_n));
endmodule
"""


@pytest.mark.parametrize("deep, shallow", [("A", "B"), ("B", "A")])
def test_rule_3_takes_the_deeper_pass_input(deep, shallow):
    pins = {deep: "x4", shallow: "a"}
    text = MUX.replace(".A(DEEP), .A_N(DEEP_n)", f".A({pins['A']}), .A_N({pins['A']}_n)")
    text = text.replace(".B(SHALLOW), .B_N(SHALLOW_n)", f".B({pins['B']}), .B_N({pins['B']}_n)")
    failures = family.check(reader.parse(text))
    assert any(line.startswith("rule 3: 5 series devices reach last") for line in failures)


@pytest.mark.parametrize("edit, message", [
    (("dcvspg_xor2 first", "nokit_xor2 first"), "not an ebpass cell"),
    ((".B_N(b_n), .Z(x)", ".Z(x)"), "not connected"),
    ((".Z(y), .Z_N(y_n)", ".Z(x), .Z_N(y_n)"), "more than one driver"),
    ((".A(x), .A_N(x_n)", ".A(w), .A_N(x_n)"), "no driver"),
])
def test_unjudged_netlist_raises(edit, message):
    text = (CASES / "rule1_pass_input.v").read_text().replace(*edit)
    with pytest.raises(family.FamilyError, match=message):
        family.check(reader.parse(text))


def test_missing_netlist_fails():
    with pytest.raises(reader.NetlistError):
        reader.read(CASES / "absent.v")


# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------

def placed_block(bits=8):
    routed = macro.block(macro.lu8("ripple", bits), LIBRARY)
    sizes = tiler.cell_sizes([item.cell for item in routed.instances], LEF)
    return routed, sizes, tiler.tile(routed.instances, sizes)


def test_rows_are_bit_slices_packed_from_the_left():
    routed, sizes, placed = placed_block()
    rows = {}
    for item in placed:
        rows.setdefault(item.row, []).append(item)
    assert len(rows) == 9
    for row, members in rows.items():
        assert {item.name.split("_")[0] for item in members} == ({"spare"} if row == 8 else {f"bit{row}"})
        assert members[0].x == 0
        for left, right in zip(members, members[1:]):
            assert right.x == pytest.approx(left.x + sizes[left.cell][0])
        assert all(item.y == pytest.approx(row * tiler.ROW_HEIGHT) for item in members)
        assert all(item.orientation == ("R0" if row % 2 == 0 else "MX") for item in members)


def test_extent_is_widest_row():
    routed, sizes, placed = placed_block()
    width, height, rows = tiler.extent(placed, sizes)
    bit = sum(sizes[cell][0] for cell in macro.BIT_CELLS)
    spare = sum(sizes[item.cell][0] for item in routed.instances if item.group == "spare")
    assert width == pytest.approx(max(bit, spare))
    assert height == pytest.approx(9 * 3.36)
    assert tiler.sites(width) * 0.48 == pytest.approx(width)


def test_placement_files_agree():
    routed, sizes, placed = placed_block(2)
    tcl = tiler.placement_tcl(placed, "test")
    record = json.loads(tiler.placement_json(placed, sizes, "test"))
    assert tcl.count("place_inst") == len(placed) == len(record["instances"])
    assert record["rows"] == 3


def test_wrong_row_height_refused():
    routed, sizes, placed = placed_block(1)
    sizes = dict(sizes)
    sizes["dpl_lu"] = (sizes["dpl_lu"][0], 3.78)
    with pytest.raises(tiler.TileError, match="not one"):
        tiler.tile(routed.instances, sizes)


def test_missing_lef_refused(tmp_path):
    with pytest.raises(tiler.TileError):
        tiler.cell_sizes(["dpl_lu"], tmp_path)


def test_garbled_lef_refused(tmp_path):
    (tmp_path / "dpl_lu.lef").write_text("MACRO dpl_lu\n  SIZE 14.4 BY\nEND dpl_lu\n")
    with pytest.raises(tiler.TileError):
        tiler.cell_sizes(["dpl_lu"], tmp_path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_macro_command_writes_netlists(tmp_path, capsys):
    out = tmp_path / "lu8"
    assert cli.main(["macro", "lu8", "--bits", "4", "--lef", str(LEF), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "lu8_block.json", "lu8_block.v", "lu8_block_place.tcl",
        "lu8_dual.json", "lu8_dual.v", "lu8_dual_place.tcl"]
    assert family.check(reader.read(out / "lu8_dual.v")) == []


@pytest.mark.parametrize("arguments", [
    ["macro", "lu8", "--bits", "0"],
    ["macro", "lu8", "--bits", "8", "--structure", "tree"],
    ["macro", "lu9", "--bits", "8"],
    ["macro", "lu8", "--bits", "eight"],
])
def test_macro_command_bad_input(tmp_path, capsys, arguments):
    out = tmp_path / "lu8"
    assert cli.main(arguments + ["--lef", str(LEF), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("ebpass: ")
    assert not out.exists()


def test_macro_command_unwritable_folder(tmp_path, capsys):
    blocked = tmp_path / "file"
    blocked.write_text("")
    assert cli.main(["macro", "lu8", "--bits", "8", "--lef", str(LEF), "--out", str(blocked)]) == 2
    assert capsys.readouterr().err.count("\n") == 1
    assert blocked.read_text() == ""
