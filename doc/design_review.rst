Design review findings
======================

The plan was reviewed twice before design work. The first review (R1 to R13)
worked concrete cases through the plan by hand; the second (S1 to S4) came
later from a reading of the plan and the specification. The table gives each
failing case, its severity, the fix and the test or run that covers it, with
its state in this tree. "Exists" means the test or run is in the project and
runs; "met" means its figure holds at every corner where it runs. Figures come
from the schematic, in the runs of `make sweep` and `make blocks` of
20 December 2026.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - A pfet_01v8 pair needs 1.19 V of Vsg at 5 uA at ss, -40 C, which leaves the tail no headroom at 1.62 V.
     - serious
     - pfet_01v8_lvt pair in its own n-well; vcmi from a replica of tail and input device.
     - benches/ota_block.sp (Vds - Vdsat of every device, tail margin, gain over +-0.3 V a side), make blocks.
     - exists, met (make blocks)
   * - R2
     - Standard transmission gates have a dead band near 0.8 to 1.1 V at ss_cold.
     - serious
     - lvt transmission gates with Ron C under 2 us; complementary drive on the output shorts.
     - benches/tg_ron.sp (Ron from 0.3 to 1.3 V); static linearity of lapis_bq1 at nine levels; cal bench at ss_cold.
     - Ron bench exists, met; cold-start calibration exists (rail start at ss_cold); linearity not built
   * - R3
     - OTA inputs and CMFB sense nodes see only capacitors, so .op places them by leakage.
     - serious
     - Bench-only 1 GOhm resistors to the proper levels; operating point printed and checked.
     - benches/stability.sp and benches/noise.tcl refuse to report unless inputs are within 20 mV of vcmi and outputs within 20 mV of vcmo.
     - exists, met; refuses to report otherwise
   * - R4
     - ota2 and ota4 reach the output with almost no gain, so an untrimmed filter can pass the 4 mV row.
     - serious
     - The cal bench reads each OTA's residual input offset; project row at most 0.5 mV.
     - cal.ota_residual_mv, row ota_residual.
     - exists; met at tt and ss_cold, missed at ff_hot in one sample (0.62 mV), pending
   * - R5
     - The trim step follows gm, which changes by 1.54 from -40 C to 85 C.
     - serious
     - Range at least +-4 mV at ss_cold, step at most 0.4 mV at ff_hot, odd-symmetric steering.
     - benches/ota_trim.sp over every code, make blocks.
     - exists, met (make blocks)
   * - R6
     - The CPU budget assumed 1 s a cycle.
     - serious
     - Seconds per cycle measured first; records set from settling; `minutes` on long benches.
     - cpu_s_per_cycle printed by the whole-circuit benches.
     - exists; 1.8 to 2 s a cycle, over the 1.5 s plan
   * - R7
     - Dividing the clock for a half-passband setting aliases 9.95 kHz to 50 Hz.
     - serious for that setting
     - Chosen and reviewed when the setting is built.
     - Model bench in that setting, not built (the setting is later work).
     - not built
   * - R8
     - A rectangular DFT after the restart at cal_done reads 67 to 87 dB on an ideal 80 dB filter; one DC level carries the offset.
     - moderate
     - Hann window over whole tone periods after 8 time constants; DC gain from +D and -D.
     - tests/measure.test (ideal response restarted at sample 0, both tone phases, 80.0 +- 0.5 dB); benches/atten.tcl.
     - tcltest exists, met; tone-off transistor run not built
   * - R9
     - d_cosim holds outputs at 0 until the first step, so active-high shorts rail four OTAs at power-up.
     - moderate
     - All-zero outputs are the safe state; bridge thresholds from {vdd}; undecided latch samples counted.
     - cal.undecided (row latch_undecided), cal.first_edge_out_mv.
     - exists, met (no undecided sample, OTA outputs within 0.23 mV at the first edge); raw offset after 150 and 300 cycles not run
   * - R10
     - gap_ns read only p1 and p2, so a p1b taken ahead of the latch could overlap p2.
     - moderate
     - gap_ns is the smaller of the p1/p2 and p1b/p2b gaps.
     - benches/clocks.sp, row phase_gap.
     - exists, met (make blocks)0
   * - R11
     - The first biquad needs about 900 units of 50 fF, not 300.
     - moderate
     - Budget about 1,000 units and 0.07 mm2; the coefficient script prints units a biquad.
     - scripts/coeffs.tcl.
     - exists, met (make blocks)1
   * - R12
     - The kT/C budget used the integrating capacitor and left out the OTAs' sampled white noise.
     - moderate
     - The noise bench adds each OTA's sampled white noise through its noise gain.
     - benches/noise.tcl table by source; tests/noise.test checks one switched capacitor against the closed form.
     - exists, met (make blocks)2
   * - R13
     - The supply table added to 105 uA, not 100.
     - moderate
     - Total 110 uA against 150.
     - benches/idd.sp, row supply_current.
     - exists, met (make blocks)3
   * - S1
     - A part calibrated at -40 C and warmed to 85 C without a reset sees its trim correction grow by 1.5, so the output offset can exceed 4 mV.
     - serious
     - Trim unit current made to follow the input pair's gm over temperature; a run that calibrates cold and measures hot.
     - benches/ota_trim.sp at -40, 27 and 85 C; a run that calibrates at -40 C and reads the offset at 85 C
     - fix in the circuit (step within 3% at tt, 11% at ss); cold-to-hot run not built
   * - S2
     - With the clock stopped at power-up the switched-capacitor CMFB is unsettled when the first trim decisions are taken.
     - serious
     - 16 cycles with every short closed and the CMFB clocked before the first trial, 60 cycles in all.
     - rtl/lapis_seq.sv and tests/seq; a mismatch run from discharged CMFB capacitors with immediate reset release.
     - sequence fixed; cold start met at tt and ss_cold, residual missed at ff_hot in one sample (0.96 mV), pending
   * - S3
     - gap_ns can pass while gates of opposite phases conduct together.
     - moderate
     - Project row on the gap from the later turn-off of one phase's two gate signals to the earlier turn-on of the other's.
     - clocks.tg_gap_ns, row switch_phase_gap.
     - exists, met
   * - S4
     - Signed offset and model difference are held only to an upper limit, so a large negative value passes.
     - moderate
     - Offsets, residuals and the model difference are magnitudes, taken before any worst pick.
     - benches/cal.tcl prints magnitudes; tests/measure.test picks -6 mV over +1 mV in both orders.
     - fixed for offsets and residuals; model difference waits for the model
