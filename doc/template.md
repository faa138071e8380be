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
| Metal1 straps | start at y = 0.68 um, clear of a wire on the gate track | M1.a, M1.b |
| Cell Metal2 | horizontal runs on y = 0.825 and 1.235 um only | V1.a, V1.c1, M2.c, M2.b |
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

The gap between the rows (1.19 um) holds the gate wiring of the cross-coupled pMOS pair. Its
height follows from the poly and contact spacing of section 4 and is larger than the 0.62 um
that NW.c and NW.d alone would ask. The nMOS row is given most of the rest, because a DCVSPG
output is pulled down through the pass network while its pMOS only restores the high level.

## 4. Cell structure

A DCVSPG cell of two single-control terms, such as `dcvspg_xor2` and `dcvspg_mux2`, is drawn as
two nMOS strips and one pMOS strip. The f network forms the left strip (D0, C0, Z, C1, D1) and
the f-bar network the mirrored right strip (D1', C1, Z_N, C0, D0'). Each diffusion carries one
contact and a Metal1 strap. The parts of the cell are listed in the table below.

| Part | Layers | Position |
|------|--------|----------|
| C1 gates | GatPoly joined under the nMOS row, contacted between the strips on a Metal1 strap | y = 1.14 um |
| C0 gates | contacts at the outer gates, joined in Metal1 | gate track |
| Pass sources shared by both strips (`dcvspg_xor2`) | Metal2 runs over the nMOS row | y = 0.825 and 1.235 um |
| Z and Z_N | Metal1 risers from the nMOS drains into the pMOS drains | columns 2 and 5 |
| pMOS driving Z | gate comes down into the gap and crosses to the Z_N riser in GatPoly | y = 1.65 um |
| pMOS driving Z_N | gate contact under the pMOS row, Metal1 to the Z riser | y = 2.215 um |

The nMOS strips are 0.74 um apart (contact column to contact column), which leaves 0.44 um of
field between them for the C1 contact (Cnt.e on both sides). The pMOS strip then has a pitch of
0.88 um, so that its drains line up with the nMOS outputs, and a gate contact pad keeps more than
M1.b from the drain riser beside it. Which pass sources need a Metal2 run, and on which level, follows from the nets of
the network that `ebpass.passnet` gives the cell, so a change in the network shows in the layout
and in LVS.

## 5. Pins and Metal2

Pins are on Metal1: the diffusion straps of the pass sources, the C1 strap, the C0 run on the
gate track and the output risers. Every signal pin crosses at least one Metal1 track
(y = 0.42 um to 2.94 um in steps of 0.42 um), where the router can land a Via1. `dcvspg_mux2` uses no Metal2. In `dcvspg_xor2` the pass
sources A and A_N each appear in both strips and are joined by a horizontal Metal2 run below
y = 1.34 um, which the LEF lists in the pin's port. A vertical Metal2 route can cross that cell
only above this height. The pins are not aligned to the Metal2 tracks, because
the contacted pitch (0.51 um) differs from the site width (0.48 um). Router access to them is
proven only once a routed block is built, and until then it is an open item in the pending list.

## 6. Cell areas

Each cell is 7 sites wide. The table below compares the areas with the kit cells of the same
function, from `make cells` and the SIZE lines of the kit's `sg13g2_stdcell` LEF. Note that the
ebpass cells take both rails of every input and give both rails of the output.

| Cell | Size (um) | Area (um2) | Kit cell | Kit area (um2) | Ratio |
|------|-----------|------------|----------|----------------|-------|
| `dcvspg_xor2` | 3.36 x 3.36 | 11.29 | `sg13g2_xor2_1` | 14.52 | 0.78 |
| `dcvspg_mux2` | 3.36 x 3.36 | 11.29 | `sg13g2_mux2_1` | 18.14 | 0.62 |
