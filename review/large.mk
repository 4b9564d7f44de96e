# alolin large-signal record

.PHONY: review-large

# IIP3 against level, compression and desensitisation at tt and ss_hot, into review/large.md
review-large: netlists layout venv
	$(PYTHON) -m review.large
