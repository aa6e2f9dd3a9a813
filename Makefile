# Thermosensor: build, main job and tests

PYTHON ?= python3
COSIM  := build/cosim
RTL    := $(wildcard rtl/*.sv)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/layout/ts_core.gds
CORE_NETLIST := build/core/ts_core.spice
BRIDGE_NETLIST := build/sim/ts_bridge.spice

.PHONY: all deps build run test pytest signoff clean supply-corners mismatch-32 curvature crossings

all: build

# Python packages of the benches and tests
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build: $(COSIM)/ts_logic_clocked.vvp $(COSIM)/ts_logic_top.vvp $(CORE_GDS) $(CORE_NETLIST) $(BRIDGE_NETLIST)

$(COSIM)/%.vvp: tb/%.sv $(RTL) rtl/ts_curvature.svh tb/logic_results.svh tb/trim_codes.svh
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -Itb -Irtl -o $@ $(RTL) $<

# The drawn core, from its klayout.db script
$(CORE_GDS): layout/ts_core.py
	$(KLAYOUT_PYTHON) layout/ts_core.py $@

# Magic's extraction of the core with its parallel fingers merged and the G pieces' body
# capacitance added, which the benches simulate
$(CORE_NETLIST): $(CORE_GDS) layout/merge_fingers.py benches/body_capacitance.py
	signoff extract signoff/ts_core.toml ts_core
	$(PYTHON) layout/merge_fingers.py build/extracted/ts_core.spice build/core/ts_core_merged.spice
	$(PYTHON) -m benches.body_capacitance build/core/ts_core_merged.spice avss $@

# The bridge schematic as the benches simulate it, with the same body capacitance
$(BRIDGE_NETLIST): spice/ts_bridge.spice benches/body_capacitance.py
	$(PYTHON) -m benches.body_capacitance spice/ts_bridge.spice avss $@

# One conversion of the whole circuit at typical, printing the temperature code
# One conversion of the whole circuit at tt, with the logic's progress lines as it runs
run: deps build
	@rm -rf build/run
	@signoff sim signoff/thermosensor.toml top --corner tt --out build/run > build/run.log 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid build/run/spec/top/tt/run.log 2>/dev/null | grep --line-buffered '^conversion:'; \
	wait $$pid; status=$$?; cat build/run.log; exit $$status

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/ts_core.toml
	signoff run signoff/thermosensor.toml

# The README's test command: ends on the sign-off verdict
test: build pytest
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/ts_core.toml
	signoff run signoff/thermosensor.toml

# Longer sweeps outside CI, each recorded in doc/records with the run that made it
supply-corners: deps build
	$(PYTHON) -m benches.record supply_corners -- signoff sim signoff/thermosensor.toml supply --corner slow,fast -j 4 --out build/records/supply_corners

# Two samples at a time: each runs three single-threaded conversions, and eight at once put 24 runs
# on eight cores, which took seven samples past the trim bench's 90-minute limit
mismatch-32: deps build
	$(PYTHON) -m benches.record mismatch_32 -- $(PYTHON) -m benches.mismatch 32 2

# Rewrites the second-order term K (rtl/ts_curvature.svh, thermosensor/curvature_constant.py) from the model at tt
curvature: deps
	$(PYTHON) -m benches.curvature

# Each block's short benches at three crossings of process with the res, cap and supply corners.
# The corners live in a configuration under build that includes ours, because a corner in
# signoff/thermosensor.toml would hold every row of the specification there.
CROSSINGS := build/crossings/crossings.toml
CROSSING_BENCHES := bias_dc vcm_zout ccii_ac ccii_dc bridge_gate clamp_dc comp_hyst dcop loopgain stability startup servo_loop

crossings: deps build
	mkdir -p $(dir $(CROSSINGS))
	printf '%s\n' 'include = "signoff/thermosensor.toml"' 'name = "thermosensor-crossings"' \
	  '[[corner]]' 'name = "ff_1v62"' 'process = "ff"' 'vdd = 1.62' 'temp = 125' 'res = "low"' 'cap = "low"' \
	  '[[corner]]' 'name = "ss_low"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' 'res = "low"' 'cap = "low"' \
	  '[[corner]]' 'name = "ff_high"' 'process = "ff"' 'vdd = 1.98' 'temp = 125' 'res = "high"' 'cap = "high"' \
	  > $(CROSSINGS)
	$(PYTHON) -m benches.record crossings -- signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner ff_1v62,ss_low,ff_high -j 2 --out build/records/crossings

clean:
	rm -rf build
