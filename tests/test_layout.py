# ------------------------------------------------------------------------------
# test_layout.py  Drawn DCVSPG cells against their networks
# ------------------------------------------------------------------------------

import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from ebpass.layout import library, pair
from ebpass.layout.geometry import LAYERS
from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet import NMOS, PMOS, DcvspgGate, dcvspg, parse_function
from ebpass.tech import template as row_template

GRID_NM   = 5
SITE_NM   = 480
HEIGHT_NM = 3360
KIT_LEF   = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_CELLS = {"dcvspg_xor2": "sg13g2_xor2_1", "dcvspg_mux2": "sg13g2_mux2_1"}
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
    for name in library.CELLS:
        layout = library.draw(name)
        path = folder / f"{name}.gds"
        layout.write_gds(path)
        cells[name] = (layout, path)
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

@pytest.mark.parametrize("name", library.CELLS)
def test_size_in_sites(drawn, name):
    layout, path = drawn[name]
    assert nm(layout.width) % SITE_NM == 0 and layout.width > 0
    assert nm(layout.height) == HEIGHT_NM

    gds, top = read_gds(path)
    boundary = region(gds, top, "prBoundary")
    assert boundary.count() == 1
    assert boundary.bbox() == kdb.Box(0, 0, nm(layout.width), HEIGHT_NM)


@pytest.mark.parametrize("name", library.CELLS)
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


@pytest.mark.parametrize("name", library.CELLS)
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


@pytest.mark.parametrize("name", library.CELLS)
def test_drawn_twice_alike(name):
    first, second = library.draw(name), library.draw(name)
    assert first.shapes == second.shapes
    assert first.labels == second.labels
    assert first.pins == second.pins
    assert (first.width, first.height) == (second.width, second.height)


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", library.CELLS)
def test_signal_pins_cross_a_metal1_track(drawn, name):
    layout, _ = drawn[name]
    tracks = row_template.build().tracks
    for pin in layout.pins:
        if pin in ("VDD", "VSS"):
            continue
        shapes = [shape for shape in layout.on("Metal1") if shape.net == pin]
        crossed = [y for y in tracks for shape in shapes if shape.y0 <= y <= shape.y1]
        assert crossed, f"pin {pin} of {name} crosses no Metal1 track"


@pytest.mark.parametrize("name", library.CELLS)
def test_ports_are_labelled_pins(drawn, name):
    layout, _ = drawn[name]
    ports = library.ports(name)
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


@pytest.mark.parametrize("name", library.CELLS)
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


@pytest.mark.parametrize("name", library.CELLS)
def test_gate_regions_match_network(drawn, name):
    _, path = drawn[name]
    gate = NETWORKS[name].gate
    counts = Counter(kind for kind, _ in gate.devices)
    assert counts == {NMOS: 4, PMOS: 2}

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
        names = [net.name if net else None for net in nets]
        devices.append((device.device_class().name, names[1], frozenset((names[0], names[2]))))
    return devices, sorted(net.name for net in circuit.each_net())


@pytest.mark.parametrize("name", library.CELLS)
def test_extracted_devices_match_network(drawn, name):
    _, path = drawn[name]
    devices, nets = extract(path, name)
    want = Counter((kind, switch.gate, frozenset((switch.a, switch.b)))
                   for kind, switch in NETWORKS[name].gate.devices)
    assert Counter(devices) == want
    assert nets == sorted(library.ports(name))


# ------------------------------------------------------------------------------
# Metal2 joins
# ------------------------------------------------------------------------------

def shared_sources(gate):
    uses = Counter(switch.a for switch in gate.f.switches + gate.fbar.switches)
    return {net for net, count in uses.items() if count > 1}


@pytest.mark.parametrize("name, joined, gate_track_net", [
    ("dcvspg_xor2", {"A", "A_N"}, "B_N"),
    ("dcvspg_mux2", set(),        "S_N"),
])
def test_metal2_joins_follow_network(drawn, name, joined, gate_track_net):
    layout, _ = drawn[name]
    gate = NETWORKS[name].gate
    row = row_template.build()
    assert shared_sources(gate) == joined
    assert gate.f.switches[0].gate == gate_track_net

    metal2 = layout.on("Metal2")
    vias = layout.on("Via1")
    assert set(layout.nets("Metal2")) == joined

    for net in joined:
        runs = [shape for shape in metal2 if shape.net == net]
        longest = max(runs, key=lambda shape: shape.width)
        assert longest.width > longest.height
        ends = [via for via in vias
                if touching(via, longest) and via.y0 >= longest.y0 and via.y1 <= longest.y1]
        assert len(ends) == 2, f"{net} run has {len(ends)} vias"
        assert abs((longest.y0 + longest.y1) / 2 - row.gate_track) > 1e-6, net

    # the C0 gates meet in one Metal1 run on the gate track
    track = [shape for shape in layout.on("Metal1") if shape.net == gate_track_net
             and abs((shape.y0 + shape.y1) / 2 - row.gate_track) < 1e-6]
    longest = max(track, key=lambda shape: shape.width)
    gate_columns = sorted(round((shape.x0 + shape.x1) / 2, 4) for shape in layout.on("Cont")
                          if abs((shape.y0 + shape.y1) / 2 - row.gate_track) < 1e-6)
    assert len(gate_columns) == 2
    assert longest.x0 <= gate_columns[0] and gate_columns[1] <= longest.x1

    # every via lands on Metal1 and Metal2 of one net
    for via in vias:
        lower = {shape.net for shape in layout.on("Metal1") if touching(shape, via)}
        upper = {shape.net for shape in metal2 if touching(shape, via)}
        assert len(lower) == 1 and lower == upper, via


def test_xor2_joins_span_their_columns(drawn):
    layout, _ = drawn["dcvspg_xor2"]
    row = row_template.build()
    contacts = [shape for shape in layout.on("Cont")
                if row.nmos_bottom <= shape.y0 and shape.y1 <= row.nmos_top]
    for net in ("A", "A_N"):
        straps = [shape for shape in layout.on("Metal1")
                  if shape.net == net and any(touching(shape, cont) for cont in contacts)]
        centres = sorted({round((shape.x0 + shape.x1) / 2, 4) for shape in straps})
        assert len(centres) == 2, f"{net} drawn in {len(centres)} diffusion columns"
        run = max((shape for shape in layout.on("Metal2") if shape.net == net),
                  key=lambda shape: shape.width)
        assert run.x0 < centres[0] and centres[1] < run.x1


# ------------------------------------------------------------------------------
# Recipe limits
# ------------------------------------------------------------------------------

def broken_gate(function, fbar=None):
    table = NETWORKS["dcvspg_xor2"].table
    variables = table.variables
    if fbar is None:
        return dcvspg(parse_function(function, variables), table)
    return DcvspgGate(parse_function(function, variables), parse_function(fbar, variables), table)


@pytest.mark.parametrize("gate, message", [
    (broken_gate("B'(A) + B(A') + A(B)"), "not two single-control terms"),
    (broken_gate("B(A)"),                  "not two single-control terms"),
    (broken_gate("A'B(1) + A(B)"),         "not two single-control terms"),
    (broken_gate("AB'(1)"),                "series stack"),
    (broken_gate("B(A) + (0)"),            "not two single-control terms"),
    (broken_gate("B'(A) + B(A')", "A'(B') + A(B)"), "control variables"),
], ids=["three terms", "one term", "two-control term", "series pair", "wire term",
        "f-bar controls"])
def test_recipe_rejects_network(gate, message):
    ports = ["A", "A_N", "B", "B_N", "Z", "Z_N", "VDD", "VSS"]
    with pytest.raises(pair.RecipeError, match=message):
        pair.draw("nokit", gate, row_template.build(), ports)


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


@pytest.mark.parametrize("name", library.CELLS)
def test_smaller_than_kit_cell(drawn, kit_lef, name):
    macro = KIT_CELLS[name]
    width, height = kit_size(kit_lef, macro)
    assert (width, height) == pytest.approx(KIT_SIZES[macro])

    layout, _ = drawn[name]
    assert layout.width * layout.height < width * height
