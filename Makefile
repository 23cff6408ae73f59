PYTHON ?= python3
CONFIG = signoff/lodq.toml
CORNER ?= typical

.PHONY: setup test lane bench signoff plots lint unit

# the Python packages, installed again only when requirements.txt changes
SETUP = build/setup.done

setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

# the pytest tests, the logic's lint and synthesis, its unit benches and the model's own benches
test: $(SETUP) lint unit model-test
	$(PYTHON) -m pytest -q tests

lane: $(SETUP)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# one bench at one corner: make bench BENCH=zq CORNER=slow
bench: $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(SETUP)
	signoff run $(CONFIG)

# every transistor bench again with the wire load doubled (each row at its own corners), then the
# report against the last sign-off run of the same state; logic is left out, as no transistor bears on it
BASE ?= build/signoff/lodq/spec
WIRE_BENCHES = ser4 pod_predrv legs zq_cmp zq rx_amp dqs_rx vref_dac slicer offset des4 des4_reset \
  dqs_delay dqs_drift dqs_gate channel dram vref_data lane model
.PHONY: wires wires-report
wires: $(SETUP)
	signoff sim $(CONFIG) $(WIRE_BENCHES) -D estimates=circuits/estimates_wires.spice --out build/wires
	$(MAKE) wires-report

wires-report: $(SETUP)
	test -f $(BASE)/values.csv || { echo "no run at 0.15 fF in $(BASE): run make signoff first"; exit 1; }
	test -f build/wires/spec/values.csv || { echo "no run at 0.30 fF in build/wires: run make wires first"; exit 1; }
	$(PYTHON) -m lodq.wire_loads $(BASE) build/wires/spec --out doc/wire_loads.rst

plots: $(SETUP)
	$(PYTHON) -m lodq.plots

RTL = rtl/lodq_ctrl.sv rtl/lodq_seq.sv rtl/lodq_zq.sv rtl/lodq_prbs.sv rtl/lodq_regs.sv rtl/lodq_gear.sv
UNIT = lodq_prbs lodq_zq lodq_gear lodq_ctrl

# verilator lint, then a generic yosys synthesis that stops on any error, latch or second driver
lint:
	verilator --lint-only -Wall --top-module lodq_ctrl $(RTL)
	mkdir -p build/lint
	yosys -q -l build/lint/yosys.log -p "read_slang $(RTL) --top lodq_ctrl; synth -top lodq_ctrl; \
	  check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$_SR_*; \
	  tee -q -o build/lint/stat.txt stat"
	@grep -E "cells$$" build/lint/stat.txt

# icarus unit benches of the logic, each ending in a line failures = N
unit:
	mkdir -p build/unit
	@for bench in $(UNIT); do \
	  extra=; if [ $$bench = lodq_ctrl ]; then extra=tb/unit/byte_stub.sv; fi; \
	  iverilog -g2012 -o build/unit/$$bench.vvp tb/unit/$${bench}_tb.sv $$extra $(RTL) \
	    2> build/unit/$$bench.build || { cat build/unit/$$bench.build; exit 1; }; \
	  vvp -n build/unit/$$bench.vvp > build/unit/$$bench.log; status=$$?; \
	  grep -E "^(FAIL|failures|case)" build/unit/$$bench.log | sed "s/^/$$bench: /"; \
	  if [ $$status -ne 0 ] || ! grep -q "^failures = 0$$" build/unit/$$bench.log; then exit 1; fi; \
	done

# the real-number model's own testbenches in Icarus
.PHONY: model-test
model-test:
	tb/model/run.sh

# characterisation and the logic on the model at one corner: make model CORNER=slow
.PHONY: model
model: $(SETUP)
	signoff sim $(CONFIG) model --corner $(CORNER)

# the logic's self-checking testbench on the model, and its reset test
.PHONY: logic
logic: $(SETUP)
	$(PYTHON) -m lodq.logic

# the crossings of crossed/lodq_crossed.toml, one signoff sim run each in build/crossed/CROSSING/BENCH
# (two at once by default): make crossed CROSSED_RUNS="slow_cold:legs fast_hot_low:des4_reset"
# CI never reads that configuration, since it runs only those in signoff/
CROSSED_CONFIG = crossed/lodq_crossed.toml
CROSSED_CORNERS = slow_cold fast_hot_low slow_fast_passives fast_slow_passives vdd_low_vddq_high vdd_high_vddq_low
CROSSED_BENCHES = dqs_delay des4_reset vref_dac vref_data zq ser4 des4 slicer pod_predrv legs dqs_rx dram rx_amp zq_cmp channel
CROSSED_RUNS = $(foreach corner,$(CROSSED_CORNERS),$(addprefix $(corner):,$(CROSSED_BENCHES)))
CROSSED_JOBS = 2
.PHONY: crossed
crossed:
	signoff validate $(CROSSED_CONFIG)
	@echo $(CROSSED_RUNS) | tr ' ' '\n' | tr ':' ' ' | xargs -P $(CROSSED_JOBS) -n 2 sh -c ' \
	  mkdir -p build/crossed/$$0; \
	  /usr/bin/time -f "cpu_s = %U user %S system" -o build/crossed/$$0/$$1.cpu \
	    signoff sim $(CROSSED_CONFIG) $$1 --corner $$0 -j 1 --out build/crossed/$$0/$$1 \
	    > build/crossed/$$0/$$1.log 2>&1; echo "$$0 $$1: signoff sim exit code $$?"'
	@echo "printed figures: build/crossed/CROSSING/BENCH.log, tables: build/crossed/CROSSING/BENCH/spec/table.md, CPU: build/crossed/CROSSING/BENCH.cpu"
