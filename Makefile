PYTHON ?= python3
CONFIG := signoff/hairzdac.toml
BENCHES := steps settle sine powerdown wake linearity

.PHONY: all test tables vectors guesses headroom cosim bench-tt signoff clean plots layout crossings flow sine-long

all: cosim

# CO-SIMULATION
cosim: build/sequencer/sequencer.vvp

build/sequencer/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer -o $@ $<

# SEQUENCER FLOW
# The routed netlist is simulated against the RTL testbench, then written as SPICE for the
# power-down bench with its guesses in RUN. The guesses take about 20 minutes, since each
# corner simulates the whole wake-up count.
FLOW_WORK := build/flow
FLOW_NETLIST := $(FLOW_WORK)/results/ihp-sg13g2/sequencer/base/6_final.v
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
SEQUENCER_PORTS := clk pd rst_n bias_en ref_en clk_en hold ready

flow:
	$(PYTHON) flow/run_flow.py $(FLOW_WORK)
	iverilog -g2012 -gno-specify -DGATE_LEVEL -o $(FLOW_WORK)/gates_tb.vvp $(STDCELL_VERILOG)/sg13g2_udp.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(FLOW_NETLIST) tb/sequencer_tb.sv 2> $(FLOW_WORK)/gates_tb.build.log
	vvp -n $(FLOW_WORK)/gates_tb.vvp > $(FLOW_WORK)/gates_tb.log
	grep -qx "failures = 0" $(FLOW_WORK)/gates_tb.log && grep -qx "unknown_outputs = 0" $(FLOW_WORK)/gates_tb.log
	$(PYTHON) tools/gates_spice.py $(FLOW_NETLIST) cells/sequencer_gates.spice --name sequencer \
		--ports "$(SEQUENCER_PORTS)" --sources "rtl/sequencer.sv $(sort $(wildcard flow/*.mk flow/*.sdc flow/*.tcl))"
	$(PYTHON) tools/sequencer_guesses.py

# LAYOUT
# PCells come from KLayout's own Python, which PYTHON_EXE names.
layout: build/gds/rz_core.gds

build/gds/rz_core.gds: layout/rz_core.py layout/pcells.py
	$(PYTHON) layout/rz_core.py $@

doc/plots/rz_core_layout.png: build/gds/rz_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ --size 1200 680

# TESTS
test: cosim
	bash tb/run_sequencer.sh build/sequencer
	$(PYTHON) -m pytest -q tests

# GENERATED INPUTS
tables:
	$(PYTHON) tools/tables.py

vectors:
	$(PYTHON) tools/vectors.py steps settle sine wake --offset 1n
	$(PYTHON) tools/vectors.py linearity --offset 1n

guesses: vectors
	$(PYTHON) tools/guesses.py

# HEADROOM
# operating points of the dac_core schematic at code 255, three runs at a time, with the table
# also printed for the datasheet
headroom:
	$(PYTHON) tools/headroom.py --rst

# BENCHES AT THE TYPICAL CORNER
# Each bench has its own output folder, so they run side by side. Rows with mismatch samples take
# two here, the fewest that signoff sim runs; the 20-sample static sweep stays in make signoff
# and CI.
bench-tt: cosim
	mkdir -p build/bench-tt
	status=0; pids=; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 2 --out build/bench-tt/$$bench \
			> build/bench-tt/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(BENCHES); do cat build/bench-tt/$$bench.log; done; exit $$status

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

# CROSSINGS OF THE RANGES, OUTSIDE CI
# settle and rz_ron at the crossings, and the sine at the crossings and the locked corners
crossings: cosim layout
	signoff sim crossings/crossings.toml settle > build/crossings.settle.log 2>&1; status=$$?; \
	signoff sim crossings/crossings.toml rz_ron > build/crossings.rz_ron.log 2>&1 || status=1; \
	signoff sim crossings/crossings.toml sine > build/crossings.sine.log 2>&1 || status=1; \
	cat build/crossings.settle.log build/crossings.rz_ron.log build/crossings.sine.log; exit $$status

# LONG SINE RECORD, OUTSIDE CI
# The 512-sample sine through the whole circuit at tt and slow, with no mismatch and on sample 1,
# beside the model on the same record. signoff runs mismatch samples at least two at a time, so
# sample 2 follows once one of the LONG_JOBS cores of each corner is free.
LONG := build/sine_long
LONG_CONFIG := records/sine_long.toml
LONG_JOBS ?= 2
LONG_RUNS := tt tt_sample_1 slow slow_sample_1
sine-long: layout
	mkdir -p $(LONG)
	status=0; pids=; for corner in tt slow; do \
		signoff sim $(LONG_CONFIG) sine_long --corner $$corner --samples 2 -j $(LONG_JOBS) --out $(LONG)/$$corner \
			> $(LONG)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for corner in tt slow; do \
		signoff sim $(LONG_CONFIG) model_long --corner $$corner --samples 2 -j 1 --out $(LONG)/model_$$corner \
			> $(LONG)/model_$$corner.log 2>&1 || status=1; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(LONG)/tt.log $(LONG)/slow.log $(LONG)/model_tt.log $(LONG)/model_slow.log; \
	$(PYTHON) tools/sine_long.py $(foreach run,$(LONG_RUNS),--run $(LONG)/$(firstword $(subst _, ,$(run)))/spec/sine_long/$(run) \
		$(LONG)/model_$(firstword $(subst _, ,$(run)))/spec/model_long/$(run)) || status=1; \
	exit $$status

# DATASHEET PLOTS, from the run folders of a signoff run (RUN=... names another); the sine and
# model records may come from other runs (SINE_RUN, MODEL_RUN and their labels)
RUN ?= build/signoff/hairzdac/spec
RUN_LABEL ?= signoff run
SINE_RUN ?= $(RUN)
SINE_LABEL ?= $(RUN_LABEL)
MODEL_RUN ?= $(RUN)
MODEL_LABEL ?= $(RUN_LABEL)
plots:
	$(PYTHON) tools/plots.py --steps $(RUN)/steps/tt --sine $(SINE_RUN)/sine/tt_sample_1 \
		--steps-label "tt, extracted rz_core, $(RUN_LABEL)" \
		--sine-label "tt, extracted rz_core, $(SINE_LABEL), mismatch sample 1" \
		--linearity $(RUN)/linearity/tt_sample_* --wake $(RUN)/wake/tt --pedestal $(RUN)/steps/* \
		--label "tt, extracted rz_core, $(RUN_LABEL)" \
		--model $(MODEL_RUN)/model/tt_sample_1 --model-label "tt, $(MODEL_LABEL), mismatch sample 1"

