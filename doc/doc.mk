# alolin datasheet

CURVES_OPTIONS ?=

.PHONY: datasheet curves s2p tables

# curves, S-parameter files and both tables from the last sign-off run
datasheet: curves tables

curves: venv
	$(PYTHON) doc/curves.py $(CURVES_OPTIONS)

s2p: venv
	$(PYTHON) doc/curves.py --only s2p

tables:
	python3 doc/results_table.py
