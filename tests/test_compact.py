# ------------------------------------------------------------------------------
# test_compact.py  Compact drive-2 arrangement of the stack recipe
# ------------------------------------------------------------------------------

import pytest

from ebpass.layout import stack
from ebpass.layout.strips import Strip
from ebpass.passnet import CELLS as NETWORKS
from ebpass.tech import template as row_template

PORTS = ["A", "A_N", "B", "B_N", "Z", "Z_N", "VDD", "VSS"]
XOR2 = NETWORKS["dcvspg_xor2"].gate


@pytest.fixture(scope="module")
def frame():
    return stack.Frame(row_template.build())


def test_pmos_strip_holds_fingers_and_pair_device():
    assert stack.inverter_pmos("Z", "F_N", "F") == Strip(("Z", "VDD", "Z", "VDD", "F"),
                                                         ("F_N",) * 4)


def test_nmos_strip_shares_vss():
    whole, pieces = stack.inverter_nmos()
    assert whole == Strip(("Z", "VSS", "Z_N"), ("F_N", "F"))
    assert pieces == (Strip(("Z", "VSS"), ("F_N",)), Strip(("VSS", "Z_N"), ("F",)))


@pytest.mark.parametrize("constant, message", [("PMOS_FINGERS", "no VDD for the pair"),
                                               ("NMOS_FINGERS", "no shared VSS")])
def test_even_fingers_refused(monkeypatch, constant, message):
    monkeypatch.setattr(stack, constant, 2)
    with pytest.raises(stack.RecipeError, match=message):
        stack.inverter_pmos("Z", "F_N", "F") if constant == "PMOS_FINGERS" \
            else stack.inverter_nmos()


def test_rows_keep_vss_at_the_ends():
    rows = stack.compact_rows(XOR2)
    assert rows
    for nets, _ in rows:
        assert "Z" in nets and "Z_N" in nets and "F" in nets and "F_N" in nets
        inside = [index for index, net in enumerate(nets) if net == "VSS"]
        assert all(index < 2 or index >= len(nets) - 2 for index in inside), nets


def test_pmos_rows_face_each_comb_with_its_drain():
    rows = stack.pmos_rows()
    assert len(rows) == 8
    for first, second in rows:
        # each strip's comb is the other strip's drain
        assert {first.gates[0], second.gates[0]} == {"F", "F_N"}
        assert {first.nets[0], first.nets[-1]} & {"F", "F_N"} == {
            "F" if first.gates[0] == "F_N" else "F_N"}


def test_no_inverter_gate_under_the_other_comb(frame):
    placements = stack.compact_placements(frame, XOR2)[:2000]
    assert placements
    for placement in placements:
        combs = {}
        for net, x in zip(placement.pmos[1], placement.pmos_gate_x):
            if net:
                low, high = combs.get(net, (x, x))
                combs[net] = (min(low, x), max(high, x))
        for net, x in zip(placement.nmos[1], placement.nmos_gate_x):
            if net in ("F", "F_N"):
                other = "F_N" if net == "F" else "F"
                low, high = combs[other]
                assert not low - frame.pitch < x < high + frame.pitch


def test_least_span_of_f_first(frame):
    placements = stack.compact_placements(frame, XOR2)[:500]

    def span(placement):
        return sum(stack.net_span(net, placement.nmos, placement.nmos_x, placement.nmos_gate_x,
                                  placement.pmos, placement.pmos_x, placement.pmos_gate_x)
                   for net in ("F", "F_N"))
    spans = [span(placement) for placement in placements]
    assert spans == sorted(spans)


def test_end_arrangement_when_no_compact_placement_routes(monkeypatch, frame):
    monkeypatch.setattr(stack, "COMPACT_BUDGET", 0)
    cell, index = stack.draw("nokit_x2", XOR2, row_template.build(), PORTS, 2, exits=True)
    assert index < len(stack.placements(frame, XOR2, stack.PMOS_PITCHES)) * len(stack.SIDES)
    assert cell.width == pytest.approx(8.64)


def test_drive_2_without_room_fails(monkeypatch):
    monkeypatch.setattr(stack, "COMPACT_BUDGET", 0)
    monkeypatch.setattr(stack, "LAYOUT_BUDGET", 0)
    with pytest.raises(stack.RecipeError, match="0 compact and 0 end placements"):
        stack.draw("nokit_x2", XOR2, row_template.build(), PORTS, 2)


def test_end_hint_searches_the_end_arrangement_first(monkeypatch, frame):
    # the last end placement as hint: the search stays in the end arrangement
    ends = len(stack.placements(frame, XOR2, stack.PMOS_PITCHES)) * len(stack.SIDES)
    monkeypatch.setattr(stack, "compact_placements",
                        lambda *arguments: pytest.fail("compact placements listed"))
    _, index = stack.draw("nokit_x2", XOR2, row_template.build(), PORTS, 2, ends - 1, exits=True)
    assert index < ends
