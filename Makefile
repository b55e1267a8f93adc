# globalsearch: netlists and bench stimuli, built from source into build/

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
NETLIST_DIR := $(BUILD)/xschem

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(NETLIST_DIR)/%.spice,$(SCHEMATICS))
STIMULI := $(BUILD)/stimulus/search.inc $(BUILD)/stimulus/cutoff.inc $(BUILD)/stimulus/retention.inc $(BUILD)/stimulus/read.inc
CASES := $(wildcard tests/cases/*.txt)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_DIR := $(BUILD)/layout
LAYOUTS := $(LAYOUT_DIR)/match_row.gds $(LAYOUT_DIR)/replica_row.gds

.PHONY: all netlists stimuli layout unit signoff test clean

all: netlists stimuli layout $(BUILD)/split/globalsearch.sp

netlists: $(NETLISTS)

stimuli: $(STIMULI)

# xschem keeps its state in HOME/.xschem, so it gets a private HOME under build/
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETLIST_DIR) $(BUILD)/home/.xschem
	PDK=ihp-sg13g2 HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(NETLIST_DIR)) -N $*.spice $< > $(BUILD)/xschem_$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; cat $(BUILD)/xschem_$*.log; rm -f $@; exit 1; }
	@! grep -E -i 'symbol not found|error' $(BUILD)/xschem_$*.log || { rm -f $@; exit 1; }

# both slices from one Magic script
layout: layout/slices.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUTS)
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/slices.tcl > $(BUILD)/magic_layout.log 2>&1
	@for gds in $(LAYOUTS); do test -s $$gds || { echo "magic wrote no $$gds"; tail -20 $(BUILD)/magic_layout.log; exit 1; }; done

$(BUILD)/stimulus/%.inc: benches/stimulus.py model/ternary.py $(CASES)
	$(PYTHON) benches/stimulus.py $* $(BUILD)/stimulus/$*

# the macro levels with one VDD net per block group, for the energy split
$(BUILD)/split/globalsearch.sp: benches/supplies.py spice/globalsearch.sp
	$(PYTHON) benches/supplies.py spice/globalsearch.sp $@

unit:
	$(PYTHON) -m unittest discover -s tests/unit -t . -v

# every configuration whole; the last line of each run is its verdict, and
# signoff exits non-zero on SIGNOFF FAIL or ERROR
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

clean:
	rm -rf $(BUILD)

# model records, too long for CI; each runs the model bench through signoff sim
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
MODEL_RUNS := $(BUILD)/model
RETENTION_CORNERS := ff_hot
RETENTION_AT := temp=0,27,85 vdd=1.08,1.2,1.32

.PHONY: model-parameters model-margin model-retention model-energy

model-parameters: netlists
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim signoff/globalsearch.toml model --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; \
	done
	$(PYTHON) model/parameters.py $(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner)/parameters.json)

model-margin: model/parameters.json
	@mkdir -p $(MODEL_RUNS)
	$(PYTHON) model/records.py margin | tee $(MODEL_RUNS)/margin.txt

model-energy: model/parameters.json
	@mkdir -p $(MODEL_RUNS)
	$(PYTHON) model/records.py energy | tee $(MODEL_RUNS)/energy.txt

model-retention: netlists
	@for corner in $(RETENTION_CORNERS); do for at in $(RETENTION_AT); do \
	  signoff sim signoff/globalsearch.toml model --corner $$corner --at $$at --out $(MODEL_RUNS)/retention/$$corner-$$at || exit 1; \
	done; done
	$(PYTHON) model/records.py retention $$(find $(MODEL_RUNS)/retention -name parameters.json | sort) | tee $(MODEL_RUNS)/retention.txt
