# =============================================================================
# Makefile    Build and test of the tekcmp channel
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
TCLSH    ?= tclsh

RTL      := rtl/tekcmp_cal_fsm.sv
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl test unit signoff channel dac-dnl calibrate-40 offset-40 records crossings layout plots clean

all: rtl layout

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

# FSM through the stock OpenROAD flow, routed and timed at slow and fast
.PHONY: flow
flow:
	$(TCLSH) flow/run_flow.tcl build/flow

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: unit signoff

unit: rtl layout
	$(TCLSH) tests/run.tcl

signoff: rtl layout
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

# residual and untrimmed offset over 40 samples at the corners nearest their
# limits, a record outside CI
CALIBRATE_CORNERS ?= ss_hot,ff_hot
calibrate-40: rtl layout
	signoff sim signoff/tekcmp.toml calibrate --corner $(CALIBRATE_CORNERS) --samples 40 --out build/calibrate-40

# Untrimmed offset over 40 samples at every lock corner, a DC record outside
# CI. signoff's lines give each corner's spread and sigma, and the values
# table its mean minus and plus three sigma, also where a corner misses.
OFFSET_RUN := build/offset-40
offset-40: rtl layout
	@signoff sim offset/offset.toml untrimmed --corner tt,ss_cold,ff_hot,ss_hot \
	  --samples 40 -j 3 --out $(OFFSET_RUN) > $(OFFSET_RUN).log 2>&1; \
	status=$$?; grep -E '^(row|untrimmed )' $(OFFSET_RUN).log; \
	grep '^untrimmed_spread,' $(OFFSET_RUN)/spec/values.csv; exit $$status

# Residual over 1000 draws and the trim transfer, on the model with each
# corner's parameters and offset spread from a whole sign-off run
SIGNOFF_RUN ?= build/signoff/tekcmp
records: rtl
	$(TCLSH) benches/records/run.tcl $(SIGNOFF_RUN) build/records

# -----------------------------------------------------------------------------
# Core layout
# -----------------------------------------------------------------------------

KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS    := build/layout/tekcmp_core.gds
CORE_PNG    := doc/plots/tekcmp_core_layout.png

layout: $(CORE_GDS)

# committed plot of the drawn core, remade by hand
plots: $(CORE_PNG)

$(CORE_GDS): layout/tekcmp_core.py spice/tekcmp_cgc.sp spice/tekcmp_refmirror.sp spice/tekcmp_biasgen.sp
	@mkdir -p $(dir $@)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd out=$@ -r layout/tekcmp_core.py

$(CORE_PNG): $(CORE_GDS)
	@mkdir -p $(dir $@)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd out=$< -rd png=$@ -r layout/tekcmp_core.py

# -----------------------------------------------------------------------------
# Datasheet curves
# -----------------------------------------------------------------------------

# Curves come from runs of plots/plots.toml on the extracted core, outside CI.
# The corner runs and the typical runs take two cores each, one after the
# other. The residual offset is read from the last sign-off run's table.
PLOT_RUNS      := build/plots
PLOT_SCRIPTS   := plots/plots.tcl plots/measure.tcl
SIGNOFF_VALUES := build/signoff/tekcmp/spec/values.csv
CORNER_CURVES  := doc/plots/tekcmp_delay.png doc/plots/tekcmp_trip.png
TYPICAL_CURVES := doc/plots/tekcmp_trim.png doc/plots/tekcmp_temp.png doc/plots/tekcmp_rin.png

plots: $(CORNER_CURVES) $(TYPICAL_CURVES) doc/plots/tekcmp_residual.png

$(PLOT_RUNS)/corners/complete: plots/plots.toml plots/delay.sp plots/trip.sp $(CORE_GDS) | build/tekcmp_cal_fsm.vvp
	signoff sim plots/plots.toml plot_delay plot_trip --corner tt,ss_cold,ff_hot,ss_hot -j 2 --out $(dir $@)
	touch $@

$(PLOT_RUNS)/typical/complete: plots/plots.toml plots/trim.sp plots/temp.sp plots/rin.sp $(CORE_GDS) | build/tekcmp_cal_fsm.vvp $(PLOT_RUNS)/corners/complete
	signoff sim plots/plots.toml plot_trim plot_temp plot_rin --corner tt -j 2 --out $(dir $@)
	touch $@

$(CORNER_CURVES): doc/plots/tekcmp_%.png: $(PLOT_RUNS)/corners/complete $(PLOT_SCRIPTS)
	$(TCLSH) plots/plots.tcl $* $(PLOT_RUNS)/corners $@

$(TYPICAL_CURVES): doc/plots/tekcmp_%.png: $(PLOT_RUNS)/typical/complete $(PLOT_SCRIPTS)
	$(TCLSH) plots/plots.tcl $* $(PLOT_RUNS)/typical $@

doc/plots/tekcmp_residual.png: $(SIGNOFF_VALUES) $(PLOT_SCRIPTS)
	$(TCLSH) plots/plots.tcl residual $(SIGNOFF_VALUES) $@

$(SIGNOFF_VALUES):
	@echo "$@ is missing: run make signoff first" >&2; exit 1

# each block's shortest bench at the corner crossings, a record outside CI
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs ss_hot_bcs ff_cold_hv
CROSSING_BENCHES := rin saturation replica_loop dac_loop startup delay channel

# A missed row is part of the record, so every corner runs and its log is kept.
crossings: rtl layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    -j 2 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(CROSSINGS); do \
	  echo "== $$corner"; grep -E '^(row|[a-z_]+ $$corner:)' build/crossings/$$corner.log; \
	done

clean:
	rm -rf build
