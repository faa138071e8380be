# ------------------------------------------------------------------------------
# test_layout.py  Drawn DCVSPG cells against their networks
# ------------------------------------------------------------------------------

import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpass.layout import dpl, library, stack
from ebpass.layout.geometry import LAYERS
from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet import (NMOS, PMOS, DcvspgGate, TruthTable, dcvspg, parse_function,
                            synthesise)
from ebpass.tech import template as row_template
from ebpass.views import cell_lef, pingrid

GRID_NM   = 5
SITE_NM   = 480
HEIGHT_NM = 3360
KIT_LEF   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CELLS = {"dcvspg_xor2": "sg13g2_xor2_1", "dcvspg_mux2": "sg13g2_mux2_1"}
DRAWN     = [(name, drive) for name in library.CELLS for drive in library.drives(name)]
IDS       = [library.cell_name(name, drive) for name, drive in DRAWN]
KIT_SIZES = {"sg13g2_xor2_1": (3.84, 3.78), "sg13g2_mux2_1": (4.80, 3.78)}


def nm(value):
    return round(value * 1000)


def touching(first, second):
    return (first.x0 <= second.x1 and second.x0 <= first.x1
            and first.y0 <= second.y1 and second.y0 <= first.y1)


def inside(point, shape):
    x, y = point
    return shape.x0 <= x <= shape.x1 and shape.y0 <= y <= shape.y1


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    cells = {}
    for name, drive in DRAWN:
        layout = library.draw(name, drive)
        path = folder / f"{layout.name}.gds"
        layout.write_gds(path)
        cells[layout.name] = (layout, path)
    return cells


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


# ------------------------------------------------------------------------------
# Frame and grid
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", IDS)
def test_size_in_sites(drawn, name):
    layout, path = drawn[name]
    assert nm(layout.width) % SITE_NM == 0 and layout.width > 0
    assert nm(layout.height) == HEIGHT_NM

    gds, top = read_gds(path)
    boundary = region(gds, top, "prBoundary")
    assert boundary.count() == 1
    assert boundary.bbox() == kdb.Box(0, 0, nm(layout.width), HEIGHT_NM)


@pytest.mark.parametrize("name", IDS)
def test_drawn_on_grid(drawn, name):
    layout, path = drawn[name]
    for shape in layout.shapes:
        assert all(nm(value) % GRID_NM == 0 and abs(value * 1000 - nm(value)) < 1e-6
                   for value in shape.box), shape
    for label in layout.labels:
        assert all(nm(value) % GRID_NM == 0 for value in label[2:]), label

    gds, top = read_gds(path)
    assert gds.dbu == pytest.approx(0.001)
    points = 0
    for index in gds.layer_indexes():
        for item in top.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text():
                corners = [shape.text.trans.disp]
            else:
                corners = list(shape.polygon.each_point_hull())
            for point in corners:
                assert point.x % GRID_NM == 0 and point.y % GRID_NM == 0, (index, shape)
                points += 1
    assert points >= 4 * len(layout.shapes)


@pytest.mark.parametrize("name", IDS)
def test_cuts_and_rails_at_rule_size(drawn, name):
    layout, _ = drawn[name]
    row = row_template.build()
    rules = row.rules
    assert layout.on("Cont"), "no Cont"
    for layer, size in (("Cont", rules["Cnt.a"]), ("Via1", rules["V1.a"])):
        for cut in layout.on(layer):
            assert (nm(cut.width), nm(cut.height)) == (nm(size), nm(size)), cut

    rails = [shape for shape in layout.on("Metal1")
             if shape.net in ("VDD", "VSS") and nm(shape.width) == nm(layout.width)]
    centres = sorted((nm(rail.y0 + rail.y1) // 2, rail.net) for rail in rails)
    assert centres == [(0, "VSS"), (HEIGHT_NM, "VDD")]
    assert all(nm(rail.height) == nm(row.rail_width) for rail in rails)


@pytest.mark.parametrize("name, drive", DRAWN, ids=IDS)
def test_drawn_twice_alike(drawn, name, drive):
    first, second = drawn[library.cell_name(name, drive)][0], library.draw(name, drive)
    assert first.shapes == second.shapes
    assert first.labels == second.labels
    assert first.pins == second.pins
    assert (first.width, first.height) == (second.width, second.height)


@pytest.mark.parametrize("name, drive", DRAWN, ids=IDS)
def test_hint_routes_as_recorded(name, drive):
    key = library.cell_name(name, drive)
    hint = library.read_hints()[key]
    _, found = library.search(name, drive, hint=hint)
    assert found == hint, f"{key}: the hint no longer routes; run make hints"


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", IDS)
def test_signal_pins_cross_a_metal1_track(drawn, name):
    layout, _ = drawn[name]
    tracks = row_template.build().tracks
    for pin in layout.pins:
        if pin in ("VDD", "VSS"):
            continue
        shapes = [shape for shape in layout.on("Metal1") if shape.net == pin]
        crossed = [y for y in tracks for shape in shapes if shape.y0 <= y <= shape.y1]
        assert crossed, f"pin {pin} of {name} crosses no Metal1 track"


@pytest.mark.parametrize("name", IDS)
def test_ports_are_labelled_pins(drawn, name):
    layout, _ = drawn[name]
    ports = library.ports(name.removesuffix("_x2"))
    assert sorted(layout.pins) == sorted(ports)

    metal1 = layout.on("Metal1")
    labels = {}
    for layer, net, x, y in layout.labels:
        assert layer == "Metal1"
        assert net not in labels, f"{net} labelled twice"
        labels[net] = (x, y)

    for port in ports:
        assert layout.pins[port].name == port
        own = [shape for shape in metal1 if shape.net == port]
        assert own, f"no Metal1 of {port}"
        assert port in labels, f"no label for {port}"
        assert any(inside(labels[port], shape) for shape in own), f"label {port} off its Metal1"


@pytest.mark.parametrize("name", IDS)
def test_no_short_between_nets(drawn, name):
    layout, _ = drawn[name]
    for layer in ("Metal1", "Metal2"):
        shapes = layout.on(layer)
        assert all(shape.net for shape in shapes), f"{layer} shape without a net"
        for index, first in enumerate(shapes):
            for second in shapes[index + 1:]:
                if first.net != second.net:
                    assert not touching(first, second), (layer, first, second)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def gate_regions(path):
    """Gate rectangles as (kind, length, width) in um, pSD deciding the kind."""
    gds, top = read_gds(path)
    activ = region(gds, top, "Activ")
    poly = region(gds, top, "GatPoly")
    implant = region(gds, top, "pSD")
    channels = (poly & activ).merged()

    p_channels = channels.inside(implant)
    n_channels = channels.outside(implant)
    assert p_channels.count() + n_channels.count() == channels.count(), "gate half in pSD"

    found = []
    for kind, group in ((PMOS, p_channels), (NMOS, n_channels)):
        for polygon in group.each():
            assert polygon.is_box(), polygon
            box = polygon.bbox()
            found.append((kind, round(box.width() * gds.dbu, 4), round(box.height() * gds.dbu, 4)))
    return sorted(found)


def expected_devices(name, drive):
    """(kind, gate, {source, drain}) of every device; at drive 2 F and F_N are inside."""
    gate = NETWORKS[name].gate
    if drive == 1:
        return [(kind, switch.gate, frozenset((switch.a, switch.b)))
                for kind, switch in gate.devices]
    inner = {"Z": "F", "Z_N": "F_N"}
    devices = [(kind, inner.get(switch.gate, switch.gate),
                frozenset(inner.get(net, net) for net in (switch.a, switch.b)))
               for kind, switch in gate.devices]
    for output, source in (("Z", "F_N"), ("Z_N", "F")):
        devices.append((NMOS, source, frozenset((output, "VSS"))))
        devices += [(PMOS, source, frozenset((output, "VDD")))] * stack.PMOS_FINGERS
    return devices


@pytest.mark.parametrize("name, drive", DRAWN, ids=IDS)
def test_gate_regions_match_network(drawn, name, drive):
    _, path = drawn[library.cell_name(name, drive)]
    counts = Counter(kind for kind, _, _ in expected_devices(name, drive))
    want = sorted([(NMOS, 0.13, 0.65)] * counts[NMOS] + [(PMOS, 0.13, 0.40)] * counts[PMOS])
    assert gate_regions(path) == want


def extract(path, name):
    """Devices of the drawn GDS as (kind, gate net, source and drain nets), nets named by labels."""
    gds, top = read_gds(path)
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(gds, top, []))
    layer = {key: netlist.make_layer(gds.layer(*LAYERS[key]), key)
             for key in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD")}
    text = netlist.make_text_layer(gds.layer(*LAYERS["Metal1.text"]), "Metal1.text")

    poly = layer["GatPoly"]
    p_activ = layer["Activ"] & layer["pSD"]
    n_activ = layer["Activ"] - layer["pSD"]
    p_gate, n_gate = p_activ & poly, n_activ & poly
    p_diffusion, n_diffusion = p_activ - p_gate, n_activ - n_gate
    netlist.register(p_diffusion, "p_diffusion")
    netlist.register(n_diffusion, "n_diffusion")
    netlist.extract_devices(kdb.DeviceExtractorMOS3Transistor(NMOS),
                            {"SD": n_diffusion, "G": n_gate, "P": poly})
    netlist.extract_devices(kdb.DeviceExtractorMOS3Transistor(PMOS),
                            {"SD": p_diffusion, "G": p_gate, "P": poly})

    # connectivity
    for item in (p_diffusion, n_diffusion, poly, layer["Metal1"], layer["Metal2"]):
        netlist.connect(item)
    for lower, upper in ((p_diffusion, layer["Cont"]), (n_diffusion, layer["Cont"]),
                         (poly, layer["Cont"]), (layer["Cont"], layer["Metal1"]),
                         (layer["Metal1"], layer["Via1"]), (layer["Via1"], layer["Metal2"]),
                         (layer["Metal1"], text)):
        netlist.connect(lower, upper)
    netlist.extract_netlist()

    circuit = netlist.netlist().circuit_by_name(name)
    devices = []
    for device in circuit.each_device():
        nets = [device.net_for_terminal(index) for index in range(3)]
        names = [net.name or None if net else None for net in nets]
        devices.append((device.device_class().name, names[1], frozenset((names[0], names[2]))))
    return devices, sorted(net.name for net in circuit.each_net() if net.name)


def unnamed(devices, named):
    """Devices with every net outside named written as one inner net."""
    return Counter((kind, gate if gate in named else "inner",
                    frozenset(net if net in named else "inner" for net in ends))
                   for kind, gate, ends in devices)


@pytest.mark.parametrize("name, drive", DRAWN, ids=IDS)
def test_extracted_devices_match_network(drawn, name, drive):
    cell = library.cell_name(name, drive)
    _, path = drawn[cell]
    devices, nets = extract(path, cell)
    ports = set(library.ports(name))
    assert unnamed(devices, ports) == unnamed(expected_devices(name, drive), ports)
    assert set(nets) == ports


# ------------------------------------------------------------------------------
# Metal2 and pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", IDS)
def test_metal2_on_reserved_tracks(drawn, name):
    layout, _ = drawn[name]
    template = row_template.build()
    frame = stack.Frame(template)
    levels = set(frame.metal2_levels) | {frame.bottom_track} | set(frame.gap_tracks) \
        | set(frame.upper_tracks)
    if name in library.SINGLE_DRIVE:
        levels = set(dpl.Plan(dpl.Frame(template)).levels)
    for shape in layout.on("Metal2"):
        assert shape.width > shape.height, shape
        assert nm(shape.y0 + shape.y1) // 2 in levels, shape

    # Metal2 of a net that is no pin is an obstruction in the LEF
    macro, = pingrid.parse(cell_lef(layout), name)
    obstruction = {box for layer, box in macro.obstructions if layer == "Metal2"}
    for shape in layout.on("Metal2"):
        if shape.net not in layout.pins:
            assert tuple(nm(value) for value in shape.box) in obstruction, shape


@pytest.mark.parametrize("name", IDS)
def test_every_pin_on_the_grid(drawn, name):
    layout, _ = drawn[name]
    macro, = pingrid.parse(cell_lef(layout), name)
    points, failures = pingrid.check(macro)
    assert failures == []
    assert set(points) == {pin for pin in layout.pins if pin not in ("VDD", "VSS")}


# ------------------------------------------------------------------------------
# Recipe limits
# ------------------------------------------------------------------------------

def broken_gate(function, fbar=None):
    table = NETWORKS["dcvspg_xor2"].table
    variables = table.variables
    if fbar is None:
        return dcvspg(parse_function(function, variables), table)
    return DcvspgGate(parse_function(function, variables), parse_function(fbar, variables), table)


PORTS = ["A", "A_N", "B", "B_N", "Z", "Z_N", "VDD", "VSS"]


@pytest.mark.parametrize("gate, message", [
    (broken_gate("B(A) + (0)"),                     "wire"),
    (broken_gate("B'(A) + B(A')", "B'(A')"),        "f and f-bar"),
    (broken_gate("B'(A) + B(A')", "A'(B') + A(B)"), "f and f-bar"),
], ids=["wire term", "f-bar shorter", "f-bar controls"])
def test_recipe_rejects_network(gate, message):
    with pytest.raises(stack.RecipeError, match=message):
        stack.draw("nokit", gate, row_template.build(), PORTS)


def test_recipe_without_room_fails(monkeypatch):
    monkeypatch.setattr(stack, "LAYOUT_BUDGET", 0)
    with pytest.raises(stack.RecipeError, match="routes within 0 placements"):
        stack.draw("nokit", NETWORKS["dcvspg_xor2"].gate, row_template.build(), PORTS)


# Example 3 of the Radhakrishnan paper in BTS form has a stack of 3 and constant sources,
# which no library cell has yet. The hint only saves the search.
EXAMPLE3_HINT = 1144


def test_stack_of_three(tmp_path):
    table = TruthTable(("A", "B", "C", "D"), (0, 2, 3, 5, 7, 8, 9, 10, 11, 13, 15))
    gate = synthesise(table, ("bts",))[0].gate
    assert gate.evaluate().worst_stack == 3
    ports = [pin for name in table.variables for pin in (name, name + "_N")]
    ports += ["Z", "Z_N", "VDD", "VSS"]
    layout, _ = stack.draw("example3_bts", gate, row_template.build(), ports, 1, EXAMPLE3_HINT)

    path = tmp_path / "example3_bts.gds"
    layout.write_gds(path)
    devices, nets = extract(path, "example3_bts")
    want = [(kind, switch.gate, frozenset((switch.a, switch.b))) for kind, switch in gate.devices]
    assert unnamed(devices, set(ports)) == unnamed(want, set(ports))
    macro, = pingrid.parse(cell_lef(layout), "example3_bts")
    assert pingrid.check(macro)[1] == []


# ------------------------------------------------------------------------------
# Area against the kit cells
# ------------------------------------------------------------------------------

def kit_size(text, macro):
    found = re.search(rf"^MACRO {macro}\n(.*?)^END {macro}\b", text, re.M | re.S)
    assert found, f"no MACRO {macro} in the kit LEF"
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", found.group(1), re.M)
    assert size, f"no SIZE in MACRO {macro}"
    return float(size.group(1)), float(size.group(2))


@pytest.fixture(scope="module")
def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / KIT_LEF
    if not path.is_file():
        pytest.fail(f"{path}: kit LEF not found")
    return path.read_text(encoding="utf-8")


# Listed miss: with an exit at every pin and two Metal2 tracks free across every row of
# lanes, dcvspg_xor2 needs 4.32 um, which gives it exactly the area of sg13g2_xor2_1.
SAME_AS_KIT = {
    "dcvspg_xor2": "at 4.32 x 3.36 um the cell has the 14.515 um2 of sg13g2_xor2_1, because no "
                   "3.84 um placement routes with an exit at every pin and two Metal2 tracks "
                   "free across every row of lanes",
}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=SAME_AS_KIT[name]))
    if name in SAME_AS_KIT else name for name in sorted(KIT_CELLS)])
def test_smaller_than_kit_cell(drawn, kit_lef, name):
    macro = KIT_CELLS[name]
    width, height = kit_size(kit_lef, macro)
    assert (width, height) == pytest.approx(KIT_SIZES[macro])

    layout, _ = drawn[name]
    assert layout.width * layout.height < width * height
