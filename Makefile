SHELL := /bin/bash

BUILD     := build
COSIM_DIR := $(BUILD)/cosim
SEQ_RTL   := rtl/lapis_seq.sv
SEQ_COSIM := rtl/lapis_seq_cosim.v
SEQ_TB    := tests/seq/lapis_seq_tb.sv

.PHONY: all cosim model layout layout-picture datasheet lint test-seq test coeffs sim blocks crossed review records thd cpu sweep check clean

all: cosim model layout test-seq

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

# MODEL
# The sampled charge model of both biquads, built by Verilator from source.
MODEL_DIR := $(BUILD)/model
model: $(MODEL_DIR)/lapis_model

$(MODEL_DIR)/lapis_model: model/lapis_model.sv
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	verilator --binary --timing -Wall -Wno-DECLFILENAME --Mdir $(MODEL_DIR)/obj -o lapis_model $< \
		> $(MODEL_DIR)/build.log 2>&1 || { tail -n 30 $(MODEL_DIR)/build.log; exit 1; }
	cp $(MODEL_DIR)/obj/lapis_model $@

# FIRST BIQUAD LAYOUT
# Magic draws lapis_bq1 from the kit's generators into build/layout, then writes
# the extracted netlist with parallel devices merged, which sign-off simulates.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := $(BUILD)/layout
layout: $(LAYOUT_DIR)/lapis_bq1_merged.spice $(LAYOUT_DIR)/lapis_bq1_schematic.spice $(LAYOUT_DIR)/lapis_bq1_lvs.spice

# The drawn block's schematic with the subcircuits drawn inside it, for LVS.
$(LAYOUT_DIR)/lapis_bq1_lvs.spice: cells/lapis_bq1.spice cells/lapis_ota.spice cells/lapis_tg.spice $(LAYOUT_DIR)/lapis_bq1.gds
	cat cells/lapis_bq1.spice cells/lapis_ota.spice cells/lapis_tg.spice > $@

# The stability bench breaks each OTA's loop at devices found by name, so it reads
# the first biquad's OTAs in a renamed copy of its schematic.
$(LAYOUT_DIR)/lapis_bq1_schematic.spice: cells/lapis_bq1.spice $(LAYOUT_DIR)/lapis_bq1.gds
	sed -e 's/^\.subckt lapis_bq1 /.subckt lapis_bq1_schematic /' -e 's/^\.ends lapis_bq1$$/.ends lapis_bq1_schematic/' $< > $@
	@grep -q '^\.subckt lapis_bq1_schematic ' $@ && grep -q '^\.ends lapis_bq1_schematic$$' $@

$(LAYOUT_DIR)/lapis_bq1.gds: $(wildcard layout/*.tcl)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) ../../layout/lapis_bq1.tcl < /dev/null > draw.log 2>&1 || { tail -n 30 draw.log; exit 1; }
	@test -f $@ || { tail -n 30 $(LAYOUT_DIR)/draw.log; exit 1; }

$(LAYOUT_DIR)/lapis_bq1_merged.spice: $(LAYOUT_DIR)/lapis_bq1.gds layout/extract_bq1.tcl
	cd $(LAYOUT_DIR) && $(MAGIC) ../../layout/extract_bq1.tcl < /dev/null > extract.log 2>&1 || { tail -n 30 extract.log; exit 1; }
	@test -f $@ || { tail -n 30 $(LAYOUT_DIR)/extract.log; exit 1; }

# The picture of the drawn block in doc/.
layout-picture: layout
	klayout -zz -r layout/plot_bq1.py
	@test -s doc/lapis_bq1_layout.png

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
test: model
	tclsh tests/all.tcl

coeffs:
	tclsh scripts/coeffs.tcl

# WHOLE FILTER AT TT
# The three records run side by side, one core each, and print in turn.
sim: cosim layout
	mkdir -p $(BUILD)/sim
	@status=0; pids=""; for bench in $(WHOLE); do \
		signoff sim signoff/lapis.toml $$bench --corner tt -j 1 --out $(BUILD)/sim/$$bench > $(BUILD)/sim/$$bench.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(WHOLE); do cat $(BUILD)/sim/$$bench.log; done; exit $$status

# BLOCK BENCHES
# The review's block checks, outside sign-off, at the corners given.
BLOCK_BENCHES := ota_block ota_trim tg_ron cmp logic_smoke
blocks: cosim layout
	for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot; do \
		signoff sim benches/blocks.toml $$bench --corner $$corner --out $(BUILD)/blocks/$$bench-$$corner || exit 1; \
	done; done

# REVIEW RUNS OF THE WHOLE CIRCUIT
# Records too long for sign-off, at tt: the tone-off floor of the attenuation
# record on nominal devices, and, on four mismatch samples, the raw offset after
# 150 and 300 cycles of reset and the offset at 85 C with trims found at -40 C.
review: cosim layout
	signoff sim benches/blocks.toml tone_off --corner tt -j 1 --out $(BUILD)/review/tone_off
	signoff sim benches/blocks.toml raw_settle drift --corner tt --samples 4 -j 4 --out $(BUILD)/review/mismatch

# FULL-LENGTH RECORDS
# Each sign-off record once more at tt, run on to full settling, where its bench
# prints the restart fit's figure of the short window beside the settled one. The
# calibration runs mismatch samples 1 and 2 as in sign-off (signoff takes no single
# sample). Four runs of one core side by side.
records: cosim layout
	mkdir -p $(BUILD)/records
	@status=0; \
	signoff sim benches/blocks.toml atten_full passband_full --corner tt -j 2 --out $(BUILD)/records/nominal \
		> $(BUILD)/records/nominal.log 2>&1 & nominal=$$!; \
	signoff sim benches/blocks.toml cal_full --corner tt --samples 2 -j 2 --out $(BUILD)/records/cal_full \
		> $(BUILD)/records/cal_full.log 2>&1 & cal=$$!; \
	wait $$nominal || status=1; wait $$cal || status=1; \
	cat $(BUILD)/records/nominal.log $(BUILD)/records/cal_full.log; exit $$status

# CROSSED CORNERS
# The block benches at the seven crossings of benches/crossed.toml, outside CI, two runs of
# one core at a time. Stability and start-up run at the crossing's own temperature, in place
# of the three that their rows sweep.
CROSSED_BENCHES := ota_block ota_trim tg_ron cmp logic_smoke clocks stability startup
CROSSED_CORNERS := ss_hot_low_v:85 ff_cold:-40 ff_hot_low_v:85 sf:27 fs:27 ss_cold_rc_low:-40 ff_hot_rc_high:85
crossed: cosim layout
	mkdir -p $(BUILD)/crossed
	printf '%s\n' $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),$(b):$(c))) | \
	xargs -P 2 -I{} sh -c 'b=$${1%%:*}; r=$${1#*:}; c=$${r%%:*}; t=$${r##*:}; at=""; \
		case $$b in stability|startup) at="--at temp=$$t";; esac; \
		signoff sim benches/crossed.toml $$b --corner $$c -j 1 $$at --out $(BUILD)/crossed/$$b-$$c \
			> $(BUILD)/crossed/$$b-$$c.log 2>&1; echo "$$b $$c exit $$?"' _ {}

# DISTORTION OF THE WHOLE CIRCUIT
# The 30 Hz full-scale tone at tt with the first biquad extracted, about 1,270
# cycles on one core.
thd: cosim layout
	signoff sim benches/blocks.toml thd --corner tt -j 1 --out $(BUILD)/thd/tt

# CPU OF ONE CLOCK CYCLE
# Twenty cycles of the whole circuit with the first biquad extracted and twenty
# with its schematic, alone on the machine for a fair figure.
cpu: cosim layout
	for corner in tt ss_cold; do \
		signoff sim benches/blocks.toml cpu --corner $$corner -j 1 --out $(BUILD)/cpu/$$corner || exit 1; \
	done

# EVERY BENCH AT EVERY CORNER
# The simulations of sign-off, one bench and corner a run, four runs of two
# cores at a time. Passband and supply current run at tt only, as their rows do.
SWEEP := $(foreach c,tt ss_cold ff_hot,cal:$(c) atten:$(c) noise:$(c) clocks:$(c) stability:$(c) startup:$(c)) passband:tt idd:tt cpu:tt
sweep: cosim layout
	mkdir -p $(BUILD)/sweep
	printf '%s\n' $(SWEEP) | xargs -P 4 -I{} sh -c 'b=$${1%%:*}; c=$${1##*:}; \
		signoff sim signoff/lapis.toml $$b --corner $$c -j 2 --out $(BUILD)/sweep/$$b-$$c > $(BUILD)/sweep/$$b-$$c.log 2>&1; \
		echo "$$b $$c exit $$?"' _ {}

# DATASHEET
# The plots of doc/datasheet.md from a model run and a whole-circuit calibration
# trace at tt, about 11 minutes on one core, with gnuplot (Debian's gnuplot-nox).
# The transistor points are the tt figures of atten_1k and passband_100 in the
# clean-clone `make check` of fac83de.
datasheet: cosim model layout
	tclsh scripts/datasheet.tcl -atten_1k 80.07 -passband_100 -0.1023

# CONTINUOUS INTEGRATION
# The configurations run side by side, each into its own log, printed in turn.
# The wall time of each bench run is read from its folder: from the command
# file written at its start to the last file it wrote.
check: cosim model layout test-seq test
	@status=0; pids=""; for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/$$(basename $$config .toml).signoff.log; done; \
	echo "== wall time of each bench run"; \
	for run in $(BUILD)/signoff/*/spec/*/*/; do \
		start=$$(stat -c %Y $$run*.cmd 2>/dev/null | sort -n | head -n 1); \
		end=$$(find $$run -type f -printf '%T@\n' | sort -n | tail -n 1); \
		[ -n "$$start" ] && [ -n "$$end" ] || { echo "$$run: no times"; status=1; continue; }; \
		awk -v run="$${run#$(BUILD)/signoff/}" -v s="$$start" -v e="$$end" 'BEGIN { printf "%-45s %6.0f s\n", run, e - s }'; \
	done; \
	echo "== CPU of the transients, as each command bench under $(BUILD)/signoff printed it"; \
	logs=$$(find $(BUILD)/signoff -name command.log | sort); \
	if [ -z "$$logs" ]; then echo "no bench logs"; status=1; else \
		awk '/^cpu_s = / { run = FILENAME; sub("^$(BUILD)/signoff/", "", run); sub("/command.log$$", "", run); \
				printf "%-60s %8.1f s\n", run, $$3; sum += $$3; runs++ } \
			END { printf "total of %d bench runs %8.1f s\n", runs, sum }' $$logs || status=1; \
	fi; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(COSIM_DIR) $(MODEL_DIR) $(LAYOUT_DIR) $(BUILD)/seq $(BUILD)/sim $(BUILD)/blocks
