# alolin IIP3 over 100 mismatch samples

MISMATCH_CORNER ?= ss_hot
MISMATCH_SAMPLES ?= 100
MISMATCH_CORES ?= 8

.PHONY: review-mismatch

# run the iip3 bench on every sample, then tabulate the distribution
review-mismatch: netlists layout venv
	$(PYTHON) -m review.mismatch --corner $(MISMATCH_CORNER) --samples $(MISMATCH_SAMPLES) \
	  --cores $(MISMATCH_CORES) --out build/review/mismatch --table build/review/mismatch.txt

.PHONY: review-supply

# IIP3 against supply at each process's held code
review-supply: netlists layout venv
	$(PYTHON) -m review.supply --cores $(MISMATCH_CORES)

.PHONY: review-model-codes

# model against transistors at codes either side of the table's, at tt; a row missed at such a code
# makes signoff sim exit 1, but the figures are still wanted, so only missing figures fail the target
review-model-codes: netlists layout model venv
	@mkdir -p build/review
	for code in 7 13; do \
	  signoff sim signoff/alolin.toml model --corner tt --at code=$$code --out build/review/model_code$$code -j 1 \
	    > build/review/model_code$$code.txt || echo "review-model-codes: signoff sim exited non-zero at code $$code"; \
	done
	grep -hE '^model tt' build/review/model_code7.txt build/review/model_code13.txt > build/review/model_codes.txt; cat build/review/model_codes.txt
	test "$$(grep -c '^model tt' build/review/model_codes.txt)" = 2

.PHONY: review-op

# region of every signal and bias device at the corners, on the schematic netlists
review-op: netlists venv
	@mkdir -p build/review
	signoff sim review/alolin_review.toml op --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic \
	  --out build/review/op -j 2 > build/review/op.txt; status=$$?; cat build/review/op.txt; exit $$status
