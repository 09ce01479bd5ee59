# LAPIS

LAPIS is a self-calibrating fourth-order switched-capacitor low-pass filter for the rate channel of a vibratory gyroscope interface, on the SKY130 1.8 V devices. It passes 100 Hz, attenuates everything from 1 kHz up by at least 60 dB with an inverse-Chebyshev response sampled at 20 kHz, and trims the offset of its four OTAs at every reset release. Supply 1.62 to 1.98 V, -40 to 85 C.

Two Fleischer-Laker biquads in cascade hold two fully differential folded-cascode OTAs each. Every OTA has a switched-capacitor CMFB and a 5-bit current trim DAC. At reset release a SystemVerilog sequencer closes every short for 16 cycles, then searches each trim in turn, bit by bit. In each trial the open OTA integrates its offset for one cycle, half with the trial code and half with its complement, and one StrongARM latch reads the sign, so the search ends within half a trim step of the null. The filter starts 60 cycles after release.

The first biquad is drawn in Magic from the kit's device generators (layout/, `make layout`), and sign-off simulates its extracted netlist. The rest of the circuit is simulated from its schematic. A sampled charge model of both biquads (model/, SystemVerilog built by Verilator) holds the response from 1 Hz to 10 kHz and the distortion at every corner. It gives the output at the end of phase 1, where the ADC samples it, and takes its OTA tables and each section's static transfer from transistor simulations at that corner. The sequencer has its own testbench, a gate-level reset test and a run through the kit's OpenROAD flow (flow/).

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

doc/datasheet.md is the datasheet: pins, operating conditions, every row with its figure at each corner and the netlist it was read on, the response and calibration plots and the layout. The table below is its table.

Every figure comes from one `.ci/run` of commit fac83de on a clean clone (8 cores), read from its run folders. Both configurations ended SIGNOFF PASS, and signoff/pending is empty. "Extracted" means the whole circuit with the first biquad from its layout and every other block from its schematic with estimated wire loads. Mismatch rows give the worst of four fixed-seed samples. The dynamic range is an estimate from .noise and sampled kT/C, labelled so by its bench.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| Attenuation at 1 kHz (atten_1k) | at least 60 dB | 80.07 dB | 80.03 dB | 80.15 dB | extracted |
| Attenuation at 1 kHz, stretch (atten_1k_stretch) | at least 70 dB | 80.07 dB | 80.03 dB | 80.15 dB | extracted |
| DC gain (dc_gain) | -0.3 to 0.3 dB | 0.022 dB | -0.015 dB | 0.025 dB | extracted |
| Gain at 100 Hz (passband_100) | -0.3 to 0.3 dB | -0.102 dB |  |  | extracted |
| Phase gap (phase_gap) | at least 5 ns | 24.3 ns | 37.8 ns | 16.9 ns | schematic |
| Output offset after calibration (offset) | at most 4 mV | 0.46 mV | 0.44 mV | 0.33 mV | extracted |
| Output offset before trim (offset_before) | reported | 5.14 mV | 5.28 mV | 5.18 mV | extracted |
| Cycles from reset release to cal_done (cal_cycles) | at most 64 | 60 | 60 | 60 | extracted |
| Dynamic range, estimate (dyn_range) | at least 72 dB | 78.2 dB | 79.7 dB | 76.9 dB | schematic OTAs |
| Dynamic range, estimate, stretch (dyn_range_stretch) | at least 80 dB | 78.2 dB | 79.7 dB | 76.9 dB | schematic OTAs |
| Supply current (supply_current) | at most 150 uA | 107.0 uA |  |  | extracted |
| OTA phase margin, least of -40/27/85 C (ota_phase_margin) | at least 60 deg | 88.7 deg | 90.5 deg | 87.5 deg | schematic |
| CMFB phase margin, least of -40/27/85 C (cmfb_phase_margin) | at least 45 deg | 84.5 deg | 83.4 deg | 85.5 deg | schematic |
| Bias settling, longest of -40/27/85 C (bias_startup) | at most 100 us | 8.1 us | 10.2 us | 6.7 us | schematic |
| Reference current, least of -40/27/85 C (bias_alive) | at least 0.1 uA | 0.50 uA | 0.42 uA | 0.60 uA | schematic |
| Least attenuation from 1 to 10 kHz (model_atten) | at least 60 dB | 76.76 dB | 76.76 dB | 76.76 dB | model |
| Passband ripple from 1 to 100 Hz (model_ripple) | at most 0.3 dB | 0.082 dB | 0.084 dB | 0.082 dB | model |
| THD at 30 Hz, 1.2 Vpp differential (model_thd) | at most -66 dBc | -87.6 dBc | -72.5 dBc | -94.0 dBc | model |
| Model against transistors at 1 kHz (model_agreement) | at most 3 dB | 0.03 dB | 0.07 dB | 0.05 dB | model and extracted |
| Failed checks of the sequencer bench (sequencer_bench) | 0 | 0 |  |  | RTL |
| Checks run by the sequencer bench (sequencer_cases) | at least 128 | 239,903 |  |  | RTL |
| Unknown outputs after reset (sequencer_reset) | 0 | 0 |  |  | gate level |
| Setup slack, slow and fast corners (flow_setup) | at least 0 ns | 991.6 ns |  |  | routed |
| Hold slack, slow and fast corners (flow_hold) | at least 0 ns | 0.181 ns |  |  | routed |
| Violations after detailed routing (flow_route) | 0 | 0 |  |  | routed |
| Derate applied by the flow (flow_derate) | at least 5% | 5.00% |  |  | routed |
| Largest OTA residual after a cold-start calibration (ota_residual) | at most 0.5 mV | 0.13 mV | 0.19 mV | 0.13 mV | extracted |
| Undecided latch samples (latch_undecided) | 0 | 0 | 0 | 0 | extracted |
| Gap between gates of opposite phases (switch_phase_gap) | at least 5 ns | 23.1 ns | 36.7 ns | 15.8 ns | schematic |
| Extracted period over schematic period, CPU (extracted_cycle_cpu) | at most 1.3 | 1.079 |  |  | both |
| Outputs off their reset-held levels (sequencer_reset_levels) | 0 | 0 |  |  | gate level |
| Calibrations not ending 60 cycles after release (sequencer_reset_calibration) | 0 | 0 |  |  | gate level |
| Static linearity of lapis_bq1 alone (bq1_linearity) | at most 0.05% |  | 0.0091% |  | extracted |

In that run the drawn first biquad passes DRC in the kit's KLayout deck and Magic's full rules and LVS in Netgen, and each of the four planted faults fails the row it is aimed at. The attenuation stretch row (70 dB) is met at every corner. The dynamic-range stretch row (80 dB) is not: the sampled kT/C of the switched capacitors and the OTAs' sampled white noise set the floor, and 80 dB would take about 2.5 times the capacitance, with the area and OTA current that go with it. doc/design_review.rst lists the review findings with the test or run that covers each; R7, U2 and U3 belong to the second clock setting, which is not built, and V3 to V6 are open in this tree. doc/notes.md holds the design failures met.

The records of the whole circuit are read by a least-squares fit of the level, the tones and the free response of both pole pairs (the restart fit, doc/notes.md), from windows that open while the filter still rings after calibration. Sign-off runs 3,242 periods of the clock pin of whole-circuit simulation (cal 12 x 169, atten 3 x 239, passband 385, idd 72, cpu 2 x 20), against 6,492 before, and no run is longer than 385 periods. The model bench and the linearity bench add transients of the biquads alone (461 periods a corner and 549, at about a fifth and a tenth of a whole-circuit period's CPU). In the run of fac83de the command benches printed 18,131 CPU seconds in all, planted-fault runs included, against 30,700 s for the whole-circuit records alone in the clean-clone run of 2af7c43, and `make check` printed the wall time of every bench run and that sum. The CPU row reads the CPU seconds of two ngspice processes started together on one core (5.23 s a period extracted, 4.85 s schematic, 1.079).

CI took 70.5 minutes in that run, with two more simulations of ours on the machine, against the 30 minutes that CI aims at and the 120 after which a run is refused. A whole-circuit period costs 4.4 to 4.8 s of CPU under that load, because every run integrates with gear and forced steps after each clock edge so that the latch's decisions hold (doc/notes.md), so the 3,242 periods alone take about 15,400 CPU seconds, 32 minutes of eight cores. The spec runs took 54 minutes, with the 385-period passband record the longest at 38 minutes, and the planted faults 15 minutes after them, most of it the model bench rerun at three corners with the capacitor slip.

## Use

On a fresh machine of the project's kind (the SKY130 kit under `$PDK_ROOT`, ngspice, Verilator, Icarus, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic, Netgen, KLayout and signoff on the path):

```
make sim      # atten, passband and idd side by side at tt, first biquad extracted; about 30 minutes, the passband record's time (1,834 s of CPU in the run of fac83de)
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
| `make records` | each sign-off record run on to full settling at tt, with the restart fit's figure beside the settled one |
| `make thd` | the 30 Hz full-scale tone on the whole circuit at tt, harmonics 2 to 5, about 1,270 periods on one core |
| `make cpu` | CPU of one clock cycle, extracted against schematic |
| `make sweep` | every sign-off bench at every corner, one run at a time |
| `make test-seq` | the sequencer testbench in Icarus, with the trim DAC of today's OTA |
| `make test` | the tcltest tests of the scripts and the model |

## Sign-off

The project is judged by `signoff`, which the project needs installed (`signoff help`). Two configurations are run, each including the project's copy of its locked limits:

- `signoff/lapis.toml` (kind models) simulates every bench of the whole circuit and its blocks at the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C), with the first biquad extracted, and runs the model at each corner. The sequencer's testbench (seq), its gate-level reset test (seq_reset) and its OpenROAD flow (flow) run once, with no corner. It plants three faults: p1b driven from the clock input, caught by phase_gap; four K5 units of the first biquad given to K1, caught by the model's ripple; and the inversion of the stored MSB put on the LSB trial in the sequencer, caught by the sequencer bench.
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
