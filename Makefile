CELLS := level_shifter sampling_network interpolating_amp trim_dac comparator
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
XSCHEMRC := xschem/xschemrc
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

NETLISTS := $(CELLS:%=build/%.spice)
VECTORS := build/vectors/patterns.vec build/vectors/idle.vec build/vectors/levels.vec build/vectors/span.vec
LAYOUTS := build/layout/trim_dac.mag build/layout/sampling_network.mag build/layout/interpolating_amp.mag \
    build/drawn/interpolating_amp.spice

.PHONY: all deps netlists layout rtl vectors typical test pytest signoff skew blocks crossed budget flow plots clean

all: deps netlists layout rtl vectors

# Python packages of the measurement code and tests
deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || \
	    $(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs started together share an undo store on disk
build/%.spice: xschem/%.sch $(XSCHEMRC) | build
	mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build -N $*.spice $<
	test -s $@ && grep -q '^\.subckt $* ' $@

layout: $(LAYOUTS)

# A drawn block's schematic for LVS, without the wire estimates that its layout replaces
build/drawn/%.spice: build/%.spice
	mkdir -p build/drawn
	grep -v '^CW_' $< > $@

# Magic falls back to its prompt after a Tcl error, so its input is closed and the cell it
# saves last is checked
build/layout/%.mag: layout/%.tcl | build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

rtl: build/rtl/channel_ctrl.vvp

build/rtl/channel_ctrl.vvp: rtl/channel_ctrl.sv tb/channel_ctrl_cosim.sv | build
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

vectors: $(VECTORS)

build/vectors/%.vec: benches/line_vectors.py | build
	mkdir -p build/vectors
	$(PYTHON) benches/line_vectors.py $* $@


build:
	mkdir -p build

# the main job: the whole channel at the typical corner
typical: all
	signoff sim signoff/camstair.toml patterns --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the verdict is each run's last line
signoff: all
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    signoff run $$config | tee build/$$(basename $$config .toml).verdict || status=1; \
	    tail -n 1 build/$$(basename $$config .toml).verdict | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# qck 3 ns early and late against the count and the ramp, patterns at tt
skew: all
	mkdir -p build/skew
	for shift in early:-3 late:3; do \
	    name=$${shift%%:*}; ns=$${shift#*:}; \
	    $(PYTHON) benches/line_vectors.py patterns build/skew/patterns_$$name.vec --qck-skew-ns $$ns; \
	    sed "s|build/vectors/patterns.vec|build/skew/patterns_$$name.vec|" benches/patterns.sp \
	        > build/skew/patterns_$$name.sp; \
	    sed "s|^deck = \"benches/patterns.sp\"|deck = \"build/skew/patterns_$$name.sp\"|" \
	        signoff/camstair.toml > build/skew/skew_$$name.toml; \
	    signoff sim build/skew/skew_$$name.toml patterns --corner tt || exit 1; \
	done

# every block deck at every corner; a bench's corners run one after another because they
# share one run folder
BLOCK_BENCHES := level_shifter sampling_network amp_dc amp_slew amp_loop amp_kick trim_dac comparator
CORNERS := tt ss_hot ss_cold ff_hot ff_cold

blocks: all
	mkdir -p build/blocks
	printf '%s\n' $(BLOCK_BENCHES) | xargs -P 4 -I{} sh -c \
	    'for corner in $(CORNERS); do signoff sim benches/blocks/blocks.toml {} --corner $$corner; done \
	    > build/blocks/{}.log 2>&1'
	grep -h '^[a-z_]* [a-z_]*: ' build/blocks/*.log

# block decks at the crossings of benches/blocks/crossed.toml, two runs at a time; each line
# is a bench and its crossings, longest bench first
CROSSINGS := ss_cold_split ff_hot_split fs_hot_split fs_cold_split sf_hot_split sf_cold_split \
    ss_hot_rclow ff_cold_rchigh
CROSSED_BENCHES := sampling_network amp_dc amp_kick level_shifter comparator amp_loop amp_slew trim_dac

# cap high only lowers the pedestal and droop of the locked ff_cold, so the longest deck skips it
CROSSED_sampling_network := $(filter-out ff_cold_rchigh,$(CROSSINGS))

crossed: all
	mkdir -p build/crossed
	@status=0; printf '%s\n' $(foreach bench,$(CROSSED_BENCHES),"$(bench) $(or $(CROSSED_$(bench)),$(CROSSINGS))") | \
	    xargs -P 2 -L 1 sh -c 'failed=0; for corner in "$$@"; do \
	        signoff sim benches/blocks/crossed.toml $$0 --corner $$corner || failed=1; done \
	        > build/crossed/$$0.log 2>&1; exit $$failed' || status=1; \
	grep -h '^[a-z_]* [a-z_]*: ' build/crossed/*.log; exit $$status

# each amplifier device's share of the N-to-P offset difference, on the drawn blocks and on
# their schematics, at one corner; the tables are build/budget/*/spec/mismatch_budget/*/budget.md
BUDGET_CORNER ?= ff_cold

budget: all
	mkdir -p build/budget
	signoff sim benches/blocks/budget.toml mismatch_budget --corner $(BUDGET_CORNER) --out build/budget/drawn
	signoff sim benches/blocks/budget.toml mismatch_budget --corner $(BUDGET_CORNER) --schematic \
	    --out build/budget/schematic

# channel_ctrl through the stock OpenROAD flow, in build/flow
flow: | build
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) flow/run_flow.py

# datasheet curves from the last whole sign-off run
plots:
	$(PYTHON) -m pip install --no-cache-dir -q --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) doc/plots.py build/signoff/camstair doc/plots

clean:
	rm -rf build
