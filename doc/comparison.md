# ebpass comparison with the kit

## 1. Design

The lu8 slice is compared with the same RTL mapped onto the kit's own cells. rtl/lu8.v describes
the slice with single-rail ports, and the same file is the reference RTL. The reference is
synthesised onto `sg13g2_stdcell` and placed and routed by OpenROAD-flow-scripts on the
`ihp-sg13g2` platform, at a delay-driven and an area-driven setting, so that the macro is
compared with the reference's best delay and its least area. rtl/lu8_dual.v wraps the RTL with
complement ports for the model of the first, dual-rail macro. Its outputs are unknown while any
input pair has equal rails, as the cell models do.

The function of the slice is given in the table below.

| m | s0 s1 | y | co |
|---|-------|---|----|
| 1 | any | a + (b xor sub) + ci, low 8 bits | carry out of the adder |
| 0 | 00 | a xor b | carry out of the adder |
| 0 | 01 | a or b | carry out of the adder |
| 0 | 10 | a nand b | carry out of the adder |
| 0 | 11 | 0 | carry out of the adder |

The slice holds no register, so every input is timed to every output against a virtual clock.
Both designs are measured under the constraints below (flow/reference/lu8.sdc), in
signoff/lu8_ref.toml for the reference and signoff/lu8.toml for the macro.

| Constraint | Value |
|------------|-------|
| Clock | virtual clock `vclk`, period of the setting |
| Uncertainty | 50 ps setup, 20 ps hold |
| Input and output delay | 0 ns, minimum and maximum |
| Input drive | `sg13g2_buf_4`, pin X, on every input |
| Output load | 5 fF on every output |
| On-chip variation | derates of 5 % early and late, on cells and nets |

## 2. Reference flow

`make reference` runs the flow at both settings, each in its own run folder
(build/reference/delay and build/reference/area), with two cores so that every machine routes
alike, and then writes the figures of each run. Both settings repair timing at the slow and the
fast corner, use the plain fill cells (decap cells break M1.b), put the routing tracks on the
cells' 0.48 um and 0.42 um grid, and feed the Metal1 followpins straight from the TopMetal1 and
TopMetal2 ring, because the platform's TopMetal straps need a core over 40 um wide.

The two settings differ as shown below.

| Setting | Synthesis | Period (ns) | Core utilisation | Placement density |
|---------|-----------|-------------|------------------|-------------------|
| delay | ABC speed script, Kogge-Stone adder map | 2.05 | 40 % | 0.60 |
| area | ABC area script, Kogge-Stone adder map | 10 | 70 % | 0.82 |

Both settings keep the flow's Kogge-Stone map of the adder, which ABC then restructures with the
whole netlist. A probe of the area sweep without the map (SYNTH_OPERATIONS_ARGS set to -booth,
which keeps Yosys's own adder) gave 1181.2 um2 of cells and, at 68 %, 1290.0 um2 of core, both
larger than with it, so the map stays. The delay-driven period is the shortest of a sweep at which the routed layout closes in sign-off
at the slow corner. Each point ran the whole flow and `signoff run --only slack,routing,placement`,
which times the extracted layout with 1.12 times the nominal capacitance at the slow corner. The
sweep below was written by `make sweep` into benches/records/reference_sweep_delay.txt. Slack
does not fall steadily with the period, because the flow repairs each period differently.

| Period (ns) | Setup slack, slow (ns) | Setup slack, typical (ns) |
|-------------|------------------------|---------------------------|
| 1.90 | -0.071 | 0.651 |
| 1.95 | -0.102 | 0.651 |
| 2.00 | -0.046 | 0.708 |
| 2.05 | 0.040 | 0.781 |
| 2.10 | 0.124 | 0.848 |
| 2.20 | 0.150 | 0.902 |

The area-driven utilisation is the one of least core area that routes and closes at 10 ns. At
72 % and above the global placer stops, because the cells and their pin-density padding exceed
the core. The sweep (benches/records/reference_sweep_area.txt) is given below.

| Core utilisation | Core area (um2) | Result |
|------------------|-----------------|--------|
| 60 % | 1506.0 | routes, closes |
| 65 % | 1306.4 | routes, closes |
| 70 % | 1257.4 | routes, closes |
| 72 % | | global placement stops |
| 75 % | | global placement stops |

## 3. Figures

The figures of each setting are written by `make reference` into
build/reference/SETTING/figures.json, from the routed netlist, the flow's OpenRCX parasitics and
the kit's Liberty. Worst delay is the largest arrival at any output over every input and both
edges, by OpenSTA with the driving cell and load of section 1 but without derates or
uncertainty. The flow's parasitics are nominal and are used at both corners. Energy per
operation is the OpenSTA power of the routed netlist over the workload run of the testbench
(4096 fixed-seed vectors on random select codes, 2 ns each), simulated without delays under
Icarus with a full dump, times the simulated time, divided by the vectors. Glitch energy is
therefore left out. Cell area is the sum of the Liberty areas of the routed netlist, port buffers
included and fill cells excluded.

The figures of the run that these tables were taken from are listed below.

| Figure | Delay-driven | Area-driven |
|--------|--------------|-------------|
| Cells | 218 | 126 |
| Cell area (um2) | 2110.1 | 1152.1 |
| Core area (um2) | 4225.7 | 1257.4 |
| Worst delay, typ_1p20V_25C (ns) | 1.161 (b[4] to y[6]) | 1.399 (sub to y[7]) |
| Worst delay, slow_1p08V_125C (ns) | 1.834 (b[4] to y[6]) | 2.237 (sub to y[7]) |
| Energy per operation, typ_1p20V_25C (pJ) | 1.201 | 0.642 |
| Energy per operation, slow_1p08V_125C (pJ) | 0.940 | 0.503 |

The macro is therefore measured against a worst delay of 1.161 ns at the typical corner and
1.834 ns at the slow corner, and against a cell area of 1152.1 um2 and a core area of 1257.4 um2.
signoff's own power check on the delay-driven layout gives 1201.3 fJ per operation from the same
workload (the goal `energy_per_operation_fj`). The macro's figures beside these are given in
*ebpass lu8 macro*, section 7.

## 4. Second opinions

Each kind of figure is compared once with an independent calculation, with the bounds given below.

| Figure | Second opinion | Bound |
|--------|----------------|-------|
| Cell area | OpenROAD's design area of the routed database, fill cells excluded | within 1 % |
| Worst delay | ngspice on the kit's transistor netlists of the cells, each net loaded by its extracted capacitance, the path sensitised by input vectors found by a zero-delay evaluation | ratio 0.7 to 1.4 |
| Energy per operation | ngspice over the first workload vectors, against OpenSTA power from a zero-delay dump of the same vectors | ratio 0.7 to 1.4 |

The results on the delay-driven layout are listed below. The area comparison is part of
`make reference` (build/reference/SETTING/figures.json), and the ngspice runs were written by
`make second-opinion` into benches/records/reference_second.txt.

| Figure | Corner | Figure of section 3 | Second opinion | Ratio |
|--------|--------|---------------------|----------------|-------|
| Cell area, delay-driven (um2) | | 2110.07 | 2110.15 | 1.000 |
| Cell area, area-driven (um2) | | 1152.14 | 1152.14 | 1.000 |
| Worst delay, b[4] rise to y[6] fall (ns) | typ_1p20V_25C | 1.1608 | 1.1617 | 1.001 |
| Worst delay, b[4] rise to y[6] fall (ns) | slow_1p08V_125C | 1.8339 | 1.8448 | 1.006 |
| Energy of 10 workload vectors (pJ) | typ_1p20V_25C | 10.879 | 13.025 | 1.197 |
| Energy of 10 workload vectors (pJ) | slow_1p08V_125C | 8.515 | 10.247 | 1.203 |

In the delay runs each input is driven by a powered `sg13g2_buf_4` fed by a 10 ps ramp, every net
carries its extracted capacitance as one lumped capacitor, and each output carries another 5 fF.
The path was sensitised by the first vector of a search over every side input (sub, m, ci and a
set, b[4] switching), and the figure is the largest of three such vectors. The energy runs cover
10 vectors, because 50 would take about 20 minutes of ngspice a corner. ngspice counts glitches,
which the zero-delay activity of OpenSTA leaves out, and the 20 % difference has not been split
further. The energy figures of section 3 may therefore be about a fifth low. A factor of 2 in
either figure would fail the bound.

## 5. Per-stage budget

lu8's worst path holds 10 stages: `dcvspg_xor2_x2` (b xor sub), the carries of bits 0 to 6, the
sum of bit 7 and the output mux. The reference's best worst delay divided by these stages gives
the budget that each stage of the macro must meet, shown below beside the carry stage of the
characterised `dcvspg_fa_carry_x2`.

| Corner | Reference worst delay (ns) | Budget a stage (ps) | Carry stage from Liberty (ps) | Carry stage in the extracted chain bench (ps) |
|--------|----------------------------|---------------------|-------------------------------|-----------------------------------------------|
| typ_1p20V_25C | 1.161 | 116.1 | 212.2 | 148.2 |
| slow_1p08V_125C | 1.834 | 183.4 | 352.7 | 244.8 |

The Liberty figure is the worse edge of the CI to Z arc at its own output slew, loaded by the
next carry, one sum cell and 1 fF (src/ebpass/compare/budget.py). The chain figure is the
`carry_chain` bench of `signoff run signoff/ebpass.toml` (eight extracted carries with the same
loads), as that run prints it for the rows `carry_stage_typ` and `carry_stage_slow`. The Liberty figure is the larger. Its arcs move both rails of CI together as straight ramps,
while in the chain each rail follows its own driver, and the difference has not been traced
further. By either figure the drive-2 ripple carry misses the budget at both corners, so the
adder is left to the carry-path study, which is not built yet.

## 6. Testbench

tb/lu8_tb.v checks the slice against a model written from the function table of section 1 and
ends with `BENCH PASS` or `BENCH FAIL`. It runs under Icarus (`make sim`, on rtl/lu8.v and on the
dual-rail wrapper, where the complement outputs are checked too) and as signoff's bench. Its runs
are listed below.

| Run | Select codes | Vectors |
|-----|--------------|---------|
| `+test=adder` | every code with m = 1, each over every a, b and ci | 1048576 |
| `+test=logic` | m = 0 and s0 s1 = 00, over every a, b and ci; the other six codes with m = 0, 4096 fixed-seed vectors each | 286720 |
| `+test=workload +seed=1` | 4096 fixed-seed vectors on random codes, for power | 4096 |

The random operands come from a 32-bit xorshift in the testbench, so every simulator draws the
same vectors. The counters of checked vectors and errors start at their declarations, because
Verilator loses a task's updates to a variable that the calling initial block also assigns.

## 7. Sign-off

`signoff run signoff/lu8_ref.toml` judges the delay-driven layout. The run that gave the figures
above ended with `SIGNOFF OPEN`. Every check passed or had nothing to judge but crossings, which
stops with "no clock of the SDC reaches a register" on a design that holds no register. It is
kept open as a 'tool:' row of signoff/pending, and the figures of section 3 fail on any register
in the routed netlist in its place. The bench caught 30 of 30 mutants, and the fault
`lu8_rtl_s0_s1` (the OR and NAND codes of the RTL traded) was caught by the `+test=logic` run.
The run's main figures are recorded in runs/signoff.csv.
