# marten-sense: build, sizing, tests and sign-off.
#
#   make setup       install what the project uses (apt and pip packages)
#   make run         the main job: build, then the whole sign-off (signoff run, whole)
#   make test        pytest of the measurement code, then the whole sign-off
#   make tables      sizing tables in ngspice (threshold against length, gm/ID, inverter delay)
#   make sizing      the design sweep (twelve process-supply points) and the chosen ring pair
#   make rings       type out the ring netlists from spice/gen_rings.py
#   make layout      draw the core ms_osc (build/layout/ms_osc.gds) and its LVS schematics
#   make layout-plot the layout picture doc/ms_osc_layout.png
#   make correction  fit model/correction.toml from a typical tsweep (tt, 0.8 V)
#   make crossings   each block's shortest bench at the corner crossings (not in CI)
#   make seq-smoke   the sequencer's smoke bench and its latency bench in Icarus
#   make conv1024    one 1024-cycle conversion of ms_core at tt, and ms_cnt_s past overflow
#                    (hours on one core; recorded in doc/bench-whole.md, not run in CI)
# Long sweeps are make targets, not CI; their results are recorded in doc/.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/marten.toml
BUILD := build
VVP := $(BUILD)/cosim/marten_seq_cosim.vvp

.PHONY: setup run test build cosim tables sizing rings correction seq-smoke conv1024 signoff pytest clean

setup:
	bash .ci/setup

build: cosim
build: layout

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

# The sweep's own trimmed error needs a correction; the CSV is written before it, so a
# stale or missing correction does not stop the refit.
correction: build
	-$(SIGNOFF) sim $(CONFIG) tsweep --corner tt --at vdd=0.8
	$(PYTHON) -m marten.correction "$$(ls -t $(BUILD)/signoff/marten.sim.tsweep/spec/tsweep/tt_vdd_0.8/tsweep.csv | head -n 1)" model/correction.toml

seq-smoke:
	mkdir -p $(BUILD)/seq
	iverilog -g2012 -s seq_smoke_tb -o $(BUILD)/seq/smoke.vvp rtl/marten_seq.sv tb/seq_smoke_tb.sv
	vvp -n $(BUILD)/seq/smoke.vvp
	iverilog -g2012 -s latency_tb -o $(BUILD)/seq/latency.vvp rtl/marten_seq.sv tb/latency_tb.sv
	vvp -n $(BUILD)/seq/latency.vvp

# The two runs go one after the other on one core; each line of figures is kept, and the
# target fails unless both checks read 1.
conv1024: build
	mkdir -p $(BUILD)/conv1024
	$(SIGNOFF) sim $(CONFIG) conv1024 --corner tt --at fclk_mhz=50 | tee $(BUILD)/conv1024/conv1024.txt
	$(SIGNOFF) sim $(CONFIG) cnt_ovf --corner tt | tee $(BUILD)/conv1024/cnt_ovf.txt
	grep -Eq 'conv_ok=1(,|$$)' $(BUILD)/conv1024/conv1024.txt
	grep -Eq 'ovf_ok=1(,|$$)' $(BUILD)/conv1024/cnt_ovf.txt

# --- drawn core ------------------------------------------------------------------------------
.PHONY: layout layout-plot
LAYOUT_CELLS := ms_osc ms_ring_s ms_ring_r ms_stage_s ms_nand_s ms_stage_r ms_nand_r ms_tff

layout: $(BUILD)/layout/ms_osc.gds $(LAYOUT_CELLS:%=$(BUILD)/layout/schematic/%.spice)

$(BUILD)/layout/ms_osc.gds: layout/ms_osc.py $(LAYOUT_CELLS:%=spice/%.spice)
	$(PYTHON) layout/ms_osc.py

# LVS schematics of the drawn core: spice/ less the estimated wire loads (XCW lines), which the
# extracted layout replaces
$(BUILD)/layout/schematic/%.spice: spice/%.spice
	mkdir -p $(dir $@)
	grep -iv '^XCW' $< > $@

layout-plot: $(BUILD)/layout/ms_osc.gds
	$(PYTHON) layout/plot_layout.py $< doc/ms_osc_layout.png

# Each block's shortest bench at the corner crossings, outside CI; results in doc/crossings.md.
CROSSING_BENCHES := blk_tff blk_cnt blk_tcd blk_lsh blk_lsd blk_leak ringstart

crossings: build
	mkdir -p $(BUILD)/crossings
	for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench | tee $(BUILD)/crossings/$$bench.txt || exit 1; \
	done

.PHONY: crossings

clean:
	rm -rf $(BUILD)
