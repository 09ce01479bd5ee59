SHELL := /bin/bash

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
SEQ_RTL   := rtl/lapis_seq.sv
SEQ_COSIM := rtl/lapis_seq_cosim.v
SEQ_TB    := tests/seq/lapis_seq_tb.sv

.PHONY: all cosim lint test-seq test coeffs sim blocks cpu sweep check clean

all: cosim test-seq

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WHOLE   := atten passband idd

# SEQUENCER CO-SIMULATION
# vlnggen names its library after the first .v argument and writes it in the current folder.
# ngspice claims every dashed argument before a lone -- and exits 0 when the build fails, so the
# library is checked before it is renamed.
cosim: $(COSIM_DIR)/lapis_seq.so

$(COSIM_DIR)/lapis_seq.so: $(SEQ_COSIM) $(SEQ_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen $(abspath $(SEQ_COSIM)) $(abspath $(SEQ_RTL)) \
		< /dev/null > vlnggen.log 2>&1 || { tail -n 30 vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/lapis_seq_cosim.so || { tail -n 30 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/lapis_seq_cosim.so $@

# SEQUENCER CHECKS
lint:
	verilator --lint-only -Wall $(SEQ_RTL)
	verilator --lint-only -Wall $(SEQ_COSIM) $(SEQ_RTL)

test-seq: $(BUILD)/seq/lapis_seq_tb.vvp
	vvp -n $< | tee $(BUILD)/seq/lapis_seq_tb.log
	@tail -n 1 $(BUILD)/seq/lapis_seq_tb.log | grep -q ' 0 failed$$'

$(BUILD)/seq/lapis_seq_tb.vvp: $(SEQ_RTL) $(SEQ_TB)
	mkdir -p $(BUILD)/seq
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(SEQ_TB) $(SEQ_RTL)

# MEASUREMENT AND COEFFICIENT TESTS
test:
	tclsh tests/all.tcl

coeffs:
	tclsh scripts/coeffs.tcl

# WHOLE FILTER AT TT
sim: cosim
	for bench in $(WHOLE); do \
		signoff sim signoff/lapis.toml $$bench --corner tt --out $(BUILD)/sim/$$bench || exit 1; \
	done

# BLOCK BENCHES
# The review's block checks, outside sign-off, at the corners given.
BLOCK_BENCHES := ota_block ota_trim tg_ron cmp logic_smoke
blocks:
	for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
		signoff sim benches/blocks.toml $$bench --corner $$corner --out $(BUILD)/blocks/$$bench-$$corner || exit 1; \
	done; done

# CPU OF ONE CLOCK CYCLE
# Twenty cycles of the whole circuit, alone on the machine for a fair figure.
cpu: cosim
	for corner in tt ss_cold; do \
		signoff sim benches/blocks.toml cpu --corner $$corner -j 1 --out $(BUILD)/cpu/$$corner || exit 1; \
	done

# EVERY BENCH AT EVERY CORNER
# The simulations of sign-off, one bench and corner a run, four runs of two
# cores at a time. Passband and supply current run at tt only, as their rows do.
SWEEP := $(foreach c,tt ss_cold ff_hot,cal:$(c) atten:$(c) noise:$(c) clocks:$(c) stability:$(c) startup:$(c)) passband:tt idd:tt
sweep: cosim
	mkdir -p $(BUILD)/sweep
	printf '%s\n' $(SWEEP) | xargs -P 4 -I{} sh -c 'b=$${1%%:*}; c=$${1##*:}; \
		signoff sim signoff/lapis.toml $$b --corner $$c -j 2 --out $(BUILD)/sweep/$$b-$$c > $(BUILD)/sweep/$$b-$$c.log 2>&1; \
		echo "$$b $$c exit $$?"' _ {}

# CONTINUOUS INTEGRATION
check: cosim test-seq test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(COSIM_DIR) $(BUILD)/seq $(BUILD)/sim $(BUILD)/blocks
