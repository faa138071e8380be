=====================
ebpass design review
=====================

1. Review
=========

The findings below come from a review of the plan (the ebpass architecture) against the
specification, made before any design work, for faults in ordinary operation, at limits, errors
and mode changes, and against the budgets. Only faults that came with a failing case were kept,
and the plan was fixed against each one. A later change to the architecture gets the same kind of
review, and its findings are added here.

Severity is high where a sign-off run or a target of the specification would fail as planned, and
medium where a figure or a budget would mislead.

Where the test that covers a finding is not built yet, the table names the stage of work that
adds it. The stages are listed below in the order of work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - No.
     - Stage
     - Contents
   * - 1
     - First cells with DRC/LVS sign-off
     - rule table, template, ``dcvspg_xor2`` and ``dcvspg_mux2``, first fault entries
   * - 2
     - synth
     - BTS and minimal forms, the Radhakrishnan examples
   * - 3
     - Full adder and dpl_lu
     - ``dcvspg_fa_sum``, ``dcvspg_fa_carry``, ``dpl_lu``
   * - 4
     - Characterisation and Liberty
     - ngspice characterisation, Liberty, specify blocks, datasheets
   * - 5
     - Reference flow
     - the slice on ``sg13g2_stdcell``, the per-stage budget
   * - 6
     - lu8 macro and routed block
     - ``inv_x1``, tap and fill, ``lu8``, the routed block, the Icarus testbench
   * - 7
     - Comparison and benches
     - area, delay and energy against the reference, swing and BTS-penalty benches
   * - 8
     - Cells 5 to 7
     - ``dcvspg_and2``, ``dcvspg_or2``, ``buf_x2``, tie cells

2. Findings
===========

The findings of the review, the fix made to the plan and the test or run that covers each one are
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The swing bench printed ``worst_high_drop_mv`` and ``worst_low_mv`` while the locked rows
       read ``swing.worst_high_pct`` and ``swing.worst_low_pct``, so every sign-off run would fail
       even at full swing.
     - high
     - The bench prints the locked names in percent of the corner's vdd.
     - Spec check on the swing bench, added in stage 7.
   * - R2
     - lu8 holds none of cells 5 to 7, so a routed check that needs every row cell in one block
       would fail from cell 5 on.
     - high
     - A separate routed block is generated from the cell list and placed by OpenROAD with tap
       and fill insertion. Until cell 7 exists the routed block is lu8 as ``ebpass macro`` tiles
       it, with one more abutted row of the cells that lu8 does not use.
     - ``routed`` check on ``make block`` (every row cell in one block).
   * - R3
     - A Via1 pad of 0.21 um on the first inner track (y = 0.42 um) leaves 0.165 um to a 0.30 um
       rail, under M1.b (0.18 um).
     - high
     - The rail is 0.26 um, derived from V1.a, V1.c, M1.b and M1.e, and the macro's followpins
       are no wider than the cell rails.
     - Template test, ``drc`` and ``abutment`` on each cell (stage 1), and signoff's ``routed``
       check, which runs DRC on the routed block of ``make block`` (stage 6).
   * - R4
     - An S0/S1 swap in the dpl_lu recipe fails ``lvs`` but no testbench of the Verilog models,
       and the same swap in the model fails the testbench but not ``lvs``.
     - high
     - Two fault entries, the recipe swap against ``lvs`` and the model swap against ``logic``
       and the lu8 testbench. Dual-rail models drive x on an input pair that is not
       complementary.
     - ``logic`` with the ``legal`` input pairs (stage 1). The fault entries are added in stage 3.
       The entry ``dpl_lu_s0_s1_model_lu8`` of ``signoff/lu8.toml`` plants the model swap
       under the macro, where gatesim ends the ``+test=logic`` run with BENCH FAIL.
   * - R5
     - ``synth --vars A,B,C --minterms 2,5 --dontcares 0,1,6,7`` admits the cover A(C) + B(C'),
       which joins C and C' through two conducting nMOS at ABC = 110 and 111.
     - high
     - The switch-level evaluation rejects two sources of different value joined on any vector,
       don't-cares included, and the cover search carries the same constraint.
     - Switch-level evaluation tests (stage 1), and the case in tests/cases, which both forms of
       ``ebpass synth`` must solve without the joined cover (stage 2).
   * - R6
     - A DCVSPG output that drives a pass input of another cell discharges its load through that
       cell's pass transistor, a resistance that no Liberty arc holds, so lu8's timing and power
       come out optimistic.
     - high
     - Family rule 1 (DCVSPG outputs drive gates only, pass inputs come from primary inputs or
       restoring outputs), with b xor sub and the carry routed into gates. Cases 1 and 4 of
       section 3 show where the rule alone is not enough.
     - Family-rule test on the lu8 netlist (``tests/test_macro.py``, with a planted netlist
       for each rule) and ngspice on the extracted worst path (stage 7).
   * - R7
     - CI must end within 60 minutes on a machine that may have 2 cores, where characterisation
       runs about 4 times slower than on 8, and the plan allowed 45 minutes on 8 cores.
     - high
     - The budget is stated as counts of ngspice processes, and ``make test`` is held to
       80 core-minutes (case 6 of section 3).
     - CI log of each landing.
   * - R8
     - Complement ports in the reference RTL would be unread inputs there and would give the
       macro both rails of every input for free.
     - medium
     - ``rtl/lu8.v`` is single-rail and is the reference RTL, and the first macro is modelled
       through a dual-rail wrapper. Its complement inputs are made by real inverters that are
       counted (case 3 of section 3).
     - The reference side is measured in *ebpass comparison with the kit* (single-rail RTL,
       every input driven by ``sg13g2_buf_4``). The counted inverters of the macro stand as the
       pending row ``review:input_drive``.
   * - R9
     - The reference flow maps the adder to a Kogge-Stone structure of about 7 gate levels,
       against 10 DCVSPG stages on lu8's worst path.
     - medium
     - The reference is run and ``dcvspg_fa_carry`` characterised before lu8 is routed, which
       gives a per-stage budget. lu8 falls back to carry select on ``dcvspg_mux2`` if a stage
       misses it.
     - ``make reference`` and ``signoff run signoff/lu8_ref.toml``. The per-stage budget in
       *ebpass comparison with the kit*, section 5, is 116.1 ps at the typical corner and
       183.4 ps at the slow corner, which the drive-2 carry misses. The carry-path study is the
       pending row ``review:carry_path_study``.
   * - R10
     - The contacted gate pitch of 0.51 um leaves no room for a Metal1 wire across a contacted
       diffusion band, so the full adder and dpl_lu cannot be wired on Metal1 alone.
     - medium
     - Cells may join a net in horizontal Metal2 on the levels over the nMOS row and on the
       Metal1 tracks of the gap, and the LEF lists that Metal2 in the net's pin (or as OBS for
       an inner net). lu8 is routed on Metal1 to Metal4.
     - ``lef`` and ``drc`` on each cell (stages 1 and 3) and the routed block (stage 6).
   * - R11
     - A fault entry that rebuilt through the default target would characterise three more
       copies of the library, which the CI budget cannot hold.
     - medium
     - Each fault entry names a narrow build that regenerates only what its patch touches, with
       no characterisation.
     - CI log of each landing, from stage 1.

3. Second review
================

A second review read the specification and the plan and gave six cases, without simulation.
Cases 1 and 2 were then simulated on the extracted ``dcvspg_mux2`` by the review bench
(``benches/review_cases.sp``, run by ``signoff run`` at typ_1p20V_25C and slow_1p08V_125C), and
both hold. Cases 3 to 5 concern parts that are not built yet, and nothing has been simulated for
them. Every case holds for the plan. A case that is not built yet stands as a row of
signoff/pending, and its rule is carried by the stage that builds the part.

The cases and their status are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - No.
     - Failing case
     - Status
     - Rule or fix
     - Stage
   * - 1
     - A pass input (a data input of ``dcvspg_mux2`` driven by ``dpl_lu``, for example) puts
       the driver's resistance in series with the load beyond the pass transistor. Neither
       Liberty table holds it, which the review estimates at about 100 ps for 3 kohm and 50 fF.
     - holds, settled in part
     - A usage rule names the weakest driver allowed on each pass input, from ngspice runs of
       kit drivers on the extracted cells against static timing at both corners (for
       example ``sg13g2_buf_8`` on A and B of ``dcvspg_mux2``). Under it the review bench
       adds 3.3 % (typical) and 3.4 % (slow) to the delay. The rule holds only with Liberty
       arcs from both rails of a pair, and no driver keeps the early side of the tolerance.
     - Stage 4: tests/test_usage.py, binding row ``pass_input_driver_pct``, stretch rows
       ``pass_input_driver`` and ``pass_input_driver_outside``, pending rows
       ``review:driver_resistance``, ``review:driver_early`` and ``brief:usage:lu8_netlist``.
   * - 2
     - Z's pMOS keeps pulling until Z_N has switched, so the delay of Z depends on the load on
       Z_N. Tables indexed by Z's own load give optimistic timing when Z and Z_N are loaded
       unequally.
     - holds, settled
     - The tables hold equal loads on both outputs, as signoff re-simulates them, and the
       usage rule keeps the heavier output load of a drive-1 cell within 1.1 times the lighter
       (1.07 for ``dcvspg_fa_sum``) and a pass input's transition within 300 ps. At the edge
       of that band the review bench gives a delay ratio of 1.034 (typical) and 1.036 (slow).
       The drive-2 cells and ``dpl_lu`` take any other load up to their max_capacitance.
     - Stage 4: tests/test_usage.py, binding row ``other_output_load``, stretch row
       ``other_output_load_outside``, pending row ``brief:usage:lu8_netlist``.
   * - 3
     - Charge that lu8's input ports pass onto the sum node is counted neither by OpenSTA nor by
       the VDD current in ngspice. The complement inputs, each serving eight bits, were costed as
       one ``sg13g2_inv_1`` of unstated load at the common input slew.
     - not built yet
     - Every port of both designs is driven from a powered kit gate. lu8's complements are made
       by real inverters with their actual load and are counted in area, delay and energy.
     - Stages 6 and 7, pending row.
   * - 4
     - When y and y_N of one lu8 drive a and a_N of another, a ``dcvspg_mux2`` output drives
       pass networks. The family-rule test misses it because each macro treats a as a primary
       input.
     - holds, settled
     - lu8's y and y_N are driven by restoring inverters inside the macro, the output
       inverters of ``dcvspg_mux2_x2``.
     - Family-rule test on the lu8 netlist (every output port from a restoring output).
   * - 5
     - The first lu8 needs a restoring inverter where the mux passes a DCVSPG sum, and its
       routed block needs fill cells. In the planned order these are cells 6 and 7, drawn only
       after lu8 passes.
     - still open
     - A restoring output stage is drawn inside the cells of 1 to 4 that feed a pass input (the
       sum of the full adder), so the first lu8 keeps family rule 1 with cells 1 to 4, and the
       stage budget and the carry-select area count it. The routed block still needs fill
       cells, which the specification orders after lu8; that conflict stays on the pending
       list. The tie cells of every ebpass cell make tap cells unnecessary in the block.
     - Stages 3 and 6, pending row.
   * - 6
     - ``make test`` at about 15 minutes on 8 cores is 120 core-minutes, which fills the
       60 minutes of CI on 2 cores before anything is installed.
     - fixed
     - ``make test`` is held to 80 core-minutes (10 minutes on 8 cores, 40 on 2), which leaves
       20 minutes for installation and serial steps.
     - CI log of each landing.

Case 5 is not fully fixed within the specification's order, in which the first four cells and
lu8 pass every check before anything else is drawn. A gap of two sites (0.96 um) between two
cells of a routed row leaves 0.48 um between their NWell overhangs of 0.24 um, under NW.b
(0.62 um), so the routed block needs a fill cell before lu8 can pass every check.

4. Revision 2
=============

The plan was revised after ``dcvspg_xor2`` and ``dcvspg_mux2`` were signed off: drive 2 for every
DCVSPG cell, the full-adder pin roles and networks, the pin grid and the tracks, and a routed
block that lu8 gives before fill cells exist. One review read the revision against the
specification and simulated the carry. Its findings, the fix taken into the plan and the test
or run that covers each one are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A chain of eight ``dcvspg_fa_carry`` schematics (each loaded by the next carry, one sum
       cell and 1 fF) took 157 ps a stage at the typical corner and 252 ps at the slow corner,
       so eight stages take 1.26 ns against the reference's whole 1.18 ns path. The
       carry-select fallback needed a carry-in tied to a constant, which only the tie cells
       give.
     - high
     - Drive 2 for every DCVSPG cell (a buffered carry probed at 103 ps and 163 ps a stage),
       and a carry-path study that chooses among ripple, carry select and a conditional-sum
       tree of cells 1 to 4 with no constant input.
     - The spec rows ``carry_stage_typ`` and ``carry_stage_slow`` on the extracted
       ``dcvspg_fa_carry_x2`` (``benches/carry_chain.sp``). Both miss on the drawn cells and
       stand as pending rows with the measured values. The study is a pending row.
   * - R13
     - co and co_N left lu8 from a drive-1 ``dcvspg_fa_carry``, an unbuffered DCVSPG output on
       a port, which breaks family rule 1. The routed block's row of unused cells did the same
       with its drive-1 outputs.
     - medium
     - Every lu8 output port is driven by a drive-2 cell, and drive-1 outputs of that row feed
       control inputs of other cells.
     - The family-rule test on the lu8 netlist and on the routed block's netlist as OpenROAD
       writes it (``tests/test_macro.py``). The pin roles it reads are recorded with each cell
       and checked against its networks by ``tests/test_passnet.py``.
   * - R14
     - The kit's technology LEF puts Metal2 at a 0.48 um pitch from offset 0, half a pitch from
       every pin, and the ORFS platform uses a 0.48 um Metal1 pitch and a 0.42 um Metal2 pitch,
       which meet the template's tracks only at the rails.
     - medium
     - Every pin holds a Via1 landing where a Metal2 track (0.24 um plus steps of 0.48 um)
       crosses an inner Metal1 track, and every OpenROAD run on ebpass cells writes its own
       tracks.
     - ``tests/test_pin_grid.py`` on every built LEF, with hand-made pins moved 0.01 um off
       the grid, and ``make block``, which reports 0 access points off a track.

The review also checked the items below and found them sound. None of them has a test of its
own yet.

* Both full-adder networks compute their functions with a stack of 2 and no floating inner
  node (the switch-level proof in ``tests/test_passnet.py`` covers the function and the stack).
* The complementary carry rails switch break-before-make, so no crowbar current flows.
* The carry chain reaches both rails at the slow corner (the swing bench will measure it).
* A shorter last row breaks no NWell, tie or pSD rule at its end.

5. Revision 3
=============

The plan was revised after the nine central cells were signed off at cell level: the ripple lu8
becomes the first macro and routed block, drive 2 is drawn with its inverters over the network,
and every pin must be left on Metal2. A routing probe of the drawn cells came first, and one
review then read the revision against the specification. Its findings, the fix taken into the
plan and the test or run that covers each one are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - An 8-bit ripple slice of the drawn cells (40 instances, 118 nets), placed by OpenROAD
       and routed on Metal1 to Metal4 with the project's tracks, left the detailed router at
       27 to 60 violations, every one a Metal2 short or spacing at a pin of ``dpl_lu``,
       ``dcvspg_fa_sum_x2`` or ``dcvspg_mux2_x2``.
     - high
     - The physical flow is built on the ripple lu8 first, and a pin-exit rule asks for
       vertical Metal2 to leave every pin.
     - ``make block``, which must end detailed routing with 0 violations (it does after 6
       iterations, *ebpass lu8 macro*, section 5), and signoff's ``routed`` check, which
       passes DRC and LVS of the routed block.
   * - R16
     - The pin-exit rule as first written passed pins that cannot reach Via2 in a tiled block
       (``dpl_lu`` Z under B's Metal2, S and B of ``dcvspg_mux2_x2`` in one column under
       S_N's Metal2), 11 of 40 pins a bit.
     - high
     - The exit segment stays inside the outline, other pins' Via1 pads count as Metal2, and
       every cell is routed over its own flipped copy to Metal3 before tiling.
     - ``make route-cells``, which ends with 0 violations on every cell, and the exit check of
       ``tests/test_pin_grid.py`` on every built LEF, which also keeps the views of the cells
       before the exits (the R16 pins and the probe's hotspots) as cases that must fail.
   * - R17
     - ``dcvspg_fa_sum_x2`` cannot meet a 4-site limit over its drive-1 cell, because its
       network's gate contacts sit in the pMOS band.
     - medium
     - That cell may be 6 sites wider unless its gate contacts move below the band.
     - ``tests/test_widths.py`` on every drive-2 cell (*ebpass full-adder pair and drive 2*,
       section 6), where each of the four cells is a listed miss and a row of
       signoff/pending.
   * - R18
     - Carry select and the conditional-sum tree put b xor sub on a pass input, which a
       drive-1 ``dcvspg_xor2`` may not drive.
     - medium
     - Those candidates take b xor sub from ``dcvspg_xor2_x2``, and the family-rule test runs
       on each candidate before it is timed.
     - The family-rule test (``tests/test_macro.py``, with a planted netlist for each rule);
       the candidates come with the carry-path study (pending row
       ``review:carry_path_study``).
   * - R19
     - The carry budget used schematic stages (103 ps), while the extracted drive-2 chain takes
       145.6 ps a stage.
     - low
     - The budget is taken from extracted stages at both corners.
     - *ebpass comparison with the kit*, section 5, and the carry-path study.


6. Revision 4
=============

The plan's fourth revision followed the characterisation, the reference and the first macro.
Its findings R20 and R21, the fix taken into the plan and the test or run that covers each one
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The lu8 testbench on the macro's netlist stood as a 'tool:' row, because a command bench
       of a cell library must read a SPICE netlist, while a block configuration of the macro
       with the cells' Liberty as ``extra_lib`` and their Verilog as ``[sim] models`` runs it.
     - medium
     - The macro is signed off as a block under the reference's constraints, and the command
       bench and its row are removed.
     - ``signoff run signoff/lu8.toml`` in ``make test``: gatesim on the generated and the
       routed netlist, with the faults ``dpl_lu_s0_s1_model_lu8`` and
       ``fa_carry_x2_model_ci_n`` (*ebpass lu8 macro*, section 6).
   * - R21
     - Every adder structure can miss the target on area. The reference's least core area is
       1257.4 um2 (area-driven, 70 %), or 157 um2 a bit over eight bits, and the ripple tile
       holds 200.0 um2 a bit.
     - high
     - Each structure's tile is held to 157 um2 a bit, and ``dpl_lu`` and the b xor sub stage
       are where the cut is sought.
     - The goal ``core_area_per_bit_um2`` of ``signoff/lu8.toml``, which stands as the pending
       row ``lu8:goals:core_area_per_bit_um2`` until a tile holds at most 157 um2 a bit.


7. Drive-2 arrangement
======================

Building the compact drive-2 arrangement of section 3 of the plan gave the finding below. The
fix taken and the test that covers it are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The recipe finds no compact placement of ``dcvspg_fa_sum_x2`` or
       ``dcvspg_fa_carry_x2``. The GatPoly comb under each pMOS strip holds the tracks over
       the network, which the gate contacts of B, B_N, CI and CI_N use at drive 1, and leaves
       the Metal1 track at y = 1.68 um alone to the nets under the strip. In
       ``dcvspg_xor2_x2`` and ``dcvspg_mux2_x2`` the compact cells route, but Z runs beside
       F_N, and the multiplexer chain gets 11 ps a stage slower than in the end arrangement.
     - high
     - The recipe tries 1000 compact placements and falls back on the end arrangement, so the
       full-adder cells keep it. The misses stand in signoff/pending
       (``drive2:compact:*``, ``ebpass:spec:mux_chain_ratio``).
     - ``tests/test_widths.py`` and the rows ``carry_chain_ratio`` and
       ``mux_chain_ratio`` of ``signoff run signoff/ebpass.toml``.
