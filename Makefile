# BOLMON build and verification

CELLS := bolmon_ota bolmon_fbnet bolmon_bias bolmon_biasdist
BENCHES := transfer loop ota step noise startup headroom model
CONFIGS := $(wildcard signoff/*.toml)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/bolmon_core.spice
LAYOUT := build/layout/bolmon_core.gds
MODEL := build/model/bolmon.osdi

space := $(subst ,, )

.PHONY: all pydeps netlists layout model kelvin gdscheck fbnet benches crossings plots records offset300 test pytest signoff pending clean

all: pydeps netlists layout model benches

# Python packages that the measurement scripts, the GDS check and the tests import, installed where missing
PYTHON_PACKAGES := numpy scipy pytest klayout
pydeps:
	@python3 -c 'import numpy, scipy, pytest, klayout.db' 2>/dev/null || \
	  python3 -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES)

netlists: $(NETLISTS)

# xschem needs a user folder, and runs started together need their undo kept in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# the drawn core's schematic, for LVS: the core and the two cells that it holds
build/netlist/bolmon_core.spice: spice/bolmon_core.spice build/netlist/bolmon_ota.spice build/netlist/bolmon_fbnet.spice
	cat $^ | grep -v '^\.end$$' > $@

# the core's layout, drawn by its script with the kit's device generators
layout: $(LAYOUT)

$(LAYOUT): layout/bolmon_core.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	@grep -q '^drawn bolmon_core' $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }

# the Verilog-A model, for every simulation that signoff runs
model: $(MODEL)

$(MODEL): model/bolmon.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# wiring shared by the photocurrent and the sense taps, from the core's rc extraction
kelvin: netlists layout
	signoff extract signoff/bolmon_core.toml
	python3 tb/kelvin.py build/extracted/bolmon_core.spice

# checks of the built GDS that DRC and LVS can't make: rings tied, fill block, mirror channels, MIM plates
gdscheck: layout
	python3 layout/check_gds.py $(LAYOUT)

doc/layout.png: $(LAYOUT) doc/layout_plot.py
	$(PYTHON_EXE) doc/layout_plot.py $< $@

# the feedback array is typed out by its script
fbnet: build/gen/bolmon_fbnet.sch
	cp $< xschem/bolmon_fbnet.sch

build/gen/bolmon_fbnet.sch: xschem/bolmon_fbnet.py
	@mkdir -p $(@D)
	python3 $< > $@

# main benches at the typical corner, with the table of their rows; a missed row fails after the table
benches: netlists layout model
	@status=0; signoff sim signoff/bolmon.toml $(BENCHES) --corner tt || status=$$?; \
	cat build/signoff/bolmon.sim.$(subst $(space),+,$(BENCHES))/spec/table.md; exit $$status

# the benches at the eleven crossing corners of tb/crossings.toml, outside CI, then their table
# --at reaches every bench of a call, so the loop, whose own rows never take the sampling capacitor off at zero and
# full scale, gets a call of its own. Exit 1 of signoff sim is left to the table: --corner takes the place of every
# row's corners, so supply_current and function_typ, rows of tt alone, always miss here. A missed or void row fails
# the target once the table is written.
CROSSINGS := build/signoff/crossings
CROSSING_CORNERS = $(shell python3 -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("tb/crossings.toml", "rb"))["corner"]))')
CROSSING_BENCHES := ota step transfer startup headroom --samples 0
CROSSING_LOOP := loop --at range_sel=0,1 --at sampling=0,1 --at frac=0,0.5,1

# one signoff sim call into $(CROSSINGS)/NAME, its command atop its log
define crossing_call
command="signoff sim tb/crossings.toml $(2) --corner $(CROSSING_CORNERS) -j 3 --out $(CROSSINGS)/$(1)"; \
echo "$$command"; echo "$$command" > $(CROSSINGS)/$(1).log; \
$$command >> $(CROSSINGS)/$(1).log 2>&1; status=$$?; \
if [ $$status -gt 1 ]; then tail -n 5 $(CROSSINGS)/$(1).log; exit $$status; fi
endef

crossings: netlists layout model
	@rm -rf $(CROSSINGS) && mkdir -p $(CROSSINGS)
	@$(call crossing_call,benches,$(CROSSING_BENCHES))
	@$(call crossing_call,loop,$(CROSSING_LOOP))
	python3 tb/crossings.py tb/crossings.toml doc/crossings.rst $(CROSSINGS)/benches $(CROSSINGS)/loop

# the datasheet's curves: the step at every corner, the other benches at tt, the model at the slowest step's corner
# The mismatch samples are left out, since no curve shows them.
plots: netlists layout model doc/layout.png
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install matplotlib
	signoff sim signoff/bolmon.toml step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	signoff sim signoff/bolmon.toml transfer loop noise --corner tt --samples 0
	-corner=$$(python3 doc/plots.py --slowest) && signoff sim signoff/bolmon.toml model --corner $$corner
	python3 doc/plots.py

# long records on the model, fitted at tt and at the slowest corner; the table is written even when a record
# misses, and the target fails after it
RECORD_CORNERS := tt,ss_cold
records: netlists layout model
	-signoff sim signoff/bolmon.toml model --corner $(RECORD_CORNERS)
	python3 tb/records.py build/signoff/bolmon.sim.model/spec/model doc/records.rst --corners $(RECORD_CORNERS)

# the offset sigma over 300 mismatch draws of the extraction at tt, outside CI, since the row's 40 draws give a
# rough figure; the table is printed even when a row misses, and the target fails after it
OFFSET_RUN := build/signoff/offset300
offset300: netlists layout model
	@status=0; signoff sim signoff/bolmon.toml transfer --corner tt --samples 300 -j 3 --out $(OFFSET_RUN) || status=$$?; \
	grep -i 'offset sigma' $(OFFSET_RUN)/spec/table.md || status=1; exit $$status

test: pydeps pytest kelvin signoff pending

pytest: pydeps
	python3 -m pytest -q tests

signoff: netlists layout model build/gen/bolmon_fbnet.sch
	@set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
