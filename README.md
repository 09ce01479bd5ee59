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

Every figure below comes from one `make check` of commit 8bb23f3 on a clean clone (`.ci/run`, 8 cores), read from its run folders. The whole circuit is simulated with the first biquad extracted from its layout (marked "extracted") and every other block from its schematic with estimated wire loads; rows that do not touch the first biquad's netlist are marked "schematic". Mismatch rows give the worst of four fixed-seed samples. The dynamic range is an estimate from .noise and sampled kT/C, labelled so by its bench.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Bench |
|---|---|---|---|---|---|---|
| Attenuation at 1 kHz (atten_1k) | at least 60 dB | 80.22 dB | 80.15 dB | 80.28 dB | extracted | atten |
| DC gain (dc_gain) | -0.3 to 0.3 dB | 0.019 dB | -0.020 dB | 0.022 dB | extracted | atten |
| Gain at 100 Hz (passband_100) | -0.3 to 0.3 dB | -0.113 dB | | | extracted | passband |
| Output offset after calibration (offset) | at most 4 mV | 0.48 mV | 0.34 mV | 0.24 mV | extracted | cal |
| Output offset before trim (offset_before) | reported | 4.95 mV | 5.04 mV | 5.00 mV | extracted | cal |
| Cycles from reset release to cal_done (cal_cycles) | at most 64 | 60 | 60 | 60 | extracted | cal |
| Largest OTA residual after a cold-start calibration (ota_residual) | at most 0.5 mV | 0.14 mV | 0.13 mV | 0.14 mV | extracted | cal |
| Undecided latch samples (latch_undecided) | 0 | 0 | 0 | 0 | extracted | cal |
| Dynamic range, estimate (dyn_range) | at least 72 dB | 78.2 dB | 79.7 dB | 76.9 dB | schematic OTAs | noise |
| Supply current (supply_current) | at most 150 uA | 101.8 uA | | | extracted | idd |
| Phase gap (phase_gap) | at least 5 ns | 24.7 ns | 38.6 ns | 17.2 ns | schematic | clocks |
| Gap between gates of opposite phases (switch_phase_gap) | at least 5 ns | 24.0 ns | 38.0 ns | 16.5 ns | schematic | clocks |
| OTA phase margin, least of -40/27/85 C (ota_phase_margin) | at least 60 deg | 88.8 deg | 90.3 deg | 87.5 deg | schematic | stability |
| CMFB phase margin, least of -40/27/85 C (cmfb_phase_margin) | at least 45 deg | 84.6 deg | 83.7 deg | 85.5 deg | schematic | stability |
| Bias settling, longest of -40/27/85 C (bias_startup) | at most 100 us | 1.7 us | 2.3 us | 1.2 us | schematic | startup |
| Reference current, least of -40/27/85 C (bias_alive) | at least 0.1 uA | 0.51 uA | 0.46 uA | 0.59 uA | schematic | startup |
| Extracted cycle over schematic cycle (extracted_cycle_cpu) | at most 1.3 | 1.111 (run of 815ecbc, see below) | | | both | cpu |
| Static linearity of lapis_bq1 alone (bq1_linearity) | at most 0.05% | | 0.0105% | | extracted | linearity |

signoff/lapis_bq1.toml ends SIGNOFF PASS in that run: DRC finds nothing in the kit's KLayout deck or Magic's full rules, LVS matches 208 devices and 36 ports, and the open-via fault is caught by LVS. signoff/lapis.toml ends SIGNOFF OPEN, with every failure on the list in `signoff/pending`. The attenuation stretch row (70 dB) is met at every corner; the dynamic-range stretch row (80 dB) is not. The model, the logic's bench and flow, the datasheet and two planted faults are not built yet and stand in `signoff/pending`, with the OTA's unity-gain frequency at two crossed corners (doc/blocks.md). doc/design_review.rst lists the review findings with the test that covers each, and doc/notes.md the design failures met.

Sign-off runs 6,492 whole-circuit cycles. The two configurations took 76 minutes on 8 cores in that run, side by side (the whole-circuit configuration 4,544 s); `make check` prints the wall time of every bench run. A second `.ci/run` on a clean clone of bcf814b, which adds the operating-point check of the stability bench's step cross-check, exited 0 in 69 minutes with the same verdicts and the same row figures except the CPU ratio (1.19) and bq1_linearity (0.0104%).

The CPU row failed in a third clean-clone run, of 1d1d58c: 1.333 against 1.3. The cpu bench then ran its extracted cycles and its schematic cycles one after the other, each on whatever core the kernel gave it, and read ngspice's analysis time, which in this build is a clock time; a change of load between the two halves moved the ratio from 1.11 to 1.33. The bench now starts both runs together on one core and reads the CPU seconds of each ngspice process (doc/notes.md). At tt it gave 1.095 on a quiet machine and 1.102 and 1.085 beside seven other whole-circuit ngspice runs (bench runs of the working tree of this change, not CI), against 1.014 to 1.218 for the two runs started together on separate cores. Every whole-circuit bench now prints the CPU seconds of its ngspice process a cycle, where it printed ngspice's analysis time. A clean-clone `.ci/run` of 815ecbc, which carries this change, exited 0 in 86 minutes (the whole-circuit configuration 4,818 s) with the same verdicts and every other row figure of the table equal to the run of 8bb23f3; its cpu bench read 4.609 s a cycle extracted against 4.147 s schematic, 1.111 times, under the load of the other sign-off runs.

## Use

On a fresh machine of the project's kind (the SKY130 kit under `$PDK_ROOT`, ngspice, Verilator, Magic, Netgen, KLayout and signoff on the path):

```
make sim      # the whole filter at tt, first biquad extracted, sequencer co-simulated; prints its figures
make check    # what CI runs: builds the co-simulation and the layout, runs every test, then signoff on every configuration
```

`make check` is the test command; `.ci/run` installs the Debian packages it uses and calls it. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws lapis_bq1 into build/layout and writes its merged extraction |
| `make layout-picture` | redraws doc/lapis_bq1_layout.png from the built GDS |
| `make coeffs` | prints the capacitor units of both biquads |
| `make blocks` | the review's block benches at the three corners |
| `make crossed` | the block benches at seven crossed corners (doc/blocks.md) |
| `make review` | the tone-off floor, the raw offset after 150 and 300 cycles of reset, and calibration at -40 C read at 85 C |
| `make records` | each shortened sign-off record once more at full length |
| `make cpu` | CPU of one clock cycle, extracted against schematic |
| `make sweep` | every sign-off bench at every corner, one run at a time |
| `make test-seq` | the sequencer testbench in Icarus |

## Sign-off

The project is judged by `signoff`, which the project needs installed (`signoff help`). Two configurations are run, each including the project's copy of its locked limits:

- `signoff/lapis.toml` (kind models) simulates every bench of the whole circuit and its blocks at the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C), with the first biquad extracted.
- `signoff/lapis_bq1.toml` (kind analog) holds the drawn first biquad to DRC, LVS and extraction, runs its static linearity on the extracted netlist, and plants the open-via layout fault.

Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list in `signoff/pending`, which CI prints and which holds each unmet or unbuilt row, part and planted fault with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; lapis_bq2, lapis_top and lapis_logic are levels above the leaf cells |
| layout/ | the Magic Tcl that draws lapis_bq1 (OTA, switch column, capacitor array, the join), its extraction script and its picture script |
| rtl/ | the sequencer and its co-simulation shell |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | coefficient derivation, DFT, worst pick, noise sums, whole-circuit deck writer |
| tests/ | tcltest tests of the scripts, the sequencer testbench, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | review table, design notes, block bench figures, layout picture |
