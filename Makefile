# NEEDA -- build and sign-off. Run from the project root.
#   make deps          the Python packages that measure/ and the tests import (pip, when missing)
#   make ctrl          the logic's transistor netlists from the flow's synthesis (build/ctrl/needa_ctrl.spice, and
#                      needa_ctrl_amp.spice for the benches that hold ALC and CLK low; generated)
#   make flow          the logic through the stock OpenROAD flow, timed at slow and fast (build/flow)
#   make sim           the sign-off: signoff run on each configuration in signoff/ (the main job)
#   make test          the tests: pytest, then the sign-off (what CI runs)
#   make bench B=sparam C=tt    one bench at one corner while designing
#   make blocks        the block benches (benches/blocks/blocks.toml) at every corner, outside CI
#   make crossings     each block's shortest bench and the whole-circuit sparam, stab, loop, wake and testmode
#                      benches at the crossings of benches/crossings/crossings.toml (outside CI; table in doc/crossings.md;
#                      XBENCHES="..." reruns some, XJOBS=N runs N at a time)
#   make level-corners the level rows at ss_hot, ss_cold, over 4 samples at ss_cold and at fast, -40 C,
#                      1.89 V, passives high (outside CI)
#   make testmode-contacts   the testmode bench at ss_cold with 1 milliohm supply contacts (outside CI)
#   make layout        the drawn blocks' GDS (build/gds/, generated): the core from layout/needa_core.py, the
#                      input stage and its opened copy from layout/needa_lna.py
#   make extract       their extracted netlists, fingers merged (build/extracted/*_nf.spice, generated)
#   make logic-bench / logic-gates   the logic's Icarus bench on the RTL / the whole logic bench: RTL, mapped
#                      cells and the proof of the amplify-mode netlist
#   make plots RUN=folder LABEL="..."  the datasheet's PNGs in doc/ from a signoff run's spec folder
#   make model         the Verilog-A model compiled by OpenVAF (build/model/needa.osdi)
#   make model-records the model bench at tt, then the model alone: output power to saturation per code,
#                      gain against VTUNE and a packet's envelope; then at every corner the model bench and
#                      testmode runs, and the level mode's output against LVL (doc/model_records.md and its PNGs)
#                      REUSE=1 takes the transistor runs already in build/model_records
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))
B ?= sparam
C ?= tt

.PHONY: all deps ctrl model model-records flow layout extract sim test pytest bench blocks crossings level-corners testmode-contacts logic-bench logic-gates plots clean
BLOCK_BENCHES := ai_z bias_dc bias_pd bias_wake mux_tap det_law det_en ctrl_tran
CORNERS := tt ss_hot ss_cold ff_cold

all: ctrl model

ctrl: build/ctrl/needa_ctrl.spice

model: build/model/needa.osdi

build/model/needa.osdi: model/needa.va
	@mkdir -p build/model
	openvaf model/needa.va -o build/model/needa.osdi

# One model bench run at tt (its fit is the parameter file), then the records of the model alone; the
# level mode's records fit each corner from a model bench run and three testmode runs (about 25 min)
model-records: deps ctrl extract model
	python3 -m model.records --out build/model_records $(if $(REUSE),--reuse)

layout:
	$${PYTHON_EXE:-python3} layout/needa_core.py
	$${PYTHON_EXE:-python3} layout/needa_lna.py

# Magic's netlists of the drawn blocks (signoff extract), then each transistor's fingers as one device
extract: layout
	signoff extract signoff/needa_core.toml needa_core
	signoff extract signoff/needa_lna.toml needa_lna needa_lna_open
	for c in needa_core needa_lna needa_lna_open; do \
	  python3 layout/merge_fingers.py build/extracted/$$c.spice build/extracted/$${c}_nf.spice || exit 1; done

build/ctrl/needa_ctrl.spice: rtl/needa_ctrl.sv flow/config.mk flow/needa_ctrl.sdc logic/yosys2spice.py logic/amp_netlist.py \
    logic/build.sh layout/merge_fingers.py
	sh logic/build.sh

flow:
	sh flow/flow.sh

# Python packages that measure/ and the tests import
deps:
	@python3 -c 'import numpy, scipy, skrf, pytest, matplotlib' 2>/dev/null || \
	  python3 -m pip install -q numpy scipy scikit-rf pytest matplotlib

pytest: deps
	python3 -m pytest -q tests

# The whole-circuit configuration runs in front; the others run alongside it (their logs follow it),
# so the core's DRC and LVS use cores that the last long benches leave idle.
LONG := signoff/needa.toml
sim: deps ctrl extract
	@mkdir -p build/sim; rc=0; \
	for c in $(filter-out $(LONG),$(RUNS)); do n=$$(basename $$c .toml); rm -f build/sim/$$n.*; \
	  (signoff run $$c > build/sim/$$n.log 2>&1; echo $$? > build/sim/$$n.rc) & done; \
	echo "== signoff run $(LONG)"; signoff run $(LONG) || rc=1; wait; \
	for c in $(filter-out $(LONG),$(RUNS)); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c (ran alongside; its log)"; cat build/sim/$$n.log; \
	  [ "$$(cat build/sim/$$n.rc 2>/dev/null)" = 0 ] || rc=1; done; exit $$rc

test: pytest sim

bench: deps ctrl extract
	signoff sim signoff/needa.toml $(B) --corner $(C)

blocks: ctrl
	@rc=0; for b in $(BLOCK_BENCHES); do for c in $(CORNERS); do \
	  out=$$(signoff sim benches/blocks/blocks.toml $$b --corner $$c 2>&1) || rc=1; \
	  echo "$$out" | head -n 1; done; done; exit $$rc

XCORNERS := x_ss_cold_hv x_ss_cold_lo x_ss_hot_lo x_ff_hot_lv_lo x_ff_hot_lv_hi x_ff_cold_hi x_ff_hot_hi x_ff_cold_lv_hi
XBENCHES ?= $(BLOCK_BENCHES) sparam stab loop wake testmode
XJOBS ?= 4

# Run each bench at each crossing, XJOBS runs at a time, each in its own folder
# (build/crossings/run/BENCH.CROSSING); the commit it starts on goes to build/crossings/BENCH.CROSSING.commit
# and its lines to BENCH.CROSSING.txt. XBENCHES=... reruns some benches and keeps the others' files.
crossings: deps ctrl extract
	@mkdir -p build/crossings/run
	@for b in $(XBENCHES); do for c in $(XCORNERS); do echo "$$b $$c"; done; done | \
	  xargs -P $(XJOBS) -L 1 sh -c 'echo "crossings: $$0 at $$1"; rm -f build/crossings/$$0.$$1.*; \
	  git describe --always --dirty > build/crossings/$$0.$$1.commit; \
	  signoff sim benches/crossings/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/run/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; \
	  grep -E "^$$0 $$1: " build/crossings/$$0.$$1.log > build/crossings/$$0.$$1.txt'
	python3 benches/crossings/table.py build/crossings doc/crossings.md

# The level rows at ss_hot and ss_cold, over fixed-seed samples at ss_cold (benches/level_corners/
# level_corners.toml) and at fast, -40 C, 1.89 V, passives high (review L4), outside CI for its CPU
# time; each prints to build/level_corners/CORNER.log
level-corners: deps ctrl extract
	@mkdir -p build/level_corners
	signoff sim signoff/needa.toml level --corner ss_hot --samples 0 -j $(XJOBS) \
	  --out build/level_corners/ss_hot > build/level_corners/ss_hot.log 2>&1
	signoff sim benches/level_corners/level_corners.toml level --corner ss_cold --samples 4 -j $(XJOBS) \
	  --out build/level_corners/ss_cold > build/level_corners/ss_cold.log 2>&1
	signoff sim benches/crossings/crossings.toml level --corner x_ff_cold_hi --samples 0 -j $(XJOBS) \
	  --out build/level_corners/x_ff_cold_hi > build/level_corners/x_ff_cold_hi.log 2>&1

testmode-contacts: ctrl
	signoff sim signoff/needa.toml testmode --corner ss_cold --at rcontact=1m

# The datasheet's curves (doc/plots.py). LABEL names the run on every plot; by default it is this
# clone's commit and today's date, which is right only for a `make sim` of the same clean tree.
RUN ?= build/signoff/needa/spec
LABEL ?= make sim, commit $(shell git describe --always --dirty), $(shell date +%F)
plots: deps
	python3 doc/plots.py $(RUN) --label "$(LABEL)"

logic-bench:
	sh logic/logic_bench.sh rtl

logic-gates: ctrl
	sh logic/logic_bench.sh

clean:
	rm -rf build
