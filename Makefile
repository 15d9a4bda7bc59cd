# ============================================================================
# Makefile    kakpulseclamp build, tests and runs
# ============================================================================
CONFIG    := signoff/kakpulseclamp.toml
BUILD     := build
COSIM     := $(BUILD)/cosim/kpc_seq_cosim.so
RTL       := rtl/kpc_seq.sv rtl/kpc_seq_cosim.sv
CORNER    ?= tt

.PHONY: all cosim test test-settle test-mutants seq-reset channel signoff check clean

all: cosim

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
# tests
# ---------------------------------------------------------------------------
test: test-settle test-mutants seq-reset
	grep -q '^unknown_outputs = 0$$' $(BUILD)/rtl/reset.log
	grep -q '^reset_failures = 0$$' $(BUILD)/rtl/reset.log
	grep -q '^pulse_failures = 0$$' $(BUILD)/rtl/reset.log

test-settle:
	tclsh tests/test_settle.tcl

# every planted slip in a copy of settle.tcl must fail the tests above
test-mutants:
	tclsh tests/mutants.tcl

$(BUILD)/rtl/tb_kpc_seq_reset: rtl/kpc_seq.sv tests/rtl/tb_kpc_seq_reset.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $^

seq-reset: $(BUILD)/rtl/tb_kpc_seq_reset
	vvp -n $< | tee $(BUILD)/rtl/reset.log

# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
channel: $(COSIM)
	signoff sim $(CONFIG) channel --corner $(CORNER) --out $(BUILD)/channel
	tclsh scripts/plot_channel.tcl $(BUILD)/channel doc/channel_$(CORNER).png

signoff: $(COSIM)
	signoff run $(CONFIG)

# What CI runs: the build, the tests, the whole sign-off and the open items.
# signoff ends SIGNOFF OPEN (exit 0) while every miss is on signoff/pending.
check: $(COSIM)
	$(MAKE) -s test
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
