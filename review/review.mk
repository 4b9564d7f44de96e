# alolin design-review targets

REVIEWS := gterms r6 r2 r8 r7 r4

.PHONY: $(REVIEWS:%=review-%)

# one review run and its table
$(REVIEWS:%=review-%): review-%: netlists venv
	$(PYTHON) review/review.py $*

# every review run in turn
.PHONY: review
review: $(REVIEWS:%=review-%)
