# ============================================================================
# Makefile    kakpulseclamp build, tests and runs
# ============================================================================
CONFIG    := signoff/kakpulseclamp.toml
BUILD     := build
COSIM     := $(BUILD)/cosim/kpc_seq_cosim.so
GDS       := $(BUILD)/gds/kpc_comp.gds
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RTL       := rtl/kpc_seq.sv rtl/kpc_seq_cosim.sv
CORNER    ?= tt
RUN       ?= $(BUILD)/signoff/kakpulseclamp
JOBS      ?= 2

.PHONY: all cosim gds layout-png doc-plots test test-settle test-mutants test-model-measure test-bench-measures test-clock test-rtl-mutants seq-reset seq channel clock-range modes compliance crossings crossings-channel mismatch signoff check clean

all: cosim gds

# ---------------------------------------------------------------------------
# sequencer for d_cosim
# ---------------------------------------------------------------------------
# vlnggen names the library after the first .v file, so the wrapper is copied
# under that name.
$(COSIM): $(RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/kpc_seq.sv $(BUILD)/cosim/kpc_seq.sv
	cp rtl/kpc_seq_cosim.sv $(BUILD)/cosim/kpc_seq_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	    --top-module kpc_seq_cosim kpc_seq.sv kpc_seq_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; exit 1; }

cosim: $(COSIM)

# ---------------------------------------------------------------------------
# comparator layout
# ---------------------------------------------------------------------------
# The GDS is built from the script and never committed.
$(GDS): layout/kpc_comp.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"; exit 1; }
	mkdir -p $(BUILD)/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kpc_comp.tcl > $(BUILD)/gds/magic.log 2>&1 \
	    || { cat $(BUILD)/gds/magic.log; exit 1; }
	test -f $@

gds: $(GDS)

layout-png: $(GDS)
	klayout -zz -r layout/plot_layout.py -rd gds=$(GDS) -rd png=doc/kpc_comp_layout.png

# ---------------------------------------------------------------------------
# datasheet plots
# ---------------------------------------------------------------------------
# Drawn from the records of a finished sign-off run, by default the last
# `make signoff` or `make check`.
doc-plots:
	tclsh scripts/plot_doc.tcl $(RUN) doc

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
test: test-settle test-mutants test-model-measure test-bench-measures seq-reset test-clock test-rtl-mutants
	grep -q '^unknown_outputs = 0$$' $(SEQ_BUILD)/reset.log
	grep -q '^reset_failures = 0$$' $(SEQ_BUILD)/reset.log
	grep -q '^pulse_failures = 0$$' $(SEQ_BUILD)/reset.log

# the committed CLK source must be what its generator writes
test-clock:
	tclsh scripts/clock_pwl.tcl | cmp - benches/clock_pwl.inc

test-settle:
	tclsh tests/test_settle.tcl

# every planted slip in a copy of settle.tcl must fail the tests above
test-mutants:
	tclsh tests/mutants.tcl

# the model bench's measures, and planted slips in a copy of model_measure.tcl
test-model-measure:
	tclsh tests/test_model_measure.tcl
	tclsh tests/test_model_parameters.tcl
	tclsh tests/mutants.tcl tests/test_model_measure.tcl scripts/model_measure.tcl tests/mutants_model

# the benches' own measures on known inputs, and planted slips in a copy of
# each measure file
MEASURES := latch_offset idac_lin loop loop_margin stopclk clkgen comp_stress powerup \
    startup idac_fs channel shutdown enlow pulses idac_wake ota_offset switches stim_charge idle
test-bench-measures:
	tclsh tests/test_bench_measures.tcl
	status=0; for bench in $(MEASURES); do \
	    tclsh tests/mutants.tcl tests/test_bench_measures.tcl benches/$${bench}_measure.inc \
	        tests/mutants_bench/$$bench || status=1; \
	done; exit $$status

# SEQ_RTL and SEQ_BUILD let the planted RTL slips run the same benches on a
# copy.
SEQ_RTL   ?= rtl/kpc_seq.sv
SEQ_BUILD ?= $(BUILD)/rtl

$(SEQ_BUILD)/tb_kpc_seq_reset: $(SEQ_RTL) tests/rtl/tb_kpc_seq_reset.sv
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -o $@ $^

seq-reset: $(SEQ_BUILD)/tb_kpc_seq_reset
	vvp -n $< | tee $(SEQ_BUILD)/reset.log

MODEL := model/kpc_model.sv model/kpc_phases_model.sv model/kpc_electrode_model.sv

$(SEQ_BUILD)/tb_kpc_seq_model: tests/rtl/tb_kpc_seq_model.sv $(MODEL) $(SEQ_RTL)
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -o $@ $^

# Both benches print their figures and signoff judges them, so a non-zero
# figure passes here. A failed build or run, or a missing figure, does not.
seq: seq-reset $(SEQ_BUILD)/tb_kpc_seq_model
	vvp -n $(SEQ_BUILD)/tb_kpc_seq_model > $(SEQ_BUILD)/model.log 2>&1; \
	    status=$$?; cat $(SEQ_BUILD)/model.log; test $$status -eq 0
	grep -q '^unknown_outputs = [0-9][0-9]*$$' $(SEQ_BUILD)/reset.log
	grep -q '^reset_failures = [0-9][0-9]*$$' $(SEQ_BUILD)/reset.log
	grep -q '^pulse_failures = [0-9][0-9]*$$' $(SEQ_BUILD)/reset.log
	test "$$(grep -c '^failures = [0-9][0-9]*$$' $(SEQ_BUILD)/model.log)" -eq 1

# every planted slip in a copy of the sequencer RTL must fail the benches above
test-rtl-mutants:
	tclsh tests/rtl/mutants.tcl

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
# signoff sim exits non-zero on a missed row as well as on a failed run, so
# the target lists the rows that missed and goes on to plot. It fails when the
# run wrote no record, when the settling script fails on the record (its rows
# were then not measured) and when signoff failed with no row missed.
channel: $(COSIM) $(GDS)
	signoff sim $(CONFIG) channel --corner $(CORNER) --out $(BUILD)/channel > $(BUILD)/channel.log 2>&1; \
	    status=$$?; cat $(BUILD)/channel.log; \
	    record=$(BUILD)/channel/spec/channel/$(CORNER)/channel.dat; \
	    test -f $$record || { echo "channel: the run wrote no record"; exit 1; }; \
	    tclsh scripts/settle.tcl $$record > /dev/null \
	        || { echo "channel: the settling script failed on $$record, so its rows were not measured"; exit 1; }; \
	    tclsh scripts/plot_channel.tcl $(BUILD)/channel $(BUILD)/channel_$(CORNER).png || exit 1; \
	    if grep '^row .*missed' $(BUILD)/channel.log; then echo "channel: the rows above missed"; \
	    elif [ $$status -ne 0 ]; then echo "channel: signoff sim failed (exit $$status) with no row missed"; exit 1; \
	    else echo "channel: no row missed"; fi

# ---------------------------------------------------------------------------
# longer runs outside CI, recorded in doc/design_notes.rst
# ---------------------------------------------------------------------------
# Each block's shortest bench at the crossings that the ranges allow: slow
# and hot with both supplies low, fast and cold with both high, VDD low with
# VDDH high, and each passive corner against the opposite transistor corner.
CROSS_BENCHES := startup clkgen idac_fs latch_offset comp_stress loop ota_offset idle
crossings: $(COSIM) $(GDS)
	-signoff sim benches/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --samples 0 --corner ss_cold \
	    --at temp=85 --out $(BUILD)/crossings/ss_hot | tee $(BUILD)/crossings_ss_hot.log
	-signoff sim benches/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --samples 0 --corner ff_hot \
	    --at temp=0 --out $(BUILD)/crossings/ff_cold | tee $(BUILD)/crossings_ff_cold.log
	-signoff sim benches/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --samples 0 --corner tt \
	    --at vdd=1.08 --at vddh=3.63 --out $(BUILD)/crossings/vdd_low_vddh_high \
	    | tee $(BUILD)/crossings_vdd_low_vddh_high.log
	-signoff sim benches/crossings.toml $(CROSS_BENCHES) -j $(JOBS) --samples 0 \
	    --corner ss_cold_rbcs,ff_hot_rwcs --out $(BUILD)/crossings/passives \
	    | tee $(BUILD)/crossings_passives.log

# The channel at the two crossings where its clamp is slowest (ss, 85 C,
# supplies low: highest sampled pole) and fastest (ff, 0 C, supplies high:
# least phase margin). Two runs of about 20 minutes each, at once.
crossings-channel: $(COSIM) $(GDS)
	-signoff sim benches/crossings.toml channel --corner ss_cold --at temp=85 \
	    --out $(BUILD)/crossings/channel_ss_hot > $(BUILD)/crossings_channel_ss_hot.log 2>&1 & \
	signoff sim benches/crossings.toml channel --corner ff_hot --at temp=0 \
	    --out $(BUILD)/crossings/channel_ff_cold > $(BUILD)/crossings_channel_ff_cold.log 2>&1; \
	wait; cat $(BUILD)/crossings_channel_ss_hot.log $(BUILD)/crossings_channel_ff_cold.log

# The clkgen bench at both ends of the CLK range that the datasheet states:
# the shortest high and longest low phase, and the longest high and shortest
# low phase, at each corner.
clock-range: $(COSIM) $(GDS)
	-signoff sim $(CONFIG) clkgen -j $(JOBS) --corner tt,ss_cold,ff_hot --at clk_high=0.8e-6 \
	    --at clk_low=10e-6 --out $(BUILD)/clock_range/slow | tee $(BUILD)/clock_range_slow.log
	-signoff sim $(CONFIG) clkgen -j $(JOBS) --corner tt,ss_cold,ff_hot --at clk_high=1.2e-6 \
	    --at clk_low=8e-6 --out $(BUILD)/clock_range/fast | tee $(BUILD)/clock_range_fast.log

# Recovery modes 01 (clamp from t0) and 10 (passive recharge) on transistors
# at tt, two channel runs at once; mode 00 is the channel bench of CI.
modes: $(COSIM) $(GDS)
	-signoff sim benches/modes.toml modes -j 2 --corner tt --out $(BUILD)/modes \
	    | tee $(BUILD)/modes.log

# One case past the 2.2 V compliance: full-scale code for 150 us.
compliance: $(COSIM) $(GDS)
	-signoff sim $(CONFIG) channel --corner tt --at code=63 --at nstim=15 \
	    --out $(BUILD)/compliance | tee $(BUILD)/compliance.log

# The 40-sample offset and IDAC linearity rows at the slow and fast corners;
# CI runs them at tt.
mismatch: $(COSIM) $(GDS)
	-signoff sim $(CONFIG) latch_offset ota_offset idac_lin -j $(JOBS) --corner ss_cold,ff_hot \
	    --out $(BUILD)/mismatch | tee $(BUILD)/mismatch.log

# The residual's spread over mismatch: the loop bench's settled held error
# over 40 samples at each corner, and three samples of the whole channel at
# tt (four channel runs of about 20 CPU minutes each, at once).
mismatch-residual: $(COSIM) $(GDS)
	-signoff sim benches/mismatch.toml loop -j $(JOBS) --corner tt,ss_cold,ff_hot \
	    --out $(BUILD)/mismatch_loop | tee $(BUILD)/mismatch_loop.log
	-signoff sim benches/mismatch.toml channel -j 4 --corner tt \
	    --out $(BUILD)/mismatch_channel | tee $(BUILD)/mismatch_channel.log

signoff: $(COSIM) $(GDS)
	signoff run signoff/kpc_comp.toml
	signoff run $(CONFIG)

# What CI runs: the build, the tests, the whole sign-off and the open items.
# signoff ends SIGNOFF OPEN (exit 0) while every miss is on signoff/pending.
check: $(COSIM) $(GDS)
	$(MAKE) -s test
	signoff run signoff/kpc_comp.toml
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
