SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
PYTHON_EXE ?= python3
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PACKAGES := numpy scipy matplotlib pytest cocotb==2.1.0 klayout
TOOLS := ngspice xschem yosys iverilog vvp magic netgen openroad klayout signoff

.PHONY: all setup netlists layout test signoff loop loop-all plots rows rows-rst clean flow
all: setup netlists divider layout

# the tools of the machine, and the python packages that the project imports
setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "setup: $$tool is not on the path; the project needs it"; exit 1; }; done
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 kit under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "setup: no OpenROAD flow scripts under FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "setup: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory when several start at once
build/xschem/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; cat $@.log; exit 1; }

# the drawn blocks, each from the kit's device generators and the wires that its script states
DRAWN := ring_core pfd cp_track cp_acq
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds build/layout/$(cell)/$(cell).pex.spice)

# each drawn block in its own folder: magic draws it from layout/CELL.tcl, checks its own rules and
# writes the GDS; the benches simulate the extraction, fingers joined, capacitance to every named net
define drawn
build/layout/$(1)/$(1).gds: layout/$(1).tcl layout/primitives.tcl layout/write.tcl layout/markers.py build/xschem/$(1).spice
	@rm -rf $$(@D) && mkdir -p $$(@D)
	cd $$(@D) && CELL=$(1) magic -dnull -noconsole -rcfile $$(MAGICRC) ../../../layout/write.tcl > magic.log 2>&1
	@grep -q '^drc errors 0$$$$' $$(@D)/magic.log || { tail -20 $$(@D)/magic.log; exit 1; }
	$$(PYTHON_EXE) layout/markers.py $$@ build/xschem/$(1).spice

build/layout/$(1)/$(1).pex.spice: build/layout/$(1)/$(1).gds layout/extract.tcl layout/merge.py build/xschem/$(1).spice
	@rm -rf $$(@D)/pex && mkdir -p $$(@D)/pex
	cd $$(@D)/pex && CELL=$(1) magic -dnull -noconsole -rcfile $$(MAGICRC) ../../../../layout/extract.tcl > extract.log 2>&1
	$$(PYTHON) layout/merge.py $(1) $$(@D)/pex/$(1)_flat.spice build/xschem/$(1).spice > $$@
endef
$(foreach cell,$(DRAWN),$(eval $(call drawn,$(cell))))

# synthesised logic and its SPICE netlist
-include syn/*.mk

# every configuration runs, and any that fails fails the target after the pending list
CONFIGS := ring pfd cp_track cp_acq pll

test: setup all
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory signoff

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the logic through the kit's OpenROAD flow, in build/flow
flow:
	flow/run.sh

# the loop in its two runs at one corner outside signoff, both ratios
CORNER ?= typical
loop: all
	$(PYTHON) benches/loop.py --corner $(CORNER) --out build/loop/two_$(CORNER)

# the whole transistor loop at every corner and both ratios, one job each (make -j6 loop-all); each
# job's output and exit status are kept in its folder, failures too, and build/loop/whole.txt gathers them
WHOLE := $(foreach corner,typical slow fast,$(foreach ratio,32 24,build/loop/whole_$(corner)_n$(ratio)/result.txt))
loop-all: $(WHOLE)
	@for result in $(WHOLE); do echo "== $$result"; grep -v '^#' $$result; done > build/loop/whole.txt
	@cat build/loop/whole.txt

build/loop/whole_%/result.txt: all
	@mkdir -p $(@D)
	status=0; $(PYTHON) benches/loop.py --form whole --corner $(word 1,$(subst _n, ,$*)) \
	  --ratio $(word 2,$(subst _n, ,$*)) --out $(@D) > $(@D)/output.txt 2>&1 || status=$$?; \
	  echo "exit = $$status" >> $(@D)/output.txt; mv $(@D)/output.txt $@

# plots for the datasheet, from the vco, loop and noise benches of the last signoff run at typical,
# the drawn blocks' layouts, and the logic's lock from reset against the committed typical fit of the model
RUN := build/signoff/pll/spec
plots:
	$(PYTHON) doc/plots.py tuning $(RUN)/vco/typical/tuning.csv doc/img/tuning_typical.png
	$(PYTHON) doc/plots.py lock $(RUN)/loop/typical/n32 doc/img/lock_typical.png
	$(PYTHON) benches/noise.py plot $(RUN)/noise/typical/phase_noise.csv doc/img/phase_noise.png
	$(PYTHON_EXE) layout/render.py doc/img/ring_core_layout.png build/layout/ring_core/ring_core.gds
	$(PYTHON_EXE) layout/render.py doc/img/pfd_pumps_layout.png build/layout/pfd/pfd.gds build/layout/cp_track/cp_track.gds \
	  build/layout/cp_acq/cp_acq.gds
	$(PYTHON) benches/logic.py --out build/plots/logic --case cold_start_n32 --trace
	$(PYTHON) doc/plots.py lock_reset build/plots/logic/cold_start_n32/trace.json doc/img/lock_reset.png

# every row of the last signoff run, for README.md and the datasheet
rows:
	$(PYTHON) doc/rows.py md $(RUN)/values.csv

rows-rst:
	$(PYTHON) doc/rows.py rst $(RUN)/values.csv

clean:
	rm -rf build
