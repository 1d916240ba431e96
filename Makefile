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

# encoder placed and routed by the stock OpenROAD flow, with its timing and supply current
.PHONY: flow encoder encoder_pins
FLOW_SOURCES := logic/clare_encoder.sv $(wildcard flow/*.tcl flow/*.mk flow/*.sdc) flow/run_flow.sh flow/figures.py
ROUTED := build/flow/results/ihp-sg13g2/clare_encoder/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TYPICAL_LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
ROUTED_SPICE = $(PYTHON) flow/routed_spice.py --verilog $(ROUTED)/6_final.v --spef $(ROUTED)/6_final.spef \
	--cells $(STDCELL_SPICE) --liberty $(TYPICAL_LIBERTY)

build/flow/figures.txt: $(FLOW_SOURCES)
	@mkdir -p build
	flow/run_flow.sh build/flow > build/flow.figures
	mv build/flow.figures $@

flow: build/flow/figures.txt
	@cat $<

# The routed encoder as transistors for the supply bench. The channel benches load d1 to d7
# with its pins from benches/encoder_pins.inc, which must match the routed netlist.
encoder: build/encoder/clare_encoder.sp

build/encoder/clare_encoder.sp: build/flow/figures.txt flow/routed_spice.py
	$(ROUTED_SPICE) --subcircuit $@ --pin-loads build/encoder/encoder_pins.inc
	@cmp -s build/encoder/encoder_pins.inc benches/encoder_pins.inc \
	  || { echo "benches/encoder_pins.inc is not the routed encoder's: make encoder_pins"; rm -f $@; exit 1; }

encoder_pins: build/flow/figures.txt
	$(ROUTED_SPICE) --pin-loads benches/encoder_pins.inc

# drawn core, build/layout/*.gds
DRAWN := build/layout/clare_comp.gds build/layout/clare_lvlup.gds build/layout/clare_ladder.gds build/layout/clare_core.gds \
	build/layout/clare_mux.gds build/layout/clare_ia_core.gds build/layout/clare_ia.gds

layout: venv
	$(VENV_PYTHON) layout/clare_core.py --out build/layout
	$(VENV_PYTHON) layout/clare_amp.py --out build/layout

# PNG of each drawn cell for the datasheet, committed
layout_plots: layout
	@mkdir -p doc/plots
	for cell in clare_comp clare_lvlup clare_ladder clare_core clare_mux clare_ia; do \
	  $(VENV_PYTHON) layout/plot_layout.py build/layout/$$cell.gds $$cell doc/plots/$$cell.png || exit 1; \
	done

# LU.b and the wide-line spaces, measured on the drawn cells
rules: layout
	$(VENV_PYTHON) layout/rules.py $(DRAWN)

# Trunk and tap capacitances of the floorplan, extracted flat in Magic with coupling.
# Not part of check: its figures go into clare_channel.sp by hand.
coupling: layout
	$(VENV_PYTHON) layout/coupling.py build/layout/clare_core.gds --out build/coupling

# whole channel at tt, one run for each code centre, on the drawn cells' extraction
demo: logic layout
	@mkdir -p build
	@$(SIGNOFF) sim signoff/clare.toml channel --corner tt --samples 0 --at vref_v=1.2 -j $(JOBS) > build/demo.log 2>&1 || { cat build/demo.log; exit 1; }
	@printf '%-14s %-12s %s\n' 'tissue (Ohm)' 'amp (V)' code
	@sed -n 's/^channel tt rtissue=\([^ ]*\) vref_v=1.2: .*amp_v=\([^,]*\),.* code=\([0-9]\),.*/\1 \2 \3/p' build/demo.log \
	  | awk '{ printf "%-14s %-12s %s\n", $$1, $$2, $$3; n++ } END { if (n != 8) { print "demo: expected 8 runs, got " n; exit 1 } }'

test: venv
	$(VENV_PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

check: all test rules encoder
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# Records outside CI, run on the configurations in records/ with the project's benches

RECORD_JOBS ?= 2
CROSSINGS := slow_cold_3v6 fast_hot_2v7 ss_hot_rc_bcs ss_cold_rc_bcs ff_cold_rc_wcs
CROSSING_BENCHES := ia_step ladder_taps comp_decision comp_offset mux_ron lvlup

.PHONY: crossings stress kit_margin coupling_shift

# each block's shortest bench at the crossings of records/crossings.toml
crossings:
	@rm -rf build/crossings && mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$crossing"; \
	    $(SIGNOFF) sim records/crossings.toml $$bench --corner $$crossing --samples 0 -j $(RECORD_JOBS) \
	      --out build/crossings/$$bench/$$crossing > build/crossings/$$bench.$$crossing.log 2>&1; \
	  done; \
	done
	@$(PYTHON) records/row_table.py build/crossings/*.log > build/crossings/table.txt; \
	  status=$$?; cat build/crossings/table.txt; exit $$status

# largest terminal voltages of every HV device over a whole channel measurement at 3.6 V
stress: logic layout
	@rm -rf build/stress
	@for corner in ff_cold ss_cold; do \
	  for view in extracted schematic; do \
	    flag=$$( [ $$view = schematic ] && echo --schematic ); \
	    $(SIGNOFF) sim records/stress.toml stress --corner $$corner --at vdd=3.6 $$flag -j $(RECORD_JOBS) \
	      --out build/stress/$$view/$$corner > build/stress.$$view.$$corner.log 2>&1 || { cat build/stress.$$view.$$corner.log; exit 1; }; \
	    echo "== $$view"; \
	    grep '^stress ' build/stress.$$view.$$corner.log; \
	    cat build/stress/$$view/$$corner/spec/stress/$${corner}_vdd_3.6/stress_table.txt || exit 1; \
	  done; \
	done

# comparator and IA offset with the kit's newer sg13_hv mismatch parameters
kit_margin:
	@rm -rf build/kit_margin && mkdir -p build/kit_margin
	@for corner in tt ff_cold; do \
	  for bench in comp_offset ia_offset; do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim records/kit_margin.toml $$bench --corner $$corner -j $(RECORD_JOBS) \
	      --out build/kit_margin/$$bench/$$corner > build/kit_margin/$$bench.$$corner.log 2>&1; \
	    grep -q kit_update_mismatch.inc build/kit_margin/$$bench/$$corner/spec/$$bench/$${corner}_sample_1/run.sp \
	      || { echo "kit_margin: the newer mismatch parameters are not in the $$bench deck"; exit 1; }; \
	  done; \
	done
	@$(PYTHON) records/row_table.py --allow-missed build/kit_margin/*.log

# the amplifier's rows on its schematic and on its extraction at every corner, same commit and benches
# (BENCH.CORNER: ia_step and ia_loop at every corner, the mismatch benches at their worst corner)
AMP_VIEW_RUNS = $(foreach corner,$(RECORD_CORNERS),ia_step.$(corner) ia_loop.$(corner)) ia_cmrr.tt ia_offset.ss_cold
.PHONY: amp_views
amp_views: layout
	@rm -rf build/amp_views && mkdir -p build/amp_views/schematic build/amp_views/extracted
	@for view in schematic extracted; do \
	  flag=$$( [ $$view = schematic ] && echo --schematic ); \
	  for run in $(AMP_VIEW_RUNS); do \
	    bench=$${run%.*}; corner=$${run#*.}; \
	    $(SIGNOFF) sim signoff/clare.toml $$bench --corner $$corner $$flag -j $(RECORD_JOBS) \
	      --out build/amp_views/$$view/$$bench/$$corner > build/amp_views/$$view/$$bench.$$corner.log 2>&1; \
	  done; \
	done
	@status=0; for view in schematic extracted; do \
	  echo "== $$view"; \
	  $(PYTHON) records/row_table.py build/amp_views/$$view/*.log || status=1; \
	  grep -h '^ia_step' build/amp_views/$$view/ia_step.*.log | grep -o '^ia_step [a-z_]*\|amp_idd_ua=[-0-9.e]*' | paste - - || status=1; \
	done; exit $$status

# amplifier offset at tt with one device group's mismatch on at a time, both mismatch parameter sets
.PHONY: ia_breakdown
ia_breakdown: layout
	$(PYTHON) records/ia_breakdown.py --kit installed -j $(RECORD_JOBS) --csv records/ia_breakdown.csv
	$(PYTHON) records/ia_breakdown.py --kit kit_update -j $(RECORD_JOBS) --csv records/ia_breakdown_kit.csv

# Trip points of comparators 1 and 7 through atest with the floorplan's coupling capacitors
# in clare_channel.sp and with a copy that leaves them out; the shift must stay under 2 mV.
coupling_shift: logic layout
	@rm -rf build/coupling_shift && mkdir -p build/coupling build/coupling_shift
	@awk '!($$1 ~ /^cf_/ && $$3 != "vss")' cells/clare_channel.sp > build/coupling/clare_channel_uncoupled.sp
	@sed 's|^\.include \.\./cells/clare_channel\.sp|.include $(CURDIR)/build/coupling/clare_channel_uncoupled.sp|; s|^\.include channel_fixture\.inc|.include $(CURDIR)/benches/channel_fixture.inc|' \
	  benches/trip_points.sp > build/coupling/trip_points_uncoupled.sp
	@grep -q clare_channel_uncoupled build/coupling/trip_points_uncoupled.sp || { echo "coupling_shift: no uncoupled deck"; exit 1; }
	@for bench in trip_coupled trip_uncoupled; do \
	  $(SIGNOFF) sim records/coupling.toml $$bench --corner tt --samples 0 -j $(RECORD_JOBS) \
	    --out build/coupling_shift/$$bench > build/coupling_shift/$$bench.log 2>&1 || { cat build/coupling_shift/$$bench.log; exit 1; }; \
	done
	@$(PYTHON) records/coupling_shift.py build/coupling_shift/trip_coupled.log build/coupling_shift/trip_uncoupled.log

# Offset samples and sigmas for the model at every corner, decision time against overdrive at ss_hot,
# the model bench at every corner, the channel at the code centres, and the model's own records.
# A missed row is a result here. The scripts fail on a run that failed or a value that is missing.
RECORD_CORNERS := tt ss_hot ss_cold ff_cold
RECORD_SAMPLES := 30

.PHONY: records plots

records: layout logic
	@rm -rf build/records && mkdir -p build/records/offsets build/records/decision
	@$(PYTHON) records/record_file.py > build/records/run.toml
	@for corner in $(RECORD_CORNERS); do \
	  echo "== comp_offset and ia_offset at $$corner"; \
	  $(SIGNOFF) sim signoff/clare.toml comp_offset ia_offset --corner $$corner --samples $(RECORD_SAMPLES) -j $(RECORD_JOBS) \
	    --out build/records/offsets/$$corner > build/records/offsets/$$corner.log 2>&1 \
	    || echo "signoff sim ended with status $$? at $$corner"; \
	done
	@echo "== decision_overdrive at ss_hot"
	@$(SIGNOFF) sim records/decision.toml decision_overdrive --corner ss_hot -j $(RECORD_JOBS) \
	  --out build/records/decision/ss_hot > build/records/decision/ss_hot.log 2>&1 \
	  || echo "signoff sim ended with status $$? at ss_hot"
	@$(PYTHON) records/sigmas.py --run build/records/run.toml --folder build/records/offsets --samples $(RECORD_SAMPLES) \
	  --toml records/sigmas.toml --csv records/offset_samples.csv
	@$(PYTHON) records/decision.py --run build/records/run.toml --folder build/records/decision --corner ss_hot \
	  --csv records/decision_overdrive.csv
	@mkdir -p build/records/model
	@for corner in $(RECORD_CORNERS); do \
	  echo "== model at $$corner"; \
	  $(SIGNOFF) sim signoff/clare.toml model --corner $$corner -j 1 \
	    --out build/records/model/$$corner > build/records/model/$$corner.log 2>&1 \
	    || echo "signoff sim ended with status $$? at $$corner"; \
	done
	@echo "== channel at tt"
	@$(SIGNOFF) sim signoff/clare.toml channel --corner tt --samples 0 --at vref_v=1.2 -j $(RECORD_JOBS) \
	  --out build/records/channel > build/records/channel.log 2>&1 || echo "signoff sim ended with status $$? at tt"
	@$(PYTHON) records/model_records.py --run build/records/run.toml --channel build/records/channel.log \
	  --models $(foreach corner,$(RECORD_CORNERS),build/records/model/$(corner)/spec/model/$(corner)/model_run.json)

# doc/plots/*.png from the committed record files alone
plots: venv
	@mkdir -p doc/plots
	$(VENV_PYTHON) records/plots.py --records records --out doc/plots
