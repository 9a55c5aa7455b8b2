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
