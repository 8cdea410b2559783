PYTHON ?= python3
CONFIG := signoff/hairzdac.toml
BENCHES := steps settle sine powerdown wake

.PHONY: all test tables vectors cosim bench-tt signoff clean linearity linearity-mismatch plots nodeset

all: cosim

# CO-SIMULATION
cosim: build/sequencer/sequencer.vvp

build/sequencer/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -s sequencer -o $@ $<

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

# BENCHES AT THE TYPICAL CORNER
bench-tt: cosim
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build

# LONG SWEEPS, OUTSIDE CI
linearity: cosim
	signoff sim sweeps/hairzdac.toml linearity --corner tt --samples 0

linearity-mismatch: cosim
	signoff sim sweeps/hairzdac.toml linearity --corner tt

# DATASHEET PLOTS, from the run folders of signoff sim at tt
plots:
	$(PYTHON) tools/plots.py --steps build/signoff/hairzdac.sim.steps/spec/steps/tt \
		--sine build/signoff/hairzdac.sim.sine/spec/sine/tt_sample_1 \
		--steps-label "schematic at tt, signoff sim steps" \
		--sine-label "schematic at tt, signoff sim sine, mismatch sample 1"

# OPERATING-POINT GUESSES, from a converged steps run at tt with every node saved
nodeset:
	$(PYTHON) tools/nodeset.py build/signoff/hairzdac.sim.steps/spec/steps/tt/bench.raw --source "the steps bench at tt"
