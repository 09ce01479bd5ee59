# Block benches

These benches check single blocks against the plan's budgets and the review's findings. They gate nothing in sign-off; `make blocks` runs them, one bench and corner a run, through `signoff sim benches/blocks.toml BENCH --corner CORNER`. Every figure here comes from that run on the schematic, nominal devices, on the tree of 20 December 2026, unless it says otherwise.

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
