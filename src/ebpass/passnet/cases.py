# ------------------------------------------------------------------------------
# cases.py  Truth-table and cover cases read from TOML
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from ebpass.passnet.expression import parse_function
from ebpass.passnet.table import TruthTable

SECTIONS = {
    "table":  {"variables", "minterms", "dontcares"},
    "cover":  {"function"},
    "expect": {"passed", "failing"},
    "synth":  {"bts_transistors", "bts_stack", "minimal_transistors", "minimal_stack",
               "minimal_proved"},
}


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Case:
    name:     str
    path:     Path
    table:    TruthTable
    function: object = None
    passed:   bool | None = None
    failing:  tuple | None = None
    synth:    dict | None = None


def read_case(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: case file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: not valid TOML ({error})") from None

    # sections and keys
    for section, body in data.items():
        if section not in SECTIONS:
            raise CaseError(f"{path}: unknown section [{section}]")
        if not isinstance(body, dict):
            raise CaseError(f"{path}: {section} must be a table")
        unknown = set(body) - SECTIONS[section]
        if unknown:
            raise CaseError(f"{path}: unknown key {sorted(unknown)[0]} in [{section}]")
    if "table" not in data:
        raise CaseError(f"{path}: no [table] section")

    table = data["table"]
    for key in ("variables", "minterms"):
        if key not in table:
            raise CaseError(f"{path}: [table] lacks {key}")
    for key, kind in (("variables", str), ("minterms", int), ("dontcares", int)):
        values = table.get(key, [])
        if not isinstance(values, list) or not all(isinstance(value, kind) for value in values):
            raise CaseError(f"{path}: [table] {key} must be a list of {kind.__name__}")
    try:
        truth = TruthTable(tuple(table["variables"]), tuple(table["minterms"]),
                           tuple(table.get("dontcares", ())))
    except ValueError as error:
        raise CaseError(f"{path}: {error}") from None

    function = None
    if "cover" in data:
        text = data["cover"].get("function")
        if not isinstance(text, str):
            raise CaseError(f"{path}: [cover] function must be a string")
        try:
            function = parse_function(text, truth.variables)
        except ValueError as error:
            raise CaseError(f"{path}: {error}") from None

    passed = failing = None
    if "expect" in data:
        passed = data["expect"].get("passed")
        failing = data["expect"].get("failing", [])
        if not isinstance(passed, bool):
            raise CaseError(f"{path}: [expect] passed must be true or false")
        if not isinstance(failing, list) or not all(isinstance(index, int) for index in failing):
            raise CaseError(f"{path}: [expect] failing must be a list of minterm numbers")
        failing = tuple(failing)

    synth = None
    if "synth" in data:
        synth = dict(data["synth"])
        for key, value in synth.items():
            kind = bool if key == "minimal_proved" else int
            if not isinstance(value, kind) or (kind is int and (isinstance(value, bool)
                                                                or value < 0)):
                raise CaseError(f"{path}: [synth] {key} must be "
                                f"{'true or false' if kind is bool else 'a count'}")

    return Case(path.stem, path, truth, function, passed, failing, synth)
