RTL_SOURCES := rtl/conversion_control.sv
RTL_BUILD := build/rtl

# icarus 13, the release whose libvvp ngspice loads for co-simulation
IVERILOG ?= $(firstword $(wildcard /usr/local/bin/iverilog) iverilog)

.PHONY: rtl-test rtl-vvp

rtl-test:
	python3 tests/logic/run.py

rtl-vvp: $(RTL_BUILD)/conversion_control.vvp

# the co-simulation image holds the design alone, because d_cosim takes the first top module
$(RTL_BUILD)/conversion_control.vvp: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL_SOURCES)
