# cocshaper build

SHELL := bash
PYTHON ?= python3
NETLIST_DIR := build/netlist

SCHEMATICS := $(wildcard cells/*.sch)
SOURCES := $(wildcard cells/src/*.spice)

.PHONY: netlists schematics test clean
.DELETE_ON_ERROR:

# at most 4 xschem runs at once, whatever -j says
netlists:
	@mkdir -p $(NETLIST_DIR)
	@printf '%s\n' $(SCHEMATICS) | xargs -r -n 1 -P 4 cells/netlist.sh -o $(NETLIST_DIR)

$(NETLIST_DIR)/%.spice: cells/%.sch cells/src/%.spice cells/netlist.sh
	cells/netlist.sh -o $(NETLIST_DIR) $<

schematics:
	$(PYTHON) cells/gen_schematics.py $(SOURCES)

test:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# transconductor linear range at tt, one cell at a time
LINEAR_RANGE_DIR := build/linear_range
LINEAR_RANGE_CELLS := bias_dac cdta_input cdta_second cdta_third output_stage
NGSPICE_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: linear-range
linear-range: $(LINEAR_RANGE_CELLS:%=$(NETLIST_DIR)/%.spice)
	@[[ -n "$(PDK_ROOT)" ]] || { echo "linear-range: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(LINEAR_RANGE_DIR)
	mkdir -p $(LINEAR_RANGE_DIR)
	printf '%s\n' \
	    '.lib $(NGSPICE_DIR)/models/cornerMOSlv.lib mos_tt' \
	    '.lib $(NGSPICE_DIR)/models/cornerRES.lib res_typ' \
	    '.lib $(NGSPICE_DIR)/models/cornerCAP.lib cap_typ' \
	    '.option method=gear reltol=1e-4' \
	    '.param vdd=1.2' > $(LINEAR_RANGE_DIR)/header.spice
	printf '%s\n' '* cocshaper transconductor linear range' \
	    '.include $(CURDIR)/$(LINEAR_RANGE_DIR)/header.spice' \
	    $(LINEAR_RANGE_CELLS:%='.include $(CURDIR)/$(NETLIST_DIR)/%.spice') \
	    '.include $(CURDIR)/spice/cocshaper.spice' \
	    '.include $(CURDIR)/benches/blocks/transconductor.spice' \
	    '.end' > $(LINEAR_RANGE_DIR)/run.spice
	cp $(NGSPICE_DIR)/.spiceinit $(LINEAR_RANGE_DIR)/
# ngspice exits 0 after an aborted analysis, so its log is checked as well
	cd $(LINEAR_RANGE_DIR) && { PDK=ihp-sg13g2 ngspice -b run.spice > run.log 2>&1 && \
	    ! grep -q -i -e '^error' -e 'aborted' run.log; } || \
	    { grep -i -B 2 -e '^error' -e 'aborted' run.log >&2 || tail -n 20 run.log >&2; exit 1; }
	grep '_idle_v = ' $(LINEAR_RANGE_DIR)/run.log
	PYTHONPATH=python $(PYTHON) -m cocshaper.linear_range $(LINEAR_RANGE_DIR)
