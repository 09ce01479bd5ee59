SHELL := /bin/bash

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
SEQ_RTL   := rtl/lapis_seq.sv
SEQ_COSIM := rtl/lapis_seq_cosim.v
SEQ_TB    := tests/seq/lapis_seq_tb.sv

.PHONY: all cosim lint test-seq clean

all: cosim test-seq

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

clean:
	rm -rf $(COSIM_DIR) $(BUILD)/seq
