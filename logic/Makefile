# Icarus image of the encoder for ngspice d_cosim

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/logic
IVERILOG ?= iverilog

IMAGE := $(BUILD)/clare_encoder.vvp
SOURCES := $(ROOT)/logic/clare_encoder.sv

.PHONY: all clean

all: $(IMAGE)

$(IMAGE): $(SOURCES)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -s clare_encoder -o $@ $(SOURCES)

clean:
	rm -f $(IMAGE)
