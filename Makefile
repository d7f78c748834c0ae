# ==============================================================================
# Makefile  build, test and sign-off of orgbal
# ==============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

.PHONY: all build logic model layout extracted layout-pictures test test-python test-logic test-reset signoff hand optable sizing tracking fault-patch crossings edges datasheet-runs datasheet flow flow-picture iip3 clean

all: build

build: logic layout extracted model

# ------------------------------------------------------------------------------
# Layout of the drawn blocks (Magic in batch, from the kit's generators)
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := balun_core bias_mirror tap_amp_pair cap_div peak_det_pair sa_comp

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1
	grep -q "^layout: wrote" $(BUILD)/layout/$*/magic.log
	test -s $@

layout-pictures: layout
	for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) layout/picture.py $(BUILD)/layout/$$cell.gds doc/$$cell.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Extracted netlists of the drawn blocks for the long benches
# ------------------------------------------------------------------------------
# signoff/orgbal.toml simulates Magic's extraction with the parallel fingers
# of each device merged back into one, because a device for every finger
# triples the CPU time of the det and system transients.

CORE_CELLS     := balun_core bias_mirror
SELFTEST_CELLS := tap_amp_pair cap_div peak_det_pair sa_comp

extracted: layout
	signoff extract signoff/orgbal_core.toml $(CORE_CELLS)
	signoff extract signoff/orgbal_selftest.toml $(SELFTEST_CELLS)
	for cell in $(CORE_CELLS) $(SELFTEST_CELLS); do \
	  $(PYTHON) -m orgbal.fingers $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# ------------------------------------------------------------------------------
# Verilog-A model of the balun
# ------------------------------------------------------------------------------

OPENVAF ?= openvaf

model: $(BUILD)/model/orgbal_balun.osdi

$(BUILD)/model/orgbal_balun.osdi: model/orgbal_balun.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# ------------------------------------------------------------------------------
# Sequencer for ngspice d_cosim (ivlng)
# ------------------------------------------------------------------------------

logic: $(BUILD)/tb/orgbal_seq_cosim.vvp

$(BUILD)/tb/orgbal_seq_cosim.vvp: rtl/orgbal_seq.sv tb/orgbal_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/tb/orgbal_seq_tb.vvp: rtl/orgbal_seq.sv tb/orgbal_seq_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/tb/orgbal_seq_reset_tb.vvp: rtl/orgbal_seq.sv tb/orgbal_seq_reset_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Sequencer through the stock ORFS flow on sky130hd
# ------------------------------------------------------------------------------

FLOW_GDS := $(BUILD)/flow/results/sky130hd/orgbal_seq/base/6_final.gds

flow:
	flow/run.sh

$(FLOW_GDS):
	flow/run.sh

flow-picture: $(FLOW_GDS)
	$(PYTHON_EXE) flow/picture.py $(FLOW_GDS) doc/orgbal_seq.png
	test $$(stat -c %s doc/orgbal_seq.png) -lt 100000

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-python test-logic test-reset

test-python: layout
	$(PYTHON) -m pytest -q tests

test-logic: $(BUILD)/tb/orgbal_seq_tb.vvp
	vvp -n $< | tee $(BUILD)/tb/orgbal_seq_tb.log
	grep -q "^SEQ TB PASS" $(BUILD)/tb/orgbal_seq_tb.log

test-reset: $(BUILD)/tb/orgbal_seq_reset_tb.vvp
	vvp -n $< | tee $(BUILD)/tb/orgbal_seq_reset_tb.log
	grep -q "^unknown_outputs = 0$$" $(BUILD)/tb/orgbal_seq_reset_tb.log

# ------------------------------------------------------------------------------
# Design aids, outside CI
# ------------------------------------------------------------------------------

optable:
	$(PYTHON) -m orgbal.optable

sizing:
	$(PYTHON) -m orgbal.sizing

hand:
	$(PYTHON) -m orgbal.handcheck

tracking:
	$(PYTHON) -m orgbal.tracking --crossings

fault-patch:
	tests/faults/make_r1_eq13.sh
	tests/faults/make_replica_source.sh
	tests/faults/make_coutn_sign.sh
	tests/faults/make_seq_majority.sh

crossings: build
	$(PYTHON) -m orgbal.crossings

# Window edges of the self-test at every corner, from stepped det pairs
edges: build
	$(PYTHON) -m orgbal.edges

# Two-tone IIP3 of the drawn core at tt, the same run as the iip3 bench
iip3: build
	signoff sim signoff/orgbal.toml iip3 --corner tt --out $(BUILD)/iip3

# Record runs of the datasheet beside the sign-off run, two cores each
DATASHEET := $(BUILD)/datasheet
SCHEMATIC_BENCHES := ac ac_pchoke noise idd idd_test stab main offset det system
SWEEP_STEPS := -3,-2,-1.5,-1,0,1,1.5,2,3
# The supply current row holds at tt alone, so its bench runs nowhere else
# unless the corners are named. signoff sim then exits 1 on a corner above
# the tt limit, so the idd runs are kept once their values are written, and
# the datasheet checks that every corner is there.
ALL_CORNERS := tt,ss_hot,ss_cold,ff_cold

datasheet-runs: build
	signoff sim signoff/orgbal.toml $(SCHEMATIC_BENCHES) --schematic --samples 0 -j 2 \
	  --out $(DATASHEET)/schematic
	signoff sim signoff/orgbal.toml model --schematic -j 2 --out $(DATASHEET)/schematic_model
	signoff sim signoff/orgbal_selftest.toml tap_pair div_step det_conv cmp_time --schematic -j 2 \
	  --out $(DATASHEET)/selftest_schematic || test -s $(DATASHEET)/selftest_schematic/spec/values.csv
	signoff sim signoff/orgbal.toml ac offset --schematic --samples 30 --corner tt -j 2 \
	  --out $(DATASHEET)/schematic_mismatch
	signoff sim signoff/orgbal.toml det --samples 0 --corner tt,ss_hot \
	  --at delta_db=$(SWEEP_STEPS) -j 2 --out $(DATASHEET)/det_sweep
	signoff sim signoff/orgbal.toml idd --corner $(ALL_CORNERS) -j 2 \
	  --out $(DATASHEET)/idd_corners || test -s $(DATASHEET)/idd_corners/spec/values.csv
	signoff sim signoff/orgbal.toml idd --schematic --corner $(ALL_CORNERS) -j 2 \
	  --out $(DATASHEET)/schematic_idd || test -s $(DATASHEET)/schematic_idd/spec/values.csv

# Tables and plots from the last sign-off run and the record runs
datasheet:
	$(PYTHON) -m orgbal.datasheet --plots

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)/tb $(BUILD)/signoff $(BUILD)/layout $(BUILD)/model $(BUILD)/flow $(BUILD)/datasheet $(BUILD)/iip3
