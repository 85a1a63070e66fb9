# BELAS

BELAS is a library of register slices for the bit-sliced datapath of a space-electronics
controller on IHP SG13G2. Its storage elements are ported from the survey "Digital System
Clocking: Storage Elements in High-Performance and Low-Power Systems", and DICE variants that
survive a single-node upset are placed beside them. Slices are stacked into 8-bit columns that you
place as macros, and every cell is specified from -40 C to 150 C. The specification is
spec/belas.md.

## Requirements

The flow uses these tools from the machine:

- KLayout 0.30 with its Python module
- xschem 3.4
- ngspice
- Magic
- netgen
- the IHP SG13G2 PDK in `$PDK_ROOT` (ihp-sg13g2)
- Python 3.11, with the pinned dependencies of pyproject.toml

You also need `signoff`, the project's sign-off command, which is not shipped here. A run is
signed off only when the last line that signoff prints is `SIGNOFF PASS`.

## Usage

```
make
make check
```

`make` builds every view and signs off at the CI corners (tt_1p20V_27C and ss_1p08V_125C).
`make check` runs the tests as CI does, and .ci/run calls it. It stops itself after one hour and
prints the time of each stage beside its budget on 2 cores (5 minutes to build and extract, 15 to
characterise, 10 for the tests and 15 for the signoff run).

The other targets run single steps.

| target | action |
|---|---|
| `make netlist` | netlists every schematic with xschem into build/netlist/, once for simulation and once for LVS |
| `make gds` | writes build/gds/ from each slice's layout generator, and each column with the tiler |
| `make lvs-klayout` | runs the PDK's KLayout LVS of each layout against its LVS netlist |
| `make lef` | writes build/lef/ from the GDS |
| `make spacing` | runs the KLayout LVS of every cell with a pairs.toml again and checks the spacing of its sensitive pairs |
| `make extract` | runs `signoff extract` on every cell and on the kit cells that the benches use, into build/extracted/ |
| `make char` | characterises every cell at the CI corners into build/lib/belas_CORNER.lib |
| `make verilog` | writes build/verilog/CELL.v with specify values taken from the tt Liberty |
| `make views` | copies the built LEF, Liberty and Verilog from build/ into cells/ and lib/ |
| `make signoff` | runs signoff on signoff/belas.toml |
| `make report` | writes the comparison tables of each datasheet from the last run of `make corners` |
| `make corners` | characterises every cell at each corner of signoff/corners.toml and signs off there with signoff/belas_corners.toml |
| `make conditions` | checks that every deck under benches/ has the load and the ramps of the specification's bench conditions |
| `make check-corners` | checks that signoff/corners.toml holds exactly the corners of the specification, as the locked limits files define them |
| `make study` | runs the upset bench at tt_1p20V_27C with the three strike pulses of the sensitivity study, into build/study/, then `make study-driver` |
| `make study-driver` | sweeps the stage, output and pass gate sizes of belas_clkdrv_20 on the extracted column, into build/study/driver/ and the driver's datasheet |
| `make pairs` | strikes every pair of storage nodes of each hardened cell at both CI corners and writes the sensitive pairs to cells/CELL/pairs.toml |
| `make block` | builds and signs off the belas_dp8 demo block (not built yet) |

Everything that is built goes under build/, which is never committed. After a change to a cell
or to the characteriser, run `make views` and commit the copied views, because signoff compares
them with the ones that it has just built.

## Columns

A column is a list of slices in its cell.toml, bottom to top, and belas.tiler builds its layout and
its schematic from that list. belas_col8_tgff holds eight belas_tgff_1 bits, the clock driver
belas_clkdrv_20 between bits 3 and 4, and an end-cap belas_endcap_20 at each end. belas_tap_20 is a
well tap that a column can take wherever it needs more ties. You can build one column alone, for
example:

```
python3 -m belas.tiler belas_col8_tgff --netlist
python3 -m belas.tiler belas_col8_tgff
```

The first command writes the schematic netlists under build/netlist/ and the second the GDS under
build/gds/, after the slices have been built. With `--cells FOLDER`, the tiler also takes slices and columns
that are built elsewhere, each in FOLDER/CELL/ with its cell.toml, GDS and netlists. The tiler prints each slot with its orientation and
the rail nets at both edges, and it stops with a message when a slice is unknown, has another width,
lands in a slot that its height does not fit, or when an end-cap is missing or meets VDD. spec/belas.md
gives the rules under "Columns".

## Benches

signoff runs five benches of the project's own on the extracted netlists, beside the kit's cells.
They live in belas/bench/. The D-Q bench (belas.bench.dq) gives the minimum D-Q, the optimal setup,
hold, Clk-Q and FO4. The power bench (belas.bench.power) gives P_CLK, P_D, P_INT and P_TOT for each
data pattern and the EDP. The upset bench (belas.bench.upset) gives the critical charge of every
storage node of the cell and of sg13g2_dfrbp_1 and sg13g2_dlhq_1 for both stored values. For a
hardened cell it also strikes belas_tgff_1 and prints qcrit_margin_fc. On a cell with split spines
(CLK0, CLK1, CLKB0 and CLKB1) it then pulses one clock copy at a time while D differs from the
stored value and prints spine_writes, the number of pulses that wrote the cell. The pair bench
(belas.bench.pairs, `make pairs`) strikes both nodes of every pair at once and writes the pairs that
flip Q to cells/CELL/pairs.toml, which you commit with the change that moved them. The
column bench (belas.bench.column) gives the CLK to CLKB skew and the spine slew of belas_col8_tgff,
the least D-Q of bits 0, 3 and 7 and the power per bit, beside eight sg13g2_dfrbp_1 clocked through
one sg13g2_buf_4. The power is taken with random data and with every D held low, and the kit
column's P_TOT per bit less the column's is printed for both cases (column_power_margin_random_uw
and column_power_margin_low_uw). The column's power with D held low is also split into the bits'
clock pins, the spine wiring and the clock driver. CI runs the bench with `--power`, which leaves
out the D-Q search, and `make corners` runs it whole. `--spine` runs the spine measurement alone.
The tap bench (benches/tap_spines.sp) gives the load that belas_tap_20 adds to each spine.

Each bench reads the `[bench]` table of cells/CELL/cell.toml:

| key | meaning |
|---|---|
| kind | flip-flop, latch or column |
| beside | the kit cell that the cell is compared with, for example sg13g2_dfrbp_1 |
| benches | the benches that run the cell when no cell is named (dq, power, upset, column) |
| hardened | true for an upset-hardened cell |
| reference | the unhardened own cell that a hardened cell's qcrit_margin_fc is taken against |

The decks instantiate the cell from the port order of its cell.toml, so a new slice needs a
`[bench]` table and no bench code. A latch is timed against the closing edge of its gate. You can
run a bench at one corner without signoff, on one cell with `--cell` or on every cell marked for it
without. A kit cell runs alone when you give its kind:

```
python3 -m belas.bench.power --cell belas_tgff_1 --corner ss_1p08V_150C
python3 -m belas.bench.upset --cell belas_tgff_1 --corner tt_1p20V_27C --pulse 5,50
python3 -m belas.bench.dq --cell sg13g2_dlhq_1 --kind latch --corner tt_1p20V_27C
python3 -m belas.bench.column --cell belas_col8_tgff --corner ss_1p08V_125C --power
```

`make report` writes the column's breakdown table from the last run of `make corners`. You can also
write it from one run of the column bench, from its saved output:

```
python3 -m belas.bench.column --cell belas_col8_tgff --corner tt_1p20V_27C --power > build/column_tt.out
python3 -m belas.report belas_col8_tgff --breakdown build/column_tt.out
```

The D-Q bench can also drive D of both cells through one sg13g2_inv_1, so that the delay counts
from a real gate's input and includes the load that D puts on it. The deck is checked against the
bench conditions as it runs from its ideal sources. The pins bench gives a storage slice's D
capacitance, by charge over swing, with CLK held low and held high:

```
python3 -m belas.bench.dq --cell belas_tgff_1 --corner tt_1p20V_27C --driver sg13g2_inv_1
python3 -m belas.bench.pins --cell belas_tgff_1 --corner tt_1p20V_27C
```

Each run writes its decks and logs under build/dq/, build/power/, build/upset/, build/column/ or
build/pins/, one folder for each corner. `--cells FOLDER` finds an own cell's cell.toml under FOLDER
instead of cells/. `python3 -m belas.bench.decks` checks every deck against the specification's
bench conditions.
spec/belas.md gives the conditions, the searches and the limits.

## Driver sweep

`make study-driver` sizes belas_clkdrv_20 on the extracted column. For output stages of 4, 5, 6, 8 and
10 fingers a path, each behind a stage a quarter as wide, it draws the driver under its own name,
tiles it into its own column and has signoff extract and match both. It then picks the CLKB pass gate
of least skew at tt_1p20V_27C, runs the column bench's spines at every bench corner and the whole
column bench at tt_1p20V_27C and ss_1p08V_125C. Every run is kept under build/study/driver/runs/, and
the table goes to build/study/driver/table.md and into the driver's datasheet. The sweep takes about
half an hour on the 4 cores that it uses by default (`STUDY_CORES`). It changes neither the committed
driver nor build/extracted/.

## Sensitive-pair spacing

belas.spacing checks that the source and drain Activ of the two nodes of every sensitive pair lie
at least 2.0 um apart, edge to edge. It reads the pairs from cells/CELL/pairs.toml, which the pair
bench writes:

```
[[pair]]
nodes = ["x1", "x3"]
```

The node names are schematic nets. Other keys of the file are not read, except `cell`, which must
name the cell that is checked where it is given. The check maps them to layout nets through the cross-reference
of the newest run of `make lvs-klayout` under build/lvs/CELL/, and it takes the S/D terminal
shapes of every MOS device on each net from that database. Those shapes must lie on the Activ of
build/gds/CELL.gds, and the GDS must not be newer than the database. The distance is exact on the
database grid, so a pair at exactly 2.00 um passes. The limit is read from the specification's
section "Sensitive-pair spacing".

`make spacing` runs the LVS again and then the check. You can also check one cell against other
files:

```
python3 -m belas.spacing belas_dicelat_1
python3 -m belas.spacing CELL --gds FILE --lvsdb FILE --pairs FILE
```

The check prints each pair with its distance and the closest pair. A pair that is too close ends
the run with exit status 1 and a line on standard error. The test row of tests/cases/spacing_pairs.py
gives this one:

```
FAIL spacing_pairs: pair x2/x3 lies 1.990 um apart, closer than 2.00 um
```

A missing or unreadable GDS, cross-reference or pair list, a pair list without pairs, a node that
the cross-reference does not hold and a node without S/D diffusion fail the same way. Only flat
cells are measured, because a net that crosses a cell boundary has no shapes of its own.

## Characterisation

belas.char characterises the cells with the project's own ngspice runs on the netlists that
`signoff extract` writes, on a pool of one worker per core. The Liberty header states the
thresholds, the driver waveform, the grid and the setup and hold criterion.

lctime (PyPI) was considered as the engine and as a second simulation, and neither is used. It
was not installed or run. The decision rests on its documentation and its flip-flop source. lctime
recognises a cell's function from the transistor network and expects exactly one clock signal,
but belas_tgff_1 takes CLK and CLKB on two pins, and lctime has no way to declare that they are
complementary. Its setup and hold come from its own criterion at zero output load, while the
specification takes them at 10 % Clk-Q growth at the lightest load of the delay table. A second
simulation of the Liberty is not needed either, because signoff's arcs check simulates every
table again in ngspice, and a test compares the characteriser's Clk-Q and setup with separate
runs of the D-Q bench and of a deck with its own measure lines.

## Layout

| path | contents |
|---|---|
| cells/CELL/ | schematic, symbol, layout generator, cell.toml (ports, storage nodes, width) and the committed views of each cell |
| template/slice.toml | the slice template that every layout generator reads |
| belas/ | the belas Python package, which the generators, view writers and checks import |
| benches/ | SPICE decks for signoff's benches |
| lib/ | committed Liberty, one file for each corner |
| signoff/ | sign-off configurations, the locked limits files and pending |
| spec/ | the specification |
| tests/ | pytest suites, with inputs written by the project in tests/cases/ and files from elsewhere in tests/fixtures/ |
| doc/ | the design review table |

## Open items

signoff/pending lists every unmet figure and every cell, row and fault that is not built yet, one
row each with its reason. CI prints it, and no release is cut while it holds a row.
