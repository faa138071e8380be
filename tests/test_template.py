# ------------------------------------------------------------------------------
# test_template.py  Row template against the rule table
# ------------------------------------------------------------------------------

import math
from fractions import Fraction

import pytest

from ebpass.tech import rules as rule_table
from ebpass.tech import template
from ebpass.tech.template import TemplateError

TRACK      = Fraction("0.42")
TRACKS     = 8
NMOS_WIDTH = Fraction("0.65")
PMOS_WIDTH = Fraction("0.40")

USED = """
    grid V1.a V1.c M1.b Cnt.a Cnt.c Cnt.e pSD.c1 pSD.j pSD.d1 pSD.i
    NW.c NW.d NW.e Gat.a Cnt.f M1.e.width
""".split()


def packaged(**changes):
    table = rule_table.load()
    for name, value in changes.items():
        key = name.replace("_", ".")
        assert key in table, f"no rule {key} to change"
        table[key] = value
    return table


def floor_to(value, step):
    return math.floor(value / step) * step


def ceil_to(value, step):
    return math.ceil(value / step) * step


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


# ------------------------------------------------------------------------------
# Second calculation
# ------------------------------------------------------------------------------

def expected(table):
    """Template numbers from the rule values, in exact fractions."""
    rule = {name: Fraction(str(value)) for name, value in table.items()}
    grid = rule["grid"]
    height = TRACKS * TRACK

    # Rails are centred on the cell edge, so a rail grows in steps of two grid points. A rail of
    # exactly 0.30 um is not wider than the M1.e threshold, so M1.b still applies to it.
    via_pad_edge = TRACK - rule["V1.a"] / 2 - rule["V1.c"]
    rail = Fraction(0)
    while True:
        wider = rail + 2 * grid
        if wider > rule["M1.e.width"] or via_pad_edge - wider / 2 < rule["M1.b"]:
            break
        rail = wider

    # ties
    tie = rule["Cnt.a"] / 2 + rule["Cnt.c"]
    tie_implant = tie + rule["pSD.c1"]

    # nMOS row
    below_contact = TRACK + rule["Cnt.a"] / 2 + rule["Cnt.e"]
    beside_implant = tie_implant + rule["pSD.j"]
    nmos_bottom = ceil_to(max(below_contact, beside_implant), grid)
    nmos_top = nmos_bottom + NMOS_WIDTH

    # pMOS row and pSD band
    psd_top = floor_to(height - tie - rule["pSD.d1"], grid)
    pmos_top = psd_top - rule["pSD.i"]
    pmos_bottom = pmos_top - PMOS_WIDTH
    psd_bottom = pmos_bottom - rule["pSD.i"]

    numbers = {
        "height":          height,
        "rail_limit":      rail,
        "tie_activ_half":  tie,
        "tie_psd_half":    tie_implant,
        "gate_track":      TRACK,
        "nmos_bottom":     nmos_bottom,
        "nmos_top":        nmos_top,
        "pmos_bottom":     pmos_bottom,
        "pmos_top":        pmos_top,
        "psd_bottom":      psd_bottom,
        "psd_top":         psd_top,
        "nwell_top":       height + tie + rule["NW.e"],
        "contacted_pitch": rule["Gat.a"] + 2 * rule["Cnt.f"] + rule["Cnt.a"],
    }

    # straps clear a pin pad on the gate track; the first Metal2 level keeps M2.b from a router's
    # Metal2 pad on the first track, and the second is one Metal2 pitch higher
    strap_bottom = TRACK + rule["V1.a"] / 2 + rule["V1.c"] + rule["M1.b"]
    metal2 = rule["V1.a"] + 2 * rule["M2.c"]
    first_level = TRACK + metal2 + rule["M2.b"]
    second_level = first_level + metal2 + rule["M2.b"]
    numbers.update(strap_bottom=strap_bottom, metal2_low=first_level, metal2_high=second_level)
    nwell_window = (nmos_top + rule["NW.d"], pmos_bottom - rule["NW.c"])
    return numbers, nwell_window


# ------------------------------------------------------------------------------
# Packaged rules
# ------------------------------------------------------------------------------

def test_packaged_template():
    row = template.build()
    assert row.height == pytest.approx(3.36, abs=1e-9)
    assert row.height == pytest.approx(8 * 0.42, abs=1e-9)
    assert row.site_width == pytest.approx(0.48, abs=1e-9)
    assert row.rail_width == pytest.approx(0.26, abs=1e-9)
    assert row.rail_limit == pytest.approx(0.27, abs=1e-9)
    assert (row.nmos_bottom, row.nmos_top) == pytest.approx((0.64, 1.29), abs=1e-9)
    assert (row.pmos_bottom, row.pmos_top) == pytest.approx((2.48, 2.88), abs=1e-9)
    assert (row.psd_bottom, row.psd_top) == pytest.approx((2.18, 3.18), abs=1e-9)
    assert row.contacted_pitch == pytest.approx(0.51, abs=1e-9)
    assert 1.60 - 1e-9 <= row.nwell_bottom <= 2.17 + 1e-9
    assert row.strap_bottom == pytest.approx(0.705, abs=1e-9)
    assert row.metal2_levels == pytest.approx((0.83, 1.24), abs=1e-9)


def test_tracks():
    row = template.build()
    assert row.tracks == pytest.approx([0.42 * index for index in range(1, 8)], abs=1e-9)
    assert row.tracks[-1] == pytest.approx(2.94, abs=1e-9)


def test_rail_leaves_m1b_to_first_track_pad():
    row = template.build()
    rules = row.rules
    pad_bottom = row.tracks[0] - rules["V1.a"] / 2 - rules["V1.c"]
    assert pad_bottom - row.rail_width / 2 >= rules["M1.b"] - 1e-9
    assert row.rail_width < 0.30
    assert on_grid(row.rail_width / 2, rules["grid"])


# Each edit moves one term of the derivation. Where the code takes a greatest or least of two
# terms, an edit is given that lets each term win.
EDITS = {
    "packaged":              {},
    "gate contact sets nMOS": {"Cnt_e": 0.16},
    "tie implant sets nMOS": {"pSD_j": 0.50},
    "M1.b sets rail":        {"V1_c": 0.005},
    "wide line sets rail":   {"M1_b": 0.10},
    "wider via pad":         {"V1_a": 0.20},
    "NWell tie gap":         {"pSD_d1": 0.05},
    "pMOS implant":          {"pSD_i": 0.35},
    "NWell window":          {"NW_c": 0.40, "NW_d": 0.45},
    "tie enclosures":        {"Cnt_c": 0.08, "pSD_c1": 0.05},
    "NWell overhang":        {"NW_e": 0.30},
    "gate pitch":            {"Gat_a": 0.15, "Cnt_f": 0.12},
    "Metal2 pitch":          {"M2_b": 0.25, "V1_c1": 0.06},
}


@pytest.mark.parametrize("changes", EDITS.values(), ids=EDITS.keys())
def test_template_follows_rules(changes):
    table = packaged(**changes)
    row = template.build(table)
    numbers, (low, high) = expected(table)

    levels = (numbers.pop("metal2_low"), numbers.pop("metal2_high"))
    assert row.metal2_levels == pytest.approx(tuple(map(float, levels)), abs=1e-9)
    for name, value in numbers.items():
        assert getattr(row, name) == pytest.approx(float(value), abs=1e-9), name

    assert float(low) - 1e-9 <= row.nwell_bottom <= float(high) + 1e-9
    assert on_grid(row.nwell_bottom, table["grid"])
    assert row.nwell_overhang == pytest.approx(table["NW.e"], abs=1e-9)
    assert row.psd_overhang == pytest.approx(table["pSD.c1"], abs=1e-9)


def test_edits_reach_each_branch():
    def number(name, **changes):
        return expected(packaged(**changes))[0][name]

    assert number("nmos_bottom", Cnt_e=0.16) == number("nmos_bottom") + Fraction("0.02")
    assert number("nmos_bottom", pSD_j=0.50) == Fraction("0.68")
    assert number("rail_limit", M1_b=0.10) == Fraction("0.30")
    assert number("rail_limit", V1_c=0.005) == Fraction("0.28")


# ------------------------------------------------------------------------------
# Rail limit
# ------------------------------------------------------------------------------

def test_rail_at_limit_builds(monkeypatch):
    monkeypatch.setattr(template, "RAIL_WIDTH", 0.27)
    assert template.build().rail_width == pytest.approx(0.27, abs=1e-9)


@pytest.mark.parametrize("width", [0.30, 0.275])
def test_rail_past_limit_fails(monkeypatch, width):
    monkeypatch.setattr(template, "RAIL_WIDTH", width)
    with pytest.raises(TemplateError, match="M1.b"):
        template.build()


def test_rail_off_grid_fails(monkeypatch):
    monkeypatch.setattr(template, "RAIL_WIDTH", 0.265)
    with pytest.raises(TemplateError):
        template.build()


def test_m1b_at_rail_limit_builds():
    row = template.build(packaged(M1_b=0.185))
    assert row.rail_limit == pytest.approx(0.26, abs=1e-9)


def test_m1b_past_rail_limit_fails():
    with pytest.raises(TemplateError, match=r"limit 0\.25 um"):
        template.build(packaged(M1_b=0.19))


# ------------------------------------------------------------------------------
# NWell edge and pSD band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rule", ["NW_d", "NW_c"])
def test_nwell_window_closed_builds(rule):
    row = template.build(packaged(**{rule: 0.88}))
    assert row.nwell_bottom == pytest.approx(2.17 if rule == "NW_d" else 1.60, abs=1e-9)


@pytest.mark.parametrize("rule", ["NW_d", "NW_c"])
def test_no_room_for_nwell_edge_fails(rule):
    with pytest.raises(TemplateError, match="NWell edge"):
        template.build(packaged(**{rule: 0.89}))


def test_psd_band_at_pSDj_builds():
    row = template.build(packaged(pSD_j=0.675))
    assert row.psd_bottom - row.nmos_top == pytest.approx(0.675, abs=1e-9)


def test_psd_band_within_pSDj_fails():
    with pytest.raises(TemplateError, match="pSD.j"):
        template.build(packaged(pSD_j=0.68))


# ------------------------------------------------------------------------------
# Missing rules
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", USED)
def test_missing_rule_fails(name):
    table = packaged()
    del table[name]
    with pytest.raises((KeyError, TemplateError)):
        template.build(table)


def test_table_file_without_rule_fails(tmp_path):
    text = rule_table.TABLE.read_text(encoding="utf-8")
    lines = [line for line in text.splitlines() if not line.startswith('"NW.d"')]
    assert len(lines) == len(text.splitlines()) - 1
    path = tmp_path / "no_nwd.toml"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")

    table = rule_table.load(path)
    assert "NW.d" not in table
    with pytest.raises((KeyError, TemplateError)):
        template.build(table)


def test_rail_at_wide_line_threshold_builds():
    row = template.build(packaged(M1_e_width=0.26))
    assert row.rail_limit == pytest.approx(0.26, abs=1e-9)


def test_rail_past_wide_line_threshold_fails():
    # a threshold of 0.255 um makes the 0.26 um rail a wide line under M1.e
    with pytest.raises(TemplateError):
        template.build(packaged(M1_e_width=0.255))
