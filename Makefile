# BELAS build and sign-off

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
PYTHON_EXE ?= $(PYTHON)
CELLS := belas_tgff_1
CHECK_LIMIT_S := 3600

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/netlist/%.lvs.spice)
LEFS := $(CELLS:%=build/lef/%.lef)

.PHONY: all netlist gds lvs-klayout lef views signoff check check-stages test pending \
        corners study block clean

all: views signoff

# schematic netlists, simulation and LVS forms
netlist: $(NETLISTS)
.SECONDEXPANSION:
build/netlist/%.spice build/netlist/%.lvs.spice: cells/$$*/$$*.sch cells/$$*/cell.toml belas/netlist.py
	$(PYTHON) -m belas.netlist $*

# layouts
gds: $(GDS)
build/gds/%.gds: cells/$$*/layout.py template/slice.toml belas/layout.py belas/template.py belas/kit.py
	$(PYTHON_EXE) cells/$*/layout.py

# the kit's KLayout LVS against the LVS netlist
lvs-klayout: $(CELLS:%=lvs-klayout-%)
lvs-klayout-%: build/gds/%.gds build/netlist/%.lvs.spice
	$(PYTHON) -m belas.lvs $*

# block LEF from the layout
lef: $(LEFS)
build/lef/%.lef: build/gds/%.gds cells/$$*/cell.toml belas/lef.py belas/kit.py template/slice.toml
	$(PYTHON) -m belas.lef $*

# copy built views into the committed places
views: lef
	@for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done

signoff: gds netlist
	signoff run signoff/belas.toml

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: gds netlist lef
	$(PYTHON) -m pytest -v -s tests

# everything CI runs, stopped after one hour
check:
	@timeout --foreground $(CHECK_LIMIT_S) $(MAKE) --no-print-directory check-stages; \
	status=$$?; if [ $$status -eq 124 ]; then echo "make check: stopped after $(CHECK_LIMIT_S) s"; fi; \
	exit $$status

check-stages:
	@scripts/stage "netlists, layouts, KLayout LVS, LEF" $(MAKE) --no-print-directory netlist gds lvs-klayout lef
	@scripts/stage "tests" $(MAKE) --no-print-directory test
	@scripts/stage "signoff run of the library" signoff run signoff/belas.toml
	@$(MAKE) --no-print-directory pending

corners study block:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
