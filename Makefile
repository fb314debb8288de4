# =============================================================================
# Makefile    Build and test of the tekcmp channel
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
TCLSH    ?= tclsh

RTL      := rtl/tekcmp_cal_fsm.sv
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test unit signoff channel dac-dnl clean

all: rtl

# -----------------------------------------------------------------------------
# Logic
# -----------------------------------------------------------------------------

rtl: build/tekcmp_cal_fsm.vvp build/fsm/tekcmp_cal_fsm_tb.vvp

build/tekcmp_cal_fsm.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $(RTL)

build/fsm/tekcmp_cal_fsm_tb.vvp: $(RTL) tests/fsm/tekcmp_cal_fsm_tb.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: unit signoff

unit: rtl
	$(TCLSH) tests/run.tcl

signoff: rtl
	@echo "open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	done

# main job: the whole channel at the typical corner
channel: rtl
	signoff sim signoff/tekcmp.toml channel --corner tt

# trim DAC linearity over mismatch, a longer run outside CI
dac-dnl:
	signoff sim signoff/tekcmp.toml trimdac_dnl --corner tt --samples 10

clean:
	rm -rf build
