# ebpass row template

## 1. Row

Every ebpass cell sits on a row of 3.36 um, which is 8 Metal1 tracks of 0.42 um, against the
3.78 um of `sg13g2_stdcell`. The numbers below are derived from the rule table
(`src/ebpass/tech/sg13g2_rules.toml`) by `src/ebpass/tech/template.py`, and
`tests/test_template.py` recomputes each of them. A rule change that breaks one of them stops
the build with a `TemplateError`.

The row is described by the items in the table below.

| Item | Value | Set by |
|------|-------|--------|
| Height | 3.36 um | 8 tracks of 0.42 um, the Metal1 pitch of the kit's technology LEF |
| Site | `ebpass_site`, 0.48 x 3.36 um, CLASS CORE, SYMMETRY Y | the Metal2 pitch of the kit's technology LEF |
| Metal1 rails | VSS at y = 0, VDD at y = 3.36, centred on the edge, 0.26 um wide | V1.a, V1.c, M1.b, M1.e |
| Substrate tie | Activ 0.30 um high under VSS, in pSD, one contact in every site | Cnt.a, Cnt.c, pSD.c1 |
| NWell tie | Activ 0.30 um high under VDD, one contact in every site | Cnt.a, Cnt.c, NW.e |
| NWell | from y = 1.885 um to 3.75 um, 0.24 um past each side | NW.c, NW.d, NW.e |
| pSD band | from y = 2.18 um to 3.18 um, 0.03 um past each side | pSD.i, pSD.d1, pSD.j |
| nMOS row | Activ from y = 0.64 um to 1.29 um (w = 0.65 um) | Cnt.e, pSD.j |
| pMOS row | Activ from y = 2.48 um to 2.88 um (w = 0.40 um) | pSD.i, pSD.d1 |
| Gate track | y = 0.42 um, gate contacts of the nMOS row | Cnt.e, Gat.d |
| Contacted pitch | 0.51 um | Gat.a, Cnt.f, Cnt.a |
| Metal1 straps | start at y = 0.705 um, clear of a pin pad on the gate track | V1.a, V1.c, M1.b |
| Cell Metal2 | horizontal runs on the Metal1 tracks (in `dpl_lu` an inner net may take 2.11 um for 2.10 um), with two Metal2 tracks left free across every row of runs | V1.a, M2.c, M2.b |
| Pin grid | Metal2 tracks at x = 0.24 um plus 0.48 um steps, crossing the inner Metal1 tracks | the site |
| Devices | `sg13_lv_nmos` and `sg13_lv_pmos`, l = 0.13 um, straight vertical GatPoly | Gat.a |

The rail width follows from a Via1 landing on the first inner track. A Via1 of 0.19 um with
0.01 um of Metal1 on each side is 0.21 um high, so on the track at y = 0.42 um it starts at
0.315 um. M1.b then leaves at most 0.135 um for the half rail, a rail of 0.27 um. The rails are
drawn 0.26 um, under both that limit and the 0.30 um above which M1.e asks 0.22 um of space along
the row. The followpins of a block must be no wider than the rails.

## 2. Ties and wells

Each cell carries a substrate tie under VSS and an NWell tie under VDD, contacted once in every
site. Magic and the kit's LVS therefore see VSS and VDD as the bulk nets of each cell, and no cell
depends on a neighbour or on a tap cell. The ties and both implants run to the cell sides, and
abutted cells merge them. The NWell lower edge and the pSD band are the same in every cell, so
any two cells abut in either flip.

The tie Activ is centred on the row edge, so a row flipped about the same edge shares it. The
NWell lower edge sits midway between the two limits that bound it, 0.31 um above the nMOS row
(NW.d) and 0.31 um below the pMOS row (NW.c).

## 3. Device rows and gap

nMOS Activ starts 0.14 um above the gate contacts on the gate track (Cnt.e), which also keeps
the nMOS gates more than pSD.j (0.30 um) from the tie's pSD. The pMOS row ends pSD.i (0.30 um)
inside the pSD band, whose top keeps pSD.d1 (0.03 um) from the NWell tie.

The gap between the rows (1.19 um) holds the gate contacts and the lanes of section 4: the
Metal1 tracks at 1.68 and 2.10 um, the inner tracks at 1.89 and 2.26 um and the GatPoly runs
that cross the cross-coupled pair's gates. It is larger than the 0.62 um that NW.c and NW.d
alone would ask. The nMOS row is given most of the rest, because a DCVSPG
output is pulled down through the pass network while its pMOS only restores the high level.

## 4. Cell structure

Every DCVSPG cell is drawn by one recipe (`src/ebpass/layout/stack.py`) from the f and f-bar
networks that `ebpass.passnet` gives it, so a change in a network shows in the layout and in
LVS. The f network is cut into diffusion strips along Euler trails, so that series devices
share their inner nodes, and the f-bar strips are laid as its mirror image beside it. One cut
keeps the two switches on the output as a strip of their own, so that Z and Z_N can meet in the
middle of the row. Strips
that meet on one net share that column. Every column and gate sits on the contacted pitch
(0.51 um), except that a gate beside a column that rises into the gap (Z, Z_N, F, F_N or an
nMOS source on VDD) keeps 0.435 um from it, so that a Via1 pad on the gate clears the riser.

The cross-coupled pMOS pair takes the pMOS row at a pitch of 0.82 um, either with its drains
over the two outputs or past one end of the nMOS row. At drive 2 the outputs become the inner
nets F and F_N. The recipe first tries the compact arrangement, in which each inverter's pMOS
fingers and the pair device on the same gate form one strip in the pMOS row over the network,
joined by a GatPoly comb, and the inverters' nMOS stand at the ends of the nMOS row. The whole
cell is placed and routed at once. Where no compact placement routes, the routed drive-1 cell
is kept whole and one output inverter is added past each end of the rows (or both past one
end), on the side of the pair drain that feeds it. There the inverter input reaches its gates
through one straight GatPoly gate, shared by the nMOS and the first pMOS finger, and a GatPoly
comb under the other pMOS fingers. *ebpass full-adder pair and drive 2*, section 5, gives the
arrangement of each cell.

Each net is then joined on one horizontal lane, and the search backs out of a lane that breaks
a rule. The lanes of the DCVSPG recipe are listed in the table below. `dpl_lu` has a recipe of
its own (`src/ebpass/layout/dpl.py`), whose tiles and Metal2 lanes are described in *ebpass
logic-unit slice dpl_lu*, section 3.

| Lane | Layer | Height | Reached from |
|------|-------|--------|--------------|
| Track under the nMOS row | Metal1 | y = 0.42 um | nMOS straps run down, nMOS gates contacted below the row |
| Levels over the nMOS row | Metal2 | y = 0.42, 0.84 and 1.26 um | Via1 on an nMOS strap |
| Gap and upper tracks | Metal1 or Metal2 | y = 1.68, 2.10, 2.52 and 2.94 um | risers, pMOS drain drops, gate contacts |
| Inner gap tracks | Metal1 | y = 1.89 and 2.26 um | as above, for nets that carry no pin |
| GatPoly runs | GatPoly | y = 1.715 and 1.985 um | gates, and contacts on risers; spans up to 2.04 um |

Every shape is checked against the rule table as it is placed: the space of each layer, the
same net included where its own metal does not fill the gap, GatPoly to Activ (Gat.d), a
contact on GatPoly to Activ (Cnt.e) and a contact on Activ to GatPoly (Cnt.f). Merged Metal1 and
Metal2 pieces must hold the least area (M1.d, M2.d). Placements are tried narrowest first, and
the first that routes is recorded in `src/ebpass/layout/hints.toml` by `make hints`, so that a
build tries it before searching again.

## 5. Pins and Metal2

Every signal pin holds a point where a vertical Metal2 track (x = 0.24 um plus steps of 0.48 um)
crosses an inner Metal1 track, with a Via1 landing that the kit's rules allow: the cut (V1.a)
with V1.c of Metal1 on all sides and V1.c1 on two opposite sides, and a Metal2 pad of M2.c and
M2.c1 that keeps M2.b from all cell Metal2 of other nets. The pin pad is 0.29 x 0.21 um. Where
that pad would leave a notch beside its own riser, it is stretched to the riser. Because a
flipped cell is placed on whole sites, the grid holds in either orientation.

Cell Metal2 is horizontal and lies only on the lanes of section 4. The LEF lists the Metal2 of
a pin in its port and all other Metal2 as OBS. `tests/test_pin_grid.py` checks every built LEF,
and it fails on a hand-made pin moved 0.01 um off the grid in any direction. A built pin moved
off its Metal1 track must lose its points as well. Two cases are kept as expected failures,
because a pad stretched to its riser, or a 0.30 um Via1 landing pad on a gate, holds its point
with some slack: along the track on most cells, and across it on one CI_N pad of
`dcvspg_fa_carry`.

A router must also leave every pin on Metal2 to a Via2 and Metal3. Each pin therefore has one
of the exits below, and the exits of all pins of a cell are chosen together, so that no two of
them come closer than M2.b.

| Exit | Shape | Condition |
|------|-------|-----------|
| Segment | a vertical Metal2 segment of the pin's track, at least 0.72 um long (M2.d at the 0.20 um width) from the far edge of the Via1 pad, above or below the landing | clear of other nets' Metal2 and of other pins' Via1 pads, half of M2.b inside the outline |
| Own lane | a Via2 landing at a grid point on the pin's own Metal2 lane, with M2.c and M2.c1 of Metal2 around the cut | the lane lies on a Metal1 track, M2.b from other nets' Metal2 |
| Bar | a Via1 and a flat Metal2 bar of 0.72 x 0.20 um drawn on the pin, part of its port | as for an own lane |

The kit deck gives the Via2 rules in a loop over the via layers that the rule table does not
expand, so V1.a, M2.c and M2.c1, which the deck sets to the same values, stand in for them. The
generator reserves the chosen exits while it routes a cell, and keeps two Metal2 tracks free
across every row of lanes, because a cell over its flipped copy routed with shorts on Metal3
when a lane covered every track. Placements one and two sites wider than the narrowest are
tried as well, centred first. `pingrid.check_exits` checks every built LEF, and the views of
the cells before the exits are kept in tests/cases/pins as cases that must fail. `make
route-cells` routes each cell over its own flipped copy to Metal3 in OpenROAD and must end with
0 violations, and the routed block of *ebpass lu8 macro* shows the cells in a placed row.

## 6. Cell areas

The sizes of the drive-1 cells are compared below with the kit cells of the same function, from
`make cells` of this release and the SIZE lines of the kit's `sg13g2_stdcell` LEF. Note that
the ebpass cells take both rails of every input and give both rails of the output. The kit has
no full adder, and the drive-2 cells are listed in *ebpass full-adder pair and drive 2*.

| Cell | Size (um) | Area (um2) | Kit cell | Kit area (um2) | Ratio |
|------|-----------|------------|----------|----------------|-------|
| `dcvspg_xor2` | 4.32 x 3.36 | 14.52 | `sg13g2_xor2_1` | 14.52 | 1.00 |
| `dcvspg_mux2` | 4.32 x 3.36 | 14.52 | `sg13g2_mux2_1` | 18.14 | 0.80 |
| `dcvspg_fa_sum` | 10.08 x 3.36 | 33.87 | none | | |
| `dcvspg_fa_carry` | 10.08 x 3.36 | 33.87 | none | | |

`dcvspg_xor2`, `dcvspg_mux2` and `dcvspg_fa_carry` are one site wider than before their pin
exits. No 3.84 um placement of `dcvspg_xor2` keeps two free Metal2 tracks across its lanes, and
the three that reserve an exit at every pin ended the flipped-copy route with 2 violations
each. `dcvspg_xor2` now has the area of `sg13g2_xor2_1` exactly, which tests/test_layout.py
keeps as a listed miss of the rule that a cell be smaller than its kit cell.
