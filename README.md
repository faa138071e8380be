# ebpass

## 1. Design

ebpass is a Python tool and cell library for the IHP SG13G2 PDK. It builds differential
pass-gate cells, DCVSPG gates and a DPL logic-unit slice, on a 3.36 um row of 8 Metal1 tracks
(the kit's own row is 3.78 um). Every cell is drawn with gdstk from one rule table whose values are
taken from the kit's DRC deck, and no PCell is used. The cells are characterised with ngspice on
the netlists that `signoff extract` writes, and they are tiled into `lu8`, an 8-bit datapath
slice holding a logic unit and an adder.

The DCVSPG pass networks follow *Formal design procedures for differential cascode voltage switch
with pass gate (DCVSPG) logic* (Radhakrishnan), and the logic-unit slice follows *A differential
double pass transistor logic unit* (Khedhiri, Karmani and Hamdi).

## 2. Commands

The tool is used through the four commands below.

| Command | Purpose |
|---------|---------|
| `ebpass synth --vars A,B,C,D --minterms 0,2,3,5,7,8,9,10,11,13,15 --style both` | pass function of a truth table in BTS and minimal form (`--style bts` or `minimal` for one), with transistor counts, stack heights and the switch-level proof (`--json` for tools) |
| `ebpass cell dcvspg_xor2 --drive 1 --out build/cells` | GDS, LEF and Verilog of one cell (`--drive 2` writes `dcvspg_xor2_x2`) |
| `ebpass macro lu8 --bits 8 --out build/lu8` | the structural netlist of lu8 and of its routed block, and their tiled placement (`--structure` names the adder, `ripple` by default; `--lef` the folder of cell LEFs) |
| `ebpass check` | switch-level proof of every cell network against its truth table |
| `ebpass site --out build/cells` | the site LEF of the row |
| `ebpass char --out build/lib` | Liberty of every cell at both corners from ngspice on the netlists that `signoff extract` writes (`--cells`, `--corners` and `--jobs` narrow it) |
| `ebpass hints` | searches the placement of every cell and records it in `src/ebpass/layout/hints.toml` |
| `make drc lvs char block` | sign-off steps on the built library |

At this stage `ebpass cell` builds `dcvspg_xor2`, `dcvspg_mux2`, `dcvspg_fa_sum` and
`dcvspg_fa_carry` at drives 1 and 2, all from one recipe that takes the BTS networks that
`ebpass synth` gives for their tables, and `dpl_lu` at drive 1 from a recipe of
transmission-gate tiles. `make char` characterises all nine cells at `typ_1p20V_25C` and
`slow_1p08V_125C` and writes their Liberty into build/lib, and `make views` copies it into lib/
with the LEF and the Verilog models, whose specify delays are taken from the typical Liberty.
`make datasheets` writes the one-page datasheet of every cell into doc/cells. At drive 2 the
recipe tries the compact arrangement first, with the inverters' pMOS over the network, and
falls back on inverters past the ends of the drive-1 cell. `dcvspg_xor2_x2` and
`dcvspg_mux2_x2` take the first and the full-adder cells the second (*ebpass full-adder pair and
drive 2*, section 5). Each build tries the placement recorded in the hints file
first and searches only when that placement no longer routes, which takes up to several minutes
for a full-adder cell; `make hints` renews the file. The make
targets of this stage are `cells`, `drc`, `lvs`, `char`, `views` (copies the built Liberty, LEF
and Verilog into `lib/`, `lef/` and `verilog/`), `datasheets`, `hints`, `synth-speed` (run times of synth on fixed-seed random tables),
`swing-deck` (the deck of the DC full-swing bench, from `[library] cells`), `chain-decks` (the
carry and multiplexer chain decks, each with a copy of the chain on the cells' CDL), `wiring`
(the wiring of F and F_N of each drive-2 cell), `sim`, `reference`,
`sweep`, `second-opinion`, `signoff-reference`, `block`, `signoff-macro`, `route-cells` and `test`. An unknown cell or drive, a bad
truth table, a garbled hints file, or an output folder that cannot be written, gives one line
on stderr and exit status 2, and nothing is left half-written.

The lu8 slice is described once in RTL (rtl/lu8.v), which is also the reference design, and
rtl/lu8_dual.v wraps it with the complement ports of the dual-rail macro. `make sim` runs the
self-checking testbench tb/lu8_tb.v on both under Icarus. `make block` places the netlist that
`ebpass macro lu8` writes (module `lu8_dual`) as the tiler gives it, routes it with OpenROAD on
Metal1 to Metal4 (flow/block) and merges the cell layouts into its GDS. It routes lu8 with one
more row of the unused cells too, which signoff's `routed` check takes through the kit's DRC and
LVS. `signoff run signoff/lu8.toml` (`make signoff-macro`) signs off the macro as a block under
the reference's constraints: the testbench on the generated and the routed netlist with the
cells' Verilog models, equivalence with the RTL, timing at both corners with the project's
Liberty, power, DRC and LVS. `make route-cells` routes each cell
over its own flipped copy to Metal3 (flow/cells). `make block` and `make route-cells` fail unless
detailed routing ends with 0 violations, and all three are part of `make test`. The macro, its tiling, its routing and its sign-off are
described in *ebpass lu8 macro*. `make reference` maps the RTL onto
`sg13g2_stdcell` with OpenROAD-flow-scripts at a delay-driven and an area-driven setting and
writes their area, worst delay and energy per operation, and `signoff run signoff/lu8_ref.toml`
signs off the delay-driven layout. `make sweep` repeats the searches behind both settings, and
`make second-opinion` re-times the worst path and the workload energy with ngspice; neither is
part of `make test`. The figures, their second opinions and the per-stage delay budget are in
*ebpass comparison with the kit*.

`ebpass synth` takes up to 8 variables, the first being the most significant bit of the minterm
number. The minimal search stops after `--node-limit` nodes (100000 by default) and then prints
its cover as "best found, not proved minimal". A form that fails the switch-level proof gives
exit status 1. The method and the recomputed examples of the Radhakrishnan paper are in
*ebpass synth and the Radhakrishnan examples*. The row template and the cell recipe are
described in *ebpass row template*, and the full-adder pair, the pin roles and drive 2 in
*ebpass full-adder pair and drive 2*. The DC full-swing bench and its hand comparison are
described in *ebpass full-swing bench*, the logic-unit slice in *ebpass logic-unit slice
dpl_lu*, the characterisation in *ebpass characterisation*, the rules under which its tables
hold in *ebpass usage rules*, and the datasheets of the cells in doc/cells.

## 3. Set-up

On a fresh machine the Python packages (gdstk, klayout and pytest) are installed and the library
is built and signed off with

    make

and every test and sign-off run is started with

    make test

Sign-off is the `signoff` command. Only a last line of `SIGNOFF PASS` means the library or a
design is signed off. `SIGNOFF OPEN` means that every failure is a row of the pending list `signoff/pending`,
which also holds the cells, figures and faults of the specification that are not built yet. CI
prints the library's figures and every open item of that list on every run.

## 4. Tools

The project needs the tools below.

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, logic and Liberty checks), installed on the machine |
| KLayout and its Python module `klayout` | the kit's DRC deck (run by `signoff`) and the rule-table test |
| Magic | extraction for LVS and characterisation (run by `signoff`) |
| Netgen | LVS (run by `signoff`) |
| ngspice | characterisation and benches |
| Icarus Verilog | testbenches of the Verilog models and lu8 |
| Yosys | synthesis of the reference slice |
| OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | placement and routing of the reference, lu8 and the routed block |
| OpenSTA (`sta`) | worst delay and power of the reference |
| Verilator | the testbench and gate-level runs inside `signoff` |
| Python 3.11 with gdstk and pytest | the `ebpass` package and its tests |
| GNU time (`/usr/bin/time`, Debian package `time`) | the run time of the routed block |

The PDK is read from `$PDK_ROOT/ihp-sg13g2`.
