# alolin build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := alolin_rfcore alolin_network alolin_bias alolin_ladder alolin_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout model picture venv signoff results test pytest profile clean

all: netlists layout model venv signoff params results

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

model: build/model/alolin_lna.osdi

MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ff_rchigh_cold,ff_rchigh_hot
MODEL_CORES ?= 2
MODEL_RUN := build/model/run

.PHONY: params model-params model-defaults model-check

# collect the model's parameter files of every corner from the sign-off run
params:
	$(PYTHON) -m meas.model collect build/signoff/alolin/spec --corners $(MODEL_CORNERS) --out build/model

# one parameter file per corner from the model bench's extraction, without a sign-off run
model-params: netlists layout model venv
	rm -rf $(MODEL_RUN)
	signoff sim signoff/alolin.toml model --corner $(MODEL_CORNERS) --out $(MODEL_RUN) -j $(MODEL_CORES)
	$(PYTHON) -m meas.model collect $(MODEL_RUN)/spec --corners $(MODEL_CORNERS) --out build/model

# the tt set as the Verilog-A defaults
model-defaults: venv
	test -s build/model/alolin_lna_tt.spice || { echo "run make model-params first"; exit 1; }
	$(PYTHON) model/defaults.py build/model/alolin_lna_tt.spice model/alolin_lna.va

# the datasheet's plain deck against the model bench at tt
# (MODEL_REF=build/signoff/alolin/spec after make, which collects the cards from the sign-off run)
MODEL_REF ?= $(MODEL_RUN)/spec
model-check: model venv
	$(PYTHON) -m meas.model check model/alolin_lna_tt.sp $(MODEL_REF)/model/tt/command.log

# compile the Verilog-A model for ngspice
build/model/alolin_lna.osdi: model/alolin_lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the drawn cells, and the netlists that their extractions are matched against
layout: build/layout/alolin_rfcore.gds build/netlist/alolin_rfcore.spice \
  build/layout/alolin_buffer.gds build/netlist/alolin_buffer.spice

# draw the core with the kit's device generators, giving Magic a writable HOME
build/layout/alolin_rfcore.gds: layout/alolin_rfcore.tcl layout/generators.tcl
	@rm -rf $(@D) && mkdir -p $(@D)/home
	HOME=$(abspath $(@D)/home) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $< </dev/null >$(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q '^alolin_rfcore: ' $(@D)/magic.log && test -s $@ || { tail -20 $(@D)/magic.log; echo "layout of alolin_rfcore not written"; exit 1; }
	@grep '^alolin_rfcore: ' $(@D)/magic.log

# draw the buffer in a folder of its own; the core's rule empties build/layout, so the buffer follows it
build/layout/alolin_buffer.gds: layout/alolin_buffer.tcl layout/generators.tcl build/layout/alolin_rfcore.gds
	@rm -rf build/layout/alolin_buffer && mkdir -p build/layout/alolin_buffer/home
	HOME=$(abspath build/layout/alolin_buffer/home) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $< </dev/null >build/layout/alolin_buffer/magic.log 2>&1 || { tail -20 build/layout/alolin_buffer/magic.log; exit 1; }
	@grep -q '^alolin_buffer: ' build/layout/alolin_buffer/magic.log && test -s build/layout/alolin_buffer/alolin_buffer.gds \
	  || { tail -20 build/layout/alolin_buffer/magic.log; echo "layout of alolin_buffer not written"; exit 1; }
	cp build/layout/alolin_buffer/alolin_buffer.gds $@
	@grep '^alolin_buffer: ' build/layout/alolin_buffer/magic.log

# layout picture for the documents, with KLayout's Python module
PYTHON_EXE ?= python3
picture: build/layout/alolin_rfcore.gds build/layout/alolin_buffer.gds
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "$(PYTHON_EXE) has no klayout module: set PYTHON_EXE"; exit 1; }
	$(PYTHON_EXE) layout/picture.py build/layout/alolin_rfcore.gds doc/alolin_rfcore.png --width 1000
	$(PYTHON_EXE) layout/picture.py build/layout/alolin_buffer.gds doc/alolin_buffer.png --width 600

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# sign-off run and the README's results table
signoff: netlists layout model venv
	signoff run signoff/alolin.toml

results:
	python3 doc/results_table.py

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration, as CI runs them, then the time of each bench
test: netlists layout model venv pytest
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	$(PYTHON) review/profile.py build/signoff/alolin

# time of each bench and deck of the last sign-off run
profile: venv
	$(PYTHON) review/profile.py build/signoff/alolin

include review/review.mk
include doc/doc.mk
-include review/records.mk

clean:
	rm -rf build
