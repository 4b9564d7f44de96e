# alolin model yield against the transistors

YIELD_CORNERS := ss_cold,ss_hot
YIELD_SAMPLES ?= 20
YIELD_CORES ?= 2
YIELD_OUT := build/review/yield

.PHONY: review-yield

# predict and run two tones on the first samples of each slow corner, then tabulate
review-yield: netlists layout model venv
	@mkdir -p build/review
	rm -f build/review/yield.txt
	signoff sim review/alolin_review.toml yield_two_tone --corner $(YIELD_CORNERS) --samples $(YIELD_SAMPLES) \
	  --out $(YIELD_OUT) -j $(YIELD_CORES) || echo "review-yield: signoff sim exited non-zero, see $(YIELD_OUT)"
	$(PYTHON) -m meas.model compare $(YIELD_OUT)/spec --out build/review/yield.txt
