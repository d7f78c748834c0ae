# ==============================================================================
# Makefile  build, test and sign-off of orgbal
# ==============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

.PHONY: all build logic layout layout-pictures test test-python test-logic signoff hand optable sizing tracking fault-patch crossings clean

all: build

build: logic layout

# ------------------------------------------------------------------------------
# Layout of the drawn blocks (Magic in batch, from the kit's generators)
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := balun_core bias_mirror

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
# Sequencer for ngspice d_cosim (ivlng)
# ------------------------------------------------------------------------------

logic: $(BUILD)/tb/orgbal_seq_cosim.vvp

$(BUILD)/tb/orgbal_seq_cosim.vvp: rtl/orgbal_seq.sv tb/orgbal_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/tb/orgbal_seq_tb.vvp: rtl/orgbal_seq.sv tb/orgbal_seq_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: test-python test-logic

test-python:
	$(PYTHON) -m pytest -q tests

test-logic: $(BUILD)/tb/orgbal_seq_tb.vvp
	vvp -n $< | tee $(BUILD)/tb/orgbal_seq_tb.log
	grep -q "^SEQ TB PASS" $(BUILD)/tb/orgbal_seq_tb.log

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

crossings: build
	$(PYTHON) -m orgbal.crossings

# Two-tone IIP3 of the drawn core at tt, the same run as the iip3 bench
.PHONY: iip3
iip3: build
	signoff sim signoff/orgbal.toml iip3 --corner tt --out $(BUILD)/iip3

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)/tb $(BUILD)/signoff $(BUILD)/layout
