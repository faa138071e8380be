# ------------------------------------------------------------------------------
# test_signoff_cases.py  Known signoff faults on small blocks
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASE = Path("tests/cases/crossings")
CONFIG = CASE / "comb.toml"
ODB = Path("build/cases/crossings/comb.odb")
NO_REGISTER = "mode func: no clock of the SDC reaches a register"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def report(copy, name):
    path = copy / "build" / "signoff" / name / "report.json"
    assert path.is_file(), f"signoff wrote no {path.relative_to(copy)}"
    return json.loads(path.read_text())


@pytest.fixture
def copy(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    for view in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "lib/sg13g2_stdcell_typ_1p20V_25C.lib"):
        assert (kit / view).is_file(), f"kit view {kit / view} is missing"
    for name in ("comb.toml", "comb.json", "comb.v", "comb_tb.v", "comb.sdc", "comb_synth.v", "odb.tcl"):
        assert (ROOT / CASE / name).is_file(), f"{CASE / name} is missing"

    shutil.copytree(ROOT / CASE, tmp_path / CASE)
    return tmp_path


# ------------------------------------------------------------------------------
# Crossings on a combinational block
# ------------------------------------------------------------------------------

# signoff 1.6c stops its crossings check on a design with no register, although
# such a design has no crossing. This test records the fault behind the 'tool:'
# rows lu8_ref:crossings and lu8:crossings of signoff/pending, and fails once
# signoff judges the case, so that the rows and this test can go.
def test_crossings_stops_without_register(copy):
    built = run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(CASE / "odb.tcl")], copy)
    assert built.returncode == 0 and (copy / ODB).is_file(), f"odb.tcl failed:\n{built.stdout}\n{built.stderr}"

    result = run([tool("signoff"), "run", str(CONFIG), "--only", "crossings"], copy)
    check = report(copy, "comb")["checks"].get("crossings")
    assert check is not None, f"no crossings check in the report:\n{result.stdout}"
    items = {item["name"]: item for item in check["items"]}
    assert "run" in items and items["run"]["text"] == NO_REGISTER, (
        "signoff now judges a block with no register: drop the crossings rows of "
        f"signoff/pending and this test\n{result.stdout}")
    assert items["run"]["status"] == "error"
    assert result.returncode == 1


# The same netlist and SDC leave nothing unconstrained, so the stop above is not
# the case's own fault.
def test_case_is_constrained(copy):
    result = run([tool("signoff"), "run", str(CONFIG), "--early", str(CASE / "comb_synth.v")], copy)
    check = report(copy, "comb.early")["checks"].get("constrained")
    assert check is not None, f"no constrained check in the report:\n{result.stdout}"
    assert check["status"] == "pass", result.stdout
    assert result.returncode == 0
