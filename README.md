# LAPIS

LAPIS is a self-calibrating fourth-order switched-capacitor low-pass filter for the rate channel of a vibratory gyroscope interface, on the SKY130 1.8 V devices. It passes 100 Hz, attenuates everything from 1 kHz up by at least 60 dB with an inverse-Chebyshev response sampled at 20 kHz, and trims the offset of its four OTAs at every reset release. Supply 1.62 to 1.98 V, -40 to 85 C.

Two Fleischer-Laker biquads in cascade hold two fully differential folded-cascode OTAs each. Every OTA has a switched-capacitor CMFB and a 5-bit current trim DAC. At reset release a SystemVerilog sequencer closes every short for 16 cycles, then binary-searches each trim in turn, reading the sign of the open-loop OTA with one StrongARM latch, and starts the filter 60 cycles after release.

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

RESULTS_TABLE

## Use

On a fresh machine of the project's kind (the SKY130 kit under `$PDK_ROOT`, ngspice, Verilator and signoff on the path):

```
make sim      # the whole filter at tt on transistors, with the sequencer co-simulated; prints its figures
make check    # what CI runs: builds the co-simulation, runs every test, then signoff on every configuration
```

`make check` is the test command; `.ci/run` installs the Debian packages it uses and calls it. Other targets: `make coeffs` prints the capacitor units of both biquads, `make blocks` runs the review's block benches at three corners, `make sweep` runs every sign-off bench at every corner one by one, and `make test-seq` runs the sequencer testbench in Icarus.

## Sign-off

The project is judged by `signoff`, which the project needs installed (`signoff help`). It reads `signoff/lapis.toml`, which includes `signoff/lapis.limits.toml`, the project's copy of the locked rows, and simulates every bench at the corners tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C). Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the list in `signoff/pending`, which CI prints and which holds each unmet or unbuilt row, part and planted fault with its reason.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; lapis_bq1, lapis_bq2, lapis_top and lapis_logic are levels above the leaf cells |
| rtl/ | the sequencer and its co-simulation shell |
| benches/ | ngspice decks and Tcl command benches |
| scripts/ | coefficient derivation, DFT, worst pick, noise sums, whole-circuit deck writer |
| tests/ | tcltest tests of the scripts, the sequencer testbench, and test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | review table, design notes |
