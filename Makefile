SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
PYTHON_EXE ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BEHAVIOURAL := bias_gen,pfd,cp_track,cp_acq,vco,fb_path,out_buf

.PHONY: all netlists layout test signoff behavioural loop loop-two plots rows rows-rst clean flow
all: netlists divider layout

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and undo in memory when several start at once
build/xschem/%.spice: cells/%.sch xschemrc
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $< > $@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; cat $@.log; exit 1; }

# the drawn ring core, from the kit's device generators and the wires that the script states
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/ring_core.gds build/layout/ring_core.pex.spice

build/layout/ring_core.gds: layout/ring_core.tcl layout/write.tcl layout/markers.py
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/write.tcl > magic.log 2>&1
	@grep -q '^drc errors 0$$' $(@D)/magic.log || { tail -20 $(@D)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/markers.py $@

# the benches simulate this netlist: fingers joined, capacitance to every named net
build/layout/ring_core.pex.spice: build/layout/ring_core.gds layout/extract.tcl layout/merge.py build/xschem/ring_core.spice
	@rm -rf $(@D)/pex && mkdir -p $(@D)/pex
	cd $(@D)/pex && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl > extract.log 2>&1
	$(PYTHON) layout/merge.py $(@D)/pex/ring_core_flat.spice build/xschem/ring_core.spice > $@

# synthesised logic and its SPICE netlist
-include syn/*.mk

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ring.toml
	signoff run signoff/pll.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: all
	signoff run signoff/ring.toml
	signoff run signoff/pll.toml

# the logic through the kit's OpenROAD flow, in build/flow
flow:
	flow/run.sh

# the loop with every block behavioural but the kit's filter, at typical
behavioural: netlists
	$(PYTHON) benches/loop.py --corner typical --out build/loop/behavioural --models $(BEHAVIOURAL)

# the loop at one corner and ratio outside signoff, whole on transistors, and in the two-run form
CORNER ?= typical
RATIO ?= 32
loop: all
	$(PYTHON) benches/loop.py --form whole --corner $(CORNER) --ratio $(RATIO) --out build/loop/whole_$(CORNER)_n$(RATIO)

loop-two: all
	$(PYTHON) benches/loop.py --form two --corner $(CORNER) --ratio $(RATIO) --out build/loop/two_$(CORNER)_n$(RATIO)

# plots for the datasheet, from the vco, loop and noise benches of the last signoff run at typical,
# the ring core's layout, and the logic's lock from reset against the committed typical fit of the model
RUN := build/signoff/pll/spec
plots:
	$(PYTHON) doc/plots.py tuning $(RUN)/vco/typical/tuning.csv doc/img/tuning_typical.png
	$(PYTHON) doc/plots.py lock $(RUN)/loop/typical/settle.txt doc/img/lock_typical.png
	$(PYTHON) benches/noise.py plot $(RUN)/noise/typical/phase_noise.csv doc/img/phase_noise.png
	$(PYTHON_EXE) layout/render.py build/layout/ring_core.gds doc/img/ring_core_layout.png
	$(PYTHON) benches/logic.py --out build/plots/logic --case cold_start_n32 --trace
	$(PYTHON) doc/plots.py lock_reset build/plots/logic/cold_start_n32/trace.json doc/img/lock_reset.png

# every row of the last signoff run, for README.md and the datasheet
rows:
	$(PYTHON) doc/rows.py md $(RUN)/values.csv

rows-rst:
	$(PYTHON) doc/rows.py rst $(RUN)/values.csv

clean:
	rm -rf build
