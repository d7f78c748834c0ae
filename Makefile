# ==============================================================================
# Makefile  build, test and sign-off of orgbal
# ==============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
BUILD    := build

.PHONY: all build logic test test-python test-logic signoff hand optable sizing tracking fault-patch crossings clean

all: build

build: logic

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

crossings: build
	$(PYTHON) -m orgbal.crossings

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)/tb $(BUILD)/signoff
