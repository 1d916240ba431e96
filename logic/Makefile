# Icarus image of the encoder for ngspice d_cosim, and its testbenches

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/logic
IVERILOG ?= iverilog
VVP ?= vvp

IMAGE := $(BUILD)/clare_encoder.vvp
SOURCES := $(ROOT)/logic/clare_encoder.sv
BENCHES := clare_encoder_tb clare_encoder_reset_tb
TABLE := $(ROOT)/logic/clare_encoder_table.mem
PYTHON ?= python3

# signoff's command bench gives each run its own folder
SIM_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/sim)

# one figure line in a log, exactly once
figure = test "$$(grep -c '^$(2) = [0-9][0-9]*$$' $(SIM_DIR)/$(1).log)" = 1 \
	|| { echo "$(1): no single line '$(2) = N' in $(SIM_DIR)/$(1).log"; exit 1; }

.PHONY: all sim table check_table clean

all: $(IMAGE)

$(IMAGE): $(SOURCES)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s clare_encoder -o $@ $(SOURCES)

# Expected codes, made from the documented behaviour by encoder_table.py
table:
	$(PYTHON) $(ROOT)/logic/encoder_table.py --out $(TABLE)

check_table:
	@$(PYTHON) $(ROOT)/logic/encoder_table.py --check --out $(TABLE)

# Both benches compile afresh on every run, so a patched source is never
# simulated from an older image. A missing figure fails here instead of
# reading as zero.
sim: check_table
	@mkdir -p $(SIM_DIR)
	@for bench in $(BENCHES); do \
	  $(IVERILOG) -g2012 -s $$bench -o $(SIM_DIR)/$$bench.vvp $(SOURCES) $(ROOT)/logic/$$bench.sv || exit 1; \
	  status=0; $(VVP) -n $(SIM_DIR)/$$bench.vvp +table=$(TABLE) > $(SIM_DIR)/$$bench.log || status=$$?; \
	  cat $(SIM_DIR)/$$bench.log; \
	  test $$status -eq 0 || { echo "$$bench: vvp exited with status $$status"; exit 1; }; \
	done
	@$(call figure,clare_encoder_tb,failures)
	@$(call figure,clare_encoder_tb,checks)
	@$(call figure,clare_encoder_tb,inputs)
	@$(call figure,clare_encoder_reset_tb,reset_unknowns)

clean:
	rm -rf $(IMAGE) $(BUILD)/sim
