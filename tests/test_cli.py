# ------------------------------------------------------------------------------
# test_cli.py  Command line of ebpass
# ------------------------------------------------------------------------------

import io
import os
import shutil
import stat
import sys
import tempfile
import traceback
from pathlib import Path

import gdstk
import pytest

from ebpass import cli
from ebpass.layout import library
from ebpass.passnet import CELLS as NETWORKS
from ebpass.passnet import DcvspgGate, parse_function

CELL_FILES = {"dcvspg_xor2.gds", "dcvspg_xor2.lef", "dcvspg_xor2.v"}
NOBODY     = 65534


def run(capsys, *arguments):
    code = cli.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def tree(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


def one_error_line(errors):
    lines = errors.splitlines()
    assert len(lines) == 1, errors
    assert lines[0].startswith("ebpass: ")
    return lines[0]


# ------------------------------------------------------------------------------
# cell
# ------------------------------------------------------------------------------

def test_cell_writes_views(capsys, tmp_path):
    out = tmp_path / "cells"
    code, output, errors = run(capsys, "cell", "dcvspg_xor2", "--drive", 1, "--out", out)
    assert (code, errors) == (0, "")
    assert set(tree(out)) == CELL_FILES
    assert sum(line.startswith("wrote ") for line in output.splitlines()) == 3

    gds = gdstk.read_gds(str(out / "dcvspg_xor2.gds"))
    assert [cell.name for cell in gds.top_level()] == ["dcvspg_xor2"]
    assert "MACRO dcvspg_xor2" in (out / "dcvspg_xor2.lef").read_text()
    assert "module dcvspg_xor2" in (out / "dcvspg_xor2.v").read_text()

    # a second run over the same folder replaces the views and leaves no staging
    code, _, errors = run(capsys, "cell", "dcvspg_xor2", "--drive", 1, "--out", out)
    assert (code, errors) == (0, "")
    assert set(tree(out)) == CELL_FILES


BAD_CELL = {
    "unknown cell":  ["cell", "nokit_cell", "--drive", "1", "--out", "{out}"],
    "drive 3":       ["cell", "dcvspg_xor2", "--drive", "3", "--out", "{out}"],
    "drive 0":       ["cell", "dcvspg_xor2", "--drive", "0", "--out", "{out}"],
    "dpl drive 2":   ["cell", "dpl_lu", "--drive", "2", "--out", "{out}"],
    "garbled drive": ["cell", "dcvspg_xor2", "--drive", "x", "--out", "{out}"],
    "no out":        ["cell", "dcvspg_xor2", "--drive", "1"],
    "no name":       ["cell", "--drive", "1", "--out", "{out}"],
    "site no out":   ["site"],
    "no command":    [],
    "nokit command": ["nokit", "--out", "{out}"],
}


@pytest.mark.parametrize("arguments", BAD_CELL.values(), ids=BAD_CELL.keys())
def test_bad_arguments_exit_2(capsys, tmp_path, monkeypatch, arguments):
    monkeypatch.chdir(tmp_path)
    out = tmp_path / "cells"
    code, output, errors = run(capsys, *[item.format(out=out) for item in arguments])
    assert code == 2
    one_error_line(errors)
    assert output == ""
    assert tree(tmp_path) == []


@pytest.mark.parametrize("command", [["cell", "dcvspg_xor2", "--drive", "1"], ["site"]])
def test_out_under_file_exits_2(capsys, tmp_path, command):
    plain = tmp_path / "plain"
    plain.write_text("kept\n")
    code, output, errors = run(capsys, *command, "--out", plain / "cells")
    assert code == 2
    assert "cannot write" in one_error_line(errors)
    assert output == ""
    assert tree(tmp_path) == ["plain"]
    assert plain.read_text() == "kept\n"


# ------------------------------------------------------------------------------
# Read-only folder
# ------------------------------------------------------------------------------

def run_unprivileged(arguments):
    """Run main() in a forked child under the nobody account. Root ignores folder modes."""
    read_end, write_end = os.pipe()
    child = os.fork()
    if child == 0:
        code = 70
        report = ""
        try:
            os.close(read_end)
            os.setgid(NOBODY)
            os.setuid(NOBODY)
            sys.stdout, sys.stderr = io.StringIO(), io.StringIO()
            code = cli.main(arguments)
            report = sys.stderr.getvalue()
        except BaseException:
            report = traceback.format_exc()
        finally:
            os.write(write_end, report.encode())
            os._exit(code)

    os.close(write_end)
    with os.fdopen(read_end, encoding="utf-8") as stream:
        report = stream.read()
    _, status = os.waitpid(child, 0)
    return os.waitstatus_to_exitcode(status), report


@pytest.fixture
def read_only_folder(tmp_path):
    # pytest's own temporary folders are closed to other accounts, so the unprivileged run
    # gets a folder of its own under the system's temporary directory
    as_root = os.geteuid() == 0
    base = Path(tempfile.mkdtemp(prefix="ebpass-test-")) if as_root else tmp_path
    folder = base / "read_only"
    try:
        base.chmod(0o755)
        folder.mkdir()
        folder.chmod(0o555)
        yield folder
    finally:
        folder.chmod(0o755)
        if as_root:
            shutil.rmtree(base)


def run_as_user(capsys, arguments):
    if os.geteuid() == 0:
        return run_unprivileged(arguments)
    code, _, errors = run(capsys, *arguments)
    return code, errors


@pytest.mark.parametrize("command", [["cell", "dcvspg_xor2", "--drive", "1"], ["site"]])
def test_read_only_out_exits_2(capsys, read_only_folder, command):
    arguments = [*command, "--out", str(read_only_folder)]
    assert stat.S_IMODE(read_only_folder.stat().st_mode) == 0o555

    code, errors = run_as_user(capsys, arguments)
    assert code == 2, errors
    assert "cannot write" in one_error_line(errors)
    assert tree(read_only_folder) == []

    # the same run passes once the folder is opened, so the mode is what stopped it
    read_only_folder.chmod(0o777)
    code, errors = run_as_user(capsys, arguments)
    assert (code, errors) == (0, "")
    assert tree(read_only_folder) != []


# ------------------------------------------------------------------------------
# site
# ------------------------------------------------------------------------------

def test_site_writes_lef(capsys, tmp_path):
    out = tmp_path / "site"
    code, output, errors = run(capsys, "site", "--out", out)
    assert (code, errors) == (0, "")
    assert tree(out) == ["ebpass_site.lef"]
    assert output.splitlines() == [f"wrote {out / 'ebpass_site.lef'}"]

    text = (out / "ebpass_site.lef").read_text()
    assert "SITE ebpass_site" in text
    assert "SIZE 0.48 BY 3.36 ;" in text


# ------------------------------------------------------------------------------
# check
# ------------------------------------------------------------------------------

def test_check_passes_every_cell(capsys):
    code, output, errors = run(capsys, "check")
    assert (code, errors) == (0, "")
    lines = output.splitlines()
    assert len(lines) == len(library.CELLS)
    for name, line in zip(library.CELLS, lines):
        assert line.startswith(f"{name}: switch-level pass")


# f-bar of each cell with one pass variable left uncomplemented
BROKEN = {
    "dcvspg_xor2": "B'(A') + B(A')",
    "dcvspg_mux2": "S'(A') + S(B)",
}


@pytest.mark.parametrize("name", BROKEN)
def test_check_fails_broken_network(capsys, monkeypatch, name):
    cell = NETWORKS[name]
    fbar = parse_function(BROKEN[name], cell.variables)
    monkeypatch.setattr(cell, "gate", DcvspgGate(cell.function, fbar, cell.table))

    code, output, errors = run(capsys, "check")
    assert code == 1
    assert f"1 of {len(library.CELLS)} cells fail: {name}" in one_error_line(errors)

    lines = output.splitlines()
    assert any(line.startswith(f"{name}: switch-level fail") for line in lines)
    for other in library.CELLS:
        if other != name:
            assert f"{other}: switch-level pass" in " ".join(lines)
            assert not any(line.startswith(f"{other}: switch-level fail") for line in lines)


def break_network(monkeypatch, name):
    cell = NETWORKS[name]
    fbar = parse_function(BROKEN[name], cell.variables)
    monkeypatch.setattr(cell, "gate", DcvspgGate(cell.function, fbar, cell.table))


def test_cell_draws_broken_network_with_warning(capsys, monkeypatch, tmp_path):
    break_network(monkeypatch, "dcvspg_xor2")
    code, _, errors = run(capsys, "cell", "dcvspg_xor2", "--drive", 1, "--out", tmp_path)
    assert code == 0
    assert "warning: dcvspg_xor2 fails the switch-level proof" in errors
    assert set(tree(tmp_path)) == CELL_FILES


def test_drive_2_writes_buffered_views(capsys, tmp_path):
    out = tmp_path / "cells"
    code, output, errors = run(capsys, "cell", "dcvspg_xor2", "--drive", 2, "--out", out)
    assert (code, errors) == (0, "")
    assert set(tree(out)) == {name.replace("xor2", "xor2_x2") for name in CELL_FILES}
    gds = gdstk.read_gds(str(out / "dcvspg_xor2_x2.gds"))
    assert [cell.name for cell in gds.top_level()] == ["dcvspg_xor2_x2"]
    assert "module dcvspg_xor2_x2" in (out / "dcvspg_xor2_x2.v").read_text()
    assert "dcvspg_xor2_x2: 6.72 x 3.36 um" in output


def test_garbled_hints_exit_2(capsys, monkeypatch, tmp_path):
    hints = tmp_path / "hints.toml"
    hints.write_text("dcvspg_xor2 = [6]\n")
    monkeypatch.setattr(library, "HINTS", hints)
    out = tmp_path / "cells"
    code, output, errors = run(capsys, "cell", "dcvspg_xor2", "--drive", 1, "--out", out)
    assert (code, output) == (2, "")
    assert "must be one index" in one_error_line(errors)
    assert not out.exists()


def test_cell_refuses_network_that_drops_a_port(capsys, monkeypatch, tmp_path):
    # the broken mux2 f-bar passes B where B_N belongs, so pin B_N has no metal
    break_network(monkeypatch, "dcvspg_mux2")
    out = tmp_path / "cells"
    code, output, errors = run(capsys, "cell", "dcvspg_mux2", "--drive", 1, "--out", out)
    assert (code, output) == (2, "")
    lines = errors.splitlines()
    assert "warning: dcvspg_mux2 fails the switch-level proof" in lines[0]
    assert "no device on B_N" in lines[1]
    assert not out.exists()


def test_recipe_error_exits_2(capsys, monkeypatch, tmp_path):
    def refuse(name, drive=1, template=None):
        raise cli.RecipeError("network on Z is not two single-control terms")

    monkeypatch.setattr(library, "draw", refuse)
    out = tmp_path / "cells"
    code, output, errors = run(capsys, "cell", "dcvspg_mux2", "--out", out)
    assert (code, output) == (2, "")
    assert "cannot draw dcvspg_mux2" in one_error_line(errors)
    assert not out.exists()


def test_template_error_exits_2(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(cli.row_template, "RAIL_WIDTH", 0.30)
    out = tmp_path / "site"
    code, output, errors = run(capsys, "site", "--out", out)
    assert (code, output) == (2, "")
    assert "cannot build the row template" in one_error_line(errors)
    assert not out.exists()


def test_logic_unit_writes_views(capsys, tmp_path):
    out = tmp_path / "cells"
    code, output, errors = run(capsys, "cell", "dpl_lu", "--drive", 1, "--out", out)
    assert (code, errors) == (0, "")
    assert sorted(tree(out)) == ["dpl_lu.gds", "dpl_lu.lef", "dpl_lu.v"]
    assert "dpl_lu: 15.36 x 3.36 um" in output
