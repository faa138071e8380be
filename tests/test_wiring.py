# ------------------------------------------------------------------------------
# test_wiring.py  Wiring of F and F_N from extracted netlists
# ------------------------------------------------------------------------------

import pytest

from ebpass.char import wiring

NETLIST = """* cell_x2, extracted by Magic
.subckt cell_x2 A Z VDD VSS
X0 f A VSS VSS sg13_lv_nmos w=0.65u l=0.13u
Cw0 f f_n 2.5e-16
Cw1 f VDD 1.0e-16
Cw2 f_n Z 0.4f
Cw3 A Z 70a
.ends
"""


def test_hand_sum():
    # f: 0.25 + 0.10 = 0.35 fF; f_n: 0.25 + 0.40 = 0.65 fF, in either order of the nodes
    found = wiring.inner(NETLIST, "cell_x2")
    assert found["F"] == pytest.approx(0.35e-15)
    assert found["F_N"] == pytest.approx(0.65e-15)
    assert wiring.wiring(NETLIST, "cell_x2")["A"] == pytest.approx(70e-18)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("2.5e-16", "big"), "not a number"),
    (NETLIST.replace("Cw1 f VDD 1.0e-16", "Cw1 f VDD"), "fields"),
    (NETLIST.replace("Cw0 f f_n", "Cw0 g g_n").replace("Cw1 f", "Cw1 g"), "no capacitor on F"),
    (NETLIST.replace(".subckt cell_x2", ".subckt other"), "0 subcircuits"),
], ids=["value", "fields", "missing net", "missing cell"])
def test_garbled_netlist_refused(text, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.inner(text, "cell_x2")


def test_missing_file_exits_2(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "cell_x2.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err
