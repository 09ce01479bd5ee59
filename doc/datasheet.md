# LAPIS datasheet

LAPIS is a fourth-order switched-capacitor low-pass filter for the rate channel of a vibratory gyroscope interface, built from the SKY130 1.8 V devices. It follows the synchronous demodulator and its RC anti-alias filter, passes 100 Hz, and attenuates everything from 1 kHz up by at least 60 dB. The response is inverse Chebyshev, sampled at 20 kHz, with unity DC gain and its zeros at 1070 Hz and 2446 Hz, where the capacitor units place them (the design's 1081 and 2498 Hz before rounding to whole units).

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

We list every row of the specification and every project row below, with its figure at each sign-off corner: tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Every figure comes from one `.ci/run` (`make check`) of commit fac83de on a clean clone, 8 cores, in which both configurations ended SIGNOFF PASS. "Extracted" means the whole circuit with the first biquad from its layout and every other block from its schematic with estimated wire loads. Mismatch rows give the worst of four fixed-seed samples. The model rows read the first biquad's capacitor units from its extracted netlist and the second's from its schematic, and simulate the OTA at the same corner. A blank cell is a corner at which the row does not run.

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

The stretch rows gate nothing. The attenuation stretch is met at every corner. The dynamic-range stretch is not: the sampled kT/C of the switched capacitors and the OTAs' sampled white noise set the floor, and 80 dB would take about 2.5 times the capacitance, with its area and OTA current. The dynamic range is an estimate from .noise and sampled kT/C, because ngspice has no periodic noise analysis. The sequencer and flow rows run once, with no corner, and stand in the tt column. In the same run the drawn first biquad passes DRC and LVS (Netgen: circuits match uniquely), and each of the four planted faults (p1b from the clock input, K5 units given to K1 in lapis_bq1, the stored MSB's inversion put on the LSB trial in the sequencer, an open via in the capacitor array) fails the row it is aimed at.

The whole-circuit records are read by a least-squares fit of the level, the tones and the free response of both pole pairs, from windows that open while the filter still rings after calibration, so that sign-off runs 3,242 periods of the clock pin of whole-circuit simulation. The run took 70.5 minutes on 8 cores, against the 30 minutes that CI aims at, because a whole-circuit period costs 4.4 to 4.8 s of CPU under load with the integration the latch needs (gear, forced steps after each clock edge), and the passband record alone takes 385 periods, 38 minutes of one core.

## Response

The model is the sampled charge model of both biquads, with the capacitor units read from the netlist under test and each OTA's gain against output level, swing, offset and trim step simulated at the same corner. It gives the output at the end of phase 1, where the ADC samples it, and carries each section's static transfer, a cubic fitted to seven DC levels of that section on transistors at the same corner. The curves below are the model at tt, on the tones of its sign-off bench and on added tones that fill 100 Hz to 1 kHz and cover the range at 20 a decade. The points are the whole-circuit figures at tt from the run of fac83de. `make datasheet` draws both plots; the model curves shown were drawn on the tree of fac83de.

The distortion at 30 Hz and 1.2 Vpp differential is -83.4 dBc at tt on the whole circuit with the first biquad extracted (`make thd`, tree of b68a953: HD2 -108.5, HD3 -86.1, HD4 -110.3, HD5 -86.8 dBc), against the model's -87.6 dBc, whose cubic leaves the fifth harmonic out.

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

In each trial the selected OTA's output short opens for one cycle, and the OTA integrates its offset open loop, half the cycle with the trial code and half with its complement. The latch then reads the sign, so the search ends within half a trim step of the null. Trim codes run from -16 to 15 about mid-scale, with a step of 0.312 mV at tt (the model bench's DC sweep of lapis_ota, `signoff sim signoff/lapis.toml model --corner tt` on the tree of 469fb5c, schematic). After the last bit the switch phases restart and cal_done rises. The codes hold until the next reset.

The trace below is a whole-circuit run at tt on nominal devices with zero differential input and reset held for the first four cycles, made by `make datasheet` on the tree of fac83de. Each OTA's code steps through its trials (0 and -1, then 8 and 7, 4 and 3, 2 and 1, 1 and 0) and ends at 0, as expected from the OTA's nominal raw offset at tt (0.156 mV, under half a step). The latch input of each trial reaches tens to hundreds of millivolts, far beyond the latch's own offset. The output stays shorted until ota4, whose outputs are the filter's, is trialled, and cal_done rises 60 cycles after release.

![Calibration at tt, whole circuit with the first biquad extracted](calibration.png)

## Sequencer

The sequencer (rtl/lapis_seq.sv) is synthesised to the kit's sky130_fd_sc_hd cells and taken through the stock OpenROAD flow on sky130hd (flow/, bench flow), timed at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, 100 C) Liberty corners with 5% derate on cells and nets. In the run of 95674ad the routed block holds 309 cells (fill, tap and decap cells left out) of 2,899 um2 on a die of 5,142 um2 (71.7 um square), with no routing violation. For the gate-level reset test Yosys maps it to 292 cells, 38 of them flip-flops (same run).

## Layout

![lapis_bq1 as drawn, 544 x 341 um](lapis_bq1_layout.png)
