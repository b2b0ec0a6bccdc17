# wenfield-xtal build

SHELL := /bin/bash
ifndef PDK_ROOT
$(error set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := inverter_pair guard_ring rhigh_serpentine load_in load_out
SCHEMATICS := inverter_pair guard_ring rhigh_serpentine load_in load_out xtal32k tb_loop tb_negres tb_roots tb_steady tb_modes tb_rcmode tb_growth tb_crosscheck
CHECK_CELLS := $(CELLS)
RING_CELLS := inverter_pair
PYTHON ?= python3

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)

.PHONY: all layouts netlists signoff test characterise results clean

all: layouts netlists
	signoff run signoff/xtal32k.toml

layouts: $(GDS)

netlists: $(NETLISTS)

build/gds/%.gds: cells/%.tcl lib/xtal_lib.tcl scripts/magic_cell.sh scripts/resistor_layers.py
	scripts/magic_cell.sh $*

build/netlist/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $*

signoff: layouts netlists
	signoff run signoff/xtal32k.toml

test:
	$(PYTHON) tests/run.py

# Runs of the study that take too long for CI
characterise: layouts netlists
	$(PYTHON) benches/study/rest.py
	$(PYTHON) benches/study/steady_boards.py
	signoff extract signoff/xtal32k.toml rhigh_serpentine load_in load_out
	$(PYTHON) benches/study/extracted_resistors.py
	$(PYTHON) benches/study/startup_ramp.py

# Loop and modes benches at the crossings, outside CI
.PHONY: crossings
crossings: netlists
	$(PYTHON) benches/crossings.py

# Steady pulling with a 2.0 pF board at the corners of benches/pulling_corners.toml, outside CI
.PHONY: pulling-corners
pulling-corners: netlists
	$(PYTHON) benches/crossings.py --crossings benches/pulling_corners.toml --rows pulling --board 2p

# Table of results from the last sign-off report, kept with its input
REPORT := build/signoff/xtal32k
RESULTS_INPUT := tests/fixtures/signoff_report
results:
	mkdir -p $(RESULTS_INPUT)/spec
	cp $(REPORT)/report.json $(RESULTS_INPUT)/
	cp $(REPORT)/spec/values.csv $(REPORT)/spec/table.md $(RESULTS_INPUT)/spec/
	$(PYTHON) scripts/results_table.py $(RESULTS_INPUT)

clean:
	rm -rf build

include checks/checks.mk
