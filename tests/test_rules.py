# ------------------------------------------------------------------------------
# test_rules.py  Rule table against the kit's DRC deck
# ------------------------------------------------------------------------------

import math
import os
import shutil
from pathlib import Path

import pytest

from ebpass.tech import rules

CASES = Path(__file__).parent / "cases" / "rules"

REQUIRED = """
    Act.a Act.b Act.d Gat.a Gat.b Gat.c Gat.d Gat.e
    Cnt.a Cnt.b Cnt.c Cnt.d Cnt.e Cnt.f Cnt.g1 Cnt.g2
    M1.a M1.b M1.c M1.c1 M1.d M1.e V1.a V1.b V1.c V1.c1
    M2.a M2.b M2.c M2.c1 M2.d NW.a NW.b NW.c NW.d NW.e NW.f
    pSD.a pSD.b pSD.c pSD.c1 pSD.d pSD.d1 pSD.i pSD.j pSD.k grid
""".split()


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "")) / rules.KIT


@pytest.fixture(scope="module")
def deck():
    return rules.deck_values()


@pytest.fixture
def kit_copy(tmp_path):
    source = kit_root() / rules.DECK_DIR
    target = tmp_path / rules.KIT / rules.DECK_DIR
    shutil.copytree(source / "rule_decks", target / "rule_decks")
    shutil.copy(source / rules.MAIN_DECK, target / rules.MAIN_DECK)
    override = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json")
    (tmp_path / rules.KIT / override).parent.mkdir(parents=True)
    shutil.copy(kit_root() / override, tmp_path / rules.KIT / override)
    return tmp_path / rules.KIT


def edit(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert text.count(old) == 1, f"{old!r} not found once in {path}"
    path.write_text(text.replace(old, new), encoding="utf-8")


# ------------------------------------------------------------------------------
# Packaged table
# ------------------------------------------------------------------------------

def test_packaged_table_equals_deck(deck):
    assert rules.compare(rules.load(), deck) == []


def test_packaged_table_holds_generator_rules():
    assert set(REQUIRED) <= set(rules.load())


def test_grid_and_area_steps():
    table = rules.load(CASES / "area_grid.toml")
    assert table == {"Act.d": 0.122, "M1.b": 0.18}


# ------------------------------------------------------------------------------
# Table against deck
# ------------------------------------------------------------------------------

def test_value_below_deck_fails(deck):
    problems = rules.compare(rules.load(CASES / "m1b_below.toml"), deck)
    assert len(problems) == 1 and problems[0].startswith("M1.b:") and "0.175" in problems[0]


def test_value_above_deck_fails(deck):
    problems = rules.compare(rules.load(CASES / "m1b_above.toml"), deck)
    assert len(problems) == 1 and problems[0].startswith("M1.b:") and "0.185" in problems[0]


def test_rule_missing_from_deck_fails(deck):
    problems = rules.compare(rules.load(CASES / "unknown_rule.toml"), deck)
    assert problems == ["M1.zz: no such rule in the kit's DRC deck"]


def test_unreadable_deck_value_fails():
    problems = rules.compare({"V1.c1": 0.05}, {"V1.c1": math.nan})
    assert problems == ["V1.c1: the deck's value cannot be read"]


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("garbled.toml",       "not a valid TOML"),
    ("off_grid.toml",      "off the 0.005 um grid"),
    ("negative.toml",      "negative"),
    ("non_numeric.toml",   "not a number"),
    ("unknown_field.toml", "unknown key"),
    ("absent.toml",        "cannot read"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(rules.RuleTableError, match=message):
        rules.load(CASES / case)


# ------------------------------------------------------------------------------
# Reading the deck
# ------------------------------------------------------------------------------

def test_missing_kit_fails():
    with pytest.raises(rules.DeckError, match="nokit"):
        rules.deck_values(Path(os.environ.get("PDK_ROOT", "/")) / "nokit")


def test_copy_reads_like_kit(kit_copy, deck):
    assert rules.deck_values(kit_copy) == pytest.approx(deck, nan_ok=True)


def test_defaults_override_pycell_json(kit_copy):
    override = kit_copy / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
    edit(override, '"M1_b": 0.18,', '"M1_b": 0.20,')
    assert rules.deck_values(kit_copy)["M1.b"] == 0.18

    defaults = kit_copy / rules.DECK_DIR / "rule_decks/sg13g2_tech_default.json"
    edit(defaults, '"M1_b": 0.18,', '"M1_b": 0.20,')
    assert rules.deck_values(kit_copy)["M1.b"] == 0.20


def test_maximal_literal_is_read(kit_copy):
    maximal = kit_copy / rules.DECK_DIR / rules.MAXIMAL_DECK
    edit(maximal, "NAct_NWellLV.ext_not(nw_outDev).ext_enclosed(NWell, 0.24.um",
         "NAct_NWellLV.ext_not(nw_outDev).ext_enclosed(NWell, 0.25.um")
    assert rules.deck_values(kit_copy)["NW.e"] == 0.25


def test_ambiguous_maximal_value_is_unreadable(kit_copy):
    maximal = kit_copy / rules.DECK_DIR / rules.MAXIMAL_DECK
    edit(maximal, "rule V1.c can be applied.) = 0.05", "rule V1.c can be applied.) = 0.06")
    deck = rules.deck_values(kit_copy)
    assert rules.compare({"V1.c1": 0.05}, deck) == ["V1.c1: the deck's value cannot be read"]


def test_missing_override_json_fails(kit_copy):
    (kit_copy / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json").unlink()
    with pytest.raises(rules.DeckError, match="sg13g2_tech_mod.json"):
        rules.deck_values(kit_copy)


def test_garbled_default_json_fails(kit_copy):
    defaults = kit_copy / rules.DECK_DIR / "rule_decks/sg13g2_tech_default.json"
    edit(defaults, '"M1_b": 0.18,', '"M1_b": 0.18,,')
    with pytest.raises(rules.DeckError, match="not a valid DRC rule JSON"):
        rules.deck_values(kit_copy)


def test_changed_merge_order_fails(kit_copy):
    edit(kit_copy / rules.DECK_DIR / rules.MAIN_DECK,
         "tech_rules.merge(default_rules)", "default_rules.merge(tech_rules)")
    with pytest.raises(rules.DeckError, match="no longer merges"):
        rules.deck_values(kit_copy)


def test_spacing_condition_read_from_deck(deck):
    assert deck["M1.e.width"] == pytest.approx(0.30)
    table = rules.load()
    table["M1.e.width"] = 0.295
    assert rules.compare(table, deck) == ["M1.e.width: table has 0.295, the deck applies 0.3"]
