# ------------------------------------------------------------------------------
# pair.py  Recipe for DCVSPG cells of two single-control terms
# ------------------------------------------------------------------------------
#
# The f network is drawn as one nMOS strip (D0, C0, Z, C1, D1) and the f-bar
# network as a mirrored strip (D1', C1, Z_N, C0, D0'). The two C1 gates meet in
# GatPoly under the nMOS row and are contacted between the strips, the two C0
# gates meet in Metal1 on the gate track. Z and Z_N rise in Metal1 into the
# drains of the cross-coupled pMOS pair.

from ebpass.layout.draw import Painter
from ebpass.layout.geometry import CellLayout, Pin, snap
from ebpass.tech.template import up


class RecipeError(Exception):
    pass


def _single_controls(network):
    if len(network.switches) != 2 or network.wires:
        raise RecipeError(f"network on {network.output} is not two single-control terms")
    first, second = network.switches
    if first.b != network.output or second.b != network.output:
        raise RecipeError(f"network on {network.output} has a series stack")
    return first, second


def _join_levels(columns, levels):
    """Give each net found in more than one column a Metal2 level, left edge first."""
    spans = {}
    for x, net in columns:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    joins = sorted((span, net) for net, span in spans.items() if span[0] != span[1])

    placed = []
    for (low, high), net in joins:
        for level in levels:
            if all(other_level != level or other_high < low or other_low > high
                   for other_level, other_low, other_high, _ in placed):
                placed.append((level, low, high, net))
                break
        else:
            raise RecipeError(f"no Metal2 level left to join {net}")
    return placed


def draw(name, gate, template, ports):
    rules = template.rules
    grid = rules["grid"]
    pitch = template.contacted_pitch
    f_first, f_second = _single_controls(gate.f)
    b_first, b_second = _single_controls(gate.fbar)
    if f_first.gate != b_first.gate or f_second.gate != b_second.gate:
        raise RecipeError("f and f-bar networks differ in their control variables")
    pmos_z, pmos_zn = gate.pmos

    contact_half = rules["Cnt.a"] / 2
    pad_half = contact_half + rules["M1.c1"]
    wire_half = rules["M1.a"] / 2
    diffusion_end = rules["Cnt.c"] + contact_half
    gate_half = rules["Gat.a"] / 2
    poly_pad = contact_half + rules["Cnt.d"]

    # strips far enough apart for the C1 contact between them
    between = max(2 * rules["Cnt.e"] + rules["Cnt.a"], 2 * (poly_pad + rules["Gat.d"]),
                  rules["Act.b"])
    strip_gap = snap(2 * diffusion_end + up(between, grid))

    # pMOS drains over the outputs; the pitch must keep a gate pad clear of its riser
    pmos_pitch = snap(pitch + strip_gap / 2)
    if pmos_pitch < 2 * (wire_half + rules["M1.b"] + pad_half) - 1e-9:
        raise RecipeError("pMOS pitch leaves a gate pad within M1.b of a drain riser")

    # Columns
    span = snap(4 * pitch + strip_gap)
    margin = up(diffusion_end + rules["Act.b"] / 2, grid)
    sites = -(-round((span + 2 * margin) / template.site_width, 6) // 1)
    width = snap(sites * template.site_width)
    left = snap((width - span) / 2 / grid // 1 * grid)
    columns = [left, left + pitch, left + 2 * pitch]
    columns += [columns[2] + strip_gap + index * pitch for index in range(3)]
    columns = [snap(x) for x in columns]
    gates = [snap(columns[i] + pitch / 2) for i in (0, 1, 3, 4)]

    cell = CellLayout(name, width, template.height)
    for port in ports:
        if port == "VDD":
            cell.pins[port] = Pin(port, "INOUT", "POWER")
        elif port == "VSS":
            cell.pins[port] = Pin(port, "INOUT", "GROUND")
        elif port in (gate.f.output, gate.fbar.output):
            cell.pins[port] = Pin(port, "OUTPUT")
        else:
            cell.pins[port] = Pin(port, "INPUT")
    paint = Painter(cell, template)
    paint.frame()

    # Heights
    gate_track = template.gate_track
    nmos_bottom, nmos_top = template.nmos_bottom, template.nmos_top
    pmos_bottom, pmos_top = template.pmos_bottom, template.pmos_top
    strap_bottom = template.strap_bottom
    nmos_contact = snap(nmos_top - diffusion_end)
    pmos_contact = snap(pmos_top - diffusion_end)
    endcap_top = snap(nmos_top + rules["Gat.c"])
    run_bottom = snap(endcap_top + rules["Gat.b"])
    run_top = snap(run_bottom + rules["Gat.a"])
    cross_contact = snap(run_bottom + poly_pad)
    # pads of the two pMOS gates sit diagonally, so the space is Euclidean
    across = pmos_pitch / 2 - 2 * poly_pad
    rise = max(0.0, (rules["Gat.b"] ** 2 - across ** 2) ** 0.5) if across < rules["Gat.b"] else 0.0
    top_pad_bottom = up(cross_contact + poly_pad + rise, grid)
    top_contact = snap(top_pad_bottom + poly_pad)
    if top_contact + contact_half + rules["Cnt.e"] > pmos_bottom + 1e-9:
        raise RecipeError("cross-coupled gate contact comes within Cnt.e of the pMOS row")

    # nMOS strips
    for first, last in ((0, 2), (3, 5)):
        paint.activ(columns[first] - diffusion_end, nmos_bottom,
                    columns[last] + diffusion_end, nmos_top)
    nets = [f_first.a, gate.f.output, f_second.a, b_second.a, gate.fbar.output, b_first.a]
    strap_top = snap(nmos_contact + pad_half)
    z_column, zn_column = columns[1], columns[4]

    # Metal2 joins of the pass sources
    sources = [(columns[i], nets[i]) for i in (0, 2, 3, 5)]
    joins = _join_levels(sources, template.metal2_levels)
    reach = {x: strap_top for x in columns}
    for level, low, high, net in joins:
        paint.metal2_run(low, high, level, net)
        for x, column_net in sources:
            if column_net == net:
                paint.via(x, level, net, metal1_along="y")
                reach[x] = max(reach[x], snap(level + rules["V1.a"] / 2 + rules["V1.c1"]))

    for index, x in enumerate(columns):
        if index in (1, 4):
            continue
        paint.diffusion_strap(x, strap_bottom, reach[x], [nmos_contact], nets[index])

    # Gates: C0 pair joined on the gate track, C1 pair under the row
    first_gates, second_gates = (gates[0], gates[3]), (gates[1], gates[2])
    for x in first_gates:
        paint.gate(x, gate_track - poly_pad, endcap_top)
        paint.gate_contact(x, gate_track, f_first.gate)
    paint.metal1(first_gates[0], gate_track - wire_half, first_gates[1], gate_track + wire_half,
                 f_first.gate)
    join_top = snap(nmos_bottom - rules["Gat.d"])
    join_bottom = snap(join_top - rules["Gat.a"])
    for x in second_gates:
        paint.gate(x, join_bottom, endcap_top)
    paint.poly(second_gates[0] - gate_half, join_bottom, second_gates[1] + gate_half, join_top)

    # C1 contact between the strips, on a strap like a diffusion column
    middle = snap((columns[2] + columns[3]) / 2)
    paint.gate(middle, join_bottom, nmos_contact)
    paint.gate_contact(middle, nmos_contact, f_second.gate, metal=False)
    paint.metal1(middle - wire_half, strap_bottom, middle + wire_half, strap_top, f_second.gate)

    # pMOS pair over the outputs
    pmos = [z_column, snap(z_column + pmos_pitch), snap(z_column + 2 * pmos_pitch)]
    if abs(pmos[2] - zn_column) > 1e-6:
        raise RecipeError("pMOS drains do not line up with the outputs")
    pmos_gates = [snap(pmos[0] + pmos_pitch / 2), snap(pmos[1] + pmos_pitch / 2)]
    paint.activ(pmos[0] - diffusion_end, pmos_bottom, pmos[2] + diffusion_end, pmos_top)
    gate_top = snap(pmos_top + rules["Gat.c"])
    for x, net in ((z_column, pmos_z.b), (zn_column, pmos_zn.b)):
        paint.diffusion_strap(x, strap_bottom, snap(pmos_contact + pad_half),
                              [nmos_contact, pmos_contact], net)
    paint.diffusion_strap(pmos[1], snap(pmos_contact - pad_half), template.height,
                          [pmos_contact], "VDD")

    # gate of the Z pMOS comes down and crosses to the Z_N riser in GatPoly
    paint.gate(pmos_gates[0], run_bottom, gate_top)
    paint.poly(pmos_gates[0] - gate_half, run_bottom, zn_column, run_top)
    paint.gate_contact(zn_column, cross_contact, pmos_z.gate, metal=False)

    # gate of the Z_N pMOS reaches the Z riser in Metal1
    paint.gate(pmos_gates[1], top_pad_bottom, gate_top)
    paint.gate_contact(pmos_gates[1], top_contact, pmos_zn.gate)
    paint.metal1(z_column, top_contact - wire_half, pmos_gates[1], top_contact + wire_half,
                 pmos_zn.gate)

    # Labels on Metal1, one a net
    places = [(nets[index], columns[index], nmos_contact) for index in range(6)]
    places += [(f_first.gate, first_gates[0], gate_track), (f_second.gate, middle, nmos_contact)]
    labelled = {"VDD", "VSS"}
    for net, x, y in places:
        if net not in labelled:
            cell.label(net, x, y)
            labelled.add(net)
    return cell
