# ------------------------------------------------------------------------------
# template.py  Row template of the ebpass cells
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ebpass.tech import rules as rule_table

TRACK_PITCH   = 0.42
TRACKS        = 8
SITE_WIDTH    = 0.48
SITE_NAME     = "ebpass_site"
RAIL_WIDTH    = 0.26
NMOS_WIDTH    = 0.65
PMOS_WIDTH    = 0.40


class TemplateError(Exception):
    pass


def _grid(value, grid):
    return round(round(value / grid) * grid, 4)


def up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def _down(value, grid):
    return round(math.floor(round(value / grid, 6)) * grid, 4)


@dataclass(frozen=True)
class Template:
    rules:            dict
    height:           float
    site_width:       float
    track_pitch:      float
    rail_width:       float
    rail_limit:       float
    tie_activ_half:   float
    tie_psd_half:     float
    gate_track:       float
    nmos_bottom:      float
    nmos_top:         float
    pmos_bottom:      float
    pmos_top:         float
    nwell_bottom:     float
    nwell_top:        float
    nwell_overhang:   float
    psd_bottom:       float
    psd_top:          float
    psd_overhang:     float
    contacted_pitch:  float
    strap_bottom:     float
    metal2_levels:    tuple

    @property
    def tracks(self):
        return [round(self.track_pitch * index, 4) for index in range(1, TRACKS)]

    def sites(self, width):
        return round(width / self.site_width)


def build(rules=None):
    """Derive every template number from the rule table; raise when a rule breaks it."""
    rules = rules if rules is not None else rule_table.load()
    grid = rules["grid"]
    height = _grid(TRACK_PITCH * TRACKS, grid)

    # Rails and ties
    via_pad_half = rules["V1.a"] / 2 + rules["V1.c"]
    rail_limit = min(rules["M1.e.width"], 2 * (TRACK_PITCH - via_pad_half - rules["M1.b"]))
    rail_limit = _down(rail_limit, 2 * grid)
    if RAIL_WIDTH > rail_limit + 1e-9:
        raise TemplateError(f"rail of {RAIL_WIDTH} um breaks M1.b against a Via1 pad on the first "
                            f"track (limit {rail_limit} um)")
    if abs(RAIL_WIDTH / (2 * grid) - round(RAIL_WIDTH / (2 * grid))) > 1e-6:
        raise TemplateError(f"rail of {RAIL_WIDTH} um has its half width off the {grid} um grid")
    tie_activ_half = _grid(rules["Cnt.a"] / 2 + rules["Cnt.c"], grid)
    tie_psd_half = _grid(tie_activ_half + rules["pSD.c1"], grid)

    # nMOS row above the gate contact track
    gate_track = TRACK_PITCH
    nmos_bottom = up(max(gate_track + rules["Cnt.a"] / 2 + rules["Cnt.e"],
                          tie_psd_half + rules["pSD.j"]), grid)
    nmos_top = _grid(nmos_bottom + NMOS_WIDTH, grid)

    # pMOS row under the NWell tie
    psd_top = _grid(height - tie_activ_half - rules["pSD.d1"], grid)
    pmos_top = _down(psd_top - rules["pSD.i"], grid)
    pmos_bottom = _grid(pmos_top - PMOS_WIDTH, grid)
    psd_bottom = _grid(pmos_bottom - rules["pSD.i"], grid)
    if psd_bottom - nmos_top < rules["pSD.j"] - 1e-9:
        raise TemplateError("pSD band comes within pSD.j of the nMOS gates")

    # NWell edge midway in the allowed window
    low, high = nmos_top + rules["NW.d"], pmos_bottom - rules["NW.c"]
    if high < low - 1e-9:
        raise TemplateError(f"no room for the NWell edge between {low} and {high} um")
    nwell_bottom = _down((low + high) / 2, grid)
    nwell_overhang = rules["NW.e"]
    nwell_top = _grid(height + tie_activ_half + nwell_overhang, grid)

    contacted_pitch = _grid(rules["Gat.a"] + 2 * rules["Cnt.f"] + rules["Cnt.a"], grid)

    # nMOS straps stop M1.b above a pin pad (a Via1 landing) on the track under the row
    strap_bottom = _grid(gate_track + rules["V1.a"] / 2 + rules["V1.c"] + rules["M1.b"], grid)

    # Metal2 levels over the nMOS row keep M2.b from a router's Metal2 pad on a pin on the
    # track under the row, so that pins there stay reachable
    metal2_half = rules["V1.a"] / 2 + rules["M2.c"]
    level_low = _grid(gate_track + 2 * metal2_half + rules["M2.b"], grid)
    metal2_pitch = 2 * metal2_half + rules["M2.b"]
    metal2_levels = (level_low, _grid(level_low + metal2_pitch, grid))
    psd_overhang = rules["pSD.c1"]

    return Template(rules, height, SITE_WIDTH, TRACK_PITCH, RAIL_WIDTH, rail_limit,
                    tie_activ_half, tie_psd_half, gate_track, nmos_bottom, nmos_top,
                    pmos_bottom, pmos_top, nwell_bottom, nwell_top, nwell_overhang,
                    psd_bottom, psd_top, psd_overhang, contacted_pitch, strap_bottom,
                    metal2_levels)
