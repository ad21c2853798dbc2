# -------------------------------------------------------------------------------------------
# Makefile  build, sizing, tests and sign-off of marten-sense
# -------------------------------------------------------------------------------------------

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/marten.toml
OSC_CONFIG := signoff/marten_osc.toml
BUILD := build
VVP := $(BUILD)/cosim/marten_seq_cosim.vvp

.PHONY: setup run test build cosim tables sizing rings correction seq-smoke conv1024 signoff cost pytest clean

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

# Both configurations run side by side. signoff starts the main one's runs in the order of the
# locked rows, longest first, on as many threads as the machine has cores, so the whole bench
# at every corner gets a core of its own from the start and the short runs fill the rest. The
# drawn core's run (DRC, LVS, extraction, ring_start, two faults) is one stream of one thread,
# raised in priority so that it keeps a core. Both verdicts are printed, with each
# configuration's processor time.
MAIN_JOBS ?= $(shell nproc)
TIMED = /usr/bin/time -f '%C: %e s wall, %U s user, %S s system'
OSC_NICE ?= -15

signoff: build
	mkdir -p $(BUILD)
	rm -rf $(BUILD)/signoff/marten $(BUILD)/signoff/marten_osc
	nice -n $(OSC_NICE) $(TIMED) $(SIGNOFF) run -j 1 $(OSC_CONFIG) > $(BUILD)/marten_osc.log 2>&1 & osc=$$!; \
	status=0; $(TIMED) $(SIGNOFF) run -j $(MAIN_JOBS) $(CONFIG) || status=1; \
	wait $$osc || status=1; \
	echo; cat $(BUILD)/marten_osc.log; exit $$status

# processor time of each bench in the last sign-off, summed over its runs
cost:
	$(PYTHON) -m marten.cost $(BUILD)/signoff/marten $(BUILD)/signoff/marten_osc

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

# Full bench around the model and the reset test; fails on a miss, an unknown output bit or
# a missing figure.
seq:
	mkdir -p $(BUILD)
	$(PYTHON) benches/seq.py > $(BUILD)/seq.txt; status=$$?; cat $(BUILD)/seq.txt; exit $$status
	grep -Eq '^failures = 0$$' $(BUILD)/seq.txt
	grep -Eq '^reset_x = 0$$' $(BUILD)/seq.txt

# The stock flow by hand in build/flow (about 7 minutes on two cores), then the picture.
flow:
	mkdir -p $(BUILD)
	$(PYTHON) flow/flow.py > $(BUILD)/flow.txt; status=$$?; cat $(BUILD)/flow.txt; exit $$status
	$(PYTHON) flow/plot.py $(BUILD)/flow doc/seq_layout.png

.PHONY: seq flow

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

layout: $(BUILD)/layout/ms_osc.gds

$(BUILD)/layout/ms_osc.gds: layout/ms_osc.py $(LAYOUT_CELLS:%=spice/%.spice)
	$(PYTHON) layout/ms_osc.py

layout-plot: $(BUILD)/layout/ms_osc.gds
	$(PYTHON) layout/plot_layout.py $< doc/ms_osc_layout.png

# Each block's shortest bench at the corner crossings, outside CI.
# Benches that hold a shifter run at both ends of VHOST, the others at 1.32 V only.
CROSS_HIGH := ss_cold_h,ff_hot_low_h,fs_cold_high_h,fs_hot_low_h,sf_hot_high_h,ss_cold_bcs_h,ff_hot_wcs_h
CROSS_BOTH := $(CROSS_HIGH),ss_cold_l,ff_hot_low_l,fs_cold_high_l,fs_hot_low_l,sf_hot_high_l,ss_cold_bcs_l,ff_hot_wcs_l
CROSS_JOBS ?= 8

crossings: build
	mkdir -p $(BUILD)/crossings
	status=0; \
	for bench in blk_tcd blk_lsh ringstart blk_lsd blk_leak; do \
	  $(SIGNOFF) sim -j $(CROSS_JOBS) benches/records.toml $$bench --corner $(CROSS_BOTH) \
	    --out $(BUILD)/signoff/crossings.$$bench > $(BUILD)/crossings/$$bench.txt 2>&1 || status=1; \
	  cat $(BUILD)/crossings/$$bench.txt; \
	done; \
	for bench in blk_tff blk_cnt; do \
	  $(SIGNOFF) sim -j $(CROSS_JOBS) benches/records.toml $$bench --corner $(CROSS_HIGH) \
	    --out $(BUILD)/signoff/crossings.$$bench > $(BUILD)/crossings/$$bench.txt 2>&1 || status=1; \
	  cat $(BUILD)/crossings/$$bench.txt; \
	done; \
	exit $$status

# Both rings together in the extracted core, against each alone.
coupling: build
	mkdir -p $(BUILD)/records
	$(SIGNOFF) sim benches/records.toml coupling --corner tt | tee $(BUILD)/records/coupling.txt

# the sensing ring stopped at 16 phases of its period after a counted edge, tt and ss_cold
stopphase: build
	mkdir -p $(BUILD)/records
	$(SIGNOFF) sim -j 2 benches/records.toml stopphase --corner tt,ss_cold_h > $(BUILD)/records/stopphase.txt; \
	  status=$$?; cat $(BUILD)/records/stopphase.txt; exit $$status

# trimmed error per device shift of each ring, on the schematic; MARTEN_TSWEEP_RUN may name
# a tsweep run folder to predict from
sensitivity: build
	mkdir -p $(BUILD)/records
	$(SIGNOFF) sim benches/sensitivity.toml sensitivity --corner tt --schematic \
	  --out $(BUILD)/signoff/sensitivity > $(BUILD)/records/sensitivity.txt; \
	  status=$$?; cat $(BUILD)/records/sensitivity.txt; exit $$status

.PHONY: crossings coupling stopphase sensitivity

clean:
	rm -rf $(BUILD)

# --- error budget and datasheet ---------------------------------------------------------------
# RUN is a signoff run folder and RUN_NAME how the documents name it ("TAG: description"), e.g.
#   make datasheet-plots RUN=build/signoff/marten RUN_NAME="run C: clean-clone CI of commit c2c50dc"
# A run without agree.step_c makes both fail unless BUDGET_FLAGS=--step-from-tsweep is given.
# datasheet-plots writes the PNGs in doc/ and rewrites the generated blocks of doc/datasheet.md.
RUN ?= $(BUILD)/signoff/marten
RUN_NAME ?= $(RUN)
BUDGET_FLAGS ?=

budget:
	$(PYTHON) -m marten.budget $(RUN) --run-name "$(RUN_NAME)" --out $(BUILD)/budget.md $(BUDGET_FLAGS)

datasheet-plots:
	$(PYTHON) -m marten.datasheet $(RUN) --run-name "$(RUN_NAME)" --write doc/datasheet.md $(BUDGET_FLAGS) > /dev/null
	$(PYTHON) -m marten.plots $(RUN) --out doc

.PHONY: budget datasheet-plots
