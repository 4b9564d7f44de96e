# alolin build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := alolin_rfcore alolin_network alolin_bias alolin_ladder alolin_buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists venv signoff results test pytest clean

all: netlists venv signoff results

netlists: $(NETLISTS)

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $(abspath $<) >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# sign-off run and the README's results table
signoff: netlists venv
	signoff run signoff/alolin.toml

results:
	python3 doc/results_table.py

pytest: venv
	$(PYTHON) -m pytest -q tests

# every configuration, as CI runs them
test: netlists venv pytest
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

include review/review.mk

clean:
	rm -rf build
