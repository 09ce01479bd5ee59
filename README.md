# LAPIS

LAPIS is a self-calibrating fourth-order switched-capacitor low-pass filter for the rate channel of a vibratory gyroscope interface, on the SKY130 1.8 V devices. It passes 100 Hz, attenuates everything from 1 kHz up by at least 60 dB with an inverse-Chebyshev response sampled at 20 kHz, and trims the offset of its four OTAs at every reset release. Supply 1.62 to 1.98 V, -40 to 85 C.

Two Fleischer-Laker biquads in cascade hold two fully differential folded-cascode OTAs each. Every OTA has a switched-capacitor CMFB and a 5-bit current trim DAC. At reset release a SystemVerilog sequencer closes every short for 16 cycles, then searches each trim in turn, bit by bit. In each trial the open OTA integrates its offset for one cycle, half with the trial code and half with its complement, and one StrongARM latch reads the sign, so the search ends within half a trim step of the null. The filter starts 60 cycles after release.

The first biquad is drawn in Magic from the kit's device generators (layout/, `make layout`), and sign-off simulates its extracted netlist. The rest of the circuit is simulated from its schematic.

![lapis_bq1 as drawn, 544 x 341 um](doc/lapis_bq1_layout.png)

```
 inp,inn (0.9 V CM, 10 kOhm source)
    |
    v
 +----------+  mid   +----------+        outp,outn --> 2 pF per side (ADC)
 | lapis_bq1|------->| lapis_bq2|------+
 | ota1 ota2|        | ota3 ota4|      |
 +----------+        +----------+      |
   ^  ^  ^             ^  ^  ^         |
   |  |  +-- ota outputs (all four) ---+--> lapis_calmux --> lapis_cmp --+
   |  |                                                                  |
   |  +-- trims, shorts <-- sky130_fd_sc_hd buffers <-- lapis_seq <-- q -+
   |                                                     ^    |
   +-- p1 p2 (gated by run), c1 c2 (free) <-- lapis_clkgen <-- clk   +--> cal_done
 lapis_bias --> one current per OTA, vcmo = vdd/2, vcmi     reset --> lapis_seq
```

## Results

doc/datasheet.md is the datasheet: pins, operating conditions, every row with its figure at each corner, the netlist it was read on and the run that made it, the response and calibration plots and the layout. The table below is its table.

The transistor figures come from one `make check` of commit 8bb23f3 on a clean clone (`.ci/run`, 8 cores), read from its run folders, and the CPU ratio from the clean-clone run of 815ecbc, whose other figures equal those of 8bb23f3. "Extracted" means the whole circuit with the first biquad from its layout and every other block from its schematic with estimated wire loads. Mismatch rows give the worst of four fixed-seed samples. The dynamic range is an estimate from .noise and sampled kT/C, labelled so by its bench. The model, sequencer and flow rows come from `signoff sim` runs of the trees named, one bench at a time.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Run (commit) |
|---|---|---|---|---|---|---|
| Attenuation at 1 kHz (atten_1k) | at least 60 dB | 80.22 dB | 80.15 dB | 80.28 dB | extracted | 8bb23f3 |
| Attenuation at 1 kHz, stretch (atten_1k_stretch) | at least 70 dB | 80.22 dB | 80.15 dB | 80.28 dB | extracted | 8bb23f3 |
| DC gain (dc_gain) | -0.3 to 0.3 dB | 0.019 dB | -0.020 dB | 0.022 dB | extracted | 8bb23f3 |
| Gain at 100 Hz (passband_100) | -0.3 to 0.3 dB | -0.113 dB | | | extracted | 8bb23f3 |
| Phase gap (phase_gap) | at least 5 ns | 24.7 ns | 38.6 ns | 17.2 ns | schematic | 8bb23f3 |
| Output offset after calibration (offset) | at most 4 mV | 0.48 mV | 0.34 mV | 0.24 mV | extracted | 8bb23f3 |
| Output offset before trim (offset_before) | reported | 4.95 mV | 5.04 mV | 5.00 mV | extracted | 8bb23f3 |
| Cycles from reset release to cal_done (cal_cycles) | at most 64 | 60 | 60 | 60 | extracted | 8bb23f3 |
| Dynamic range, estimate (dyn_range) | at least 72 dB | 78.2 dB | 79.7 dB | 76.9 dB | schematic OTAs | 8bb23f3 |
| Dynamic range, estimate, stretch (dyn_range_stretch) | at least 80 dB | 78.2 dB | 79.7 dB | 76.9 dB | schematic OTAs | 8bb23f3 |
| Supply current (supply_current) | at most 150 uA | 101.8 uA | | | extracted | 8bb23f3 |
| OTA phase margin, least of -40/27/85 C (ota_phase_margin) | at least 60 deg | 88.8 deg | 90.3 deg | 87.5 deg | schematic | 8bb23f3 |
| CMFB phase margin, least of -40/27/85 C (cmfb_phase_margin) | at least 45 deg | 84.6 deg | 83.7 deg | 85.5 deg | schematic | 8bb23f3 |
| Bias settling, longest of -40/27/85 C (bias_startup) | at most 100 us | 1.7 us | 2.3 us | 1.2 us | schematic | 8bb23f3 |
| Reference current, least of -40/27/85 C (bias_alive) | at least 0.1 uA | 0.51 uA | 0.46 uA | 0.59 uA | schematic | 8bb23f3 |
| Least attenuation from 1 to 10 kHz (model_atten) | at least 60 dB | 79.15 dB | 79.15 dB | 79.15 dB | model, first biquad's units from its extraction | 4499710, 1ab3a68 (tt) |
| Passband ripple from 1 to 100 Hz (model_ripple) | at most 0.3 dB | 0.082 dB | 0.083 dB | 0.082 dB | model | 4499710, 1ab3a68 (tt) |
| THD at 30 Hz, 1.2 Vpp differential (model_thd) | at most -66 dBc | -101.2 dBc | -99.1 dBc | -103.3 dBc | model | 4499710, 1ab3a68 (tt) |
| Model against transistors at 1 kHz (model_agreement) | at most 3 dB | 0.85 dB | 0.92 dB | 0.79 dB | model and extracted | 4499710 |
| Failed checks of the sequencer bench (sequencer_bench) | 0 | 0 | | | RTL | 4499710 |
| Checks run by the sequencer bench (sequencer_cases) | at least 128 | 239,903 | | | RTL | 4499710 |
| Unknown outputs after reset (sequencer_reset) | 0 | 0 | | | gate level | 4499710 |
| Setup slack, slow and fast corners (flow_setup) | at least 0 ns | 991.6 ns | | | routed | bb2eda0 |
| Hold slack, slow and fast corners (flow_hold) | at least 0 ns | 0.181 ns | | | routed | bb2eda0 |
| Violations after detailed routing (flow_route) | 0 | 0 | | | routed | bb2eda0 |
| Derate applied by the flow (flow_derate) | at least 5% | 5.00% | | | routed | bb2eda0 |
| Largest OTA residual after a cold-start calibration (ota_residual) | at most 0.5 mV | 0.14 mV | 0.13 mV | 0.14 mV | extracted | 8bb23f3 |
| Undecided latch samples (latch_undecided) | 0 | 0 | 0 | 0 | extracted | 8bb23f3 |
| Gap between gates of opposite phases (switch_phase_gap) | at least 5 ns | 24.0 ns | 38.0 ns | 16.5 ns | schematic | 8bb23f3 |
| Extracted cycle over schematic cycle, CPU (extracted_cycle_cpu) | at most 1.3 | 1.111 | | | both | 815ecbc |
| Outputs off their reset-held levels (sequencer_reset_levels) | 0 | 0 | | | gate level | 4499710 |
| Calibrations not ending 60 cycles after release (sequencer_reset_calibration) | 0 | 0 | | | gate level | 4499710 |
| Static linearity of lapis_bq1 alone (bq1_linearity) | at most 0.05% | | 0.0105% | | extracted | 8bb23f3 |

In the run of 8bb23f3 signoff/lapis_bq1.toml ends SIGNOFF PASS: DRC finds nothing in the kit's KLayout deck or Magic's full rules, LVS matches 208 devices and 36 ports, and the open-via fault is caught by LVS. The attenuation stretch row (70 dB) is met at every corner and the dynamic-range stretch row (80 dB) is not. The three planted faults of signoff/lapis.toml were each tried by hand on a patched copy, at the one corner named beside its entry with the figure it gave; sign-off runs them at every corner. doc/design_review.rst lists the review findings with the test that covers each, and doc/notes.md the design failures met.

Sign-off runs 6,492 whole-circuit cycles. The atten bench adds a DC sweep of one OTA and a replay of its record through the model, and the model bench runs at each corner on the OTA's DC sweep alone, so neither adds whole-circuit cycles. The clean-clone run of 815ecbc took 86 minutes on 8 cores (the whole-circuit configuration 4,818 s); `make check` prints the wall time of every bench run. The CPU row reads the CPU seconds of two ngspice processes started together on one core, because a sequential pair timed by ngspice's own clock read 1.333 in the clean-clone run of 1d1d58c (doc/notes.md).

## Use

On a fresh machine of the project's kind (the SKY130 kit under `$PDK_ROOT`, ngspice, Verilator, Icarus, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout and signoff on the path):

```
make sim      # the whole filter at tt, first biquad extracted, sequencer co-simulated; prints its figures
make check    # what CI runs: builds the co-simulation and the layout, runs every test, then signoff on every configuration
```

`make check` is the test command; `.ci/run` installs the Debian packages it uses and calls it. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws lapis_bq1 into build/layout and writes its merged extraction |
| `make model` | builds the model of both biquads with Verilator |
| `make datasheet` | the plots of doc/datasheet.md: a model run and a whole-circuit calibration trace at tt (needs gnuplot) |
| `make layout-picture` | redraws doc/lapis_bq1_layout.png from the built GDS |
| `make coeffs` | prints the capacitor units of both biquads |
| `make blocks` | the review's block benches at the three corners |
| `make crossed` | the block benches at seven crossed corners (doc/blocks.md) |
| `make review` | the tone-off floor, the raw offset after 150 and 300 cycles of reset, and calibration at -40 C read at 85 C |
| `make records` | each shortened sign-off record once more at full length |
| `make cpu` | CPU of one clock cycle, extracted against schematic |
| `make sweep` | every sign-off bench at every corner, one run at a time |
| `make test-seq` | the sequencer testbench in Icarus, with the trim DAC of today's OTA |
| `make test` | the tcltest tests of the scripts and the model |

## Sign-off

The project is judged by `signoff`, which the project needs installed (`signoff help`). Two configurations are run, each including the project's copy of its locked limits:

- `signoff/lapis.toml` (kind models) simulates every bench of the whole circuit and its blocks at the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C), with the first biquad extracted, and runs the model at each corner. The sequencer's testbench (seq), its gate-level reset test (seq_reset) and its OpenROAD flow (flow) run once, with no corner. It plants three faults: p1b driven from the clock input, caught by phase_gap; four K5 units of the first biquad given to K1, caught by the model's ripple; and the latch sense inverted for one OTA, caught by the sequencer bench.
- `signoff/lapis_bq1.toml` (kind analog) holds the drawn first biquad to DRC, LVS and extraction, runs its static linearity on the extracted netlist, and plants the open-via layout fault.

Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list in `signoff/pending`, which CI prints and which holds each unmet or unbuilt row, part and planted fault with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; lapis_bq2, lapis_top and lapis_logic are levels above the leaf cells |
| layout/ | the Magic Tcl that draws lapis_bq1 (OTA, switch column, capacitor array, the join), its extraction script and its picture script |
| rtl/ | the sequencer and its co-simulation shell |
| model/ | the sampled charge model of both biquads (SystemVerilog, built by Verilator) |
| flow/ | the sequencer's configuration and constraints for the kit's OpenROAD flow |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | coefficient derivation, DFT, worst pick, noise sums, whole-circuit deck writer, the model's driver and its spectra, the datasheet's plots |
| tests/ | tcltest tests of the scripts, the sequencer testbench, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots, review table, design notes, block bench figures, layout picture |
