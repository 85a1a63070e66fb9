# BELAS build and sign-off

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
PYTHON_EXE ?= $(PYTHON)
SLICES := belas_tgff_1 belas_dicelat_1 belas_clkdrv_20 belas_endcap_20 belas_tap_20
COLUMNS := belas_col8_tgff
CELLS := $(SLICES) $(COLUMNS)
# cells with logic, which the characteriser times
TIMED := belas_tgff_1 belas_dicelat_1 belas_clkdrv_20 belas_col8_tgff
# cells whose datasheets carry comparison tables
REPORTED := belas_tgff_1 belas_col8_tgff
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_dlhq_1 sg13g2_inv_1 sg13g2_buf_4
# hardened cells, whose sensitive pairs make pairs writes
HARDENED := belas_dicelat_1
CORNERS := tt_1p20V_27C ss_1p08V_125C
# Read the list only where it is used, so that a bad list stops make corners and nothing else.
BENCH_CORNERS = $(shell $(PYTHON) -m belas.corners --names)
CHECK_LIMIT_S := 3600

# Stage budgets on 2 cores, from the architecture's "Budgets". The tests have no stage there and
# take theirs from the 15 minutes between the 45-minute target and the one-hour limit.
BUDGET_BUILD_S := 300
BUDGET_CHAR_S := 900
BUDGET_TEST_S := 600
BUDGET_SIGNOFF_S := 900

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%.lvs.spice)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice) $(KIT_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/belas_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all netlist gds lvs-klayout lef extract char verilog views signoff check check-stages \
        test conditions pending report corners check-corners study study-driver pairs block spacing clean

all: views signoff

# schematic netlists, simulation and LVS forms
netlist: $(NETLISTS)
.SECONDEXPANSION:
build/netlist/%.spice build/netlist/%.lvs.spice: cells/$$*/$$*.sch cells/$$*/cell.toml belas/netlist.py
	$(PYTHON) -m belas.netlist $*

# columns, from the slice list of their cell.toml
$(COLUMNS:%=build/netlist/%.spice): build/netlist/%.spice: cells/%/cell.toml belas/tiler.py \
		$(SLICES:%=build/netlist/%.spice) $(SLICES:%=build/netlist/%.lvs.spice)
	$(PYTHON) -m belas.tiler $* --netlist
$(COLUMNS:%=build/netlist/%.lvs.spice): build/netlist/%.lvs.spice: build/netlist/%.spice
	@test -f $@
$(COLUMNS:%=build/gds/%.gds): build/gds/%.gds: cells/%/cell.toml belas/tiler.py template/slice.toml \
		$(SLICES:%=build/gds/%.gds)
	$(PYTHON_EXE) -m belas.tiler $*

# layouts
gds: $(GDS)
build/gds/%.gds: cells/$$*/layout.py template/slice.toml belas/layout.py belas/template.py belas/kit.py
	$(PYTHON_EXE) cells/$*/layout.py

# the kit's KLayout LVS against the LVS netlist
lvs-klayout: $(CELLS:%=lvs-klayout-%)
lvs-klayout-%: build/gds/%.gds build/netlist/%.lvs.spice
	$(PYTHON) -m belas.lvs $*

# sensitive-pair spacing of every cell with a pairs.toml, on a fresh KLayout LVS run
SPACED = $(patsubst cells/%/pairs.toml,%,$(wildcard cells/*/pairs.toml))
spacing: $(SPACED:%=lvs-klayout-%)
	@test -n "$(SPACED)" || { echo "make spacing: no cell has a pairs.toml"; exit 1; }
	$(PYTHON) -m belas.spacing $(SPACED)

# block LEF from the layout
lef: $(LEFS)
build/lef/%.lef: build/gds/%.gds cells/$$*/cell.toml belas/lef.py belas/kit.py template/slice.toml
	$(PYTHON) -m belas.lef $*

# netlists with parasitics, from signoff's own extraction, for every bench and the characteriser
extract: $(EXTRACTED)
$(EXTRACTED) &: $(GDS) $(NETLISTS) signoff/belas.toml
	signoff extract signoff/belas.toml $(CELLS) $(KIT_CELLS)

# Liberty at the CI corners
char: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(wildcard belas/char/*.py) belas/spice.py
	$(PYTHON) -m belas.char $(CORNERS:%=--corner %) $(TIMED:%=--cell %) --out build/lib

# Verilog with specify values from the tt Liberty
verilog: $(VERILOG)
build/verilog/%.v: build/lib/belas_tt_1p20V_27C.lib cells/$$*/cell.toml belas/verilog.py
	$(PYTHON) -m belas.verilog $* build/lib/belas_tt_1p20V_27C.lib

# copy built views into the committed places
views: lef char verilog
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	@for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	@mkdir -p lib && cp build/lib/belas_*.lib lib/

signoff: gds netlist lef char verilog
	signoff run signoff/belas.toml

# comparison tables of the datasheets from the last signoff run
report:
	@for cell in $(REPORTED); do $(PYTHON) -m belas.report $$cell || exit 1; done

# the specification's load and ramps in every bench deck
conditions:
	$(PYTHON) -m belas.bench.decks

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: gds netlist lef extract char verilog
	$(PYTHON) -m pytest -v -s tests

# everything CI runs, stopped after one hour
check:
	@start=$$(date +%s); \
	timeout --foreground $(CHECK_LIMIT_S) $(MAKE) --no-print-directory check-stages; \
	status=$$?; if [ $$status -eq 124 ]; then echo "make check: stopped after $(CHECK_LIMIT_S) s"; fi; \
	echo "make check: $$(( $$(date +%s) - start )) s of the $(CHECK_LIMIT_S) s limit, exit $$status"; \
	exit $$status

check-stages:
	@scripts/stage "netlists, layouts, KLayout LVS, LEF, extraction, bench conditions, pair spacing" \
		$(BUDGET_BUILD_S) $(MAKE) --no-print-directory netlist gds lvs-klayout lef extract conditions spacing
	@scripts/stage "characterisation at tt and ss, Verilog" $(BUDGET_CHAR_S) $(MAKE) --no-print-directory char verilog
	@scripts/stage "tests" $(BUDGET_TEST_S) $(MAKE) --no-print-directory test
	@scripts/stage "signoff run of the library, with its benches and faults" $(BUDGET_SIGNOFF_S) \
		signoff run signoff/belas.toml
	@$(MAKE) --no-print-directory pending

# Liberty and sign-off at every bench corner of signoff/corners.toml
corners: gds netlist lef extract
	@scripts/stage "bench corner list" 0 $(PYTHON) -m belas.corners
	@scripts/stage "characterisation at every bench corner" 0 \
		$(PYTHON) -m belas.char $(BENCH_CORNERS:%=--corner %) $(TIMED:%=--cell %) --out build/lib
	@scripts/stage "Verilog" 0 $(MAKE) --no-print-directory verilog
	@scripts/stage "signoff run at every bench corner" 0 signoff run signoff/belas_corners.toml

check-corners:
	$(PYTHON) -m belas.corners

# upset sensitivity to the strike pulse at tt, with each run's output kept under build/study
STUDY_PULSES := 10,150 5,50 50,300
study: extract
	@mkdir -p build/study
	@for pulse in $(STUDY_PULSES); do \
		name=upset_$$(echo $$pulse | tr , _); \
		scripts/stage "upset bench at tt_1p20V_27C, tr,tf = $$pulse ps" 0 \
			$(PYTHON) -m belas.bench.upset --cell belas_tgff_1 --corner tt_1p20V_27C --pulse $$pulse \
			--work build/study/$$name \
			> build/study/$$name.txt 2>&1; \
		status=$$?; grep -E '^(upset:|== stage)' build/study/$$name.txt; [ $$status -eq 0 ] || exit 1; \
	done
	@$(PYTHON) -m belas.report belas_tgff_1 --study
	@$(MAKE) --no-print-directory study-driver

# sizing sweep of the clock driver on its extracted column, into build/study/driver and the datasheet
STUDY_CORES := 4
study-driver: extract
	@mkdir -p build/study/driver
	@scripts/stage "sizing sweep of belas_clkdrv_20 on $(STUDY_CORES) cores" 0 \
		$(PYTHON_EXE) -m belas.study.driver --cores $(STUDY_CORES)
	@$(PYTHON) -m belas.study.driver --datasheet

# sensitive pairs of every hardened cell, the union over the CI corners, into cells/CELL/pairs.toml
pairs: extract
	@for cell in $(HARDENED); do \
		scripts/stage "pair bench of $$cell" 0 \
			$(PYTHON) -m belas.bench.pairs --cell $$cell $(CORNERS:%=--corner %) --write || exit 1; \
	done

block:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
