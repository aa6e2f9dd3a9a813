# Thermosensor: build, main job and tests

PYTHON ?= python3
COSIM  := build/cosim
RTL    := $(wildcard rtl/*.sv)

.PHONY: all build run test pytest signoff clean

all: build

build: $(COSIM)/ts_logic_clocked.vvp $(COSIM)/ts_logic_top.vvp

$(COSIM)/ts_logic_clocked.vvp: $(RTL) tb/ts_logic_clocked.sv
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -o $@ $^

$(COSIM)/ts_logic_top.vvp: $(RTL) tb/ts_logic_top.sv tb/trim_codes.svh
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -Itb -o $@ $(RTL) tb/ts_logic_top.sv

# One conversion of the whole circuit at typical, printing the temperature code
run: build
	signoff sim signoff/thermosensor.toml top --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/thermosensor.toml

# The README's test command: ends on the sign-off verdict
test: build pytest
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/thermosensor.toml

clean:
	rm -rf build
