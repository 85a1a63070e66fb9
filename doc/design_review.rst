Design review
=============

Findings R1 to R9 come from the architecture's own design review ("Design review of the
architecture"), which looked at normal operation, at limits, errors and mode changes, and at the
time budgets. R10 and R11 record changes made while belas_tgff_1 was drawn, and R12 to R15 the
cases of a second review of the architecture. R16 to R21 come from the review of the changes after
belas_tgff_1 ("Review of the changes after belas_tgff_1"), which looked again at the architecture
once the spines had moved to the slice edges. R22 records a change made while the power bench was
built. R23 to R27 come from the review of the block and DICE-column plan ("Review of the block and
DICE-column plan"), and R28 to R30 are faults that were found by running the project's own tools on
cases that their tests did not hold yet. R31 to R33 record what was found while the upset bench was
built, and R34 to R41 what was found while the tiler and the first column were built. R42 to R44 come
from the review of the first column's capacitance rows, power and budgets, and R43 from the review of
the generic benches that the DICE cells will run through. R46 records what was found while the
column's power was split, and R47 to R52 what was found while belas_dicelat_1 was drawn and signed
off. R53 corrects two sentences of belas_tgff_1's datasheet. Each finding is listed with its fix and
the test or run that covers it. When you change the architecture later, add the change and its
findings to this table.

The status is "covered" when the covering test or run exists, "covered in part" when only some of
it does, and "open" when none of it is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 7 30 30 25 8

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
     - status
   * - R1
     - high
     - Bits were oriented by their index. A one-pitch clock driver after bit 3 (MX, VSS on top) was
       placed R0 with VDD on top, and bit 4 (R0) starts with VSS, so the shared 0.44 um Metal1
       rail joined VDD to VSS. A one-pitch tap slice caused the same short.
     - The tiler orients every slice by its slot, the number of pitches below it, with R0 in even
       slots and MX in odd ones. It checks that the rail nets agree at every junction and that
       both end-caps meet VSS.
     - tests/test_tiler.py places a one- and a two-pitch driver in every slot and checks the rail
       net of every junction, and a case that orients by bit index must short VDD to VSS.
       signoff's drc and lvs of belas_col8_tgff check the built column.
     - covered
   * - R2
     - high
     - Qcrit was judged after the next clock edge, where D rewrites a struck slave latch. Every
       slave node then reported "> 1000 fC" and a cut inside a slave latch went unseen. At
       500 MHz a strike in mid-phase still drives 255 uA when the edge arrives.
     - The flip is judged on the struck latch's output just before the edge that ends its hold
       phase. The upset bench clocks at 100 MHz and strikes 1 ns into that phase, more than 6 tf
       ahead of the edge.
     - test_slave_node_has_finite_qcrit in tests/test_upset_strike.py finds s1 of belas_tgff_1 at
       26.2 and 30.5 fC at tt_1p20V_27C, below the cap, for both stored values. The spec row
       qcrit_min bounds belas_tgff_1's weakest node by 100 fC at both CI corners and in ``make
       corners``.
     - covered
   * - R3
     - critical
     - CI must end within 60 minutes and characterise every cell, but the architecture allowed 75 minutes
       on 2 cores and moved characterisation out of CI. On the kit's 7 x 7 delay and 4 x 4
       constraint grids, three slices alone need about 4,400 runs.
     - ``make check`` enforces a 60-minute limit and aims at 45 minutes on 2 cores (measured with
       ``taskset -c 0,1``), with a budget for each stage. CI characterises on a 3 x 3 delay grid
       and a 2 x 2 constraint grid with 8 bisection steps, searches D-Q by golden section, tries
       the cap first in the Qcrit search, strikes each pair once at the cap and measures all 8 bits
       of a column in one run. Work that does not fit moves to a make target and is listed in
       signoff/pending.
     - The CI time of every landing on 2 cores, printed by ``make check`` for each stage.
       belas.char runs the 3 x 3 and 2 x 2 grids with 8 bisection steps, and belas.bench.dq searches
       D-Q by golden section. The Qcrit and pair searches and the column runs are not built yet.
     - covered in part
   * - R4
     - high
     - belas_dp8 is timed at the kit's block corners (typ_1p20V_25C, slow_1p08V_125C and
       fast_1p32V_m40C), but CI built column Liberty only at 27 C and 125 C, so the 25 C and fast
       views were never rebuilt. The generators also wrote into committed paths, so signoff's
       rebuilt check compared each file with itself.
     - Generators write under build/ only, ``make views`` copies the results out, and every view
       pair has a [[rebuilt]] entry. CI characterises the block's two columns at 25 C and at the
       fast corner and runs the sign-off of belas_dp8.
     - signoff's rebuilt check on the LEF, on lib/belas_tt_1p20V_27C.lib and
       lib/belas_ss_1p08V_125C.lib and on the Verilog of belas_tgff_1, all written under build/
       and copied by ``make views``. The columns at 25 C and at the fast corner and the belas_dp8
       run are not built yet.
     - covered in part
   * - R5
     - high
     - ``xschem -n -s -q -x`` writes the kit's devices as X lines. The kit's KLayout LVS reader
       builds devices from M lines only, so it read empty subcircuits and every cell failed
       ``make lvs-klayout``. The kit's symbols carry an lvs_format with the M prefix.
     - The LVS netlist is written with ``--tcl 'set lvs_netlist 1'``, and the default netlist is
       kept for simulation.
     - ``make lvs-klayout`` on belas_tgff_1 compares the device count of KLayout's extraction with
       the schematic's (tests/test_lvs_klayout.py).
     - covered
   * - R6
     - high
     - signoff handles a cell as a row cell unless told otherwise. A 3.36 um slice is not a whole
       number of 3.78 um CoreSite rows, so the lef check failed, and the routed check failed
       because belas_dp8 places columns, not slices.
     - Every cell is declared with ``row = false``. Abutment is judged by the DRC of the columns and
       of belas_col8x2_tgff, in which two columns abut left to right.
     - signoff/belas.toml lists every cell with ``row = false``, and its drc and lvs check
       belas_col8_tgff. belas_col8x2_tgff, which abuts two columns, is not built yet.
     - covered in part
   * - R7
     - medium
     - A DICE node that held printed "> 1000 fC", which is not a number. The spec row could never
       pass on a clean copy, and dice_cut_seu had nothing to turn into a failure. Under a layout
       fault, signoff sees inner nets only where they are labelled.
     - A node that holds prints ``qcrit_fc = 1000`` with ``capped = 1``. The upset deck simulates
       the DICE cell together with belas_tgff_1 and prints qcrit_margin_fc, whose lower bound is 0.
       Storage nodes carry Metal1 text labels (8/25), and LEF pins are taken only from the pin
       shapes (8/2) of the ports in cell.toml.
     - Storage nodes get Metal1 text labels, and LEF pins come only from the pin shapes of the
       ports in cell.toml (tests/test_lef.py). A node that holds the cap prints 1000 with capped = 1
       as numbers (tests/test_upset.py). The DICE upset deck and dice_cut_seu are not built yet
       (belas_dicelat_1, belas_diceff_1).
     - covered in part
   * - R8
     - high
     - The data pins were 0.20 x 0.50 um of Metal3 (0.100 um2), under the kit's Metal3 minimum area
       of 0.144 um2, so every slice and the CK pin of the clock driver failed DRC.
     - The template sets the pins to 0.20 x 0.80 um.
     - The D and Q pins of belas_tgff_1 are 0.20 um x 0.80 um of Metal3 (template/slice.toml), and
       signoff's drc runs on belas_tgff_1 in CI. The later slices and the clock driver are not
       drawn yet.
     - covered in part
   * - R9
     - medium
     - An optimal setup taken at the minimum D-Q is undefined on a flat curve. A transparent latch
       keeps D-Q flat for up to 1 ns and belas_hlff_1 across its pulse, so a setup picked inside
       the plateau failed signoff's arcs check, which expects the cell to be disturbed 30 % short
       of the stated setup.
     - The optimal setup is the latest offset within 1 ps of the minimum. Latches are measured from
       their closing edge and belas_hlff_1 from the end of its pulse. Liberty setup and hold come
       from a failure criterion close to the edge.
     - tests/test_dq.py, with a flat curve, equal and unequal minima of the two data edges in both
       orders and a minimum on either end of the sweep. The latch and belas_hlff_1 are not built
       yet.
     - covered in part
   * - R10
     - high
     - The clock spines on tracks 9 and 10 split the 20-site slice in two for Metal2. With Metal1
       limited to the bands and two levels between them, the nets that cross the middle of
       belas_tgff_1 (m2 from master to slave, the clocks of both latches) had no free layer, so the
       proposed tracks could not be routed clean.
     - The spines move to the slice edges, CLK on track 0 and CLKB on track 19
       (template/slice.toml). Each clock reaches its gates on a Metal2 row over a rail, at least
       0.105 um inside the slice edge, so mirrored neighbours keep 0.21 um between their rows. The
       CLKB spine of one column and the CLK spine of the column to its right are 0.28 um apart.
       Every later slice, the clock driver included, must keep its own Metal2 0.105 um from its top
       and bottom edges.
     - signoff's drc, lvs and pex of belas_tgff_1 in CI. The abutment DRC of the columns and of
       belas_col8x2_tgff is not built yet.
     - covered in part
   * - R11
     - low
     - D reaches the master's far input node and Q leaves the output inverter some way inside the
       slice, and the slice template keeps Metal3 for pins only.
     - The D and Q pin shapes stay 0.20 x 0.80 um at the slice edges (LEF pins come only from them).
       The same net continues on Metal3 along bit track 4 inside the slice, to x = 2.59 um for D
       and from x = 7.42 um for Q, and is written to the LEF as OBS. Track 4 is the pin track, so
       no other Metal3 route of the column uses it.
     - signoff's lef check of belas_tgff_1 (every metal under a PIN or OBS) and the LEF tests.
     - covered
   * - R12
     - high
     - Second review, case 1. A strike on a drain of the unhardened clock driver of a DICE column
       sends a false clock pulse down the spines, so all eight slaves open and copy their masters.
       The upset bench strikes only the storage nodes of cell.toml, so every DICE row still
       passes at the cap.
     - DICE columns take a hardened clock driver. The column bench strikes every node of the driver
       and the spines with D different from Q and holds the result to the same Qcrit margin
       (spec/belas.md, "Critical charge").
     - Not built yet (clock driver, column upset bench); listed in signoff/pending.
     - open
   * - R13
     - high
     - Second review, case 2. A hardened master node struck close to the edge that ends its hold
       phase is still wrong when the slave closes, and the slave stores the wrong bit. The bench
       strikes 1 ns into the phase and judges the struck latch before the edge, so it reports a
       capped Qcrit for a flip-flop that one strike upsets.
     - Hardened flip-flops are also struck at steps up to and across that edge, with Q judged after
       it, and belas_diceff_1's slave is written from two separate master nodes. R18 replaces the
       judgement of Q with a follower latch.
     - Not built yet (upset bench, belas_diceff_1); listed in signoff/pending.
     - open
   * - R14
     - high
     - Second review, case 3. Liberty setup taken near the failure point pairs a constraint at which
       Clk-Q has grown steeply with delay tables that give the unstressed Clk-Q, so a register fed
       at its setup limit drives the next path late. The arcs check does not see it.
     - Liberty setup and hold are taken at 10 % Clk-Q growth (spec/belas.md, "Timing"). Where
       signoff's arcs check cannot accept constraints taken this way, a 'tool:' row goes into
       signoff/pending.
     - signoff's arcs check on both CI Liberty files of belas_tgff_1, which finds the cell working
       at every stated setup and hold and disturbed 30 % short of it, so no 'tool:' row is needed.
     - covered
   * - R15
     - medium
     - Second review, case 4. CI signs off only at tt and ss 125 C, so after a change of devices a
       release could carry Liberty at -40 C and 150 C, and sensitive pairs, that describe the old
       cell while signoff/pending is empty.
     - A release is tagged only when `make corners` and the full pair search pass on that commit
       with every rebuilt view equal to the committed one (spec/belas.md, "Release").
     - Not built yet (make corners, pair search, release check); listed in signoff/pending.
     - open
   * - R16
     - high
     - An ideal source takes back on the falling edge the energy that it gave on the rising edge.
       Integrating v times i of belas_tgff_1's CLK and CLKB sources at tt and 500 MHz gave
       0.04 uW, against 8.1 uW from the charge that they deliver (about 11 fF of clock gate at
       1.2 V). P_CLK would vanish, and the TG slice would look far cheaper than sg13g2_dfrbp_1,
       whose clock buffers count in P_INT.
     - P_CLK and P_D are VDD times the charge that each source delivers while it rises or stays
       high, as a CMOS driver would draw it from its own supply (spec/belas.md, "Power and EDP").
     - test_clock_power_against_pin_capacitance in tests/test_hand_check.py compares P_CLK of
       belas_tgff_1 at tt with the CLK and CLKB capacitance of its Liberty times VDD² x f, within
       30 %, for every pattern. test_data_power_against_pin_capacitance does the same for P_D with
       0101 at half the clock frequency. The capacitor cases of tests/test_power.py give P_CLK and
       P_D of ideal ramps into a capacitor to 0.1 %, for two clock sources and for one.
     - covered
   * - R17
     - high
     - With the VSS strap on track 1 and the VDD strap on track 18, the Metal4 strap stacks land
       their Metal2 pads in the clock rows. CLK reaches its gates over the VSS rail from x = 0.14
       to 4.655 um and CLKB over the VDD rail from x = 1.05 to 9.46 um, so a strapped column of
       three bits shorts CLK to VSS and CLKB to VDD, and the kit's DRC reports 8 M2.b errors.
     - The VDD strap moves to track 1 and the VSS strap to track 18, with 0.20 x 0.72 um pads on
       Metal2 and Metal3 in the via stacks (template/slice.toml). A clock row runs over a rail
       only on the side away from that rail's strap, and the template reader refuses a strap on
       the side of the spine whose row crosses its rail, naming the strap and the track.
     - The strap cases of tests/test_template.py: the old tracks fail and the swapped ones pass,
       tracks on either side of the middle of the slice, swapped clock rows, a strap on a spine
       track and strap lists of the wrong length. signoff's DRC of the strapped columns is not
       built yet (tiler).
     - covered in part
   * - R18
     - high
     - The closing-edge sweep judged Q of the struck cell after the edge. In a schematic stand-in
       for belas_dicelat_1 with Q taken from one DICE node, 1000 fC on that node 100 to 1000 ps
       before the edge left Q low across the edge while the DICE recovered, and an
       opposite-phase sg13g2_dlhq_1 fed from Q stored 0 instead of 1 at tt and ss. The sweep
       passed in every case, and it started only 500 ps before the edge.
     - Q drives an opposite-phase follower that closes at that edge, and the sweep judges what the
       follower stores, from 1500 ps before to 100 ps after the edge, on every hardened cell,
       latches included. Outputs and slave inputs of DICE cells come from two same-polarity nodes
       through a guard gate (spec/belas.md, "Edge sweep").
     - The edge sweep on belas_dicelat_1, belas_diceff_1 and belas_tgff_1, with a test that a
       glitch on Q across the edge is seen in the follower. Not built yet (upset bench, DICE
       cells); listed in signoff/pending.
     - open
   * - R19
     - medium
     - With 14 sg13g2_inv_1 on Q (97 ps at tt), the 10 % Clk-Q growth point leaves belas_tgff_1
       driving one sg13g2_inv_1 17.3 % slow (97.3 to 114.1 ps), and 16.7 % at ss. The push-out is
       about 18 ps at either load, so the fraction is largest at a light load, which is what a
       column output feeding a few adder inputs sees.
     - Liberty setup and hold are taken at 10 % Clk-Q growth at the lightest load of the delay
       table (spec/belas.md, "Timing").
     - test_lightest_load_sets_setup in tests/test_hand_check.py, which finds the rising-D setup
       of belas_tgff_1 at tt larger at 0.002 pF (102.3 ps) than at 0.04 pF (98.4 ps).
     - covered
   * - R20
     - medium
     - The rule that no release is cut while signoff/pending holds a row refuses a tag for the
       first release, because the rows of cells 6 to 10 stay by design.
     - The first release is a milestone, not a tag. It is reached when no pending row names a part
       of cells 1 to 5 or belas_dp8, and the tag waits for an empty list (spec/belas.md,
       "Release").
     - A milestone check that passes with a row of a later cell and fails with a row of a
       first-release part. Not built yet (first release); listed in signoff/pending.
     - open
   * - R21
     - medium
     - Kit cells placed beside a column fail the kit's DRC at gaps of 0, 0.48 and 0.96 um (NWell
       width and spacing, pSD and Activ rules), because the column's NWell and pSD reach 0.24 um
       past its boundary. A gap of 1.44 um passes.
     - belas_dp8 keeps 3 sites (1.44 um) clear on each side of every column macro, and the
       end-cap edges are checked the same way (spec/belas.md, "Block").
     - The DRC of belas_dp8 and a DRC case of a column beside a kit row. Not built yet (columns,
       block); listed in signoff/pending.
     - open
   * - R22
     - medium
     - Found while the power bench was built. Counting the positive part of each source's current
       as delivered charge gave belas_tgff_1 at tt a P_D of 0.16 uW with 0000 and 0.28 uW with
       1111, 5 % and 9 % of the figure for 0101 (3.29 uW). The clock edges couple through the
       transmission gate into D, and the source counted every push out of D while the pull back
       was dropped, although a driver holding D returns that charge to its own supply.
     - A source's charge counts, with its sign, only while the source rises or stays high, and a
       falling edge goes to ground (spec/belas.md, "Power and EDP"). P_D is then 0 with 0000 and
       -0.09 uW with 1111, which is charge that the cell pumps from its own VDD and which P_INT
       holds. A return larger than 5 % of P_TOT fails the run.
     - test_power_order_of_patterns in tests/test_hand_check.py (P_D of 0000 and 1111 within 5 %
       of that of 0101, and P_INT largest with 0101), the capacitor cases and
       test_supply_return_limit in tests/test_power.py.
     - covered
   * - R23
     - high
     - The platform's pdn.tcl lays TopMetal1 stripes at a 75.6 um pitch, with VDD and VSS 37.8 um
       apart. A column is 9.60 um wide, so a macro grid confined to it meets at most one net and
       one supply of the column stays open.
     - belas_dp8 gets a PDN script of its own, with Metal5 stripes of both nets across every
       column, tied to TopMetal1, and a macro grid to each Metal4 strap.
     - check_power_grid on VDD and VSS with both columns placed, and signoff's macros and grid
       checks of belas_dp8. Not built yet (block); listed in signoff/pending.
     - open
   * - R24
     - critical
     - The column strike bench at 17 strike times on 8 driver nodes and both CI corners takes about
       128 minutes on 2 cores, and characterising three columns takes about 40 minutes more, so CI
       would pass its one-hour limit.
     - In CI each driver and spine node is struck once at the cap, at both CI corners, at the worst
       strike time that the full sweep of ``make study`` found. Columns are characterised on the
       smallest grid that signoff's arcs check accepts, and ``make check`` prints every stage's
       time beside its budget.
     - ``make check`` prints each stage's time beside its budget from the architecture's "Budgets"
       (scripts/stage), and .ci/run prints the install time. The column strike bench and the
       column characterisation are not built yet; listed in signoff/pending.
     - covered in part
   * - R25
     - high
     - An 8-step bisection to 2 ps closes a bracket of at most 512 ps. A column's hold at CK is its
       driver's delay plus the slice's hold, about 0.21 to 0.28 ns at ss, beyond the +0.20 ns pass
       end, and a slow clock edge puts setup below the -0.05 ns fail end. Both ends of the bracket
       then gave the same result and no Liberty was written.
     - Where both ends agree, the bracket moves by its own width towards the limit, at most twice,
       in the setup and in the hold search (belas/bisection.py, belas/char/search.py). A search that
       still does not close fails and names the moves. The clock edge of the search decks moved to
       4 ns, so that the earliest data edge of a moved bracket follows the loaded start state.
     - test_bracket_moves_towards_the_limit and test_bracket_moves_are_bounded (a limit 0.5 ps
       inside and 0.5 ps past the reach of two moves, on both sides) in tests/test_char.py, and
       test_delayed_clock_moves_the_brackets, which searches belas_tgff_1 behind two sg13g2_inv_1
       with 30 fF each (tests/cases/char_clock_delayed.spice) at ss_1p08V_125C with CK slews of
       0.24 ns and 1.2 ns.
     - covered
   * - R26
     - medium
     - CI's fast-corner run for the block wrote build/lib/belas_ff_1p32V_m40C.lib with two columns,
       and ``make corners`` writes the same file with every cell, so the rebuilt check of one run
       always failed. The 25 C runs of the block's columns were read by nothing.
     - The block's fast column views go to lib/belas_dp8_ff_1p32V_m40C.lib with a [[rebuilt]] entry
       of their own, and the 25 C runs are dropped.
     - signoff's rebuilt check in CI and in ``make corners``. Not built yet (block); listed in
       signoff/pending.
     - open
   * - R27
     - high
     - 1000 fC on the CLK spine of a stand-in column peaks at 1.97 V with one sg13g2_inv_4 and
       1.94 V with two, and bit 7 falls to 0. A spine is one node, so no driver can stop the pulse.
       Splitting a DICE latch's access devices between two clock copies by node flipped it for one
       stored value under a 40 to 70 ps pulse on one copy, in every split, at tt and ss.
     - Each clock phase of a DICE slice comes on two copies (CLK0, CLKB0, CLK1, CLKB1) on four
       Metal2 tracks clear of the strap tracks, with the copies of a phase at least 2.0 um apart
       edge to edge, and every access path passes two series devices, one on each copy.
       template/slice.toml gives the tracks for 20 and 32 sites ([dice_spine]), and the reader
       refuses a spine on a strap track, two spines on one track, copies too close and a strap on
       the side of its rail's clock. The side rule only compares the nearest spines, so a DICE
       layout must still stop a clock row from a middle spine short of the strap track on its rail.
     - The DICE spine cases of tests/test_template.py (copies 1.99 um apart fail and 2.00 um pass).
       The series access, the slice upset bench with a pulse on one copy and the DRC of the
       strapped DICE columns are not built yet; listed in signoff/pending as
       project:case:split_spines.
     - covered in part
   * - R28
     - high
     - The characteriser set its start state with an ``.ic`` on Q alone. A cell whose Q is
       buffered from its storage nodes then started with the storage nodes in the other state, Q
       jumped when the transient began, and the first setup search failed with "Q ends right but
       never crosses 50 %". The guard-gate outputs of the DICE cells and the columns are such cells.
     - Every bench clocks its start state in with one clock pulse, as the cell is written in use,
       and no edge of the bench may begin before 2 ns. A run whose output is more than 10 % of the
       supply off its start level at 2 ns fails. belas_tgff_1's Liberty was characterised again; one
       hold figure moved by one bisection step.
     - test_buffered_output_characterises in tests/test_char.py characterises belas_tgff_1 with Q
       buffered by two sg13g2_inv_1 (tests/cases/char_buffered_q.spice) at tt and finds every
       Clk-Q above that of the bare cell. test_start_state_not_loaded_fails (a miss of 9.99 % passes
       and 10.01 % fails) and the start-state cases in the same file.
     - covered
   * - R29
     - high
     - The D-Q bench with 7 instead of 14 sg13g2_inv_1 on each Q still signed off, because signoff
       takes the bench's printed figures as they are and nothing compared the decks with the
       specification's bench conditions.
     - belas.bench.conditions reads the load and ramp rows of the specification's "Bench
       conditions" table and refuses every deck under benches/ in which a Q drives another load
       or a clock or data source ramps in another time. Every bench runs it before it simulates,
       and ``make check`` runs it in its first stage through ``python3 -m belas.bench.decks``.
       belas.bench.power takes the data ramp from the deck's ``.param slew``.
     - tests/test_conditions.py changes each condition of a copy in both directions, and the fault
       bench_load_halved (tests/faults/bench_load_halved.patch) drops seven loads from
       benches/dq.sp and must make ``python3 -m belas.bench.decks`` fail in signoff's faults
       check.
     - covered
   * - R30
     - medium
     - The lib_125_from_27 fault was a patch that carried Liberty values, so every
       re-characterisation that moved the ss table stopped the patch from applying, which signoff
       counts as a crash and not a catch.
     - The fault is a build script, tests/faults/lib_125_from_27.py, that copies the current
       cell_rise values of belas_tgff_1 from the tt Liberty into the ss one in signoff's copy. Its
       first lines say that it is a deliberate test bug.
     - signoff's faults check, which must find the arcs check failing on the planted copy.
     - covered
   * - R31
     - high
     - ngspice's default step did not follow the strike. With the EXP source and a 100 ps print
       step, s1 of belas_tgff_1 at tt received 5 % more charge than asked for under the
       (10 ps, 150 ps) pulse and 23 % less under (5 ps, 50 ps), so Qcrit would have been read
       against the wrong charge, worst for the fast pulse of the sensitivity study.
     - The bench writes the double-exponential as a PWL current, sampled every tr/4 through the rise
       and at steps growing to tf/4 up to 10 tf, and scaled to carry exactly Q. ngspice stops at
       each PWL corner, so the default step resolves the pulse with no maximum step. Every run
       integrates the source current from the strike to the judgement and fails 2 % off Q.
     - test_exp_source_misses_charge_at_the_default_step repeats both EXP runs, and
       test_second_simulation_holds_below_and_flips_above strikes s1 in a deck written apart from
       the bench, with the EXP source and a 1 ps step, 1 fC below the bench's Qcrit (holds) and
       0.5 fC above it (flips), and integrates the sense current within 2 % (both in
       tests/test_upset_strike.py). tests/test_upset.py checks the PWL integral and the 2 % limit
       on both sides.
     - covered
   * - R32
     - medium
     - Q of belas_tgff_1 drives the 14 sg13g2_inv_1 of the bench and holds 100 fC at tt, so a
       search over 0 to 100 fC for unhardened cells failed with both ends holding.
     - A bracket whose ends both hold moves up by its own width, up to the cap, before the
       bisection starts. The node's figure is the least charge seen to flip it.
     - tests/test_upset.py drives the search with nodes that flip at 250 fC and 999.8 fC and checks
       the moved bracket, and the upset bench reports Q at each corner.
     - covered
   * - R33
     - medium
     - cell.toml listed m1, m2, s1 and Q as belas_tgff_1's storage nodes. The keeper inverter
       outputs mf and sf are nodes of the same loops, carry no label, and would have been left
       out of the weakest-node figure.
     - mf and sf are storage nodes with Metal1 text labels, and the [[latch]] tables of cell.toml
       give each latch's nodes, the clock level at which it holds and the output that is judged.
       The kit's cells list their storage nodes, and why the others were left out, in
       tests/cases/upset_kit_nodes.toml.
     - test_storage_labels in tests/test_layout.py, the [[latch]] cases of tests/test_upset.py and
       signoff's lvs and lef checks of belas_tgff_1.
     - covered
   * - R34
     - medium
     - The architecture let the clock driver be "whatever its height". A slice of an even number of
       pitches has VSS at both ends, so in an odd slot its MX orientation puts VSS on a VDD
       junction, whichever way it is turned.
     - The tiler refuses a slice of an even number of pitches in an odd slot and says so, and a
       column must have an even number of pitches so that both end-caps meet VSS. The two-pitch
       belas_clkdrv_20 sits in slot 4 of belas_col8_tgff.
     - test_driver_in_every_slot and test_odd_column_leaves_an_end_cap_on_vdd in
       tests/test_tiler.py.
     - covered
   * - R35
     - medium
     - The kit's KLayout LVS purges circuits without devices, so the end-cap and tap compared as
       empty and passed whatever their metal held.
     - ``make lvs-klayout`` compares the labelled metal nets of a cell without devices with its
       schematic's ports, and fails on a net that joins two ports or a port without a label.
     - The tap cases of tests/test_lvs_klayout.py, and signoff's lvs of belas_endcap_20 and
       belas_tap_20.
     - covered
   * - R36
     - medium
     - The LEF writer took pin labels from every level of the hierarchy, so a column's LEF listed
       the D, Q, CLK and CLKB labels of its slices as pins of the column.
     - The LEF writer takes pins and labels from the top cell only. The slices' pins stay in their
       own LEF files.
     - tests/test_lef.py and signoff's lef check of belas_col8_tgff, whose 19 pins are its ports.
     - covered
   * - R37
     - high
     - Each output of belas_col8_tgff carried in its internal_power the energy of a CK edge that
       switches all eight bits. signoff's arcs check, which switches fewer bits, found 278 to 299 fJ
       at ss_1p08V_125C against 404 fJ in the Liberty, beyond its factor of 1.35.
     - An output's energy is the CK edge that leaves every output alone plus an even share of the
       rest of the edge that switches all bits, so it stands for a CK edge that switches that bit
       alone. The Liberty header says so.
     - signoff's arcs check of belas_col8_tgff at both CI corners.
     - covered
   * - R38
     - medium
     - D of a TG flip-flop loads the open master when the clock is low (8.1 fF in the column) and
       only the closed transmission gate when it is high (2.5 fF). Liberty gives one capacitance,
       the greater. signoff's arcs check measured some of the column's D pins with CK high and
       failed them, since no single value lies within 1.35 of both.
     - At first nothing in the design changed, and the items stood in signoff/pending as tool rows.
       R42 replaced that with an input inverter, so D now loads the same in both states.
     - As R42.
     - covered
   * - R39
     - medium
     - The column's setup and hold searches took about 35 minutes of processor time for both CI
       corners, where the architecture gives the whole characterisation stage 15 minutes on 2 cores. Its
       hold deck runs two columns, and its setup and hold lie beyond the slice's brackets, so
       every search moved its bracket once.
     - A column searches hold on the switching race alone, then runs both races at the result and
       searches again with both for any bit whose standing race fails there. Its brackets are
       shifted by the clock driver's delay, so that no search moves them at the CI corners.
     - The column hold cases of tests/test_char.py, with a standing race that fails above the
       switching race's limit on either bit, and make check's stage times. The stage took 800 s and
       959 s of its 900 s in two CI runs with nothing else running (commits 6717686 and 2903cf0),
       and project:budget:char in signoff/pending holds the overrun.
     - covered in part
   * - R40
     - high
     - With a 0.50 um and 1.00 um transmission gate in the CLKB path of belas_clkdrv_20, CLK
       lagged CLKB by 21.4 ps at ss_1p08V_150C, over the 20 ps skew limit, while tt gave 13.6 ps.
     - The transmission gate is 0.45 um and 0.90 um, which puts the skew between -3.6 and 11.2 ps
       at the five bench corners.
     - The spine_skew row of the column bench at both CI corners and in ``make corners``.
     - covered
   * - R41
     - high
     - With the column in the library, the faults tg_d_clk_swap and lib_125_from_27 ran signoff's
       logic and arcs checks again on every cell of their planted copies. On 2 cores the arcs
       check alone took 1154 s in the main run, and the first CI run with the column had spent
       26 minutes in the signoff stage, still in its faults, when it was stopped.
     - Each of the two faults names the item that catches it, on belas_tgff_1, so that signoff
       checks the planted copy on that cell alone. Both are planted in belas_tgff_1 and were
       caught by exactly these items before.
     - signoff's faults check in CI.
     - covered
   * - R42
     - high
     - signoff's arcs check samples some clock states of a wide cell's pins and holds the Liberty
       capacitance within 1.35 of each. It sampled D6 of belas_col8_tgff with CK high at tt (2.53
       fF, the master's transmission gate off) and D3 and D5 at ss, against Liberty's open-master
       8.38 to 8.48 fF, so three CI rows and six make-corners rows could never leave
       signoff/pending. The DICE cells' access devices would load D the same way.
     - belas_tgff_1 takes D through an input inverter (MN9/MP9, 0.55/0.88 um) and Q from the
       slave node that feeds back through MN8/MP8, so D-Q gains no stage. Every storage slice
       follows the same rule. Declaring the pin's capacitance as state-dependent would stop the
       comparison, which is loosening a check, so it is not done.
     - signoff's arcs check of belas_col8_tgff at both CI corners and in ``make corners`` with no
       capacitance row in signoff/pending. tests/test_pins.py measures belas_tgff_1's D by charge
       over swing with CLK low and high (within 20 % of each other, Liberty within 10 % of both,
       with cases just past each limit in both orders), and
       test_column_data_capacitance_is_the_same_in_both_clock_states in tests/test_char.py does the
       same for D0, D3 and D7 of the column.
     - covered
   * - R43
     - high
     - The benches named belas_tgff_1 in their code and decks, and five bench modules formed one
       import circle. Generic benches take the kit cell beside each slice from cell.toml
       (sg13g2_dlhq_1 beside belas_dicelat_1, sg13g2_dfrbp_1 beside belas_diceff_1). If
       qcrit_margin_fc were taken against that kit cell, the bar at ss_1p08V_125C would fall from
       belas_tgff_1's 17.2 fC to 10.2 or 10.9 fC, and a DICE node at 14 fC would pass where it
       misses by 3.2 fC.
     - belas/bench/ holds the benches, and each takes its cell, kind and kit cell from the
       ``[bench]`` table of cell.toml and writes the instances from the cell's port order. The
       conditions check is handed each bench's decks and written files and imports no bench. A
       hardened cell also names its unhardened reference, and the upset bench strikes the cell,
       the reference and the kit cells and prints qcrit_margin_fc over the reference and
       qcrit_kit_margin_fc over the kit cell apart. A hardened cell that names no reference, or a
       kit cell, fails.
     - tests/test_upset_margins.py (reference above and below the kit cell, both orders of the
       struck cells), tests/test_bench_cells.py (missing or kit reference, nokit beside, port
       order against the netlist, unknown kind, each failing with the cell's name),
       tests/test_standin.py (belas_tgff_1's netlist renamed through the D-Q and upset benches at
       tt), tests/test_latch.py (sg13g2_dlhq_1 against a deck of its own) and
       tests/test_imports.py (no import circle under belas/bench/). No DICE cell is drawn yet, so
       the margin over the reference has only stand-in figures.
     - covered
   * - R44
     - high
     - belas_clkdrv_20's 10-finger output stages gave a 36 ps spine slew where the limit is 100 ps,
       and the column drew 34.67 uW per bit with random data against 31.78 uW for eight
       sg13g2_dfrbp_1 on one sg13g2_buf_4, and about 20 uW with every D held low against about
       15.7 uW. Its 62 devices also made the column the largest cost of CI.
     - The driver is sized by a sweep (``make study-driver``) of 4, 5, 6, 8 and 10 output fingers a
       path, each with a stage of about a quarter of its width and the CLKB pass gate searched for
       least skew. The size of least EDP per bit whose spines keep 5 % inside the slew and skew
       limits at every bench corner, within 40 devices, is kept: 5 output and 2 stage fingers with
       a 0.40/0.80 um pass gate, 34 devices. The column bench prints column_power_margin_uw, the
       kit column's power per bit less the column's, for random data and for D held low as
       stretch rows at both CI corners. The budget part of this finding is left to the CI-fit work.
     - The sweep's table in the driver's datasheet, naming its run; tests/test_driver_sweep.py
       (lesser EDP in both orders, slew and skew just past 95 %, 41 devices, empty sweep and
       garbled figures failing); the column_power_margin rows of the column bench in signoff.
     - covered in part
   * - R46
     - medium
     - The column's power with D held low had no split, and a copy of the column bench that divides
       the column's power by 4 bits instead of 8 passed every test.
     - The column bench prints the held-data power per bit in three parts: the bits' own clock
       pins (belas_tgff_1's P_CLK with ideal clocks), the spine wiring (the extracted capacitance
       on CLK and CLKB times VDD squared times f, over 8) and the driver (the rest). Each slice's
       own clock wiring lies in both of the first two parts, so the driver's part is understated
       by about its CV2f, which the datasheet says.
     - tests/test_column_power.py: the spine part against CV2f computed in the test, and a deck
       written apart from the bench (tests/cases/column_power_low.sp) within 2 % of the bench's
       held-data P_TOT, which fails on a planted copy of the bench that divides by 4.
     - covered
   * - R47
     - medium
     - The architecture proposed 20 sites (9.60 um) for belas_dicelat_1. The pair bench flips the latch
       with each of its six node pairs, so every node's source and drain Activ must lie at least
       2.0 um from those of the other three. In one row, four node regions of 0.72 um and three
       gaps of 2.0 um take 8.88 um, which leaves 0.72 um of the width for the 14 other devices.
     - belas_dicelat_1 is drawn at 32 sites, the width proposed for belas_diceff_1, so both DICE
       slices share one width and the hardened driver of the DICE columns is needed at 32 sites.
       The datasheet states how the groups place the nodes.
     - signoff's drc and lvs of belas_dicelat_1, and ``make spacing`` in CI (closest pair x3/x4 at
       2.040 um), with the fault pair_too_close at 1.990 um.
     - covered
   * - R48
     - medium
     - The 32-site DICE spines on tracks [0, 31, 15, 16] put CLK1 and CLKB1 full height at
       x = 7.44 and 7.92 um. Each Metal2 line needs 0.21 um to a spine, so 1.1 um across the middle
       of the slice held no Metal2, where the two node groups of belas_dicelat_1 meet 2.0 um apart
       with the gate connections of their inner columns.
     - The tracks are [0, 31, 28, 3]: CLK0 and CLKB0 at the edges, CLK1 at 13.68 um over the
       output inverter and CLKB1 at 1.68 um between the first node column's pads and its access
       devices. The copies of each phase lie 13.24 um apart, and each strap stays on the side away
       from its clock row, as the template reader checks. Metal2 is free from x = 1.99 to 13.37 um.
     - test_committed_dice_spines and the DICE track cases of tests/test_template.py, and
       signoff's drc and lvs of belas_dicelat_1.
     - covered
   * - R49
     - medium
     - The template routes a slice in GatPoly and Metal1, with Metal2 off the spine and strap
       tracks and Metal3 only on the pin track. Each DICE node drives gates in the other node group
       and, for x1 and x3, in the guard gate, so four storage nets, both clock copies (four access
       gates each), D, dn and Q cross the 15.36 um slice, which one Metal2 layer between the gate
       pads cannot carry.
     - belas_dicelat_1 runs seven horizontal Metal3 tracks at the 0.42 um track pitch, reached
       through Metal2 stubs. The tracks at y = 0.42 and 2.94 um stop clear of the strap pads on
       tracks 30 and 1, and the LEF gives every Metal3 shape but the pins as OBS, so a block routes
       no Metal3 over the slice.
     - signoff's drc, lvs and lef of belas_dicelat_1. The strap pads are drawn by the tiler, so
       their spacing to these tracks is checked only when belas_col8_dicelat is built.
     - covered in part
   * - R50
     - high
     - With x1 and x2, and x3 and x4, on neighbouring Metal3 tracks, the extracted latch coupled
       2.56 fF between x1 and x2 and 1.85 fF between x3 and x4, nodes that switch against each
       other in every write. Its transparent D-Q at ss_1p08V_125C with 25 fF on Q was 888 ps, and
       the D-Q and power benches found no capture of a falling D within their sweep to 450 ps, so
       neither gave a figure at ss.
     - The clock tracks, which hold still during a write, lie between nodes of opposite value
       (x3, CLK0, x2, pin, x1, CLK1, x4), which gave 766 ps. A latch whose D-Q sweep captures at no
       offset is swept again to a quarter period plus one ramp, as one whose least D-Q lies at the
       early end already was (spec/belas.md, "D-Q bench"). The latch's least D-Q is 818.5 ps at ss,
       and the datasheet compares it with sg13g2_dlhq_1.
     - tests/test_dq.py on the latch sweep; the dicelat_dq and dicelat_power benches of signoff
       at both CI corners.
     - covered
   * - R51
     - medium
     - The characteriser read a latch's leakage 5 ns after each edge of its walk. In the DICE latch
       the node between the guard gate's pMOS devices sits 0.13 V above VDD and the nodes between
       the access devices at VDD less a threshold after a write, and both settle over
       microseconds, so the Liberty gave 1.3 to 8.8 nW where signoff's operating point gives 0.33
       to 1.8 nW, and six leakage items of the arcs check failed.
     - A latch's leakage is read in each state from the operating point under the .ic of its
       storage nodes, with every input held still.
     - signoff's arcs check of belas_dicelat_1 at both CI corners (leakage items pass).
     - covered
   * - R52
     - medium
     - signoff's logic check walks the legal input states of a cell by single changes and pairs
       that switch together. Every legal change of belas_dicelat_1 moves all four clock copies at
       once, so the walk found one vector and the logic items failed ("the model never gave Q two
       known levels in 1 steps"). Given a vector sequence instead, the arcs check does not simulate
       the cell's setup, hold or clock-pin energy.
     - belas_dicelat_1's [[cell]] gives a vector sequence that opens and closes the latch with both
       values. The Liberty setup is checked by the project's own test, and the row
       project:tool:dicelat_constraints in signoff/pending lists what the arcs check leaves out.
     - signoff's logic check of belas_dicelat_1; test_dice_latch_at_its_liberty_setup in
       tests/test_hand_check.py (captures at the setup within 10 % of the unstressed D-Q, not at
       70 % of it). Hold and the clock energy have no own check yet.
     - covered in part
   * - R53
     - low
     - belas_tgff_1's datasheet gave the old 447.5 ps D-Q at ss_1p08V_m40C and named one ss
       corner of three.
     - It gives the pending rows' 581.8 ps and 236.1 ps.
     - make corners' sign-off on 13aee88.
     - covered in part
