.. ----------------------------------------------------------------------------
.. design_review.rst: findings of the design reviews and their cover
.. ----------------------------------------------------------------------------

=======================
Finro design review
=======================

1. Findings
===========

Each row is a fault that a review of the plan showed with a concrete case, before the
circuit that it concerns was built. R1 to R12 come from the first review of the plan, S1
and S2 from the second review of the plan, and C1 to C5 from the review of the drawn column,
the model bench, the faults and the CI budget. Severity is High where the fault would
ship a part that fails its specification, Medium where a row would pass for the wrong
reason, and Low where only a figure or the CI time is at stake. A figure in the last
column names the run that made it and says whether it is from the schematic or the
extracted column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - This kit's skewed sections are named against the usual order, so a write margin
       locked at "sf" ran at the easiest skew, and no corner put a slow read stack
       against a fast keeper at low supply and hot.
     - High
     - Corners named by what the devices do: snfp (section fs, 1.62/1.33 V, 125 C) and
       fnsp (section sf, 1.98/1.47 V, 125 C). The write margin is held at snfp.
     - Rows write_margin and write_margin_mc at snfp, -40 and 125 C; every function and
       access row at snfp and fnsp (``signoff run signoff/finro.toml``).
   * - R2
     - A checkerboard read one cycle after its write can't see decoder aliasing or two
       swapped bit columns.
     - High
     - The pattern adds fixed-seed words different in every row and every bit column,
       and reads every row of all three passes after all 16 writes of its pass.
     - Bench macro: 67 cycles a range, coverage asserted by benches/macro_gen.py;
       bench dec's wrong-row rows over every Hamming-distance-1 address step.
   * - R3
     - At CLK fall, precharge moves SO in the window in which the RD latch closes, so a
       read zero can capture the precharged one.
     - High
     - The logic makes WEN, REN and PRE_B off one clock tree, and PRE_B falls a delay
       cell after REN and the RD latch gate.
     - Project rows capture_full and capture_lv (at least 150 ps, bench macro); bench
       ctrl's ordering rows.
   * - R4
     - A wordline glitch at CLK fall, or with WE = 0 while WA jumps, writes bitline data
       into another row unseen.
     - High
     - Address latches reopen only after both enables fall; the pattern has WE = 0
       cycles whose WD is the complement of the addressed row, read later, and a cycle
       with WE = 0 and RE = 0 while both addresses jump.
     - Project rows glitch_full and glitch_lv (at most 100 mV, bench macro) and bench
       dec's glitch rows.
   * - R5
     - The write bitlines swing rail to rail beside a floating RBL, so a read one can
       dip or a read zero slow by coupling.
     - Medium
     - RBL runs between VSS and VDD tracks in the drawn column, away from WBL and WBLB.
     - Bench hold swings WBL and WBLB through a full write edge inside its hold window;
       bench macro reads with the write data equal to and opposing the word read.
       Figures in section 2: at most 1.0 mV of coupling (extracted column).
   * - R6
     - The logic simulated (Yosys netlist, kit cells without junctions) was not the
       logic routed and timed.
     - Medium
     - Kit cells listed with parasitics = "c", simulated from the kit's layout. The
       flow's final netlist (6_final.v) is written as SPICE by scripts/ctrl_spice.py and
       is the logic in every transistor bench; the flow runs in ``make`` before them.
     - mk/flow.mk; every bench of ``signoff run signoff/finro.toml`` on that netlist;
       the flow bench checks that the 34 kit cells named in the RTL come through it
       unchanged.
   * - R7
     - A skewed inverter can't trip far above VDD/2 at 1.33 V, and one trip value served
       two supplies, misstating the hold figure by about 0.5 V.
     - High
     - The trip point is measured for each supply and LV setting.
     - Bench hold's trip_full_v and trip_lv_v on the same column; bench macro's trip
       instrument for rbl_margin_full_mv and rbl_margin_lv_mv.
   * - R8
     - RST_N cleared only part of the logic, and cells and latches were left to the
       operating point, so a metastable cell drew crowbar current.
     - Medium
     - RST_N clears every latch and flop; every cell starts from a set state.
     - Row logic_reset: the Icarus reset test (tests/rtl/tb_reset.sv) on the RTL and
       on the flow's final netlist, 1,260 output bits, none unknown (bench logic); the
       logic's Icarus bench (make ctrl-icarus); bench macro's cells_set count.
   * - R9
     - A measurement could pass from a degenerate state: a closed lobe read positive,
       or a write bench starting at Q = 0 printed a margin near VDD.
     - Medium
     - Lobes are signed, negative when closed; bench write checks its start state and
       one flip inside the sweep.
     - pytest cases in tests/test_snm.py; bench write's valid figure.
   * - R10
     - CI time was not budgeted: ten whole-macro runs, faults and mismatch.
     - Low
     - Both ranges in one macro deck; the transient's largest step chosen by
       measurement; core-minutes kept per bench.
     - README, section 5: 62 minutes for the whole of CI in a clean clone, over the
       30-minute aim, of which the macro at ff takes 44; the model's transistor reference
       is one two-cycle read a range (bench model, at most 3.9 minutes a corner in all).
   * - R11
     - The access budget left out the CLK pin's edge into about 140 fF and undercounted
       the kit latch.
     - Medium
     - CLK enters one clock buffer; access is measured from the pin to RD at the pin,
       loaded by a kit inverter and 10 fF.
     - Rows read_access_full and read_access_lv (bench macro).
   * - R12
     - The flow's slow corner, and a same-address read said to return either word.
     - Medium
     - The flow times both slow 1.6 V corners and ss_n40C_1v28; same-address read and
       write is undefined in the datasheet.
     - Rows flow_setup_slack and flow_hold_slack (bench flow, OpenSTA at
       ss_100C_1v60, ss_n40C_1v60, ss_n40C_1v28 and ff_n40C_1v95, one corner a session);
       the model returns unknown on a same-address cycle, which the logic bench's
       directed case checks; the pattern generator refuses one.
   * - S1
     - A late address passes the latch and predecoder after WEN rises and writes the
       wrong row.
     - High
     - Setup includes the decoders' settling: 1.5 ns full range, 3.5 ns low-voltage
       range; hold 1.0 ns and 2.5 ns.
     - Bench macro changes the inputs at the setup time in six cycles a range and at
       the hold time in the rest.
   * - S2
     - Glitch and capture budgets fed no row, and a false write could be overwritten
       before it was read.
     - Medium
     - Project rows on glitch and capture at every corner; every row addressed in a
       WE = 0 cycle is read before it is rewritten.
     - Rows glitch_full, glitch_lv, capture_full, capture_lv (bench macro).
   * - C1
     - The macro's set states named xm.xcolB.xcI.q, which the flat extracted column does
       not have, so every cell would start at Q = QB = 0.
     - High
     - The column's storage nets are q0..q15 and qb0..qb15, with no dot.
     - Bench macro's cells_set beside cells_checked, on the extracted column.
   * - C2
     - The model-moving fault can't cross the 4 ns and 10 ns access rows, and a slip
       strong enough to do so stops the read.
     - Medium
     - The fault aims at a project row on a figure the model reports, set at that
       figure's budget in the Finro architecture (section Budgets): the wordline
       driver's pull-up at minimum width moves the model's full-range access at ss
       from 1.95 to 2.98 ns, past its 2.9 ns row, while every read completes.
     - Fault dec_weak_pullup against row model_access_full (the faults check of
       ``signoff run signoff/finro.toml``); its faulted copy was first run at all five
       corners (doc/failures.md, 27).
   * - C3
     - Splitting the two ranges into two benches would not shorten CI on eight cores.
     - Low
     - One macro bench stays; its largest step is chosen by measurement.
     - README, section 5.
   * - C4
     - The column's own configuration could not build its LVS and extraction schematic.
     - High
     - The column's children are listed in its configuration with no layout.
     - drc, lvs and pex of ``signoff run signoff/finro_column.toml``.
   * - C5
     - Dropping the wire estimates broke four benches, and keeping them counted the
       drawn column's wiring twice.
     - Medium
     - The estimates stay for undrawn blocks; the instances on nets the drawn column
       carries left the macro, hold and colread.
     - Benches macro, hold and colread on the extracted column.

2. Write-bitline coupling into the read bitline
===============================================

The figures below show finding R5 closed on the extracted column. They come from the
clean-clone CI run of commit 7400b49 (`signoff run signoff/finro.toml`). In bench hold,
WBL and WBLB are driven by write drivers and swing through a full write edge in each
direction inside the hold window; the table gives the lowest read-one RBL less the trip
point at ff, 125 C.

.. list-table::
   :header-rows: 1

   * - Range
     - Quiet
     - WBL falling
     - WBLB falling
   * - Full (1.98 V, both keeper legs, 10 ns)
     - 794.3 mV
     - 794.0 mV
     - 794.6 mV
   * - Low-voltage (1.47 V, one keeper leg, 25 ns)
     - 590.8 mV
     - 589.8 mV
     - 590.3 mV

WBL falling is the direction that couples most, by 0.3 mV and 1.0 mV, because the drawn
column puts a supply track between RBL and each write bitline (0.009 fF from RBL to WBL and
none to WBLB in the extraction). The rows rbl_hold_full and rbl_hold_lv take that worst
edge.

In bench macro every column's write bitlines swing at the CLK rise of each write cycle. In
cycles 18 to 32 of each range the word written equals the word read, and in cycles 35 and
36 it is its complement. The table gives the worst of those reads at each corner (read
access, and the lowest read-one RBL less the trip point), full range then low-voltage
range, from the clean-clone CI run of commit 7400b49, on the extracted column with the
flow's netlist of the logic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, equal
     - Access, opposing
     - RBL margin, equal
     - RBL margin, opposing
   * - tt
     - 1.28 / 2.26 ns
     - 1.21 / 2.19 ns
     - 842 / 664 mV
     - 841 / 665 mV
   * - ss
     - 1.98 / 4.44 ns
     - 1.92 / 4.38 ns
     - 817 / 637 mV
     - 816 / 637 mV
   * - ff
     - 0.89 / 1.69 ns
     - 0.90 / 1.68 ns
     - 970 / 751 mV
     - 969 / 751 mV
   * - snfp
     - 1.66 / 2.47 ns
     - 1.58 / 2.42 ns
     - 574 / 446 mV
     - 576 / 446 mV
   * - fnsp
     - 1.10 / 1.81 ns
     - 1.06 / 1.83 ns
     - 906 / 708 mV
     - 906 / 708 mV

The two classes differ by at most 0.08 ns in access and 2.3 mV in margin at any corner,
and every read returned its word.

3. Wordline coupling found after extraction
===========================================

The first macro run on the extracted column showed a fault that no review had named: a
read wordline rising lifted its own row's write wordline to 94 mV at tt and 104 mV at ff,
through 0.70 fF a column of side-by-side met2. The wordline driver's pull-down was widened
from 2 um to 4 um, and the highest unselected wordline is now 56.5 mV at worst (snfp, full
range, clean-clone CI run of commit 7400b49). The project rows glitch_full and glitch_lv
cover it at every corner.
