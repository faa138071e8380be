# ebpass characterisation

## 1. Design

Every cell is characterised with ngspice on the netlist that `signoff extract` writes
(build/extracted/CELL.spice), the same netlist that signoff's logic and arcs checks simulate.
`make char` runs `signoff extract` and then `ebpass char`, which writes one Liberty file per
corner into build/lib. `make views` copies them into lib/, where they are committed and compared
with a fresh build by signoff's rebuilt check.

Each cell and corner is one ngspice process with one thread, in a run folder of its own under
build/char/CORNER/CELL. The workers are as many as the machine's cores, and the largest cells are
started first. Every arc is swept over its table in a `.control` loop, and one transient run
covers one grid point of one side state with both input edges, a rise and then a fall, each
followed by 2 ns of settling. The solver options are those of signoff's own re-simulation.

The corners are read from the locked limits of the library and are listed below.

| Corner | Models | VDD (V) | Temperature (C) |
|--------|--------|---------|-----------------|
| typ_1p20V_25C | mos_tt | 1.20 | 25 |
| slow_1p08V_125C | mos_ss | 1.08 | 125 |

## 2. Stimulus and measurement

Every input is a dual-rail pair, and the two rails switch together as straight ramps in opposite
directions, as the `legal` key of the sign-off configuration states. Both outputs carry the same
load, the table's load index, so that a table describes a cell whose outputs drive matching
loads. The usage rule of each cell bounds how far real loads and drivers may differ from this
(see *ebpass usage rules*).

The measurement points follow the kit's own Liberty and are given below.

| Quantity | Definition |
|----------|------------|
| Delay | input at 50 % of VDD to output at 50 % |
| Slew | 20 % to 80 % of VDD, `slew_derate_from_library` 1 |
| Internal energy | charge from VDD over the edge's window times VDD, less leakage over the window, less C V squared of the load of the output that rises |
| Pin capacitance | charge from the pin's source over its swing, at the smallest slew and a 1 fF load |
| Leakage | power from every source at the DC operating point of each legal state |

## 3. Tables

The index of input slew starts at 5, 15, 35, 75, 150, 300 and 600 ps. The load index starts at
0.5, 1, 2, 4, 7, 11 and 16 fF for the unbuffered drive-1 cells and at 1, 2, 5, 10, 20, 35 and
50 fF for the drive-2 cells and `dpl_lu`. After the first run every delay and slew table is
searched for bends: an inner point whose value lies off the line through its two neighbours by
more than 5 % and more than 2 ps. The midpoints on both sides of the largest bends are then run
in a second ngspice process of the same cell and corner, up to two slews and one load. The
bends lie mostly on the slew axis between 150 and 600 ps, where a transition table turns from
flat to rising. Every table of the present library is 9 slews by 7 or 8 loads.

For each input variable the side states are those legal states of the other inputs in which the
variable changes the output. Each delay entry is the largest over every side state and input
edge that gives that output edge, and its slew is the slew of that same event. An input whose
side states give both output edges is `non_unate`. The arcs are written from the true rail of
each pair only, because the complement switches with it. `internal_power` sits on pin Z and holds
the whole event, because Z and Z_N always switch together. Energy is the mean over the events
that give the output edge. `max_transition` of every pin is the last slew index, 600 ps, and
`max_capacitance` of both outputs is the largest load at which every transition table of the
cell, at the fastest input, stays within it (the last load index where none reaches it).

## 4. Verilog delays

`ebpass cell` writes a specify block into every model, one path delay for each arc of the
Liberty of the typical corner, interpolated at an input slew of 35 ps and a load of 4 fF. A cell
that is missing from that Liberty gets no specify block and a warning, so that signoff's liberty
check reports it.

## 5. Runs

The library was characterised with `make char` at commit d98c3fc on an 8-core machine, with
other simulations running beside it. The run took 9414 transient runs and 35.3 core-minutes of
ngspice (8 min 46 s of wall time). `dpl_lu`, whose 16 side states give 1152 runs a corner, sets
the wall time. In a clean-clone run of `.ci/run` at commit 4c1eded the same characterisation took
26.8 core-minutes, and the Liberty it wrote equalled the committed one in signoff's rebuilt check.
The load limit of section 3 was added after that run, and the committed Liberty was written again
from the same run logs by the same code, which changed only the max_capacitance of `dpl_lu` at
the slow corner (33.1 fF).

`signoff run --only liberty,arcs` on that Liberty passed 107 of 107 liberty items and 616 of 616
arc items at both corners (delay, slew, pin capacitance, leakage and energy). The rules under
which the tables hold in use, and the review bench that measures them, are given in *ebpass usage
rules*, and two figures are compared with hand calculations in *ebpass second opinion on energy
and slew*.

## 6. Not characterised

The items below are not in the Liberty files.

| Item | Reason |
|------|--------|
| Fast corner `fast_1p32V_m40C` | not yet in the locked limits; a pending row |
| State-dependent arcs with `when` | one arc per input and output holds the slowest side state |
| Internal energy of an input toggle that leaves the outputs still | not measured |
| Energy drawn from the drivers of pass inputs | Liberty counts the supplies only, so a pass input's driver carries energy that is not in the cell's tables |

Because the load of a drive-1 output is charged partly through the pass devices from the input
driver, VDD supplies less than C V squared at large loads, and the internal energy of the
drive-1 cells turns negative there (down to about -7.7 fJ at 16 fF, typical corner). The sum
of internal and switching energy is still the energy that VDD supplies.
