# alolin trim review

TRIM_CORNERS := tt,ss_cold,ff_cold
TRIM_CORES ?= 3
TRIM_OUT := build/review/trim

.PHONY: review-trim

# sweep every code at one corner of each process, then tabulate
# A deficit over the row's limit makes signoff sim exit 1, but the table is still wanted,
# so only a figure missing from the table fails the target.
review-trim: netlists layout venv
	@mkdir -p build/review
	rm -f build/review/trim.txt
	signoff sim review/alolin_review.toml trim_all --corner $(TRIM_CORNERS) --out $(TRIM_OUT) -j $(TRIM_CORES) \
	  || echo "review-trim: signoff sim exited non-zero, see the table and $(TRIM_OUT)"
	$(PYTHON) -m meas.trim --review $(TRIM_OUT)/spec --bench trim_all --corners $(TRIM_CORNERS) --out build/review/trim.txt
