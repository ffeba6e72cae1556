.. ----------------------------------------------------------------------------
.. design_review.rst: findings of the design reviews and their cover
.. ----------------------------------------------------------------------------

=======================
Finro design review
=======================

1. Findings
===========

Each row is a fault that a review showed with a concrete case. R1 to R12 come from the
first review of the plan, S1 and S2 from the second review of the plan, and C1 to C5 from
the review of the drawn column, the model bench, the faults and the CI budget, each before
the circuit that it concerns was built. V1 to V13 come from the review of the finished
brief, P1 to P5 from the review of the plan for the drawn macro, and F1 to F5 from the
review of the drawn blocks and the assembly, whose fixes come with that macro where the
row says so. Severity is High where the fault would ship a part that
fails its specification, Medium where a row would pass for the wrong reason, and Low where
only a figure or the CI time is at stake. A figure in the last column names the run that
made it and says whether it is from the schematic or the extracted column.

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
     - Bench macro: 69 cycles a range, coverage asserted by benches/macro_gen.py;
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
       the flow bench checks that the eight kit timing cells named in the RTL and the
       42 latches come through it unchanged (kept_cells 50, kept_changed 0).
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
     - RST_N clears every latch of the logic; every cell starts from a set state.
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
     - README, section 5: 48.2 minutes for the whole of CI in a clean clone of commit
       0ae9371, inside the 50-minute aim (54.5 minutes before the cuts of K2), of which
       the longest macro run takes 35.3; the model's transistor reference is one two-cycle
       read a range (bench model, at most 3.3 minutes a corner in all).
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
       ss_100C_1v60, ss_n40C_1v60, ss_n40C_1v28, ff_n40C_1v95 and ff_n40C_1v56, one
       corner a session);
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
   * - V1
     - The long random traffic ran on a hand-written stage file (retention fixed at 0.5 V),
       and the model with the corner's measured delays made four reads only.
     - High
     - Bench model_stages runs at least 100,000 random cycles at each corner on the stage
       delays and retention that it measured in the same run, with resets and supply dips,
       against a Python reference. Retention is the nominal search plus a 100 mV guard band;
       the worst mismatch sample of bench retention lies at most 87 mV above its corner's
       nominal (fnsp).
     - Row model_traffic at every corner (``signoff run signoff/finro.toml``).
   * - V2
     - The model's transistor reference read 7% faster than bench macro's worst read, so the
       model looked better than it is.
     - Medium
     - The slowest reads came from the time step (section 4), not from their history. The
       reference replays bench macro's slowest read of each range with its words, inputs and
       input timing, and both decks run at the new time step.
     - Bench model's transistor figures against bench macro's worst access at tt and ss
       (section 4, and the datasheet's model section).
   * - V3
     - The logic bench never moved an input while CLK was high, so latches tied transparent
       passed all its checks.
     - Medium
     - Random values on WE, WA, WD, RE and RA from the datasheet hold time to the next setup
       window; the slip is a planted fault.
     - Fault logic_latch_open against row logic_bench.
   * - V4
     - The SO-to-RD stage drove 16 RD latches from one sense output.
     - Low
     - One sense inverter and SO net for each bit in the logic-stage deck.
     - Bench model_stages, so_rd figures.
   * - V5
     - No wire on the nets between the logic and the array, the logic without its routed
       wiring, and the other columns' wordline segments at 9.4 fF against 24 fF drawn.
     - Medium
     - Generated bench-side load files: the flow's SPEF totals on the logic's nets and
       floorplan estimates (length and metal stated) on SO, WD_Q, WEN, REN, the PRE_B trunk,
       the decoders' lines and LV; the pin wires left the macro. Wordline and PRE_B stand-ins
       at the drawn column's 2.5, 1.6 and 1.1 fF a column.
     - Rows supply_current and the macro's rows, colread, hold and dec on loaded nets.
   * - V6
     - 8 pJ a cycle with no breakdown, and 11% of margin on the supply current at tt.
     - Medium
     - ``make idd-split`` (one supply a block, schematic or extracted). Write data moved into
       latches and the logic's gates shrank. Three recorded attempts reached 0.416 mA at tt
       against the project's 0.40 mA row, which stands open; bench macro gave 0.415 mA,
       and gives 0.481 mA with the decoders' enable drivers (Design failures, 40), which
       ``make idd-split`` on the drawn blocks splits by block.
     - Row supply_current_margin (pending; its attempts in doc/attempts/, Design failures
       32, 34 and 35); datasheet table.
   * - V7
     - Bench macro never read a one under more than 11 leaking zeros, and wrote the
       complement of the word read into its column in two cycles only.
     - Medium
     - Two cycles a range read a one under 15 zeros and a zero under 15 ones in four
       columns, each with the complement written into another row of that column.
     - Bench macro's one_under_zeros and zero_under_ones figures within the function,
       access and margin rows.
   * - V8
     - The glitch row rested on the 0.2 ns step, which moved it by 20-25%.
     - Medium
     - The time step (section 4); the worst cycles rerun at 0.05 ns read 65.7 mV at snfp.
       The decoder's comment names both couplings.
     - Rows glitch_full and glitch_lv; ``make glitch-fine`` (Design failures, 30).
   * - V9
     - Bench leak tied each write bitline to the stored value, the bias that leaks least.
     - Low
     - The write drivers hold the opposite word, in both data states.
     - Stretch row bit_leakage.
   * - V10
     - RD's validity was stated two ways, and the output hold was measured in the full range
       at ff only.
     - Medium
     - Bench ctrl measures the least CLK-to-RD delay of every bit in both ranges at every
       corner; the datasheet states it once.
     - Bench ctrl's rd_hold figures; datasheet, operation and timing.
   * - V11
     - The flow gated the slow corners' setup slack only, and a lost constraint shrank the
       check silently.
     - Medium
     - Five Liberty corners, ff_n40C_1v56 at 25 ns among them, all in the slack figures;
       endpoint and electrical-violation counts; a missing clock or constraint fails.
     - Rows flow_setup_slack, flow_setup_endpoints, flow_hold_endpoints,
       flow_unconstrained and flow_electrical.
   * - V12
     - A fresh clone failed two reset cases in ``make pytest``; no environment, views, pin
       capacitance, low-voltage current or standby current per corner in the documents; the
       crossings claimed a bench ctrl that never ran there.
     - Low
     - ``make sim`` and ``make check`` install and build what they need; the README names
       the environment; the datasheet's integration section; bench ctrl at the crossings.
     - Clean-clone ``.ci/run``; README; datasheet; crossings.
   * - V13
     - The cell's two pull-down pairs sit 1.52 and 0.34 um from the N-well, a
       well-proximity skew that no model here simulates.
     - Low
     - Stated in the cell's notes: the kit's nfet_01v8 and pfet_01v8 models set no wpemod
       and no well-proximity parameter, and their wrappers pass no sca, scb or scc, so a
       hold or write run with the distances given would equal one without. No run was made.
     - The kit's model files for nfet_01v8 and pfet_01v8, every corner section, read for
       those parameters (the bit cell's notes).
   * - P1
     - Flat net names of an extracted macro break the post scripts and the model's read.
     - High
     - Comes with the drawn macro.
     - Open until the macro is drawn.
   * - P2
     - Ideal elements in the LVS reference.
     - High
     - The pin wires and every wire load left macro/finro_macro.sp and the logic's netlist
       for bench-side files; the breakdown uses a split copy of the netlist.
     - The macro's LVS, when drawn.
   * - P3
     - The decoder can't sit on a uniform 1.55 um pitch.
     - High
     - layout/finro_dec.py imports the column's row table (row_table() in
       layout/finro_column.py): rows, tap rows and each port's wordline heights. Two layouts,
       finro_decw and finro_decr, each wordline leaving at its own port's height.
     - DRC and LVS of both decoders (``signoff run signoff/finro_dec.toml``); the kit's
       KLayout deck and Magic's rules, zero errors, on the column with both decoders
       abutted (a scratch GDS, not in CI); benches dec and macro on the extraction.
   * - P4
     - The logic's metals and the LV and PRE_B routes.
     - Medium
     - Comes with the drawn macro.
     - Open until the macro is drawn.
   * - P5
     - CI memory and time across configurations.
     - Medium
     - One budget across configurations: finro.toml runs seven simulations at once, and
       the block configurations (column, decoders, write driver) run beside it on an
       eighth core, one after another, with pytest and the Icarus testbench.
     - README's CI budget; the clean-clone CI log.
   * - F1
     - CLK to the selected wordline over its budget (1.07 / 2.66 ns at ss), and a decoder
       row cut from what is left could not pass.
     - High
     - Each decoder has its own enable driver, so the logic's enable gate (now and2_4)
       drives one input of about 6 fF; bench dec_en drives EN through the logic's own
       clock root and enable gate. Three attempts (doc/attempts/clk_to_wl_1-3.md, Design
       failures 38 and 39) leave the full range open: the path has eight gate stages.
     - Rows clk_to_wl_full and clk_to_wl_lv (bench macro, every corner), row
       dec_en_to_wl_full and dec_en_to_wl_lv (``signoff run signoff/finro_dec.toml``);
       the full-range rows stand open in signoff/pending with their figures.
   * - F2
     - The decoder's planted faults stop being seen once it is drawn.
     - High
     - Both replanted as slips in layout/finro_dec.py, built by ``make -B layout``: a
       row's predecode contact on the wrong line, and the wordline pull-up drawn with one
       finger. The second moves the model's full-range access only from 1.83 to 2.02 ns at
       ss, inside its 2.9 ns row, so it stands as a listed miss there; planted in the
       decoders' configuration, their low-voltage EN-to-wordline row catches it (1.32 ns
       at ss against 0.9), and their LVS refuses it.
     - Faults dec_aliasing and dec_weak_pullup (``signoff run signoff/finro.toml``);
       signoff/pending; fault dec_weak_pullup (``signoff run signoff/finro_dec.toml``).
   * - F3
     - The column's top edge can't take SO and WD_Q, and the grid can't reach its VDD.
     - Medium
     - Comes with the logic's strip and the assembled macro. The write driver's D pin sits
       on met3 at the WBLB track's x at its far edge, and the WD_Q estimate runs over the
       WBLB track.
     - Open until the macro is assembled.
   * - F4
     - LV has no port on the logic.
     - Medium
     - Comes with the assembled macro.
     - Open until the macro is assembled.
   * - F5
     - The 50-minute CI aim and the serial chain of configurations.
     - Medium
     - As P5: the block configurations run beside finro.toml inside one memory budget.
       The aim is not met: the clean-clone CI run of commit e134613 took 59.7 minutes:
       350 core-minutes of rows over the seven slots that memory allows (50.3 minutes),
       then 504 s of planted faults, which signoff runs on one job each. Bench macro's
       share grew with a fourfold count of rejected time points that were not traced to
       one part of the deck.
     - README, section 5; the clean-clone CI log.

2. Write-bitline coupling into the read bitline
===============================================

The figures below show finding R5 closed on the extracted column. They come from the
clean-clone CI run of section 11 of the datasheet (`signoff run signoff/finro.toml`). In
bench hold, WBL and WBLB are driven by write drivers and swing through a full write edge in
each direction inside the hold window; the table gives the lowest read-one RBL less the
trip point at ff, 125 C.

.. list-table::
   :header-rows: 1

   * - Range
     - Quiet
     - WBL falling
     - WBLB falling
   * - Full (1.98 V, both keeper legs, 10 ns)
     - 791.9 mV
     - 791.7 mV
     - 792.2 mV
   * - Low-voltage (1.47 V, one keeper leg, 25 ns)
     - 587.9 mV
     - 587.0 mV
     - 587.5 mV

WBL falling is the direction that couples most, by 0.2 mV and 1.0 mV, because the drawn
column puts a supply track between RBL and each write bitline (0.0094 fF from RBL to WBL
and none to WBLB in the extraction). The rows rbl_hold_full and rbl_hold_lv take that worst
edge.

In bench macro every column's write bitlines swing at the CLK rise of each write cycle. In
cycles 18 to 32 of each range the word written equals the word read, and in cycles 35, 36,
67 and 68 it is its complement. The table gives the worst of
those reads at each corner (read access, and the lowest read-one RBL less the trip point),
full range then low-voltage range, from the same run, on the extracted column with the
flow's netlist of the logic and the wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, equal
     - Access, opposing
     - RBL margin, equal
     - RBL margin, opposing
   * - tt
     - 1.21 / 2.18 ns
     - 1.20 / 2.18 ns
     - 847 / 666 mV
     - 846 / 666 mV
   * - ss
     - 1.96 / 4.87 ns
     - 1.96 / 4.83 ns
     - 824 / 635 mV
     - 823 / 635 mV
   * - ff
     - 0.87 / 1.60 ns
     - 0.87 / 1.59 ns
     - 971 / 751 mV
     - 971 / 751 mV
   * - snfp
     - 1.54 / 2.39 ns
     - 1.54 / 2.40 ns
     - 578 / 446 mV
     - 578 / 446 mV
   * - fnsp
     - 1.05 / 1.73 ns
     - 1.05 / 1.73 ns
     - 906 / 708 mV
     - 906 / 708 mV

The two classes differ by at most 0.05 ns in access and 1 mV in margin at any corner, and
every read returned its word.

3. Wordline coupling found after extraction
===========================================

The first macro run on the extracted column showed a fault that no review had named: a
read wordline rising lifted its own row's write wordline to 94 mV at tt and 104 mV at ff,
through 0.70 fF a column of side-by-side met2. The wordline driver's pull-down was widened
from 2 um to 4 um. With the time step of section 4, the highest unselected wordline is
70.1 mV at worst (fnsp, full range, write wordline 1 in cycle 68, clean-clone CI run of
section 11 of the datasheet). The project rows glitch_full and glitch_lv cover it at every
corner.

4. Time step found while closing V2 and V8
==========================================

Closing V2 and V8 showed a fault that no review had named: bench macro's time step. Over
the first 250 ns of bench macro at tt (extracted column), ngspice's default truncation
error tolerance (trtol 7) with a 0.2 ns largest step let the steps grow to 0.10-0.15 ns
across the SO and RD edges. The table below compares the figures of that window with a
run at reltol 1e-4 and a 0.05 ns largest step.

.. list-table::
   :header-rows: 1

   * - Setting
     - Worst access
     - Highest unselected wordline
     - Newton iterations
   * - reltol 1e-4, largest step 0.05 ns
     - 1.173 ns
     - 54.3 mV
     - 33,193
   * - trtol 7, largest step 0.2 ns (before)
     - 1.282 ns
     - 44.7 mV
     - 12,143
   * - trtol 2, largest step 0.5 ns, device bypass (now)
     - 1.183 ns
     - 55.4 mV
     - 16,797
   * - trtol 1, largest step 1 ns
     - 1.173 ns
     - 54.9 mV
     - 21,238

With trtol 7 the reads of one kind scattered from 1.19 to 1.28 ns, and the slowest were
those with no input edge at the hold time before them, which is why the model's two-cycle
reference read 7% faster than bench macro's worst read (V2) and why the glitch moved with
the step (V8). Bench macro, the model's reference read and the supply-current split now
run at trtol 2 with a 0.5 ns largest step and device bypass (Design failures, 31). The
other transient benches already step at 20 ps or less.

5. Found while closing the review repairs
=========================================

Two faults showed in the clean-clone CI run of commit 24a4a13 that no review had named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - K1
     - The supply-current row named its three attempts as sentences, where signoff reads
       each as the path of a record, so the row ended in an error, not as an unmet figure,
       and could not have stood at a release.
     - Low
     - One record a file in doc/attempts/, each with its change, run and figure; the row
       names the three files (Design failures, 36).
     - Row supply_current_margin (``signoff run signoff/finro.toml``), unmet with its
       figure and open in signoff/pending.
   * - K2
     - CI took 54.5 minutes here against its 50-minute aim. The rows filled seven slots for
       42.2 minutes, within a minute of their 290 core-minutes over seven, and signoff
       gives each of the four faults one core, so two faults ran five corners one after
       another for 9 and 10.6 minutes while four cores waited.
     - Low
     - Bench dec and the logic-stage deck of benches model_stages and model simulated both
       ranges as two copies in one transient; each now runs one range a run, and the
       aliasing fault runs the full range alone (Design failures, 37). No sample or corner
       was cut, and eight slots still overrun the memory (Design failures, 28). Bench ctrl,
       split the same way, stopped in its low-voltage run and keeps both ranges.
     - README, section 5: 48.2 minutes in the clean-clone CI run of commit 0ae9371, the
       rows 38.1 minutes and the faults 8.6.

6. Found while drawing the decoders and the write driver
========================================================

Five faults showed while the decoders and the write driver were drawn and their
extraction was simulated, that no review had named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - With the enable driver skewed towards the rising edge, the selected wordline fell
       0.70 ns after EN at ss (schematic), while the write-data latches reopen about
       0.6 ns after WEN falls, so the write bitlines could move under a raised wordline.
     - High
     - The falling path restored: enable driver 2 / 1.6 um then 8 / 4 um, NAND3 PMOS
       1.5 um (Design failures, 39). The fall is 0.56 ns at ss on the extracted decoder.
     - Bench dec's wl_fall_ns; bench macro's function rows at every corner.
   * - D2
     - An unselected write wordline reached 122.9 mV at the fast corner at 125 C in the
       full range (bench macro's glitch cycles at a 0.05 ns step, extracted decoders),
       over the 100 mV row: the 8 um pull-up's edge couples harder into the pair's other
       wordline, and the 4 um pull-down holds less at 125 C.
     - High
     - Wordline pull-down 6 um: 76.9 mV in the same run (Design failures, 39).
     - ``make glitch-fine GLITCH_CORNER=ff GLITCH_AT=temp=125``, outside CI, recorded
       here and in the datasheet's section 4; the glitch rows hold at every CI corner.
   * - D3
     - The decoder's pull-up drawn with one finger of four moves the model's full-range
       access only from 1.83 to 2.02 ns at ss, inside its 2.9 ns row, so the planted
       fault aimed at that row is not caught; the drawn decoder left the row 1.1 ns.
     - Medium
     - None in the design: the fault stays as a listed miss in signoff/pending. The
       same slip is planted in the decoders' own configuration, where EN to wordline in
       the low-voltage range catches it (1.32 ns at ss against 0.9), and the decoders' LVS
       refuses it (a 2 um PMOS against 8 um).
     - Fault dec_weak_pullup in ``signoff run signoff/finro.toml`` (a miss, in
       signoff/pending) and in ``signoff run signoff/finro_dec.toml`` (caught).
   * - D4
     - With and2_4 enable gates the flow inserted a buf_12 on RST_N, a kit cell that the
       command benches model_stages and model did not list, so their logic-stage deck
       stopped with an unknown subcircuit.
     - Medium
     - buf_12 listed for extraction and in both benches' cells.
     - Benches model_stages and model at every corner; pytest's test that every kit cell
       in use is extracted.
   * - D5
     - The model reads 24.4% fast at ss in the low-voltage range, over the specification's
       15%. Its slowest transistor bits rise as the RD latches' slow gate opens on an SO
       that does not move, 4.87 ns after CLK; the model moved them one SO-to-RD delay after
       its late clock and so timed only the path through SO.
     - High
     - A fifth stage, CLK to RD through the latch's gate (benches/model_logic.sp); the
       model's access is the slower of the two paths. 2.9% at ss (Design failures, 41).
     - Row model_lv at every corner (``signoff run signoff/finro.toml``); pytest's
       test_model_access_is_the_slower_of_its_two_paths.

7. Found in the datasheet
=========================

Two of the datasheet's statements were false for this revision; one row covers both.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - The datasheet's ss low-voltage output hold came from bench ctrl's late driven SO;
       the standby table predated the decoders' resizing.
     - Low
     - Figure withdrawn; the table replaced by a statement.
     - None: documents only (datasheet, sections 3 and 4).
