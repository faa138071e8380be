# ------------------------------------------------------------------------------
# test_chain.py  Drive-2 chain decks and their schematic copies
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from ebpass.char import chain

CDL = """* test cell
.SUBCKT cell_x2 A A_N Z Z_N VDD VSS
*.PININFO A:I
MN0 Z A VSS VSS sg13_lv_nmos m=1 w=650n l=130n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=400n l=130n ng=1
.ENDS
"""


def write_cdl(root, text, cell="cell_x2"):
    path = root / "cells" / cell / f"{cell}.cdl"
    path.parent.mkdir(parents=True)
    path.write_text(text)


@pytest.mark.parametrize("name", sorted(chain.CHAINS))
def test_committed_deck_is_current(name):
    committed = Path("benches") / f"{name}.sp"
    assert committed.read_text() == chain.deck(chain.CHAINS[name])


def test_copy_renamed_with_subcircuit_devices(tmp_path):
    write_cdl(tmp_path, CDL)
    ports, lines = chain.schematic_copy("cell_x2", tmp_path)
    assert ports == ["A", "A_N", "Z", "Z_N", "VDD", "VSS"]
    assert lines[0] == ".subckt cell_x2_schematic A A_N Z Z_N VDD VSS"
    assert lines[1].startswith("XMN0 Z A VSS VSS sg13_lv_nmos")
    assert lines[-1] == ".ends" and len(lines) == 4


@pytest.mark.parametrize("text, message", [
    (CDL.replace(".ENDS", ""), "no .ENDS"),
    (CDL.replace(".SUBCKT cell_x2", ".SUBCKT other"), "0 subcircuits"),
    (CDL + CDL, "2 subcircuits"),
    (CDL.replace("MP0", "R0"), "not a MOSFET"),
    (CDL.replace(" A A_N Z Z_N VDD VSS", ""), "no ports"),
], ids=["no end", "no subcircuit", "two subcircuits", "resistor", "no ports"])
def test_garbled_cdl_refused(tmp_path, text, message):
    write_cdl(tmp_path, text)
    with pytest.raises(chain.ChainError, match=message):
        chain.schematic_copy("cell_x2", tmp_path)


def test_missing_cdl_refused(tmp_path):
    with pytest.raises(chain.ChainError, match="cannot read"):
        chain.schematic_copy("cell_x2", tmp_path)


def test_instance_needs_every_port():
    with pytest.raises(chain.ChainError, match="no net for port Z_N"):
        chain.instance("x1", "cell_x2", ["A", "Z", "Z_N"], {"A": "a", "Z": "z"})


def test_both_chains_in_one_deck():
    text = chain.deck(chain.CHAINS["mux_chain"])
    drawn = [line for line in text.splitlines() if line.endswith(" dcvspg_mux2_x2")]
    schematic = [line for line in text.splitlines() if line.endswith(" dcvspg_mux2_x2_schematic")]
    assert len(drawn) == len(schematic) == chain.STAGES + 1
    # stage 2 is driven by stage 1 on its pass input A and A_N
    assert drawn[1].split() == "xstage2 s s_n c1 c1_n b b_n c2 c2_n vdd vss dcvspg_mux2_x2".split()
    assert ".meas tran ratio param='stage_ps / schematic_stage_ps'" in text
