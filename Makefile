# cocshaper build

SHELL := bash
PYTHON ?= python3
LAYOUTS := build/layout/cdta_second.gds build/layout/cdta_third.gds
EXTRACTED := build/extracted/cdta_second.spice build/extracted/cdta_third.spice
NETLIST_DIR := build/netlist

SCHEMATICS := $(wildcard cells/*.sch)

.PHONY: netlists test clean
.DELETE_ON_ERROR:

# at most 4 xschem runs at once, whatever -j says
netlists:
	@mkdir -p $(NETLIST_DIR)
	@printf '%s\n' $(SCHEMATICS) | xargs -r -n 1 -P 4 cells/netlist.sh -o $(NETLIST_DIR)

$(NETLIST_DIR)/%.spice: cells/%.sch cells/netlist.sh
	cells/netlist.sh -o $(NETLIST_DIR) $<

test:
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# transconductor linear range at tt, one cell at a time
CELLS := bias_dac cdta_input cdta_second cdta_third output_stage baseline_holder
CELL_NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: linear-range pulse signoff check
linear-range: $(CELL_NETLISTS) $(EXTRACTED)
	benches/run_tt.sh benches/blocks/transconductor.spice build/linear_range
	grep '_idle_v = ' build/linear_range/run.log
	PYTHONPATH=python $(PYTHON) -m cocshaper.linear_range build/linear_range

# each stage's gain compression at its 500 fC peak, at the three corners
COMPRESSION_CORNERS := tt ss_cold ff_hot

.PHONY: compression
compression: $(CELL_NETLISTS) $(EXTRACTED)
	@for corner in $(COMPRESSION_CORNERS); do \
	    benches/run_corner.sh benches/blocks/compression.spice build/compression/$$corner $$corner || exit 1; \
	    echo "== $$corner"; \
	    grep '^compression_' build/compression/$$corner/run.log; \
	done

# idle supply current of each block at tt, and each block's share of a supply step at out
.PHONY: supply-split
supply-split: $(CELL_NETLISTS) $(EXTRACTED)
	benches/blocks/supply_split.sh build/supply_split

# the two drawn integrators extracted (capacitance only) by the sign-off command's own
# extractor, for the benches that run outside signoff
.PHONY: extracted
extracted: $(EXTRACTED)
$(EXTRACTED) &: $(LAYOUTS)
	signoff extract signoff/cocshaper.toml cdta_second cdta_third --out build/extract --to build/extracted

# main job: 100 fC and 500 fC at tt, with a plot of the pulse
pulse: $(CELL_NETLISTS) $(EXTRACTED)
	benches/run_tt.sh benches/plot/pulse_wave.spice build/pulse
	PYTHONPATH=python $(PYTHON) -m cocshaper.plot_pulse build/pulse build/pulse/pulse.png

# the sign-off run, whole; only SIGNOFF PASS is signed off
CONFIGS := signoff/cocshaper.toml signoff/cdta_second.toml signoff/cdta_third.toml

signoff: $(CELL_NETLISTS) layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the test command: build, sign-off run, own tests
check: netlists layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
	$(MAKE) rules
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# shortest bench of each block at the range crossings, outside CI
CROSSING_BENCHES ?= loop pulse startup integrator_second integrator_third
.PHONY: crossings
crossings: $(CELL_NETLISTS)
	benches/crossings/run.sh $(CROSSING_BENCHES)

# trim at 100 fC, then 5 and 500 fC at the chosen code, at 1.08 and 1.32 V and 27 C, outside CI
TRIM_SUPPLY_CORNERS := tt ss_cold ff_hot
.PHONY: trim-supply
trim-supply: $(CELL_NETLISTS) $(LAYOUTS)
	@for corner in $(TRIM_SUPPLY_CORNERS); do \
	    signoff sim signoff/cocshaper.toml trim --corner $$corner --at temp=27 --at vdd=1.08,1.32 \
	        --out build/trim_supply/$$corner > build/trim_supply.$$corner.log 2>&1 || true; \
	    [ $$(grep -c '^trim .*charge_peaking_us=' build/trim_supply.$$corner.log) -eq 2 ] \
	        || { cat build/trim_supply.$$corner.log; exit 1; }; \
	    grep '^trim ' build/trim_supply.$$corner.log; \
	done

# the kit's LU.b and wide-metal spacing rules, measured on each drawn block
.PHONY: rules
rules: $(LAYOUTS)
	PYTHONPATH=python $(PYTHON) -m cocshaper.ihp_rules $(LAYOUTS)

# the trim register's Icarus testbenches, outside signoff
.PHONY: logic
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic PYTHONPATH=python $(PYTHON) -m cocshaper.logic

# baseline offset from threshold mismatch, device by device, at tt
.PHONY: offset-sensitivity
offset-sensitivity: $(CELL_NETLISTS)
	PYTHONPATH=python $(PYTHON) -m cocshaper.offset_sensitivity

# drawn blocks: Magic places and wires each in its own scratch folder, where stale
# .mag files would be loaded and drawn over, so the folder starts empty
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/layout/cdta_second.gds build/layout/cdta_third.gds

# pictures of the drawn blocks for the datasheet, committed with this rule
.PHONY: layout-plots
layout-plots: $(LAYOUTS)
	$(PYTHON) layout/plot_layout.py build/layout/cdta_second.gds doc/cdta_second_layout.png 1600
	$(PYTHON) layout/plot_layout.py build/layout/cdta_third.gds doc/cdta_third_layout.png 1600

build/layout/cdta_second.gds: layout/cdta_second.tcl layout/add_extblock.py
	rm -rf $@ build/layout/cdta_second
	mkdir -p build/layout/cdta_second
	cd build/layout/cdta_second && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/cdta_second.tcl > magic.log 2>&1
	$(PYTHON) layout/add_extblock.py $@ $@

build/layout/cdta_third.gds: layout/cdta_third.tcl layout/add_extblock.py
	rm -rf $@ build/layout/cdta_third
	mkdir -p build/layout/cdta_third
	cd build/layout/cdta_third && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/cdta_third.tcl > magic.log 2>&1
	$(PYTHON) layout/add_extblock.py build/layout/cdta_third/cdta_third.gds $@

# trim register through the stock OpenROAD flow, routed figures at slow and fast
.PHONY: flow flow-plot
flow:
	PYTHONPATH=python $(PYTHON) -m cocshaper.flow

# picture of the routed register for the datasheet, committed with this rule
FLOW_GDS := build/flow/results/ihp-sg13g2/trim_reg/base/6_final.gds

flow-plot:
	test -f $(FLOW_GDS) || $(MAKE) flow
	$(PYTHON) layout/plot_layout.py $(FLOW_GDS) doc/trim_reg_layout.png 600

# datasheet figures from transistor runs, outside CI; the PNGs are committed with this rule
# The decks include $ROOT paths, which ngspice takes from the environment.
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_LINEARITY := $(PLOT_CORNERS:%=build/plots/linearity_%/run.log)
PLOT_FIGURES := doc/pulse_charges.png doc/peak_vs_charge.png doc/noise_spectrum.png

.PHONY: plots area
plots: $(PLOT_FIGURES)

build/plots/pulse/run.log: benches/plot/pulse_charges.spice $(CELL_NETLISTS) $(EXTRACTED)
	ROOT=$(CURDIR) benches/run_corner.sh $< $(@D) tt

build/plots/noise/run.log: benches/plot/noise_spectrum.spice benches/noise.spice $(CELL_NETLISTS) $(EXTRACTED)
	ROOT=$(CURDIR) benches/run_corner.sh $< $(@D) tt

build/plots/linearity_%/run.log: benches/linearity.spice $(CELL_NETLISTS) $(EXTRACTED)
	ROOT=$(CURDIR) benches/run_corner.sh $< $(@D) $*

doc/pulse_charges.png: build/plots/pulse/run.log python/cocshaper/plot_figures.py
	PYTHONPATH=python $(PYTHON) -m cocshaper.plot_figures pulse $(<D) $@

doc/peak_vs_charge.png: $(PLOT_LINEARITY) python/cocshaper/plot_figures.py python/cocshaper/inl.py
	PYTHONPATH=python $(PYTHON) -m cocshaper.plot_figures linearity $@ \
	    $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/linearity_$(corner))

doc/noise_spectrum.png: build/plots/noise/run.log python/cocshaper/plot_figures.py
	PYTHONPATH=python $(PYTHON) -m cocshaper.plot_figures noise $(<D) $@

# area of each block and of the channel, the undrawn blocks estimated from their devices
area: $(CELL_NETLISTS) $(LAYOUTS)
	PYTHONPATH=python $(PYTHON) -m cocshaper.area $(NETLIST_DIR) build/layout

# records too long for the sign-off run, made with the Verilog-A model; the model takes its
# parameters from the same block benches as the model bench, at each corner (and code)
.PHONY: model-records
MODEL_RECORDS := build/records/inl.csv build/records/codes.csv build/records/train.csv

model-records: $(MODEL_RECORDS) doc/peaking_vs_code.png

build/records/%.csv: model/cocshaper.va python/cocshaper/model.py python/cocshaper/records.py $(CELL_NETLISTS) $(EXTRACTED)
	PYTHONPATH=python $(PYTHON) -m cocshaper.records $* build/records

# the model's INL beside the transistors' on the linearity bench's nine charges, at the
# three corners, for the datasheet
.PHONY: model-inl
model-inl: build/records/inl_nine.csv

build/records/inl_nine.csv: $(PLOT_LINEARITY) benches/model/records_inl_nine.spice model/cocshaper.va \
		python/cocshaper/model.py python/cocshaper/records.py python/cocshaper/inl.py \
		$(CELL_NETLISTS) $(EXTRACTED)
	PYTHONPATH=python $(PYTHON) -m cocshaper.records inl_nine build/records

doc/peaking_vs_code.png: build/records/codes.csv python/cocshaper/plot_figures.py
	PYTHONPATH=python $(PYTHON) -m cocshaper.plot_figures codes $< $@

# saturation margin of every listed device at both extreme corners, idle and at the 500 fC peak
HEADROOM_CORNERS ?= ss_cold ff_hot
.PHONY: headroom
headroom: $(CELL_NETLISTS) $(EXTRACTED)
	PYTHONPATH=python $(PYTHON) -m cocshaper.headroom report build/headroom $(HEADROOM_CORNERS) | tee build/headroom/table.txt
