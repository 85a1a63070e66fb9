# BELAS specification

## Design

BELAS is a library of register slices for the bit-sliced datapath of a space-electronics
controller on IHP SG13G2. Every device is a thin-oxide sg13_lv_nmos or sg13_lv_pmos on the core
supply. The storage elements are ported from the survey "Digital System Clocking: Storage
Elements in High-Performance and Low-Power Systems" (V. G. Oklobdzija, ISSCC 2002 microprocessor
workshop). DICE variants, which survive an upset of any single storage node, are placed beside them.

Slices are stacked into 8-bit columns with a clock driver in the middle, and you place a column as
a macro in your block. The slice geometry (bit pitch, rails, wells, clock spines and pins) is kept
in template/slice.toml, which every layout generator reads.

| cell | function | compared with | release |
|---|---|---|---|
| belas_tgff_1 | transmission-gate master-slave flip-flop (PowerPC 603 style) with two-phase CLK and CLKB | sg13g2_dfrbp_1 with RESET_B high | first |
| belas_clkdrv_W | column clock driver, takes CK and drives the CLK and CLKB spines | sg13g2_buf_4 | first |
| belas_clkdrvh_W | hardened column clock driver for the DICE columns | belas_clkdrv_W | first |
| belas_endcap_W, belas_tap_W | end-cap and tap slices | | first |
| belas_dicelat_1 | DICE latch, transparent while CLK is high | sg13g2_dlhq_1 | first |
| belas_diceff_1 | DICE master-slave flip-flop | sg13g2_dfrbp_1 | first |
| belas_col8_tgff, belas_col8_dicelat, belas_col8_diceff | 8-bit columns built by the tiler | eight kit cells | first |
| belas_col8x2_tgff | two TG columns abutted left to right, for the abutment DRC | | first |
| belas_dp8 | demo block with two columns placed as macros among sg13g2_stdcell logic | | first |
| belas_c2msff_1 | C2MOS master-slave flip-flop | sg13g2_dfrbp_1 | later |
| belas_sabff_1 | sense-amplifier flip-flop with the symmetric push-pull second stage | sg13g2_dfrbp_1 | later |
| belas_hlff_1 | hybrid latch flip-flop, pulsed, single-phase CLK | sg13g2_dfrbp_1 | later |
| belas_detglm_1 | dual-edge transmission-gate latch-mux | sg13g2_dfrbp_1 | later |
| belas_dicesabff_1 | SAbFF with a DICE latch as its second stage | sg13g2_dfrbp_1 | later |

W is the column width in sites (belas_clkdrv_20 serves 20-site columns).

The column is strapped on Metal4. The VDD and VSS straps lie on two reserved tracks of each width,
and every slice brings CLK to its gates on a Metal2 row over the VSS rail and CLKB on a row over the
VDD rail. Each strap therefore lies on the side of the slice away from the spine whose row crosses
its rail, so that its via stack never lands in a clock row. template/slice.toml gives the tracks,
and its reader refuses a strap on the wrong side.

## Columns

belas.tiler builds a column from the list of slices in its cell.toml, bottom to top. belas_col8_tgff
is an end-cap, bits 0 to 3, belas_clkdrv_20, bits 4 to 7 and an end-cap, so the driver sits in the
middle and each spine runs four bits from it. Every slice is drawn with VSS at its bottom. The tiler
places a slice by its slot, the number of pitches below it counted from the top of the bottom
end-cap: R0 in an even slot and MX in an odd one, so that neighbours share a rail. A slice of an even
number of pitches has VSS at both ends and fits only an even slot, and a column must have an even
number of pitches so that both end-caps meet VSS. The tiler refuses a list that breaks either rule,
a list without an end-cap at each end, a slice that it does not know and a slice of another width.

| slice | height | contents |
|---|---|---|
| belas_tgff_1 | 1 pitch | one bit |
| belas_clkdrv_20 | 2 pitches | CK to the CLK and CLKB spines |
| belas_tap_20 | 2 pitches | dense well and substrate ties, spines fed through |
| belas_endcap_20 | 1.68 um | substrate tie on the column's outer VSS rail |

The tiler runs the VDD and VSS straps on Metal4 over the whole column on the template's strap
tracks, with a Via1, Via2 and Via3 stack on every rail of their net, and gives the column its pins:
Di and Qi of bit i on the pin track at the left and right edges, CK at the driver's left edge, and
the straps as VDD and VSS. It writes the column's schematic from the same list, with each slice's
own subcircuit and one instance of it for every slot, so that LVS compares the drawn column with a
netlist that no layout step has touched.

| port | direction | layer | notes |
|---|---|---|---|
| D0 to D7 | input | Metal3 | left edge, bit i |
| CK | input | Metal3 | left edge of the clock driver |
| Q0 to Q7 | output | Metal3 | right edge, bit i |
| VDD, VSS | power, ground | Metal4 | straps over the whole column |

The clock driver sees the two spines of eight bits as its load. The skew between the 50 % points of
CLK and CLKB at the far bits (0 and 7) must not exceed 20 ps at either CK edge, which is a fifth of
the 100 ps ramp of the bench conditions, so that the two phases still cross inside the clock edge
that the slices were characterised with. The 20 to 80 % slew of each spine at the far bits must not
exceed 100 ps, which keeps every bit's clock edge inside the clock slews of the slice tables. Both
are measured on the extracted column with CK driven as in the bench conditions.

End-cap and tap slices hold no devices and drive no output. They have a layout, a LEF, a schematic
with their ports only and a Verilog module without logic, and no Liberty, because they have nothing
to time. The spines pass through the tap, which must add no more than 2 fF to either of them, less
than a third of what one bit's clock pin adds, so that a tap costs the driver less than a bit. The
tap bench measures it as the charge that each spine's source delivers over its swing, with CLK and
CLKB ramped together. The kit's KLayout LVS drops a circuit that has no devices, so `make
lvs-klayout` compares their labelled metal nets with the schematic's ports instead, and signoff's
own LVS compares them as it does every cell.

## Corners

The corners are locked in signoff/belas.limits.toml, which CI runs, and
signoff/belas_corners.limits.toml, which `make corners` runs. The project may tighten these
files but never loosens them.

| corner | process | supply | temperature | run by |
|---|---|---|---|---|
| tt_1p20V_27C | tt | 1.20 V | 27 C | CI |
| ss_1p08V_125C | ss | 1.08 V | 125 C | CI |
| ff_1p32V_m40C | ff | 1.32 V | -40 C | `make corners` |
| ss_1p08V_m40C | ss | 1.08 V | -40 C | `make corners` |
| ss_1p08V_150C | ss | 1.08 V | 150 C | `make corners` |

The limits files pair the ss corners with the wcs resistor and capacitor corner and
ff_1p32V_m40C with bcs.

The bench corners are listed once, in signoff/corners.toml. `make corners` characterises every
cell at each corner of that list, and signoff/belas_corners.toml includes it, so the benches run at
the same corners. `make check` fails and names the corner when the list lacks a corner of this table
or holds one that the table does not give.

tt_1p20V_27C is the nominal corner. ss_1p08V_125C is the slow end at the usual upper temperature,
which normally sets setup and delay. These two are run in CI, and the other three are left to
`make corners` to keep CI within its time budget. Hold is tightest at ff_1p32V_m40C, which has the
fastest devices.

ss_1p08V_m40C is run because of temperature inversion. At the low supply the gate overdrive is
small, and the rise of the threshold voltage as the die cools outweighs the gain in mobility. A slow
cell can then be slower cold than hot, so the slow corner at the low supply is also run cold.

ss_1p08V_150C is the hot corner. The controller can be mounted on a motor and its power
electronics, and the ambient there reaches the top of the range that automotive parts call
grade 0.

### Model validity at the hot corner

The kit states no temperature range for its MOS models that reaches the hot corner. The headers of
its low-voltage MOS model files, in the comment block headed "Low Voltage (lv) MOS Transistors"
(PSP 103.6), give the extraction temperature and a geometric range only:

    * Nom. Temperature  (TNOM):             27 grd C
    * Meas. Temperature (TEMP):             27 grd C
    * Valid range for model:                L = (0.13 - 10)um
    *                                       W = (0.15 - 10)um

The only range that covers the MOS devices is in "SG13G2 Process Specification", section
"Process Control":

> Electrical measurements are typically performed at T0 = 27°C (300K). Coefficients describing
> the temperature behavior of parameters are extracted for the temperature range -40°C < T < 125°C.

Note that this sentence is about the process-control parameters, not the simulation models. The
kit's diode model headers give the same range ("Temperature range: -40°C ... +125°C"). The
documented range stops below the hot corner, so every figure at ss_1p08V_150C is marked
"extrapolated".

## Bench conditions

The benches follow the survey's "Simulation Conditions" slide, ported to this kit.

| item | condition |
|---|---|
| load | Q drives 14 sg13g2_inv_1 taken from their extracted netlist |
| data and clock | ideal linear ramps of 100 ps from 0 to 100 % |
| clock frequency | 500 MHz, or 250 MHz for belas_detglm_1 to keep the same data rate |
| CLKB | the ideal complement of CLK for slices |
| columns | driven through their own belas_clkdrv_W and measured on bits 0, 3 and 7 |
| supply and temperature | those of the corner |

Kit cells run in the same decks. For context, the survey's process ran at VDD = 1.8 V nominal and
the same nominal temperature as tt_1p20V_27C, with a fan-out-of-4 delay of 75 ps and transistor
widths from 0.36 um to 10 um. Its load was the same number of minimal inverters of that process.

`python3 -m belas.bench.decks` reads the load and ramp rows of this table and refuses every deck
under benches/ in which a Q drives another load or a clock or data source ramps in another time.
Each deck is checked with the files that its bench writes beside it (the cell instances, data
sources and strikes) for every cell that cell.toml marks for that bench. A current source whose
name begins with istrike is a particle strike and no load. A voltage source whose name begins with
vglitch is a false pulse on one clock copy. It must lie in series with a grounded clock source, run
from 0 V to one supply away and back, and reach clock inputs alone, and its edges are not held to
the ramp. The check reads the upset bench with every node struck at the cap and with every pulse of
the split-spine case. belas.bench.dq, belas.bench.power, belas.bench.upset and
belas.bench.column run the same check before they simulate, so a bench that you start on a wrong
deck stops before its first run.

## Timing

The D-Q bench steps the offset of D before the clock edge towards and past that edge, once for a
rising and once for a falling D. The terms follow the survey's "Timing Characteristics" slide.

| term | definition |
|---|---|
| D-Q | the data-to-clock offset plus Clk-Q |
| minimum D-Q | the minimum of D-Q over the offset, found by a golden-section search for each data edge. The worse edge is the cell's figure |
| optimal setup | the latest offset whose D-Q lies within 1 ps of the minimum |
| hold | the last offset after the edge at which Q still settles to the right rail and Clk-Q stays near its unstressed value, both within 10 % |
| Liberty setup and hold | the offsets at which Clk-Q has grown by 10 % over its unstressed value, measured at the lightest load of the delay table, so that signoff's arcs check finds the cell working at the stated value and disturbed 30 % short of it |
| FO4 | the fan-out-of-4 delay of sg13g2_inv_1, measured in the same run. Every delay is also given in FO4 units |

The optimal setup is taken at the latest offset near the minimum because a transparent latch or a
pulsed flip-flop has a flat D-Q curve, on which the position of the minimum is arbitrary.
belas_hlff_1 is measured from the end of its pulse.

A latch is swept against the closing edge of its gate. Minimum D-Q and optimal setup count from
that edge and hold after it. Its Clk-Q is taken from the opening edge with D set 1800 ps before the
closing edge, which is while the gate is low, so Q moves when the gate opens.

Liberty setup and hold are not taken at the point where capture fails. Close to that point Clk-Q
grows steeply, while the delay tables give the unstressed value, so a path that meets setup at the
next register on paper could arrive late in silicon. Taking the constraints at 10 % growth keeps the
delay tables true for data that meets them. The push-out in picoseconds hardly changes with the
load, so as a fraction of Clk-Q it is largest at the lightest load. The 10 % point is taken there,
and the delay tables are then no more than 10 % optimistic at any load.

### D-Q bench

benches/dq.sp holds the cell and the kit cell that its cell.toml names in `[bench] beside` side by
side (sg13g2_dfrbp_1 with RESET_B high beside belas_tgff_1), each with its own data source and 14
sg13g2_inv_1 on Q, under one clock of 2 ns period. belas.bench.dq writes both instances into the
deck's cells.sp, the cell's from the port order of its cell.toml and the kit cell's from its
extracted netlist, and refuses a cell whose extracted .subckt line gives another order. A first clock edge sets Q to the old value one period
before the measured edge. A five-stage chain of sg13g2_inv_1, each output loaded by four more,
gives FO4 at its middle stage as the mean of the rising and falling delays. belas.bench.dq searches
both cells in the same runs, and signoff runs it as the bench dq. A kit cell named with `--cell`
and `--kind` runs alone, in both slots of the deck, and only its own figures are printed.

| search | range | ends when | fails when |
|---|---|---|---|
| minimum D-Q, each data edge | offsets from -50 to 450 ps | the bracket is 1 ps wide, within 18 samples | the minimum lies at either end of the range, Q never switches, or 18 samples are used |
| optimal setup, each data edge | from the minimum's offset towards the edge | the bracket is 1 ps wide, within 12 steps | the ends do not differ, or 12 steps are used |
| hold, each data edge | second D change from 200 ps after to 200 ps before the edge, with D set 800 ps before it | the bracket is 1 ps wide, within 12 steps | the ends do not differ, or 12 steps are used |

A slow latch can still be writing at the closing edge when D leads it by 450 ps. Where a latch's
least D-Q lies at the early end of the sweep, or no offset of the sweep captures, the search
therefore runs again from -50 ps to a quarter period plus one ramp, which is 600 ps at the 2 ns
period. The Clk-Q measures see Q only from a quarter period before the sampling edge, so the sweep
goes no further. The wide sweep is never the first, because on it the D-Q of sg13g2_dlhq_1 has a
second, higher minimum in which the golden search can settle. Where both ends of a latch's hold bracket hold, the bracket moves 400 ps
earlier, at most twice, which reaches the opening edge.

A sample captures when Q lies within 10 % of the new rail 950 ps after the edge. The wait is that
long because the rising Q of sg13g2_dfrbp_1 reaches only 0.89 V of 1.08 V by 650 ps at
ss_1p08V_125C. The figure of each cell is the worse data edge for minimum D-Q, setup and hold.

### Latch anchor

sg13g2_dlhq_1 (transparent while GATE is high) is the kit's latch that belas_dicelat_1 is set
beside. Its figures come from the D-Q and power benches with the cell alone and 14 sg13g2_inv_1 on
Q, timed against the closing edge of GATE.

| corner | minimum D-Q (ps) | Clk-Q (ps) | setup (ps) | hold (ps) | P_TOT, random (uW) |
|---|---|---|---|---|---|
| tt_1p20V_27C | 279.8 | 269.2 | 152.0 | -27.3 | 24.61 |
| ss_1p08V_125C | 423.7 | 413.6 | 262.8 | -44.5 | 19.65 |

The figures were written by `python3 -m belas.bench.dq --cell sg13g2_dlhq_1 --kind latch --corner
CORNER` and the same command of belas.bench.power on commit f2ee5d6, 2026-12-23. The worse data
edge is the rising one for minimum D-Q (246.7 ps falling at tt, 379.6 ps at ss). FO4 was 66.4 ps at
tt and 104.3 ps at ss.

### Liberty

belas.char writes build/lib/belas_CORNER.lib from its own runs on the extracted netlist. Delays are
taken between the 50 % points of input and output, and slews between 20 % and 80 %. The input is a
straight ramp from 0 to 100 %, so a slew s of the tables is a ramp of s / 0.6. CLKB is the ideal
complement of CLK. The CI grid has three clock slews (0.02, 0.06 and 0.24 ns) by three loads (0.002,
0.01 and 0.04 pF) for the delay tables, and two data slews by two clock slews (0.02 and 0.24 ns) for
setup and hold. Setup and hold are bisected to 2 ps in 8 steps at 0.002 pF. Where both ends of a
bracket give the same result, the bracket moves by its own width, at most twice, because a column's
hold at CK includes its clock driver's delay and a slow clock edge puts setup below zero.

A column is timed from CK with its clock driver inside, on a grid of two clock slews (0.02 and 0.24
ns) by two loads (0.002 and 0.04 pF) and two data slews by two clock slews for setup and hold,
because one column deck simulates eight bits and the driver. All bits race in the same deck, each
with its own data edge, and each bit's pins get their own tables. The clock driver is timed from CK
to CLK and CLKB at the three clock slews of the slices and at loads of 0.035, 0.07 and 0.14 pF,
which bracket the 70 fF of one spine of eight belas_tgff_1. End-cap and tap slices have no Liberty.

Every run clocks its start state in with one clock pulse before its measured edges, and fails if the
output is not at its start level when the pulse is over. An `.ic` on the output would set nothing
inside a cell whose output is buffered from its storage nodes, such as a DICE cell with a guard gate.

A latch such as belas_dicelat_1 is timed with CLK0 as its Liberty enable. CLK1 is driven on the same
ramp as CLK0 and both copies of CLKB on its complement, so the copies of a phase always move
together. A latch needs no clock pulse to write its start state. It starts from an `.ic` on the
storage nodes of its [[latch]] table instead, which alternate between the stored level and its
inverse in the order listed (x1 = x3 = Q). ngspice ignores an `.ic` on a node that does not exist,
so a run fails when the netlist does not name every storage node. The latch has the arcs of the
kit's sg13g2_dlhq_1: CLK0 to Q at the opening edge, D to Q while the latch is open, and setup and
hold of D against the falling CLK0 edge that closes it. The D to Q tables take the data slews on the
clock-slew axis. Setup is the offset at which D-Q, timed from the data edge, has grown by 10 % over
its value with D 1 ns before the closing edge. Q does not switch at the closing edge, so hold is the
offset after it from which Q keeps its level, ending within 10 % of its rail with no glitch beyond
10 % of the rail. A latch's leakage in each state of the walk is read from the operating point under
the `.ic` of its storage nodes with every input held still, because the inner nodes of the DICE
latch's guard gate and access stacks take microseconds to settle after an edge.

## Power and EDP

Power is split as on the survey's "Power Consumption" slide.

| figure | measured as |
|---|---|
| P_CLK | VDD times the charge that the CLK and CLKB sources deliver while they rise or stay high, divided by the measured time |
| P_D | the same for the data source |
| P_INT | VDD times the charge drawn from the cell's own VDD, which also charges the load, so the load's CV² is merged into it |
| P_TOT | the sum of the three |

The clock and data sources are ideal. An ideal source takes back on a falling edge the energy that
it gave on the rising edge, so the integral of v times i over a cycle is close to zero for a gate
load and would leave the clock load out of the total. A CMOS driver draws from its own supply only
while its output rises or stays high, and returns to ground the charge of a falling edge. P_CLK and
P_D therefore count the charge that each source delivers in those intervals. Charge that a source
takes back while it is high would flow back into the driver's supply, so it is subtracted. P_D with
D held high can therefore come out slightly negative. The clocked transmission gates of belas_tgff_1
pump about 0.15 fC a cycle from the cell's VDD into a data source that is held high, which gives
-0.09 uW at tt_1p20V_27C in the run of `make corners` that the power table of
cells/belas_tgff_1/datasheet.md names, and the same amount is found in P_INT.

### Power bench

benches/power.sp holds the cell and its kit cell with 14 sg13g2_inv_1 on each Q, as the D-Q bench
does. Each cell has its own supply, clock and data sources, and the inverters of both loads share a
third supply, so the draw of each cell stands alone. The clock runs at 500 MHz with ramps of 100 ps.
belas.bench.power writes the instances and the data sources for each pattern and runs them as the
bench power in signoff. A latch runs the same four patterns with the same split. D changes while
its gate is low, and it passes D on when the gate opens at the next rising edge.

| pattern | D at the successive rising edges |
|---|---|
| 0000 | always 0 |
| 1111 | always 1 |
| 0101 | a change at every edge |
| random | 32 bits from Python's random generator with seed 1, with exactly 16 of the 32 cycles capturing a change, counted around the cycle |

D changes 1.5 ns after a rising edge, so 500 ps before the next one. Two cycles that replay the
last two bits of the pattern come first, so that the measured cycles start from the state that the
repeated pattern would leave. The measured time is the pattern's length in whole cycles, starting
750 ps after the second rising edge, where the previous capture has settled. Q of each flip-flop is
checked against the pattern just before each following edge, and a run whose Q does not follow D
fails. A run also fails when a waveform is missing or not finite, when the clock sources deliver no
charge, or when a data source or a supply takes back more than 5 % of P_TOT, which points at a fault
of the bench.

EDP is P_TOT with the random pattern times the minimum D-Q, in fJ, as on the survey's "State
Element Performance Metrics" slide. The survey's "Transmission Gate MS Latch" slide checks the
definition, since 123.2 uW times 300 ps gives the 36.9 fJ it lists. The power bench runs the
golden-section search of the D-Q bench itself, so that its EDP does not depend on another bench. A
column counts its clock driver in P_INT, and per-bit figures divide the column's figure by its bit
count.

### Column power

benches/column_power.sp holds the column and eight sg13g2_dfrbp_1 clocked through one sg13g2_buf_4,
each with its own supply and clock source and 14 sg13g2_inv_1 on every Q. belas.bench.column runs it
twice, once with a random pattern for each bit (seeds 1 to 8, each with the properties of the power
bench's random pattern) and once with every D held low, and splits each column's power as above.
The second case is the clock's own cost, which a datapath register pays in every cycle in which its
data does not change.

The column's P_TOT per bit with D held low is split into three parts.

| part | taken as |
|---|---|
| bits' clock pins | P_CLK of the bit slice (belas_tgff_1) in the power bench with the 0000 pattern, at the same corner |
| spine wiring | the sum, over CLK and over CLKB, of the capacitors of the extracted column between that net and any other, times VDD squared times 500 MHz, divided by 8 |
| clock driver | P_TOT per bit with D held low less the other two parts |

A capacitor between CLK and CLKB is counted once on each net.

## Hardening

### Strike pulse

A particle strike is modelled as a double-exponential current into the struck node:

    I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr))

The pulse carries exactly the charge Q. The rise constant tr is 10 ps and the fall constant tf is
150 ps at every corner. A sensitivity study repeats the search at tt with (tr, tf) = (5 ps, 50 ps)
and (50 ps, 300 ps). A node at 1 is discharged, as when an n+ drain is hit, and a node at 0 is
charged, as when a p+ drain is hit.

Strike decks keep ngspice's default adaptive time step. The "Budgets" section of the BELAS
architecture gives a maximum step of 5 ps as 6 to 8 times slower for each run, and the searches
would then no longer fit the CI time budget. The default step alone does not follow the pulse.
ngspice's EXP source on s1 of belas_tgff_1 with a 100 ps print step delivered 5 % more charge than
asked for (tr = 10 ps, tf = 150 ps), and 23 % less for (5 ps, 50 ps), in the runs that
tests/test_upset_strike.py repeats. The bench therefore writes the pulse as a PWL current sampled
every tr/4 through its rise and at steps growing to tf/4 up to 10 tf, scaled so that it carries
exactly Q. ngspice stops at every corner of a PWL source, so the default step resolves the pulse.
Every run integrates the source's current from the strike to the judgement and fails where the
result is more than 2 % off Q.

### Critical charge

Qcrit is searched for every storage node listed in cells/CELL/cell.toml and for both stored values.
The upset bench clocks at 100 MHz and strikes 1 ns into the phase in which the struck latch holds,
which leaves more than 6 tf before the edge that ends that phase. The flip is judged on the struck
latch's output just before that edge, and the peak excursion of Q is recorded.

The search first strikes with the cap of 1000 fC and stops if the node holds. Such a node prints
`qcrit_fc = 1000` with `capped = 1`. Otherwise the search bisects to a resolution of 0.5 fC, over
0 to 100 fC for unhardened cells and below the cap for hardened ones. A node of an unhardened cell
that holds 100 fC has its bracket moved up by 100 fC at a time, up to the cap. Q of belas_tgff_1
drives the load of 14 sg13g2_inv_1 and holds more than 100 fC. The node's Qcrit is the least charge
seen to flip it, and a cell's figure is its weakest node over both stored values.
sg13g2_dfrbp_1 and sg13g2_dlhq_1 are searched the same way, on the storage nodes that
tests/cases/upset_kit_nodes.toml lists from their extracted netlists with a reason for each. The
latches of an own cell, the clock level at which each holds and the output that is judged are the
[[latch]] tables of its cell.toml.

A run fails, and so does the search, where the output is off both rails by more than 10 % of VDD
before the edge, where Q is not at D when the strike begins, or where the struck node is off both
rails at the strike. A node that flips with no strike fails as well.

The upset deck simulates a DICE cell together with belas_tgff_1 and prints qcrit_margin_fc, the
Qcrit of the weakest DICE node less that of belas_tgff_1's weakest node at the same corner. The
bound is given under Limits. Misses are listed in signoff/pending and in the datasheet.

### Edge sweep

The strike 1 ns into the hold phase finds nodes that do not recover. The edge sweep finds nodes that
recover too slowly and output glitches that the next register captures. Q of the struck cell drives
an opposite-phase follower (sg13g2_dlhq_1) that closes at the edge which ends the struck latch's
hold phase. The strike time steps in 100 ps from 1500 ps before that edge to 100 ps after it, at
the cap charge for hardened cells, and the sweep judges what the follower stores. Every hardened
cell is swept, latches included, and belas_tgff_1 is swept as the unhardened reference.

A single DICE node passes a strike straight to an output that it drives. Q and the inputs of a DICE
slave are therefore taken from two storage nodes of the same polarity through a guard gate (a
C-element) or an equivalent stage, and the slave of belas_diceff_1 is written from two separate
master nodes.

### Column strikes

A hardened column is struck at column level as well. Every node of its clock driver and its spines
is struck with D different from Q, because one false clock pulse overwrites every bit of the column,
and the result is held to the same margin.

A spine is one node of about 100 fF, so 1000 fC on it swings it past the rail whatever drives it.
DICE slices therefore take each clock phase on two spines (CLK0 and CLK1, CLKB0 and CLKB1), and
every access path of a DICE node passes two series devices, one gated by each copy, so that a pulse
on one copy opens no path. Splitting the nodes between the copies is not enough, because such a
latch can be written through the nodes on the struck copy. The two copies of a phase are a
sensitive pair and lie at least 2.0 um apart, edge to edge, on the tracks that template/slice.toml
gives. belas_clkdrvh_W drives the four spines from separate stages, so that no single driver node
reaches two of them.

The upset bench checks the series form on every slice with split spines. While a latch holds, D
turns to the other value 300 ps after the closing ramp, and 1 ns into the hold phase one clock copy
alone (CLK0, CLK1, CLKB0 or CLKB1) is pulsed to its other rail. The pulse stays there for 30, 100,
300 or 1000 ps between edges of 10 ps, as a struck spine would. Each copy, width and stored value
is one case. A case writes the cell where Q or any storage node of the latch differs, just before
the edge that ends the hold phase, from its level at the pulse. The bench prints the count of
such cases as spine_writes. A case fails where Q did not load, where the pulsed copy does not run
from rail to rail, or where Q or a storage node is off both rails.

### Sensitive-pair spacing

The pair bench strikes every pair of storage nodes of a hardened cell at once with the cap charge.
The pairs that flip are the cell's sensitive pairs, and they are written to cells/CELL/pairs.toml.
Both nodes of a pair belong to one latch and are struck at the same moment, at the time and with
the sense of the single-node strike, and Q is judged as for Qcrit. Nodes of two latches hold in
opposite phases, so they are not paired. `make pairs` runs the bench at both CI corners and writes
the union. Each [[pair]] gives its two nodes and the stored values at which Q flipped. The bench
fails where no pair flips, because every DICE cell has sensitive pairs.

The source/drain Activ of the two nodes of a sensitive pair must lie at least 2.0 um apart, edge to
edge, within one bit. The reason is charge sharing. A DICE cell recovers from an upset of one node
because its neighbours restore it, but a single particle strike can collect charge on two nearby
drains at once. If those two drains belong to a sensitive pair, the one strike flips both nodes and
defeats the redundancy.

## Block

belas_dp8 is the demo block. Its two columns are placed as macros among sg13g2_stdcell logic and
routed. A column's NWell and pSD reach 0.24 um past its boundary. In the review of the changed
architecture (R21 of doc/design_review.rst), kit cells placed 0, 0.48 or 0.96 um from a column
failed the kit's DRC (NWell width and spacing, pSD and Activ rules) and a gap of 1.44 um passed.
Keep 3 sites (1.44 um) free of other cells on each side of every column macro. The end-cap edges
at the top and bottom of a column are checked the same way, by the kit's DRC of a column beside a
kit row.

## Release

The first release is a milestone, not a tag. It holds the parts marked "first" in the cell table
and belas_dp8, and it is reached when no row of signoff/pending names a cell, check, fault, corner
or case of those parts. Rows of later cells may stand.

A release is tagged only when signoff/pending is empty and when `make corners` and the full pair
search have passed on that exact commit, with every rebuilt Liberty file and every pairs.toml equal
to the committed ones. Without the last condition a change of devices could be released with views
at -40 C and 150 C, and sensitive pairs, that were proven on the old cell.

## Limits

| figure | bound | corners |
|---|---|---|
| qcrit_margin_fc | >= 0 | every corner |
| spine_writes, cases of the split-spine pulse case that write the cell | 0 | every corner |
| Qcrit of belas_tgff_1's weakest storage node | <= 100 fC | every corner |
| minimum D-Q of belas_tgff_1 | <= 500 ps | every corner |
| optimal setup of belas_tgff_1 | <= 200 ps | every corner |
| hold of belas_tgff_1 | <= 0 ps | every corner |
| P_TOT of belas_tgff_1 with the random pattern | <= 30 uW | every corner |
| P_TOT of belas_tgff_1 with 0101 | <= 50 uW | every corner |
| EDP of belas_tgff_1 | <= 15 fJ | every corner |
| CLK to CLKB skew at the far bits of belas_col8_tgff | <= 20 ps | every corner |
| spine slew at the far bits of belas_col8_tgff, 20 to 80 % | <= 100 ps | every corner |
| load of belas_tap_20 on CLK and on CLKB | <= 2 fF | every corner |

Each bound applies at every corner. CI judges the rows at tt_1p20V_27C and ss_1p08V_125C, and `make
corners` judges them at all five.

The datapath is clocked at the 500 MHz of the power bench. A register may take at most a quarter of
the 2 ns cycle from D to Q, which leaves three quarters for the adder and the control logic, and at
most a tenth of the cycle as setup. Hold must not be positive, because a bit of a column is
written straight from the Q of a neighbouring register in a shift, with no logic between them, and
the column's own clock skew must not eat into a positive hold. The minimum D-Q of
sg13g2_dfrbp_1 less that of belas_tgff_1 is printed as dq_margin_ps beside these rows and bounds
nothing. The survey's figures are quoted for context only and set no bound.

belas_tgff_1 is the unhardened reference of every DICE margin, so its weakest node must upset within
the 0 to 100 fC search of unhardened cells. A figure above that would mean that the bench judged a
struck latch after D had written it again (finding R2 of the design review), and every DICE margin
would then be taken against a reference that is no reference. The Qcrit of belas_tgff_1's weakest
node less that of sg13g2_dfrbp_1 is printed as qcrit_kit_margin_fc beside this row and bounds
nothing.

A slice must draw no more than the kit's flip-flop that it replaces. sg13g2_dfrbp_1 draws 29.3 uW
with the random pattern and 45.4 uW with 0101 in the power bench at tt_1p20V_27C, in the run of
`make corners` that the power table of cells/belas_tgff_1/datasheet.md names, and the power bounds
round these up to 30 uW and 50 uW. The EDP bound is the product of the random-pattern bound and the
bound on the minimum D-Q (30 uW times 500 ps gives 15 fJ), so a slice that meets both also meets it.
The EDP of sg13g2_dfrbp_1 less that of belas_tgff_1 is printed as edp_margin_fj and bounds nothing.

A column should draw no more per bit than the kit column of the column bench, eight sg13g2_dfrbp_1
clocked through one sg13g2_buf_4. The kit column's P_TOT per bit less that of belas_col8_tgff is
printed as column_power_margin_random_uw with the random patterns and as column_power_margin_low_uw
with every D held low. Both are aims with a bound of 0 uW at every corner, so they are printed
beside the rows above and gate nothing.
