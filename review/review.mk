# alolin design-review targets

REVIEWS := gterms r6 r2 r8 r7 r4 phasors currents crossed

.PHONY: $(REVIEWS:%=review-%)

# one review run and its table
$(REVIEWS:%=review-%): review-%: netlists layout venv
	$(PYTHON) review/review.py $*

# every review run in turn
.PHONY: review
review: $(REVIEWS:%=review-%)

-include review/trim.mk
-include review/yield.mk
-include review/layout.mk
-include review/corners.mk
-include review/large.mk
