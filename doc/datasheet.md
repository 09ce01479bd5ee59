# LAPIS datasheet

LAPIS is a fourth-order switched-capacitor low-pass filter for the rate channel of a vibratory gyroscope interface, built from the SKY130 1.8 V devices. It follows the synchronous demodulator and its RC anti-alias filter, passes 100 Hz, and attenuates everything from 1 kHz up by at least 60 dB. The response is inverse Chebyshev, sampled at 20 kHz, with unity DC gain and its zeros at 1081 Hz and 2498 Hz.

Two Fleischer-Laker biquads in cascade hold two fully differential folded-cascode OTAs each, with cap_mim_m3_1 arrays and lvt transmission-gate switches. Every OTA has a switched-capacitor CMFB and a 5-bit current trim DAC. At every reset release a sequencer trims the four OTAs in turn against one StrongARM latch and then starts the filter. The first biquad is drawn in Magic, and the whole-circuit figures below are simulated with its extracted netlist.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| inp, inn | input | differential signal, common mode 0.9 V |
| outp, outn | output | differential filter output, common mode vdd/2, valid at the end of phase 1 (before the falling clock edge) |
| clk | input | 20 kHz sampling clock, CMOS levels |
| reset | input | asynchronous and active high, its release starts a calibration |
| cal_done | output | high once calibration has ended and the filter runs |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 20 kHz, 50% duty cycle |
| Input common mode | 0.9 V |
| Input range | 1.2 Vpp differential full scale |
| Source impedance | 10 kOhm a side |
| Load | 2 pF a side (ADC sampling capacitor) |

## Performance

We list every row of the specification and every project row below, with its figure at each sign-off corner: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The transistor figures come from one `make check` of commit 8bb23f3 on a clean clone, except the CPU ratio, which comes from the clean-clone run of 815ecbc. "Extracted" means the whole circuit with the first biquad from its layout and every other block from its schematic with estimated wire loads. Mismatch rows give the worst of four fixed-seed samples. A blank cell is a corner at which the row does not run.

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

The model, model agreement, sequencer and flow figures come from `signoff sim` runs of this configuration, one bench at a time, on the working trees of the commits named. The model bench was restructured in 1ab3a68 and read the same figures at tt before and after. The model rows read the first biquad's capacitor units from its extracted netlist and the second's from its schematic, and simulate the OTA at the same corner.

The stretch rows gate nothing. The attenuation stretch is met at every corner and the dynamic-range stretch is not. The dynamic range is an estimate from .noise and sampled kT/C, because ngspice has no periodic noise analysis. The sequencer and flow rows run once, with no corner, and stand in the tt column. In the same run of 8bb23f3 the drawn first biquad passes DRC with no error in both the kit's KLayout deck and Magic's full rules, and LVS matches its 208 devices and 36 ports.

## Response

The model is the sampled charge model of both biquads, with the capacitor units read from the netlist under test and each OTA's gain against output level, swing, offset and trim step simulated at the same corner. The curves below are the model at tt, on the tones of its sign-off bench and on added tones that fill 100 Hz to 1 kHz and cover the range at 20 a decade. The points are the whole-circuit figures at tt from the run of 8bb23f3. `make datasheet` draws both plots; those shown were drawn from the working tree of cc6d5c8.

![Response from 1 Hz to 10 kHz, model at tt, with the whole-circuit points](response.png)

![Passband from 1 to 200 Hz, model at tt, with the whole-circuit point at 100 Hz](passband.png)

## Calibration

While reset is asserted the filter runs with every trim at mid-scale, so the untrimmed offset can be measured. A calibration starts at every release of reset and takes 60 clock cycles:

| Cycles after release | Step |
|---|---|
| 1 to 2 | reset synchroniser |
| 3 to 18 | every input and output short closed, switch phases stopped, CMFB clocked |
| 19 to 58 | two cycles a trim bit, MSB first, ota1 to ota4 |
| 59 to 60 | every short closed again, which clears the integrators |

In each trial the selected OTA's output short opens for one cycle, and the OTA integrates its offset open loop, half the cycle with the trial code and half with its complement. The latch then reads the sign, so the search ends within half a trim step of the null. Trim codes run from -16 to 15 about mid-scale, with a step of 0.317 mV at tt. After the last bit the switch phases restart and cal_done rises. The codes hold until the next reset.

The trace below is a whole-circuit run at tt on nominal devices with zero differential input and reset held for the first four cycles, made by `make datasheet` on the working tree of cc6d5c8 (487 s of CPU for 100 cycles). Each OTA's code steps through its trials (0 and -1, then 8 and 7, 4 and 3, 2 and 1, 1 and 0) and ends at 0, as expected from the OTA's nominal raw offset at tt (0.16 mV, under half a step). The latch input of each trial reaches tens to hundreds of millivolts, far beyond the latch's own offset. The output stays shorted until ota4, whose outputs are the filter's, is trialled, and cal_done rises 60 cycles after release.

![Calibration at tt, whole circuit with the first biquad extracted](calibration.png)

## Sequencer

The sequencer (rtl/lapis_seq.sv) is synthesised to the kit's sky130_fd_sc_hd cells and taken through the stock OpenROAD flow on sky130hd (flow/, bench flow), timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty corners with 5% derate on cells and nets. In the run of bb2eda0 the routed block holds 309 cells (fill, tap and decap cells left out) of 2,899 um2 on a die of 71.7 by 71.7 um, with no routing violation. Yosys maps it to 292 cells, 38 of them flip-flops (gate-level reset test, run of 4499710).

## Layout

![lapis_bq1 as drawn, 544 x 341 um](lapis_bq1_layout.png)
