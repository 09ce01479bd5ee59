# Block benches

These benches check single blocks against the plan's budgets and the review's findings. They gate nothing in sign-off; `make blocks` runs them, one bench and corner a run, through `signoff sim benches/blocks.toml BENCH --corner CORNER`. Every figure here comes from that run on the schematic, nominal devices, on the cells of commit 595f639, unless it says otherwise. Since then lapis_bias has taken a larger PTAT share of its output current, which lifts the OTA's unity-gain frequency at the two crossings where it missed; its ota_block and ota_trim figures at all ten corners are under "What we did about it" at the end, and the other tables stand for the older bias. The clocks and start-up benches now load their blocks as lapis_top does (the phases with 100 and 40 fF and the real switch gates, each bias output with a whole lapis_ota); their figures at the three locked corners are in doc/datasheet.md, from the clean-clone run of fac83de, and the crossed-corner tables below stand for the earlier loads.

## OTA in its integrator network (benches/ota_block.sp)

lapis_ota, fed by lapis_bias, with 10 pF integrating capacitors, 0.6 pF of switched capacitance at each input and 2 pF more at each output. The deck prints Vds - Vdsat of every device and refuses the gain figures unless the inputs sit within 20 mV of vcmi and the outputs within 20 mV of vcmo.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Operating point within 20 mV (op_ok) | 1 | 1 | 1 | 1 |
| Tail Vds - Vdsat | at least 100 mV | 190 mV | 215 mV | 169 mV |
| Least Vds - Vdsat of the other devices | | 145 mV | 136 mV | 148 mV |
| Least gain over +-0.3 V a side | at least 66 dB | 76.1 dB | 74.4 dB | 77.3 dB |
| Gain at mid-swing | | 78.4 dB | 77.0 dB | 79.3 dB |
| Unity-gain frequency, 12 pF a side | at least 1 MHz | 1.23 MHz | 1.16 MHz | 1.42 MHz |
| Supply current, ib included | about 23 uA | 23.3 uA | 21.1 uA | 26.4 uA |
| vcmi | | 1.014 V | 0.619 V | 1.379 V |

A mismatch run of four samples at ss_cold, made while the OTA was designed, gave a tail margin of at least 214 mV, gain of at least 74.2 dB and a unity-gain frequency of 1.055 to 1.17 MHz. The offset sigma over 60 samples at tt was 0.84 mV against a 1.0 mV target. Those runs were made before the last change to the bias mirrors and were not repeated.

## Trim range and step (benches/ota_trim.sp)

Input-referred offset over all 32 codes, with the range measured from the untrimmed code.

| Figure | Budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Range up | at least 4 mV at ss_cold | 5.07 mV | 4.99 mV | 5.47 mV |
| Range down | at least -4 mV at ss_cold | -4.75 mV | -4.67 mV | -5.13 mV |
| Largest step | at most 0.4 mV at ff_hot | 0.317 mV | 0.312 mV | 0.343 mV |
| Smallest step | | 0.316 mV | 0.311 mV | 0.342 mV |

During design the same bench ran at -40 C and 85 C at each process corner. The largest step at tt moved from 0.318 mV at -40 C to 0.309 mV at 85 C, and at ss from 0.312 to 0.277 mV, because the DAC unit follows the input pair's gm.

## Switch on-resistance (benches/tg_ron.sp)

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest Ron from 0.3 to 1.3 V | 10.2 kOhm | 27.6 kOhm | 6.8 kOhm |
| Ron at 0.9 V | 8.6 kOhm | 27.6 kOhm | 5.5 kOhm |

With 1 pF and the 10 kOhm source in series, the worst Ron C is 0.04 us at ss_cold, against 2 us.

## Latch (benches/cmp.sp)

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Offset, nominal | 0.007 mV | -0.002 mV | 0.093 mV |
| Delay at 1 mV overdrive | 4.3 ns | 8.1 ns | 3.1 ns |
| Decides 1 mV either way | 1 | 1 | 1 |

With mismatch the latch offset had a sigma of 3.5 mV at tt (eight samples) while it was designed. An open-loop OTA integrates a 0.2 mV residual to about 40 mV at the latch in half a cycle, so that offset is well swamped.

## Logic wrapper (benches/logic_smoke.sp)

lapis_logic alone, with a scripted latch answer, checks the co-simulated sequencer through its bridges and kit buffers. At tt it gives cal_done 60 cycles after reset release, 20 strobes each rising 25.0 us before the sampling edge, and the four trim codes that the scripted answers call for (6, 31, 15 and 17), with no net at a wrong level while reset is held or after calibration.

## Crossed corners

We ran each block bench once at seven crossings of process, supply, temperature and passives that the specification's ranges allow and the three locked corners leave out. These are schematic runs on nominal devices, made on the cells of commit 595f639 outside CI, and they gate nothing. The stability runs read the first biquad's schematic with its estimated wire loads, which the drawn biquad has since replaced; the other blocks are unchanged. The configuration is benches/crossed.toml. It includes signoff/lapis.limits.toml, so the locked corners and the specification rows come with it unchanged, and it adds only the seven crossings below. `signoff validate benches/crossed.toml` accepts it.

| Corner | Process | vdd | Temperature | R and C |
|---|---|---|---|---|
| ss_hot_low_v | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot_low_v | ff | 1.62 V | 85 C | low |
| sf | sf | 1.8 V | 27 C | typical |
| fs | fs | 1.8 V | 27 C | typical |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

### How we ran them

We made 56 runs, eight benches at seven crossings, each with one command of the form below and at most two at a time on the shared machine. The stability and startup rows sweep -40, 27 and 85 C at every corner, which would move a crossing off its own temperature and triple the run, so those two benches got `--at temp=T` with the crossing's own temperature. `make crossed` runs the same list.

| Bench | Command, with CORNER one of the seven and T its temperature | Wall time a run |
|---|---|---|
| ota_block | `signoff sim benches/crossed.toml ota_block --corner CORNER -j 1 --out build/crossed/ota_block-CORNER` | 23 to 25 s |
| ota_trim | `signoff sim benches/crossed.toml ota_trim --corner CORNER -j 1 --out build/crossed/ota_trim-CORNER` | 9 to 14 s |
| tg_ron | `signoff sim benches/crossed.toml tg_ron --corner CORNER -j 1 --out build/crossed/tg_ron-CORNER` | 1 to 2 s |
| cmp | `signoff sim benches/crossed.toml cmp --corner CORNER -j 1 --out build/crossed/cmp-CORNER` | 17 to 20 s |
| logic_smoke | `signoff sim benches/crossed.toml logic_smoke --corner CORNER -j 1 --out build/crossed/logic_smoke-CORNER` | 14 to 21 s |
| clocks | `signoff sim benches/crossed.toml clocks --corner CORNER -j 1 --out build/crossed/clocks-CORNER` | 10 to 12 s |
| stability | `signoff sim benches/crossed.toml stability --corner CORNER -j 1 --at temp=T --out build/crossed/stability-CORNER` | 96 to 301 s |
| startup | `signoff sim benches/crossed.toml startup --corner CORNER -j 1 --at temp=T --out build/crossed/startup-CORNER` | 2 to 3 s |

Every run exited 0 and printed all of its figures. No deck stopped on a tool error.

### Summary

- The OTA's unity-gain frequency with 12 pF a side misses its 1 MHz budget at two crossings, 0.927 MHz at ss_hot_low_v and 0.879 MHz at ff_hot_rc_high. Both put high resistors and capacitors together with 85 C, which no locked corner does.
- Every other criterion holds at all seven crossings. That covers the OTA's operating point, tail margin and gain, the trim range and step, the switch's Ron C, the latch, the sequencer wrapper, the clock gaps, both loop phase margins and the bias start-up.
- The six specification rows that these benches feed (phase_gap, switch_phase_gap, ota_phase_margin, cmfb_phase_margin, bias_startup and bias_alive) are met at every crossing.
- A few margins are thinner than at the locked corners. They are listed after the tables.

In the tables a figure that misses its criterion is in bold and marked "misses". A blank criterion means the deck and this file set none.

### OTA in its integrator network (ota_block), schematic

The criteria are the deck's own (operating point within 20 mV, gain sweep held) and the budgets of the first section.

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `vcmi_v` |  | 0.8676 | 1.131 | 1.035 | 0.9203 | 1.112 | 0.6138 | 1.392 |
| `vcmo_v` |  | 0.81 | 0.99 | 0.81 | 0.9 | 0.9 | 0.81 | 0.99 |
| `op_outcm_mv` | within 20 mV a side | 1.525 | 7.767 | 9.859 | 15.51 | -8.572 | -0.5454 | 9.374 |
| `op_incm_mv` |  | -2.2e-13 | 9.8e-10 | 7.2e-10 | -1.7e-09 | -2.0e-09 | 3.6e-09 | -9.9e-11 |
| `op_ok` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `vdsat_margin_xb0_mv` |  | 182.5 | 152.4 | 189.2 | 147.4 | 198.3 | 146.5 | 179.2 |
| `vdsat_margin_xn0_mv` |  | 719.2 | 1077 | 731.9 | 946.6 | 855.3 | 668.1 | 1134 |
| `vdsat_margin_xc0_mv` |  | 439.8 | 871.8 | 468.9 | 721.9 | 590.8 | 419.6 | 903.7 |
| `vdsat_margin_xt_mv` |  | 182.1 | 205.3 | 156.5 | 153.7 | 227.9 | 189.5 | 194.9 |
| `vdsat_margin_xpa_mv` |  | 187.1 | 152.4 | 189.8 | 151.7 | 199.2 | 148.3 | 182.3 |
| `vdsat_margin_xpb_mv` |  | 187.1 | 152.4 | 189.8 | 151.7 | 199.2 | 148.3 | 182.3 |
| `vdsat_margin_xr0_mv` |  | 900.6 | 1163 | 892.3 | 1069 | 974.4 | 727.9 | 1279 |
| `vdsat_margin_xr1_mv` |  | 913.7 | 1232 | 920.3 | 1113 | 1034 | 838 | 1307 |
| `vdsat_margin_xb1_mv` |  | 650.2 | 885.3 | 612.9 | 826.6 | 679.7 | 919.1 | 625.8 |
| `vdsat_margin_xp2_mv` |  | 502.8 | 543.7 | 301.3 | 666.3 | 351.9 | 746 | 288.1 |
| `vdsat_margin_x1_mv` |  | 823.1 | 1291 | 843.9 | 1124 | 983.5 | 902.4 | 1225 |
| `vdsat_margin_x2_mv` |  | 823 | 1291 | 843.9 | 1124 | 983.4 | 902.4 | 1225 |
| `vdsat_margin_xqa_mv` |  | 342.7 | 590.5 | 302.9 | 483.8 | 432.4 | 425.2 | 520.2 |
| `vdsat_margin_xqb_mv` |  | 342.7 | 590.5 | 303 | 483.8 | 432.4 | 425.3 | 520.2 |
| `vdsat_margin_xn1_mv` |  | 285.9 | 423.9 | 270.3 | 328.1 | 364.8 | 426.2 | 287.6 |
| `vdsat_margin_xn2_mv` |  | 166.8 | 121.2 | 143.9 | 129.8 | 159.7 | 156.9 | 126.4 |
| `vdsat_margin_xc1_mv` |  | 568.2 | 631.8 | 527.2 | 547.8 | 639.6 | 678.6 | 516.1 |
| `vdsat_margin_xp0_mv` |  | 511.5 | 917.3 | 639.2 | 618.5 | 814.3 | 376 | 1071 |
| `vdsat_margin_xsa_mv` |  | 171.1 | 127.4 | 150.7 | 136.2 | 164.2 | 160.1 | 134.4 |
| `vdsat_margin_xsb_mv` |  | 171.1 | 127.4 | 150.7 | 136.2 | 164.2 | 160.1 | 134.4 |
| `vdsat_margin_xka_mv` |  | 174.7 | 125.2 | 147.7 | 127.8 | 174.2 | 163.9 | 131.8 |
| `vdsat_margin_xkb_mv` |  | 174.7 | 125.2 | 147.7 | 127.8 | 174.2 | 163.9 | 131.8 |
| `vdsat_margin_xna_mv` |  | 360.3 | 667.2 | 382.7 | 546.3 | 470.3 | 431.4 | 603.3 |
| `vdsat_margin_xnb_mv` |  | 360.3 | 667.1 | 382.7 | 546.3 | 470.3 | 431.4 | 603.3 |
| `vdsat_margin_xr2_mv` |  | 411.8 | 521 | 392.7 | 432.7 | 492.5 | 551.2 | 386.4 |
| `vdsat_margin_xd0_mv` |  | 319 | 235.9 | 298.9 | 255.2 | 304 | 282 | 264.4 |
| `vdsat_margin_xd1_mv` |  | 318.9 | 235.9 | 298.8 | 255.2 | 303.9 | 281.9 | 264.3 |
| `vdsat_margin_xd2_mv` |  | 318.7 | 235.8 | 298.6 | 255 | 303.7 | 281.7 | 264.2 |
| `vdsat_margin_xd3_mv` |  | 318.2 | 235.5 | 298.1 | 254.8 | 303.3 | 281.3 | 263.9 |
| `vdsat_margin_xd4_mv` |  | 317.3 | 235.1 | 297.3 | 254.2 | 302.6 | 280.4 | 263.4 |
| `tail_margin_mv` | at least 100 | 182.1 | 205.3 | 156.5 | 153.7 | 227.9 | 189.5 | 194.9 |
| `gain_sweep_held` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `ota_gain_min_db` | at least 66 | 68.98 | 77.46 | 68.66 | 75.58 | 76.22 | 74.05 | 76.98 |
| `ota_gain_mid_db` |  | 77.7 | 78.31 | 77.2 | 77.5 | 79.2 | 77.92 | 78.37 |
| `swing_outcm_max_mv` |  | 1.525 | 7.768 | 9.859 | 15.51 | 8.572 | 0.5457 | 9.375 |
| `ota_ugf_mhz` | at least 1 | **0.9273, misses** | 1.809 | 1.372 | 1.183 | 1.272 | 1.887 | **0.8789, misses** |
| `ota_open_pm_deg` |  | 88.72 | 88.32 | 88.14 | 88.55 | 88.52 | 88.85 | 88.54 |
| `ota_idd_ua` | about 23 | 20.59 | 27.33 | 25.29 | 21.86 | 24.74 | 27.5 | 20.09 |

### Trim range and step (ota_trim), schematic

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `trim_offset_mid_mv` |  | -0.1381 | -0.161 | -0.1707 | -0.1569 | -0.1594 | -0.1405 | -0.1795 |
| `trim_range_pos_mv` | at least 4 | 4.429 | 5.161 | 5.472 | 5.029 | 5.11 | 4.508 | 5.752 |
| `trim_range_neg_mv` | at most -4 | -4.153 | -4.839 | -5.131 | -4.715 | -4.791 | -4.227 | -5.393 |
| `trim_step_max_mv` | at most 0.4 | 0.2771 | 0.3231 | 0.3424 | 0.3147 | 0.3197 | 0.2821 | 0.3599 |
| `trim_step_min_mv` |  | 0.2763 | 0.322 | 0.3414 | 0.3138 | 0.3188 | 0.2811 | 0.3589 |
| `trim_servo_out_mv` |  | 0.004291 | 0.005 | 0.005301 | 0.004872 | 0.004951 | 0.004367 | 0.005572 |

### Switch on-resistance (tg_ron), schematic

The criterion is the worst Ron C with 1 pF and the 10 kOhm source, against 2 us.

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `ron_max_kohm` |  | 17.84 | 6.117 | 10.23 | 11.25 | 9.544 | 27.56 | 6.837 |
| `ron_at_0p9_kohm` |  | 17.84 | 4.175 | 9.659 | 8.966 | 8.71 | 27.56 | 5.478 |
| `ron_300mv_kohm` |  | 8.381 | 2.775 | 5.563 | 4.408 | 5.136 | 5.2 | 4.328 |
| `ron_400mv_kohm` |  | 9.688 | 2.969 | 6.067 | 4.844 | 5.607 | 6.119 | 4.557 |
| `ron_500mv_kohm` |  | 11.38 | 3.204 | 6.574 | 5.42 | 6.06 | 7.568 | 4.739 |
| `ron_600mv_kohm` |  | 13.19 | 3.436 | 7.14 | 6.193 | 6.543 | 10.14 | 4.899 |
| `ron_700mv_kohm` |  | 14.91 | 3.643 | 7.821 | 7.14 | 7.116 | 15.37 | 5.066 |
| `ron_800mv_kohm` |  | 16.67 | 3.876 | 8.669 | 8.056 | 7.827 | 24.73 | 5.255 |
| `ron_900mv_kohm` |  | 17.84 | 4.175 | 9.659 | 8.966 | 8.71 | 27.56 | 5.478 |
| `ron_1000mv_kohm` |  | 16.56 | 4.582 | 10.23 | 10.06 | 9.544 | 19.18 | 5.751 |
| `ron_1100mv_kohm` |  | 13.85 | 5.155 | 9.561 | 11.23 | 9.37 | 13.76 | 6.094 |
| `ron_1200mv_kohm` |  | 11.66 | 5.877 | 8.417 | 11.25 | 8.277 | 10.75 | 6.509 |
| `ron_1300mv_kohm` |  | 10.09 | 6.117 | 7.453 | 9.9 | 7.261 | 8.907 | 6.837 |
| `ron_c_1pf_us` | at most 2 | 0.02784 | 0.01612 | 0.02023 | 0.02125 | 0.01954 | 0.03756 | 0.01684 |
| `short_settle_us` |  | 0.5729 | 0.1608 | 0.3041 | 0.3232 | 0.3042 | 0.7997 | 0.2063 |

### Latch (cmp), schematic

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `cmp_offset_mv` |  | 0.02792 | 0.02701 | -0.04623 | 0.02243 | -0.001373 | -0.002289 | 0.09293 |
| `cmp_delay_ns` |  | 6.62 | 2.755 | 4.939 | 4.498 | 4.241 | 8.116 | 3.07 |
| `cmp_decides_1mv` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `cmp_idle_na` |  | 0.3519 | 0.2151 | 0.3543 | 0.2525 | 0.3191 | 0.245 | 0.4584 |

### Logic wrapper (logic_smoke), schematic

The criteria are the figures that the section above gives at tt.

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `cal_cycles` | 60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 |
| `strobes` | 20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| `strobe_lead_us` | about 25 | 24.995 | 24.995 | 24.995 | 24.995 | 24.995 | 24.995 | 24.995 |
| `trim1` | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| `trim2` | 31 | 31 | 31 | 31 | 31 | 31 | 31 | 31 |
| `trim3` | 15 | 15 | 15 | 15 | 15 | 15 | 15 | 15 |
| `trim4` | 17 | 17 | 17 | 17 | 17 | 17 | 17 | 17 |
| `wrong_held` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `wrong_after` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Clock phases (clocks), schematic

The gaps are judged by the rows phase_gap and switch_phase_gap. No runt pulse and three pulses of each phase follow from the deck's run sequence (doc/notes.md, run latch).

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `measure_failures` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `gap_ns` | at least 5 (phase_gap) | 39.68 | 15.33 | 28.79 | 25.15 | 24.03 | 38.58 | 17.17 |
| `tg_gap_ns` | at least 5 (switch_phase_gap) | 38.19 | 15.07 | 27.93 | 24.78 | 23.08 | 38 | 16.52 |
| `c_gap_ns` |  | 39.33 | 15.33 | 28.08 | 25.04 | 23.97 | 38.59 | 16.91 |
| `c_tg_gap_ns` |  | 36.96 | 14.71 | 26.52 | 24.09 | 22.37 | 37.67 | 15.61 |
| `edge_ns` |  | 9.027 | 3.728 | 7.652 | 6.018 | 6.295 | 6.129 | 5.67 |
| `runt` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `p1_pulses` | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| `p2_pulses` | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |
| `idd_ua` |  | 0.01696 | 0.0212 | 0.01783 | 0.0186 | 0.01969 | 0.01598 | 0.02323 |

### Loop stability (stability), schematic

Each crossing ran at its own temperature only. The operating-point figures are judged against the deck's 20 mV window.

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `op_p1_input_mv` | at most 20 | 0.7407 | 0.6412 | 1.425 | 0.1603 | 0.9256 | 0.8521 | 2.132 |
| `op_p1_output_mv` | at most 20 | 1.534 | 7.776 | 9.873 | 15.52 | 8.578 | 0.5543 | 9.387 |
| `pm_p1_ota1_deg` |  | 91.79 | 87.67 | 89.03 | 88.91 | 90.18 | 90.42 | 88.47 |
| `ugf_p1_ota1_mhz` |  | 4.712 | 7.988 | 5.917 | 5.548 | 5.936 | 9.563 | 4.217 |
| `cm_pm_p1_ota1_deg` |  | 84.26 | 86.61 | 85.97 | 86.85 | 84.94 | 82.13 | 86.85 |
| `cm_ugf_p1_ota1_mhz` |  | 5.297 | 8.665 | 6.579 | 6.478 | 6.772 | 7.503 | 5.675 |
| `pm_p1_ota2_deg` |  | 94.12 | 89.31 | 90.71 | 90.83 | 91.68 | 95.05 | 90.13 |
| `ugf_p1_ota2_mhz` |  | 3.327 | 5.914 | 4.391 | 4.037 | 4.299 | 6.941 | 3.02 |
| `cm_pm_p1_ota2_deg` |  | 93.58 | 92.16 | 92.72 | 93.74 | 92.29 | 90.66 | 93.29 |
| `cm_ugf_p1_ota2_mhz` |  | 2.875 | 4.867 | 3.725 | 3.545 | 3.701 | 4.487 | 2.969 |
| `pm_p1_ota3_deg` |  | 91.56 | 87.41 | 88.88 | 88.75 | 89.86 | 90.16 | 88.49 |
| `ugf_p1_ota3_mhz` |  | 4.43 | 7.57 | 5.626 | 5.253 | 5.619 | 8.942 | 4.003 |
| `cm_pm_p1_ota3_deg` |  | 86.82 | 87.79 | 87.84 | 88.63 | 86.74 | 84.03 | 88.65 |
| `cm_ugf_p1_ota3_mhz` |  | 4.796 | 7.771 | 5.912 | 5.832 | 6.102 | 6.765 | 5.139 |
| `pm_p1_ota4_deg` |  | 90.31 | 88.01 | 88.8 | 88.72 | 89.26 | 91.05 | 88.58 |
| `ugf_p1_ota4_mhz` |  | 2.428 | 4.43 | 3.289 | 3.001 | 3.204 | 4.834 | 2.27 |
| `cm_pm_p1_ota4_deg` |  | 88.78 | 89.33 | 89.68 | 89.99 | 88.74 | 86.62 | 89.47 |
| `cm_ugf_p1_ota4_mhz` |  | 1.638 | 2.793 | 2.135 | 2.031 | 2.109 | 2.607 | 1.698 |
| `op_p2_input_mv` | at most 20 | 1.407 | 1.197 | 2.755 | 0.2415 | 1.765 | 1.628 | 4.157 |
| `op_p2_output_mv` | at most 20 | 2.555 | 4.755 | 5.871 | 12.69 | 11.64 | 3.734 | 5.486 |
| `pm_p2_ota1_deg` |  | 98.65 | 91.71 | 93.47 | 94.2 | 94.74 | 98.62 | 92.54 |
| `ugf_p2_ota1_mhz` |  | 3.431 | 5.892 | 4.426 | 4.048 | 4.313 | 7.124 | 2.975 |
| `cm_pm_p2_ota1_deg` |  | 109.5 | 103.6 | 105.2 | 106.1 | 105.5 | 110 | 104.4 |
| `cm_ugf_p2_ota1_mhz` |  | 1.664 | 2.683 | 2.075 | 1.989 | 2.057 | 2.721 | 1.655 |
| `pm_p2_ota2_deg` |  | 94.68 | 90.29 | 91.37 | 91.99 | 92.37 | 94.98 | 91.15 |
| `ugf_p2_ota2_mhz` |  | 3.183 | 5.67 | 4.225 | 3.86 | 4.114 | 6.49 | 2.862 |
| `cm_pm_p2_ota2_deg` |  | 103 | 99.22 | 100.4 | 101.4 | 100 | 103.6 | 100 |
| `cm_ugf_p2_ota2_mhz` |  | 1.607 | 2.647 | 2.043 | 1.949 | 2.026 | 2.603 | 1.636 |
| `pm_p2_ota3_deg` |  | 101.9 | 95.22 | 97.03 | 97.89 | 98.31 | 101.7 | 96.02 |
| `ugf_p2_ota3_mhz` |  | 2.994 | 5.011 | 3.819 | 3.47 | 3.712 | 6.565 | 2.493 |
| `cm_pm_p2_ota3_deg` |  | 111.6 | 105.2 | 107 | 108.1 | 107.2 | 112.5 | 106.4 |
| `cm_ugf_p2_ota3_mhz` |  | 1.309 | 2.099 | 1.624 | 1.553 | 1.61 | 2.163 | 1.288 |
| `pm_p2_ota4_deg` |  | 95.56 | 92.85 | 93.55 | 94.27 | 94.47 | 94.4 | 93.83 |
| `ugf_p2_ota4_mhz` |  | 2.406 | 4.159 | 3.15 | 2.867 | 3.061 | 4.9 | 2.1 |
| `cm_pm_p2_ota4_deg` |  | 98.6 | 96.09 | 97.18 | 97.84 | 96.51 | 99.01 | 96.54 |
| `cm_ugf_p2_ota4_mhz` |  | 1 | 1.605 | 1.243 | 1.191 | 1.242 | 1.593 | 1.005 |
| `op_ok` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `loop_meas_ok` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `pm_deg` | at least 60 (ota_phase_margin) | 90.31 | 87.41 | 88.8 | 88.72 | 89.26 | 90.16 | 88.47 |
| `cm_pm_deg` | at least 45 (cmfb_phase_margin) | 84.26 | 86.61 | 85.97 | 86.85 | 84.94 | 82.13 | 86.85 |
| `step_overshoot_pct` |  | 1.9e-04 | 5.8e-05 | 0.001145 | 4.3e-05 | 9.3e-05 | 6.1e-05 | 2.6e-04 |
| `step_ratio_90_50` |  | 3.689 | 3.224 | 3.326 | 3.352 | 3.485 | 3.635 | 3.262 |
| `ugf_step_mhz` |  | 4.155 | 8.177 | 5.647 | 5.477 | 5.631 | 8.11 | 4.337 |
| `ugf_ac_mhz` |  | 4.712 | 7.988 | 5.917 | 5.548 | 5.936 | 9.563 | 4.217 |
| `pm_ac_deg` |  | 91.79 | 87.67 | 89.03 | 88.91 | 90.18 | 90.42 | 88.47 |
| `pm_step_min_deg` |  | 86 | 86 | 86 | 86 | 86 | 86 | 86 |

### Bias start-up (startup), schematic

Each crossing ran at its own temperature only.

| Figure | Criterion | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| `settle_slow_us` |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `settle_fast_us` |  | 2.207 | 1.205 | 1.539 | 1.642 | 1.482 | 1.644 | 1.519 |
| `supply_end_v` |  | 1.62 | 1.98 | 1.62 | 1.8 | 1.8 | 1.62 | 1.98 |
| `settle_us` | at most 100 (bias_startup) | 2.207 | 1.205 | 1.539 | 1.642 | 1.482 | 1.644 | 1.519 |
| `iref_ua` | at least 0.1 (bias_alive) | 0.4599 | 0.6156 | 0.5685 | 0.4831 | 0.5611 | 0.6265 | 0.445 |

### What missed and why

**ota_block, ota_ugf_mhz, at ss_hot_low_v (0.927 MHz) and ff_hot_rc_high (0.879 MHz), against at least 1 MHz.** The printout points at three causes that only these two crossings combine.

- The bias current follows the resistors. lapis_bias sets its currents with res_high_po resistors (150 kOhm for the PTAT share, 600 kOhm for the CTAT share), so high resistors give less current. The OTA's supply current reads 20.6 uA and 20.1 uA at these crossings, the lowest of all ten corners (21.1 uA at ss_cold, 26.4 uA at ff_hot).
- The load follows the capacitors. The 12 pF a side of the open-loop copy are MIM capacitors, which are high at both crossings.
- The input pair gives less gm for its current when hot. At ss with high R and C the current barely moves from ss_cold to ss_hot_low_v (21.1 to 20.6 uA), yet the unity-gain frequency falls from 1.16 to 0.927 MHz.
- The locked corners pair high R and C only with -40 C, where the cold pair makes up for it, and pair 85 C only with low R and C. At ff, 1.98 V and 85 C, going from low to high R and C takes the current from 26.4 to 20.1 uA and the unity-gain frequency from 1.42 to 0.879 MHz.
- The open-loop phase margin stays at 88 deg, and the stability bench meets both rows there, although its loop unity-gain frequencies are the lowest of all crossings at ff_hot_rc_high (2.1 to 4.2 MHz). This is a speed shortfall, not an instability. Whether the filter still settles within its half cycle at these crossings is for the whole-circuit benches, which we did not run there.

### Margins that hold but are thin

- **Trim range down at the two ss crossings.** It reads -4.15 mV at ss_hot_low_v and -4.23 mV at ss_cold_rc_low, against -4 mV (ss_cold gave -4.67 mV). The range is a whole number of steps, 15 down and 16 up from the untrimmed code, so it falls with the step, which is smallest there (0.277 and 0.282 mV). The down range needs a step of at least 0.267 mV, so about 4% is left at ss_hot_low_v.
- **Least OTA gain at 1.62 V and 85 C.** It reads 68.98 dB at ss_hot_low_v and 68.66 dB at ff_hot_low_v against 66 dB, where the locked corners gave 74.4 to 77.3 dB. The deck prints Vds - Vdsat only at the operating point, where the least margin is 167 mV at ss_hot_low_v and 144 mV at ff_hot_low_v, so it does not show which device loses saturation at the ends of the swing.
- **Output common mode at sf.** The OTA's output common mode sits 15.5 mV from vcmo at sf, in ota_block (op_outcm_mv) and in stability (op_p1_output_mv) alike, against the 20 mV window in which both decks accept the operating point. At the other crossings ota_block reads at most 9.9 mV, and fs reads -8.6 mV, the opposite sign. In the second phase, stability reads 12.7 mV at sf and 11.6 mV at fs. Slow NMOS sinks against fast PMOS sources, or the reverse at fs, is the likely cause, since the CMFB has to absorb that imbalance. The decks do not print the CMFB's own error, so we have not confirmed it.
- **Clock gaps at ff_cold.** The least phase gap is 15.3 ns and the least switch gap 15.07 ns (14.71 ns between the CMFB phases), below the 17 ns that doc/notes.md gives for ff_hot and still three times the 5 ns of the rows. Its edges are also the quickest of all crossings (3.7 ns), so fast devices at -40 C shorten the ramps that make the gap.
- **Solver fallbacks in stability.** At ff_cold, ff_hot_low_v, fs, ss_cold_rc_low and ff_hot_rc_high, ngspice's gmin stepping failed on the operating points, and at ff_hot_low_v and ff_hot_rc_high source stepping failed too, before the transient operating point converged. op_ok and loop_meas_ok read 1 at every crossing, so the figures stand.

### What we did about it

- **Unity-gain frequency, first attempt.** We tried 20% more current out of lapis_bias into every OTA (xo1 to xo4 at W 4.8). The unity-gain frequency then read 1.13 MHz at ss_hot_low_v and 1.06 MHz at ff_hot_rc_high, but the least gain over +-0.3 V a side at ss_hot_low_v fell from 69.0 to 62.2 dB, against 66 dB, and the change was taken back.
- **Why the gain fell.** At ss_hot_low_v the least gain is read at the ends of the swing, where the output cascodes have 46 mV (xqa) and 63 mV (xna) of Vds - Vdsat. Their gate diodes xp2 and xc1 are in strong inversion, so 20% more current moved vcp down 51 mV and vcn up 64 mV, which left 10 and 16 mV and doubled the output conductance. Scaling the current at each corner by itself gave a window at ss_hot_low_v of 22.36 uA (1 MHz) to 23.21 uA (66 dB) for one OTA, which drew 20.59 uA, and ff_hot_rc_high needs 23.16 uA. Both misses are at 85 C, so the fix is a current that rises with temperature rather than one that is larger everywhere. The pair's gm per uA falls 0.82 times from -40 to 85 C, less than 1/T, so an all-PTAT current overshoots (17.7 uA and 0.975 MHz at ss_cold).
- **Second attempt, kept: a PTAT-leaning sum.** xm1 (PTAT share) at W 3.24, L 5 in two fingers and xm2 (CTAT share) at W 0.42, L 3. The PTAT share is 80% of the sum at tt, and the sum rises 5% from 27 to 85 C. Runs of ota_block and ota_trim at every corner on the cells of 95674ad, which carry this change (`signoff sim` of benches/blocks.toml and benches/crossed.toml, schematic, nominal devices):

| Figure | tt | ss_cold | ff_hot | ss_hot_low_v | ff_cold | ff_hot_low_v | sf | fs | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|---|---|
| Unity-gain frequency (MHz) | 1.296 | 1.067 | 1.617 | 1.009 | 1.798 | 1.560 | 1.265 | 1.315 | 1.740 | 1.012 |
| Least gain over +-0.3 V (dB) | 76.07 | 74.40 | 77.19 | 66.88 | 77.44 | 66.27 | 75.64 | 76.11 | 74.28 | 77.22 |
| Tail Vds - Vdsat (mV) | 203.7 | 193.7 | 207.2 | 206.6 | 203.7 | 192.7 | 170.6 | 238.4 | 169.9 | 238.7 |
| OTA supply current (uA) | 24.59 | 19.40 | 30.51 | 22.55 | 27.15 | 29.13 | 23.49 | 25.65 | 25.31 | 23.42 |

  op_ok reads 1 everywhere. The trim range is +5.16 and -4.84 mV at ss_cold, and the largest step 0.334 mV at ff_hot. Bias start-up settles in 1.98 us at ss_hot_low_v and 1.57 us at ff_hot_rc_high at 85 C, and the stability deck at those two crossings gives at least 88.8 deg of OTA and 84.1 deg of CMFB margin. Every miss is met, but thinly: 1.009 MHz and 66.27 dB, about 1% and 0.3 dB, inside the spread of the bias mirror and the OTA, and no mismatch samples were run at the crossings.
- **Third attempt, not kept: a resistor of two kinds.** The core resistor as 80 kOhm of W 1 high_po in series with 80 kOhm of W 2 n-diffusion, whose spread is 10% against 14%, with the PTAT share at 86%. It met every figure too in the same kind of runs, on the cells of bfe97f5 with its own change to lapis_bias (least 1.017 MHz and 66.66 dB, both at ss_hot_low_v), but the n-diffusion takes about 2,700 um2 and a picofarad of junction at the core, and ngspice ignores its model's tref, so the simpler second attempt was kept.
- **Stability operating points.** The deck prints every OTA's input and output levels and refuses a margin unless they sit within 20 mV of vcmi and vcmo, which they did at every crossing. We added no nodeset.

### What we did not run

- The whole-circuit benches (atten, passband, cal, idd and noise) and the cpu bench at any crossing.
- Mismatch samples. Every run here is on nominal devices.
- The locked corners. Their figures are in the sections above and were not repeated.
- Extracted netlists. Every figure here is from the schematic.
