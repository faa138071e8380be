# ------------------------------------------------------------------------------
# test_widths.py  Drive-2 widths against their drive-1 cells
# ------------------------------------------------------------------------------

import pytest

from ebpass.layout import library, widths

SITE = 0.48
DRIVE2 = [library.cell_name(name, 2) for name in library.CELLS if 2 in library.drives(name)]

# Listed misses, each a row of signoff/pending
COMPACT = ("the first compact placement that routes is 14 sites wide, with the inverters' "
           "nMOS at both row ends")
END = ("none of the first 1000 compact placements routes, so the cell keeps its inverters "
       "past the ends of the drive-1 cell")
WIDER = {
    "dcvspg_xor2_x2": COMPACT,
    "dcvspg_mux2_x2": COMPACT,
    "dcvspg_fa_sum_x2": END,
    "dcvspg_fa_carry_x2": END,
}


def sized(base_sites, extra, cell="dcvspg_xor2_x2"):
    return {cell.removesuffix("_x2"): base_sites * SITE, cell: (base_sites + extra) * SITE}


@pytest.mark.parametrize("cell, extra, fails", [
    ("dcvspg_xor2_x2", 4, False),
    ("dcvspg_xor2_x2", 5, True),
    ("dcvspg_fa_sum_x2", 6, False),
    ("dcvspg_fa_sum_x2", 7, True),
], ids=["xor2 at limit", "xor2 one past", "sum at limit", "sum one past"])
def test_limit_in_sites(cell, extra, fails):
    found = widths.failures(sized(9, extra, cell), [cell], SITE)
    assert bool(found) == fails
    if fails:
        assert f"{extra} sites wider" in found[0]


def test_narrower_drive_2_passes():
    assert widths.failures(sized(20, -1, "dcvspg_fa_carry_x2"), ["dcvspg_fa_carry_x2"], SITE) == []


@pytest.mark.parametrize("missing", ["dcvspg_xor2", "dcvspg_xor2_x2"])
def test_missing_cell_fails(missing):
    sizes = sized(9, 4)
    del sizes[missing]
    assert widths.failures(sizes, ["dcvspg_xor2_x2"], SITE) == [
        f"dcvspg_xor2_x2: no width of {missing}"]


def test_width_off_the_site_fails():
    sizes = sized(9, 4)
    sizes["dcvspg_xor2_x2"] += 0.1
    assert "not a whole number" in widths.failures(sizes, ["dcvspg_xor2_x2"], SITE)[0]


def test_drive_1_name_refused():
    with pytest.raises(widths.WidthError, match="not a drive-2 cell"):
        widths.extra_sites(sized(9, 4), "dcvspg_xor2", SITE)


@pytest.fixture(scope="module")
def drawn_widths():
    found = {}
    for name in library.CELLS:
        for drive in library.drives(name):
            layout = library.draw(name, drive)
            found[layout.name] = layout.width
    return found


@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=WIDER[cell]))
    if cell in WIDER else cell for cell in DRIVE2])
def test_drawn_drive_2_within_limit(drawn_widths, cell):
    assert widths.failures(drawn_widths, [cell], SITE) == []
