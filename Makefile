# marten-sense: build, sizing, tests and sign-off.
#
#   make setup       install what the project uses (apt and pip packages)
#   make run         the main job: build, then the whole sign-off (signoff run, whole)
#   make test        pytest of the measurement code, then the whole sign-off
#   make tables      sizing tables in ngspice (threshold against length, gm/ID, inverter delay)
#   make sizing      the design sweep (twelve process-supply points) and the chosen ring pair
#   make rings       type out the ring netlists from spice/gen_rings.py
#   make correction  fit model/correction.toml from a typical tsweep (tt, 0.8 V)
#   make seq-smoke   the sequencer's smoke bench in Icarus
# Long sweeps are make targets, not CI; their results are recorded in doc/.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/marten.toml
BUILD := build
VVP := $(BUILD)/cosim/marten_seq_cosim.vvp

.PHONY: setup run test build cosim tables sizing rings correction seq-smoke signoff pytest clean

setup:
	bash .ci/setup

build: cosim

cosim: $(VVP)

$(VVP): rtl/marten_seq.sv tb/marten_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s marten_seq_cosim -o $@ rtl/marten_seq.sv tb/marten_seq_cosim.sv

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

run: signoff

tables:
	$(PYTHON) sizing/tables.py

sizing:
	$(PYTHON) sizing/sweep.py 6
	$(PYTHON) sizing/choose.py | tee $(BUILD)/sizing/choose.txt

rings:
	$(PYTHON) spice/gen_rings.py

correction: build
	$(SIGNOFF) sim $(CONFIG) tsweep --corner tt --at vdd=0.8
	$(PYTHON) -m marten.correction "$$(ls -t $(BUILD)/signoff/marten.sim.tsweep/spec/tsweep/tt_vdd_0.8/tsweep.csv | head -n 1)" model/correction.toml

seq-smoke:
	mkdir -p $(BUILD)/seq
	iverilog -g2012 -s seq_smoke_tb -o $(BUILD)/seq/smoke.vvp rtl/marten_seq.sv tb/seq_smoke_tb.sv
	vvp -n $(BUILD)/seq/smoke.vvp

clean:
	rm -rf $(BUILD)
