# CLARE build, demo and check

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sizing logic demo test check clean

all: sizing logic

sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/delay.py --out build/sizing

logic:
	$(MAKE) -C logic

demo: logic
	$(PYTHON) model/demo.py

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

check: all test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
