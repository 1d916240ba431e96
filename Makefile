# CLARE build, demo and check

PYTHON ?= python3
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv sizing logic layout layout_plots rules coupling demo test check clean

all: sizing logic layout

# gdstk, klayout and matplotlib from PyPI, in a venv of the build's own
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q -r requirements.txt
	touch $@

sizing:
	$(PYTHON) sizing/gmid.py --out build/sizing
	$(PYTHON) sizing/delay.py --out build/sizing

logic:
	$(MAKE) -C logic

# drawn core, build/layout/*.gds
DRAWN := build/layout/clare_comp.gds build/layout/clare_ladder.gds build/layout/clare_core.gds

layout: venv
	$(VENV_PYTHON) layout/clare_core.py --out build/layout

# PNG of each drawn cell for the datasheet, committed
layout_plots: layout
	@mkdir -p doc/plots
	for cell in clare_comp clare_ladder clare_core; do \
	  $(VENV_PYTHON) layout/plot_layout.py build/layout/$$cell.gds $$cell doc/plots/$$cell.png || exit 1; \
	done

# LU.b and the wide-line spaces, measured on the drawn cells
rules: layout
	$(VENV_PYTHON) layout/rules.py $(DRAWN)

# Trunk and tap capacitances of the floorplan, extracted flat in Magic with coupling.
# Not part of check: its figures go into clare_channel.sp by hand.
coupling: layout
	$(VENV_PYTHON) layout/coupling.py build/layout/clare_core.gds --out build/coupling

# whole channel at tt, one run for each code centre
demo: logic
	@mkdir -p build
	@$(SIGNOFF) sim signoff/clare.toml channel --corner tt --samples 0 --at vref_v=1.2 -j $(JOBS) > build/demo.log 2>&1 || { cat build/demo.log; exit 1; }
	@printf '%-14s %-12s %s\n' 'tissue (Ohm)' 'amp (V)' code
	@sed -n 's/^channel tt rtissue=\([^ ]*\) vref_v=1.2: .*amp_v=\([^,]*\),.* code=\([0-9]\),.*/\1 \2 \3/p' build/demo.log \
	  | awk '{ printf "%-14s %-12s %s\n", $$1, $$2, $$3; n++ } END { if (n != 8) { print "demo: expected 8 runs, got " n; exit 1 } }'

test: venv
	$(VENV_PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

check: all test rules
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
