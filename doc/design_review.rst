Design review findings
======================

The plan was reviewed four times. The first review (R1 to R13) worked concrete
cases through the plan by calculation, without circuit simulation, before any
design work; the second (S1 to S4) came later from a reading of the plan and
the specification; the third (T1 to T5) read the plan's sections on layout,
model, flow and CPU before the first biquad was drawn. The fourth (V1 to V9
and U1 to U4) read the landed design of 2af7c43, its netlists, layout scripts,
extracted netlists and sign-off run folders, ran short block benches and the
model, and then read the plan's new sections on the CPU budget, the model, the
second clock setting and the second biquad. The table gives each failing
case, its severity, the fix and the test or run that covers it, with its state
in this tree. "Exists" means the test or run is in the project and runs; "met"
means its figure holds at every corner where it runs; "open" means the fix is
not in this tree.

Each figure names the run that made it. "Clean-clone run of X" is one
`.ci/run` (`make check`) of commit X on a clean clone, whole circuit with the
first biquad extracted and the drawn biquad on its own. Block figures come
from `make blocks` and `make crossed` on the schematic, with the cells named.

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
     - benches/ota_block.sp (Vds - Vdsat of every device, tail margin, gain over +-0.3 V a side), make blocks, make crossed.
     - exists, met at the three locked corners and seven crossings on nominal devices (least gain 66.27 dB, at ff, 1.62 V, 85 C, cells of 95674ad, doc/blocks.md); the margins of the output cascodes at ss, 1.62 V, 85 C are short (V3), which is open
   * - R2
     - Standard transmission gates have a dead band near 0.8 to 1.1 V at ss_cold.
     - serious
     - lvt transmission gates with Ron C under 2 us; complementary drive on the output shorts.
     - benches/tg_ron.sp (Ron from 0.3 to 1.3 V); row bq1_linearity (nine DC levels, lapis_bq1 extracted, ss_cold); cal bench at ss_cold starting from railed outputs.
     - exists, met (Ron at most 27.6 kOhm, cells of 595f639, which the later bias does not touch); INL 0.0091% against 0.05% with each level read settled by the restart fit (`signoff sim signoff/lapis_bq1.toml linearity --corner ss_cold` on this tree), 0.0092% read 1.2 time constants in (clean-clone run of 95674ad)
   * - R3
     - OTA inputs and CMFB sense nodes see only capacitors, so .op places them by leakage.
     - serious
     - Bench-only 1 GOhm resistors to the proper levels; operating point printed and checked.
     - benches/stability.sp and benches/noise.tcl refuse to report unless inputs are within 20 mV of vcmi and outputs within 20 mV of vcmo.
     - exists, met; refuses to report otherwise, and the step cross-check of the stability bench withholds its figures when its own operating point is more than 20 mV off (it was at ff_hot, 85 C; doc/notes.md)
   * - R4
     - ota2 and ota4 reach the output with almost no gain, so an untrimmed filter can pass the 4 mV row.
     - serious
     - The cal bench reads each OTA's residual input offset; project row at most 0.5 mV.
     - cal.ota_residual_mv, row ota_residual; the planted logic slip tests/faults/msb_inversion_on_lsb.patch.
     - exists, met: largest residual 0.13, 0.19 and 0.13 mV at tt, ss_cold and ff_hot over four samples each, read by the restart fit (clean-clone run of fac83de), after a sequencer fix whose cause and record are in doc/notes.md; the planted logic slip, the stored MSB's inversion put on the LSB trial (tests/faults/msb_inversion_on_lsb.patch), is aimed at the sequencer bench, which printed 20,339 failed checks of 239,903 with it on a patched copy and caught it in the run of fac83de; the cal bench was not run with it
   * - R5
     - The trim step follows gm, which changes by 1.54 from -40 C to 85 C.
     - serious
     - Range at least +-4 mV at ss_cold, step at most 0.4 mV at ff_hot, odd-symmetric steering.
     - benches/ota_trim.sp over every code, make blocks and make crossed.
     - exists, met at the locked corners (range +5.16 and -4.84 mV at ss_cold, largest step 0.334 mV at ff_hot, cells of 95674ad, doc/blocks.md); at ss, 1.62 V, 85 C the range is -4.07 and +4.34 mV and the step moves by 13% from -40 C (V4), which is open
   * - R6
     - The CPU budget assumed 1 s per cycle.
     - serious
     - Seconds per cycle measured first; records set from settling; `minutes` on long benches.
     - cpu_s_per_cycle printed by every whole-circuit bench; `make cpu`.
     - exists; sign-off runs 3,242 periods of whole-circuit simulation, the records read by the restart fit (U4), against 6,492 cycles in the clean-clone run of 95674ad; a whole-circuit period costs 4.4 to 4.8 s of CPU a period under the load of sign-off (cal and atten, clean-clone run of fac83de)
   * - R7
     - Dividing the clock for a half-passband setting aliases 9.95 kHz to 50 Hz.
     - serious for that setting
     - Chosen and reviewed when the setting is built.
     - None in this tree: the model run with a 9.95 kHz tone comes with the setting.
     - not built; the plan has since chosen clock division (U2, U3), and no test covers the folding yet
   * - R8
     - A rectangular DFT after the restart at cal_done reads 67 to 87 dB on an ideal 80 dB filter; one DC level carries the offset.
     - moderate
     - Hann window over whole tone periods after the slowest pole has settled, then (U4) the restart fit, which reads the level and the tone with the free response of both pole pairs from a window that opens while the filter rings; the DC level's offset bounded by a tone-off run.
     - tests/measure.test (ideal response restarted at sample 0, both tone phases, 80.0 +- 0.5 dB); tests/restart_fit.test (80 dB tone within 0.05 dB with the poles 1% away, within 0.5 dB with 5 uV of noise); benches/atten.tcl; `make records`; tone_off in `make review`.
     - exists, met: atten reads 80.07 dB from the short window against 80.05 dB settled on the same record at tt (`make records`, tree of 469fb5c); 80.07, 80.03 and 80.15 dB at tt, ss_cold and ff_hot (clean-clone run of fac83de); the tone-off floor was read with the earlier Hann reading (make review, sources of 8bb23f3, tt): the 1 kHz bin with the tone off lay 114.05 dB under DC, 33.8 dB under the reported attenuation against the 20 dB asked, and the nominal output offset of 0.785 mV moved the single level's DC gain and the attenuation by 0.034 dB; not repeated with the fit
   * - R9
     - d_cosim holds outputs at 0 until the first step, so active-high shorts rail four OTAs at power-up.
     - moderate
     - All-zero outputs are the safe state; bridge thresholds from {vdd}; undecided latch samples counted.
     - cal.undecided (row latch_undecided), cal.first_edge_out_mv; raw_settle in `make review`.
     - cal.undecided 0 and first-edge outputs within 0.15 mV at every corner (8bb23f3); the raw offset is now read by the restart fit 6 cycles after reset is asserted again, and read 1.7635 and 2.8911 mV against 1.7944 and 2.8941 mV settled 232 cycles later on samples 1 and 2 at tt (`make records`, tree of 469fb5c); the review miss of the plain read after 150 and 300 cycles of reset (0.02 to 0.31 mV against 0.1 mV, make review, sources of 18f67c7) no longer bears on a figure
   * - R10
     - gap_ns read only p1 and p2, so a p1b taken ahead of the latch could overlap p2.
     - moderate
     - gap_ns is the smaller of the p1/p2 and p1b/p2b gaps.
     - benches/clocks.sp, row phase_gap.
     - exists, met (least 15.3 ns, at ff, 1.98 V, -40 C, cells of 595f639); with the phases loaded as lapis_top estimates them (100 fF on each switch phase, 40 fF on each CMFB phase, V8) gap_ns reads 24.35 ns at tt and 16.89 ns at ff_hot (`signoff sim signoff/lapis.toml clocks`, tree of 25832e3); with the planted fault that drives p1b from the clock input (tests/faults/clock_p1b.patch) the clocks bench read gap_ns = -5.26 ns at ff_hot on a patched copy of that tree
   * - R11
     - The first biquad needs about 900 units of 50 fF, not 300.
     - moderate
     - Budget about 1,000 units and 0.07 mm2; the coefficient script prints units a biquad.
     - scripts/coeffs.tcl; layout/bq1_caps.tcl.
     - exists; 978 units and 162 dummies drawn in 0.0755 mm2, the whole block 0.186 mm2
   * - R12
     - The kT/C budget used the integrating capacitor and left out the OTAs' sampled white noise.
     - moderate
     - The noise bench adds each OTA's sampled white noise through its noise gain.
     - benches/noise.tcl table by source; tests/noise.test checks one switched capacitor against the closed form.
     - exists, met: 78.2, 79.7 and 76.9 dB at tt, ss_cold and ff_hot against 72 (8bb23f3)
   * - R13
     - The supply table added to 105 uA, not 100.
     - moderate
     - Total 110 uA against 150.
     - benches/idd.tcl, row supply_current.
     - exists, met: 101.8 uA at tt (8bb23f3), and 107.0 uA at tt with the PTAT-leaning bias of 95674ad (clean-clone run of 95674ad)
   * - S1
     - A part calibrated at -40 C and warmed to 85 C without a reset sees its trim correction grow by 1.5, so the output offset can exceed 4 mV.
     - serious
     - Trim unit current made to follow the input pair's gm over temperature; a run that calibrates cold and measures hot.
     - benches/ota_trim.sp at -40, 27 and 85 C; drift in `make review` (calibrate at -40 C, filter at 85 C with those trims, four samples at tt).
     - fix in the circuit (step within 3% at tt and 11% at ss from -40 to 85 C, cells of 595f639; 13% at ss and 1.62 V with the bias of 95674ad, V4, open); met in the cold-to-hot run (make review, sources of 18f67c7): calibrated at -40 C and filtering at 85 C with those trims, the output offset was 0.21, 0.06, 0.41 and 0.52 mV and the largest OTA residual 0.08, 0.12, 0.08 and 0.13 mV on samples 1 to 4 at tt; not repeated with the bias of 95674ad
   * - S2
     - With the clock stopped at power-up the switched-capacitor CMFB is unsettled when the first trim decisions are taken.
     - serious
     - 16 cycles with every short closed and the CMFB clocked before the first trial, 60 cycles in all.
     - rtl/lapis_seq.sv and tests/seq; the cal bench starts every sample cold (DC start with the clock stopped, reset released at the first edge).
     - sequence fixed; every cal run now starts cold and meets the residual and undecided rows at every corner (8bb23f3)
   * - S3
     - gap_ns can pass while gates of opposite phases conduct together.
     - moderate
     - Project row on the gap from the later turn-off of one phase's two gate signals to the earlier turn-on of the other's.
     - clocks.tg_gap_ns, row switch_phase_gap.
     - exists, met (least 15.1 ns, at ff, 1.98 V, -40 C)
   * - S4
     - Signed offset and model difference are held only to an upper limit, so a large negative value passes.
     - moderate
     - Offsets, residuals and the model difference are magnitudes, taken before any worst pick.
     - benches/cal.tcl prints magnitudes; tests/measure.test picks -6 mV over +1 mV in both orders.
     - fixed: benches/atten.tcl prints model_delta_db as the magnitude of the difference
   * - T1
     - The plan asked the sequencer bench for all-zero outputs while reset is held, which would stop the filter and read a raw offset near zero. The sequencer already runs the filter at mid-scale trims under reset; the fault was in the plan's text.
     - serious (text)
     - While reset is held the filter runs at mid-scale trims; all-zero outputs hold only before the first clock edge.
     - tests/seq (reset-held levels checked in every case); the cal bench reads offset_raw_mv with reset asserted again after calibration.
     - exists, met: tests/seq/lapis_seq_tb.sv (bench seq) checks the reset-held levels while reset is held, at once after reset is asserted in every cycle and both halves of the sequence, and from the first clock edge when reset is high from time zero; 239,903 checks, none failed; the gate-level reset test (bench seq_reset) checks the same levels on the synthesised netlist from 131 random and unknown register states
   * - T2
     - With every lever the plan still came to about 7,500 whole-circuit cycles, before the extracted biquad, the model, LVS, the flow and the faults.
     - serious
     - Budget in cycles: at most 6,500, an extracted cycle at most 1.3 times a schematic one; one atten record a corner on nominal devices.
     - cpu_s_per_cycle (CPU seconds of the ngspice process) of every whole-circuit bench; row extracted_cycle_cpu (cpu bench, both runs started together on one core); wall time of each bench run printed by `make check`.
     - superseded by U4: the budget is now in periods of the clock pin; the row extracted_cycle_cpu gates and reads 1.079 (5.23 s a period extracted against 4.85 s schematic, clean-clone run of fac83de); wall time of each bench run and the CPU sum of the command benches in the check log
   * - T3
     - A damping capacitor one unit low moves the 100 Hz gain by about 0.3 dB, so ripple_db can pass and the planted capacitor fault goes uncaught.
     - moderate
     - The slip is chosen from its computed effect to cross a locked limit clearly, with the expected figure beside the fault entry.
     - The fault entry, run by signoff.
     - exists: four of K5's units given to K1 in the schematic and the layout alike (tests/faults/bq1_k1_k5_units.patch); 0.77 dB of ripple on the ideal response of the units against 0.3 dB, and the model bench read 0.7689 dB at tt on a patched copy of the tree of 469fb5c; caught in the clean-clone run of fac83de; the choice of slip is in doc/notes.md
   * - T4
     - The cal bench probes the OTA inputs inside lapis_bq1, which the extracted netlist names after coordinates unless they are labelled.
     - moderate
     - Every probed inner net is labelled in the layout with its schematic name; a missing probe fails the bench.
     - cal bench on the extracted first biquad (gap, gan, gbp, gbn labelled in layout/lapis_bq1.tcl).
     - exists, met: the cal bench reads all four OTA inputs on the extracted first biquad at every corner (8bb23f3)
   * - T5
     - gap_ns compares p1 with p2 and p1b with p2b only, so a p1b of the wrong polarity or skewed beyond the gap could overlap the other phase.
     - moderate
     - The project row switch_phase_gap measures from the later turn-off of one phase's two gates to the earlier turn-on of the other's, each edge searched on its own.
     - clocks bench; the planted clock fault.
     - row exists and is met; with the planted clock fault the clocks bench read tg_gap_ns = -6.41 ns at ff_hot on a patched copy (tree of 25832e3); a p1b of the wrong polarity, driven as p1 through one more inverter on a copy of this tree and not kept as a fault, read gap_ns and tg_gap_ns = -25,006 ns at tt, an overlap of half a period (`signoff sim signoff/lapis.toml clocks --corner tt`)
   * - V1
     - The model gave the output at the end of phase 2, where the ADC reads it at the end of phase 1, when the second integrator already carries the input through the unswitched K3. K5 also samples the phase-1 value. On the ideal units the phase-1 output reads 0.9 dB less attenuation at 1 kHz and 2.4 dB less near 10 kHz.
     - serious
     - The model runs each cycle as its two phases, takes the input at the end of each, and gives the phase-1 output; K5 takes the phase-1 value; the atten replay aligns its lines with the circuit's samples.
     - tests/model.test against the phase-1 response of the units in scripts/filter.tcl (80.06 dB at 1 kHz, 76.76 dB at 9,980 Hz, the phase-2 answers failing); model bench; atten replay, row model_agreement.
     - exists, met: model_atten 76.76 dB at 9,980 Hz at tt (`signoff sim signoff/lapis.toml model --corner tt`, tree of 469fb5c); model_delta 0.03 dB at tt in `make records` (tree of 469fb5c), against 0.77 to 0.91 dB before; model_delta 0.03, 0.07 and 0.05 dB and model_atten 76.76 dB at tt, ss_cold and ff_hot (clean-clone run of fac83de)
   * - V2
     - The model's only nonlinearity was the OTA's gain falling with swing, which gives about -100 dBc, while the extracted first biquad's INL of 0.0092% implies -75 to -85 dBc.
     - serious
     - A transistor record of the 30 Hz full-scale tone shows the mechanism; the model bench fits each section's static transfer from seven restarted DC levels on transistors at its corner, and the model carries it referred to the section's input.
     - `make thd` (benches/thd.tcl, whole circuit, first biquad extracted, tt); scripts/transfer.tcl in the model bench; tests/model.test on the transfer's cubic and its HD3.
     - exists: the transistor record read -83.4 dBc at tt (HD3 -86.1, HD5 -86.8 dBc; `make thd`, tree of b68a953) and the model -87.6 dBc, 4.2 dB apart, most of it the fifth harmonic that a cubic leaves out; the model reads -72.5 and -94.0 dBc at ss_cold and ff_hot, within -66 dBc (clean-clone run of fac83de); each biquad alone at 30 Hz read -91.8 and -88.9 dBc, so the sections' own curvature is the mechanism (doc/notes.md)
   * - V3
     - At ss, 1.62 V, 85 C the OTA's output cascodes keep 27 to 44 mV beyond Vdsat at +-0.3 V a side and enter triode at +-0.35 V, where the restart after calibration overshoots to 0.666 V differential. No locked corner pairs low supply with heat.
     - serious
     - Cascode gate bias from a replica at the output devices' current density, every device 50 mV beyond Vdsat at +-0.3 V and saturated at +-0.35 V at every crossing.
     - OTA block bench printing every device's margin at 0, +-0.3 and +-0.35 V a side at every crossing.
     - open: not in this tree; the OTA block bench still prints margins at zero output only
   * - V4
     - At ss, 1.62 V, 85 C the trim range is -4.07 and +4.34 mV with a 0.272 mV step, and the step moves by 13% from -40 C, where the comment on xr1 gives 3%.
     - moderate
     - More range, and the step's change over temperature measured at each process corner and written beside the device.
     - ota_trim at every crossing; four mismatch samples at ss, 1.62 V, 85 C.
     - open: not in this tree
   * - V5
     - lapis_clkgen is built from NOR ramps, where the specification names a cross-coupled-NAND non-overlapping generator.
     - moderate
     - A cross-coupled-NAND generator.
     - clocks bench, rows phase_gap and switch_phase_gap, the planted clock fault.
     - open: the generator in this tree is still the NOR-ramp form, which meets both gap rows at the three corners
   * - V6
     - The OTA layout stacks its bars in first-seen order, so fa carries 165 fF against 143 fF on fb, and gap 28.2 fF to the tail against 23.3 fF on gan.
     - moderate
     - Tail bar between the folding-node bars, gate bars mirrored.
     - Extracted capacitances of the pairs printed by the extraction script.
     - open: comes with the mended first biquad that the second one copies
   * - V7
     - The capacitors were written with m and mult, and the kit's ngspice library scales a MIM's mismatch by mf, so a capacitor of N units drew the sigma of one unit.
     - moderate
     - mf equal to the unit count beside m and mult in cells/ and in the merged extraction.
     - A deck of 25 capacitors a group at tt on both model libraries (not kept); the cal bench with mismatch in sign-off.
     - fixed; the combined library that signoff simulates scales by mult, which the capacitors already carried, so sign-off's mismatch samples did not change (doc/notes.md); with the kit's ngspice library a 219-unit capacitor drew 0.031 to 0.048% with mf against 0.48 to 0.61% without; calibration rows: the calibration rows in the clean-clone run of fac83de: output offset at most 0.46 mV, largest residual 0.19 mV, raw offset 1.56 to 5.28 mV, no undecided sample, 60 cycles
   * - V8
     - clocks.sp loaded the phases with 50 and 20 fF where lapis_top estimates 100 and 40 fF, and startup.sp held the four bias outputs with one ideal source.
     - moderate
     - The estimated loads and the real switch gates on every phase; each bias output feeding a whole lapis_ota.
     - clocks and startup benches, rows phase_gap, switch_phase_gap, bias_startup and bias_alive.
     - fixed, met: gap_ns 24.35 and 16.89 ns, tg_gap_ns 23.10 and 15.75 ns at tt and ff_hot; bias settling 8.05 us at tt and 10.24 us at ss_cold (`signoff sim signoff/lapis.toml clocks` and `startup`, tree of 25832e3); met in the clean-clone run of fac83de: phase_gap at least 16.9 ns, switch_phase_gap at least 15.8 ns, bias settling at most 10.2 us, reference current at least 0.42 uA
   * - V9
     - The model's unit reader skipped a capacitor that was not one unit and averaged the two halves, so a wrong netlist could read as a right one.
     - moderate
     - Units counted by area; a remainder, halves that differ, m and mult that differ or mf other than the count fail.
     - tests/model.test on tests/cases/bq_units.spice and garbled copies of it.
     - exists, met (make test)
   * - U1
     - The static transfer of both sections, simulated at each corner by the model bench and again by the atten replay, would have cost about 9,900 CPU seconds that a budget in whole-circuit cycles does not count; and the linearity bench read its levels 1.2 time constants in, where a nonlinearity of the OTA's output level reads low.
     - serious
     - Budget in periods of the clock pin with section transients at their measured share; only the model bench fits the transfer, from one short deck a corner read with the restart fit, and the replay leaves it out; the linearity bench reads settled levels with the fit.
     - cpu_s and transfer_cpu_s_per_cycle printed by the model bench; benches/linearity.tcl.
     - exists: the transfer deck runs 461 periods of both sections at a corner, at about a fifth of a whole-circuit period's CPU; the linearity row reads 0.0091% with settled levels against 0.0092% at 1.2 time constants (`signoff sim signoff/lapis_bq1.toml linearity --corner ss_cold`, tree of 469fb5c)
   * - U2
     - If the sequencer stepped only on the divided clock's rising edges, its falling-edge flip-flops would hold the trial code for 75 us and the complement for 25 us, or never fire.
     - moderate
     - Calibration on clk in both settings; the mux takes the divided clock only once cal_done is high.
     - seq bench: calibration identical in both settings.
     - not built: the second clock setting comes later
   * - U3
     - A free-running divider is unknown after a reset from unknown state, and resetting it to 0 stops the half-setting filter under reset.
     - moderate
     - Divider held at 1 until cal_done (next state cal_done ? ~q : 1); under reset the filter runs on clk.
     - seq_reset; seq bench on the divider's phase.
     - not built: the second clock setting comes later
   * - U4
     - A cap of 6,000 cycles at 1.3 times the schematic cost allowed 9% more CPU than the run of 2af7c43, and a cycle of the half setting was undefined.
     - moderate
     - Budget in periods of the clock pin, the half setting's records at two a filter cycle, total CPU below the run of 2af7c43.
     - cpu_s printed by every whole-circuit bench, the model and the linearity bench; the wall time of each bench run and their CPU sum printed by `make check`.
     - exists: sign-off runs 3,242 periods of whole-circuit simulation (cal 12 x 169, atten 3 x 239, passband 385, idd 72, cpu 40), the longest run 385; the static-transfer decks of the model bench and the linearity bench add 461 periods of both biquads a corner to the model bench at about a fifth of a whole-circuit period's CPU, and 549 of the first biquad to the linearity bench at about a tenth; the command benches printed 18,131 CPU seconds in all, planted-fault runs included, against 30,700 s for the whole-circuit records alone in the clean-clone run of 2af7c43, and CI took 70.5 minutes against 87 (clean-clone run of fac83de)
