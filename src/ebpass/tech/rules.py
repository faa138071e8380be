# ------------------------------------------------------------------------------
# rules.py  Rule table and its check against the kit deck
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("sg13g2_rules.toml")
GRID = 0.005
STEPS = {"um": GRID, "um2": GRID * GRID}
FIELDS = {"value", "unit", "description"}
RULE_NAME = re.compile(r"grid$|[A-Za-z][A-Za-z0-9]*(\.[A-Za-z0-9]+)+$")

KIT = "ihp-sg13g2"
DECK_DIR = Path("libs.tech/klayout/tech/drc")
MAIN_DECK = "ihp-sg13g2.drc"
MAXIMAL_DECK = "rule_decks/sg13g2_maximal.drc"


class RuleTableError(Exception):
    pass


class DeckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

def load(path=None):
    path = Path(path) if path is not None else TABLE
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise RuleTableError(f"{path}: cannot read the rule table ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleTableError(f"{path}: not a valid TOML rule table ({error})") from None

    table = {}
    for name, entry in data.items():
        if not RULE_NAME.match(name) or not isinstance(entry, dict):
            raise RuleTableError(f"{path}: unknown key {name!r}, expected a rule name with a table")
        unknown = set(entry) - FIELDS
        if unknown:
            raise RuleTableError(f"{path}: {name} has unknown key(s) {', '.join(sorted(unknown))}")
        if not isinstance(entry.get("description"), str) or not entry["description"].strip():
            raise RuleTableError(f"{path}: {name} has no description")

        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleTableError(f"{path}: {name} value {value!r} is not a number")
        if value < 0:
            raise RuleTableError(f"{path}: {name} value {value} is negative")
        unit = entry.get("unit")
        if unit not in STEPS:
            raise RuleTableError(f"{path}: {name} unit {unit!r} is not one of {', '.join(STEPS)}")
        steps = value / STEPS[unit]
        if abs(steps - round(steps)) > 1e-6:
            raise RuleTableError(f"{path}: {name} value {value} {unit} is off the {GRID} um grid")
        table[name] = float(value)

    if not table:
        raise RuleTableError(f"{path}: the rule table is empty")
    return table


# ------------------------------------------------------------------------------
# Kit deck
# ------------------------------------------------------------------------------

JSON_PATH = r"\$%s = \$%s \|\| File\.expand_path\(File\.join\(script_dir, '([^']+)'\)\)"
JSON_MERGE = "merged_rules = tech_rules.merge(default_rules)"
INCLUDE = re.compile(r"^# %include (\S+)", re.M)
ASSIGN = re.compile(r"(\w+) = drc_rules\['(\w+)'\]")
# conditions of a spacing rule, as M1_e_w (wider than) and M1_e_cr (parallel run)
CONDITION = re.compile(r"drc_rules\['([A-Za-z0-9]+)_([a-z0-9]+)_(w|cr)'\]")
CONDITIONS = {"w": "width", "cr": "run"}
OUTPUT = re.compile(r"""\.output\(\s*(['"])(.+?)\1\s*,\s*"([^"]*)\"""")
GRID_LINE = re.compile(r"^\s*GRID = (\d+(?:\.\d+)?)\.(nm|um)\b", re.M)
LITERAL = re.compile(r"(?<![\w.)])(\d+(?:\.\d+)?)\.(um2|um|nm)\b")
DEFINITION = re.compile(r"^(\w+) = (.+)$", re.M)
STATED = re.compile(r"= (\d+(?:\.\d+)?)\s*$")
UNREAD = math.nan


def read(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"{path}: cannot read the kit's DRC deck file ({error})") from None


def json_rules(path):
    try:
        rules = json.loads(read(path)).get("drc_rules") or {}
    except (json.JSONDecodeError, AttributeError) as error:
        raise DeckError(f"{path}: not a valid DRC rule JSON ({error})") from None
    if not isinstance(rules, dict):
        raise DeckError(f"{path}: drc_rules is not a table")
    return rules


def deck_json(drc, main):
    paths = {}
    for variable in ("drc_json_default", "drc_json"):
        found = re.search(JSON_PATH % (variable, variable), main)
        if not found:
            raise DeckError(f"{drc / MAIN_DECK}: cannot find where the deck sets ${variable}")
        paths[variable] = drc / found.group(1)

    # Ruby's merge lets the argument win, so the deck's defaults override the
    # PyCell JSON. Stop if the deck ever changes that, rather than guess.
    if JSON_MERGE not in main:
        raise DeckError(f"{drc / MAIN_DECK}: the deck no longer merges its rule JSON as '{JSON_MERGE}'")
    override = json_rules(paths["drc_json"])
    defaults = json_rules(paths["drc_json_default"])
    return {**override, **defaults}


def number(value):
    if isinstance(value, bool):
        return UNREAD
    try:
        return float(value)
    except (TypeError, ValueError):
        return UNREAD


# Only the Metaln loop's names are expanded. Other interpolated names (filler
# and slit tables) are left out, so a table entry for one reads as absent.
def rule_names(name, text):
    if "#{met_no}" not in name:
        return [] if "#{" in name else [name]
    start = re.search(r"metal_start_index = (\d+)", text)
    layers = re.search(r"mets_lay = \[([^\]]*)\]", text)
    if not start or not layers:
        return []
    first = int(start.group(1))
    count = len(layers.group(1).split(","))
    return [name.replace("#{met_no}", str(first + index)) for index in range(count)]


def main_rules(text, rules):
    values = {}
    for output in OUTPUT.finditer(text):
        value = UNREAD
        variables = re.findall(r"#\{(\w+_value)\}", output.group(3))
        if len(variables) == 1:
            assigns = [found for found in ASSIGN.finditer(text, 0, output.start())
                       if found.group(1) == variables[0]]
            # A key missing from the JSON reads as nil.to_f = 0.0 in the deck,
            # which switches the check off, so it counts as unreadable here.
            if assigns and f"{variables[0]}.um" in text[assigns[-1].end():output.start()]:
                value = number(rules.get(assigns[-1].group(2)))
        for name in rule_names(output.group(2), text):
            values[name] = value

    for found in CONDITION.finditer(text):
        rule, part, condition = found.groups()
        key = f"{rule}_{part}_{condition}"
        values[f"{rule}.{part}.{CONDITIONS[condition]}"] = number(rules.get(key))

    grid = GRID_LINE.search(text)
    if grid:
        values["grid"] = float(grid.group(1)) / (1000 if grid.group(2) == "nm" else 1)
    return values


def literals(code):
    return {float(found.group(1)) / (1000 if found.group(2) == "nm" else 1)
            for found in LITERAL.finditer(code)}


def maximal_rules(text):
    definitions = dict(DEFINITION.findall(text))
    values = {}
    for output in OUTPUT.finditer(text):
        body = text[text.rfind("->", 0, output.start()):output.start()]
        found = literals(body)
        if not found:
            used = set(re.findall(r"\b[A-Za-z_]\w*\b", body)) & set(definitions)
            found = literals("\n".join(definitions[name] for name in used))
        stated = STATED.search(output.group(3))
        stated = float(stated.group(1)) if stated else None

        # The message names the literal when a check holds several. A check
        # with no literal at all (M1.c) is a plain coverage test, i.e. 0.
        if not found:
            value = 0.0 if stated == 0 else UNREAD
        elif stated is not None and any(math.isclose(stated, item) for item in found):
            value = stated
        elif len(found) == 1:
            value = found.pop()
        else:
            value = UNREAD
        values[output.group(2)] = value
    return values


def merge(values, more):
    for name, value in more.items():
        if name in values and not math.isclose(values[name], value):
            value = UNREAD
        values[name] = value


def deck_values(kit_root=None):
    if kit_root is None:
        if not os.environ.get("PDK_ROOT"):
            raise DeckError("PDK_ROOT is not set, so the kit cannot be found")
        kit_root = Path(os.environ["PDK_ROOT"]) / KIT
    kit = Path(kit_root)
    if not kit.is_dir():
        raise DeckError(f"{kit}: no such kit")

    drc = kit / DECK_DIR
    main = read(drc / MAIN_DECK)
    rules = deck_json(drc, main)

    values = {}
    for include in INCLUDE.findall(main):
        merge(values, main_rules(read(drc / include), rules))
    merge(values, maximal_rules(read(drc / MAXIMAL_DECK)))
    return values


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(table, deck):
    problems = []
    for name, value in table.items():
        if name not in deck:
            problems.append(f"{name}: no such rule in the kit's DRC deck")
        elif math.isnan(deck[name]):
            problems.append(f"{name}: the deck's value cannot be read")
        elif not math.isclose(value, deck[name], rel_tol=0, abs_tol=1e-9):
            problems.append(f"{name}: table has {value:g}, the deck applies {deck[name]:g}")
    return problems
