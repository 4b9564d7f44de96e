# alolin_rfcore layout review

CORE_REVIEW := build/review/core
CORE_CONFIG_C := $(CORE_REVIEW)/alolin_rfcore_c.toml
CORE_CONFIG_RC := $(CORE_REVIEW)/alolin_rfcore_rc.toml

.PHONY: review-rc-gate review-lod review-rc review-rc-nets

# copies of the core's sign-off configuration with the review benches, one per extraction
$(CORE_REVIEW)/alolin_rfcore_%.toml: signoff/alolin_rfcore.toml review/layout.mk
	@mkdir -p $(@D)
	sed -e 's/^parasitics = .*/parasitics = "$*"/' -e '/^\[\[spec\]\]/,$$d' $< > $@
	printf '\n[[bench]]\nname = "gate_z"\ndeck = "review/gate_z.sp"\n\n[[bench]]\nname = "lod"\ndeck = "$(CORE_REVIEW)/lod.sp"\n' >> $@

# gate resistance at 2.44 GHz: Re(Z) of each gate port with resistance extracted, less the capacitance-only figure
review-rc-gate: netlists layout $(CORE_CONFIG_C) $(CORE_CONFIG_RC)
	signoff sim $(CORE_CONFIG_C) gate_z --corner tt --out $(CORE_REVIEW)/gate_c > $(CORE_REVIEW)/gate_c.txt
	signoff sim $(CORE_CONFIG_RC) gate_z --corner tt --out $(CORE_REVIEW)/gate_rc > $(CORE_REVIEW)/gate_rc.txt
	python3 review/gate_rc.py $(CORE_REVIEW)/gate_c.txt $(CORE_REVIEW)/gate_rc.txt > $(CORE_REVIEW)/gate_resistance.txt; status=$$?; cat $(CORE_REVIEW)/gate_resistance.txt; exit $$status

# bias ratios with every finger's drawn SA and SB, against the same devices without them
review-lod: netlists layout $(CORE_CONFIG_C)
	python3 review/lod.py build/layout/alolin_rfcore.lod $(CORE_REVIEW)/lod.sp
	signoff sim $(CORE_CONFIG_C) lod --corner tt --out $(CORE_REVIEW)/lod > $(CORE_REVIEW)/lod.txt; status=$$?; cat $(CORE_REVIEW)/lod.txt; exit $$status

# the sign-off configuration with the core's resistance extracted; made from it, so that it follows every change
build/review/alolin_rc.toml: signoff/alolin.toml review/layout.mk
	@mkdir -p $(@D)
	sed -e '/^name = "alolin_rfcore"/,/^parasitics/s/^parasitics = .*/parasitics = "rc"/' $< > $@
	@test "$$(diff $< $@ | grep -c '^>')" = 1 || { echo "review-rc: the core's parasitics line was not found"; rm -f $@; exit 1; }

# noise, gain and match with the core's resistance extracted, at tt and ss_hot
review-rc: netlists layout model venv build/review/alolin_rc.toml
	signoff sim build/review/alolin_rc.toml noise ac sp --corner tt,ss_hot --out build/review/rc -j 2 > build/review/rc.txt; status=$$?; cat build/review/rc.txt; exit $$status

NETS_REVIEW := build/review/nets

# the sign-off configuration and its rc copy, each with the noise bench at one frequency
$(NETS_REVIEW)/alolin_c.toml: signoff/alolin.toml review/layout.mk
$(NETS_REVIEW)/alolin_rc.toml: build/review/alolin_rc.toml review/layout.mk
$(NETS_REVIEW)/alolin_c.toml $(NETS_REVIEW)/alolin_rc.toml:
	@mkdir -p $(@D)
	cp $< $@
	printf '\n[[bench]]\nname = "noise_nets"\ndeck = "review/noise_nets.sp"\n' >> $@

# NF, gain and match at ss_hot with both extractions, then NF with each net's core resistance shorted
review-rc-nets: netlists layout model venv $(NETS_REVIEW)/alolin_c.toml $(NETS_REVIEW)/alolin_rc.toml
	signoff sim $(NETS_REVIEW)/alolin_c.toml noise_nets ac sp --corner ss_hot --out $(NETS_REVIEW)/c -j 2 > $(NETS_REVIEW)/c.txt; status=$$?; cat $(NETS_REVIEW)/c.txt; exit $$status
	signoff sim $(NETS_REVIEW)/alolin_rc.toml noise_nets ac sp --corner ss_hot --out $(NETS_REVIEW)/rc -j 2 > $(NETS_REVIEW)/rc.txt; status=$$?; cat $(NETS_REVIEW)/rc.txt; exit $$status
	python3 review/rc_nets.py $(NETS_REVIEW)/rc/spec/noise_nets/ss_hot none,all,g,ga,x,s,sa,d,vcas,vss $(NETS_REVIEW)/shorted \
	  > $(NETS_REVIEW)/nets.txt || { cat $(NETS_REVIEW)/nets.txt; exit 1; }
	cat $(NETS_REVIEW)/nets.txt
