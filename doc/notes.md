# Design notes

Each design failure met while building LAPIS, with its cause and the fix. Newest at the end.

## Coefficients

- **Wrong pole-zero pairing.** The first coefficient script paired the 0.9518 pole with the 1081 Hz zero. It walked the poles from the smallest radius, so the low-Q pole took the nearest zero first. The poles are now paired from the largest radius down, so the pole at 0.9802 gets the 1081 Hz zero.
- **No asinh in Tcl 8.6.** `expr` has no inverse hyperbolic functions. The script computes asinh(x) as log(x + sqrt(x^2 + 1)).
- **First integrator of the second section over full scale.** With K5 of the second section tied to the first section's K1 (for an exact DC gain), the first search left ota3's output at 1.16 of full scale. The search now rejects any candidate whose OTA outputs exceed full scale up to 10 kHz.

## Sequencer co-simulation

- **Stale outputs after an ngspice reset.** The d_cosim shim reports only outputs that differ from a static copy, and that copy survives `reset`. A second transient in one session started with run low and every short closed. The co-simulation shell now holds its output vector at zero until the first rising clock edge, which refreshes the copy. Every run therefore sits in the all-zero safe state until the clock starts.
- **A failed Verilator build exits 0.** `ngspice vlnggen` took `--top-module` as its own option, Verilator failed and ngspice still returned 0. Only the two source files are passed, and the Makefile checks that the library exists before it renames it.
- **Library name.** vlnggen names the library after its first `.v` argument, so the `.v` shell goes first and the Makefile renames the result.

## OTA and bias

- **Current copies 25% low.** Single-finger W 40 sources copied from a W 4 reference came out 25% low because of the kit's narrow-width bins, which gave a 17 mV output common-mode error. All mirrors now use unit devices of equal finger width, and the references are cascoded so that they see the copies' Vds.
- **Trim step changed by 1.5 over temperature.** Narrow (W 0.42) DAC units overcompensated and wide (W 1) units went the other way. The DAC reference now mixes three narrow and one wide PMOS from ib into an NMOS reference, and the step stays within 3% from -40 C to 85 C at tt (benches/ota_trim.sp). This rests on the kit's width bins, so it is re-checked whenever the models change.
- **Offset sigma 1.04 mV.** The lvt pair mismatch is 9 to 10 mV um, about twice the first estimate, and the output PMOS sources added to it. The pair is now W 240 / L 2 a side and the sources L 8, for 0.84 mV over 60 samples.
- **Start-up kick left on.** The start-up pull-up drew 0.2 to 0.5 uA and kept the kick partly on, so ib came out at 0.9 uA. The pull-up is now gated by the core's NMOS gate and the device that ends the kick is stronger.
- **CTAT loop out of headroom at ss_cold.** Its pfet_01v8 diode needed 1.24 V of Vsg at -40 C and 1.62 V. It is now an lvt diode.
- **Slow vcmi.** vcmi took over 7 us to settle after a 1 pF step through its 345 kOhm drop resistor. The replica now runs at 2.9 uA with a 99 kOhm drop and 2 pF of bypass, and settles in 2 us.
- **Integrator stuck after railed-low outputs.** Recovering the common mode from railed-low outputs dragged the inputs up by 0.4 to 0.7 V, starved the tail, and left the integrator at -0.39 V of common mode. The CMFB sense node now leaks low so that the outputs start high, and the fixed sinks (3.5 uA) sit below the output sources (4.5 uA), so the CMFB keeps control with the pair off.
- **Antiphase AC source ignored.** `alter ... acphase=180` is not applied by ngspice, so the loop-gain results were wrong. The stability bench uses `acmag=-1`.
- **Phase margin read 447.7 degrees.** A phase-unwrap offset; the margin is folded back into +-180 degrees.

## Switches, clocks and latch

- **Numerical ringing on clock edges.** Trapezoidal steps of several ns along the gap ramp jumped across the 3 ns driver edges, which gave 0.1 V of ringing and a gap 20% low. The clocks bench uses gear with trtol 1, which agrees with tighter settings within 0.1 ns.
- **Gap of 3.6 ns at ff_hot.** The first generator had short logic and a small ramp. It was rebuilt around one slow NOR ramp a phase (below) for 17 ns at ff_hot.
- **Latch offset followed its last decision.** A NAND set-reset latch loaded the StrongARM outputs unequally with its held state, so the offset read -9.8 mV. Inverters on both outputs now feed a NOR latch, and the nominal offset is under 0.1 mV.
- **Run latch not overwritten.** With keepers at L 2 the second run latch held its state at tt, and p1 gave five pulses instead of three. The keepers are L 8.
- **Slow turn-on edges.** A MOS capacitor on the gap ramp has its largest capacitance above Vt, so the ramp was slowest where it crosses the driver threshold, and the edges took 11 ns at ss_cold. The capacitor was removed and the weak pull-up lengthened to L 12, for 6 ns.
- **No model at L 30 um.** nfet_01v8 has no bin there ("could not find a valid modelname"); lengths stay at 12 um or less.

## Whole circuit

- **14 s of CPU a clock cycle.** The first whole-circuit transient (678 transistors, gear, reltol 1e-4, 1 us largest step) took 14 s a cycle against a budget of 1.5 s. Nearly all time points fell in the first 75 ns after each clock edge, and device evaluation took three quarters of the time. We moved to KLU, reltol 1e-3, looser truncation error (trtol 20, chgtol 1e-13), the trapezoidal method and a 5 us largest step, which agreed with gear within 10 uV on 150 cycles of sampled output. The clock generator went from eight switching stages an edge to three and from 68 to 42 transistors, and the calibration multiplexer from 44 to 28. A cycle then cost 2.41 s at tt and 2.54 s at ss_cold (`make cpu`, twenty cycles, schematic).
- **Sign-off over its cycle budget.** Sign-off ran about 10,100 whole-circuit cycles (cal 12 x 442, cal_cold 12 x 100, atten 6 x 465, passband 765, idd 90), against 6,500, and machines of one kind differ by nearly two in seconds a cycle. We profiled seven cycles at tt first (ngspice `rusage all`, calibration running): 985 accepted and 270 rejected time points (about 140 accepted a cycle, 21% rejected), four Newton iterations a point, and device evaluation 77% of the analysis time, with factoring 10% and solving 3%. About 130 of the 750 transistors are kit buffers, 80 of them on static trim lines, which stay because no ideal driver may stand between logic and analog. The records were cut instead:
  - cal: one run a sample (12 x 360). It starts cold, reads the trimmed offset and residuals 130 cycles after cal_done, asserts reset again and reads the raw offset 130 cycles later at mid-scale trims. cal_cold is gone, and the rows ota_residual and latch_undecided are now read after that cold start.
  - atten: one record a corner on nominal devices (3 x 465), a single DC level of 0.2 V with a 0.4 V tone, window of six tone periods opening 280 samples after cal_done.
  - passband: window opening 200 samples after cal_done instead of 300 (665 cycles).
  - idd: reset released at the first edge and ten cycles averaged from cycle 62 (72 cycles).
  - cpu: twenty cycles with the first biquad extracted and twenty from its schematic, side by side (40 cycles, tt only); since 1d1d58c both on one core.
  Sign-off now runs 6,492 whole-circuit cycles (cal 4,320, atten 1,395, passband 665, idd 72, cpu 40). The accuracy written beside each record comes from the response of the capacitor units (filter::simulate, 13 tone phases). Each shortened record was then run once at full length at tt (`make records` on the tree of 8bb23f3) and compared with its sign-off figure on the same netlist, taken from the clean-clone run of 8bb23f3 for atten and passband and from `signoff sim signoff/lapis.toml cal --corner tt --samples 2` for cal:
  - atten, window opening 500 samples after cal_done instead of 280: 80.08 dB against 80.22 dB, within the 0.21 dB written beside the record; DC gain 0.023 against 0.019 dB.
  - passband, window opening 300 samples after cal_done instead of 200: -0.103 dB against -0.113 dB, 0.010 dB apart, as written beside the record.
  - cal, 232 cycles before each read instead of 130, mismatch samples 1 and 2: raw offset 1.781 and 2.897 mV against 1.739 and 2.814 mV (2.4% and 2.9% low, within the 7.4% written beside the record), trimmed offset 0.105 and 0.192 mV against 0.099 and 0.164 mV, and the same OTA residuals (0.051 and 0.141 mV). The first `make records` never ran the calibration, because signoff refuses a single mismatch sample (`--samples 1`); the target now runs samples 1 and 2.
- **An extracted cycle over budget under load.** With gear and the forced steps at the clock edge, a cycle costs 3.23 s with the first biquad extracted and 2.58 s from its schematic on a quiet machine (1.25 times, `signoff sim signoff/lapis.toml cpu --corner tt` on the tree of aa290a1), but 4.12 against 3.12 s (1.32 times) inside the clean-clone sign-off run of 18f67c7, with seven other simulations on the machine. A profile of eight cycles at tt (`rusage all`, tree of 8dd9576) found the cause in the parasitic capacitors, not in the transistors. The two runs took the same Newton iterations (7,920 and 7,926), but 41.6 s of analysis extracted against 35.3 s schematic, and with the 1,804 capacitors of the extraction taken out the extracted run took 34.7 s. Every capacitor is loaded at every iteration and checked for truncation error at every time point (load 31.2 against 27.1 s, truncation 2.1 against 0.9 s). Merging parallel couplings of one pair of nets only went from 1,804 to 1,686. The extraction script now moves every coupling under 1 fF that touches no virtual ground to ground at both of its ends, so each net keeps its total capacitance, and keeps every coupling of the four virtual grounds. That leaves 562 capacitors, and the same bench read 2.383 against 2.142 s (1.11 times) on a quiet machine (tree of d124c3b). The row extracted_cycle_cpu gates again.
- **The CPU row failed in a clean-clone run.** The clean-clone CI run of 1d1d58c read extracted_cycle_cpu as 1.333 against 1.3, where the runs of 8bb23f3 and bcf814b had read 1.16 and 1.19. The cpu bench ran its extracted cycles first and its schematic cycles after them, each on whatever core the kernel gave it, so the two halves saw different load; and it read ngspice's "Total analysis time", which in this build is a clock time (two runs pinned to one core each reported about twice their process CPU seconds). Runs of the two halves started together on separate cores still spread from 1.014 to 1.218 at tt (four runs, quiet and beside six other whole-circuit runs). The bench now starts both runs together on one core (taskset) and reads the CPU seconds of each ngspice process from bash's times: 1.095 on a quiet machine and 1.102 and 1.085 beside seven other whole-circuit runs (`signoff sim signoff/lapis.toml cpu --corner tt`, working tree of this change). Sharing one core costs both runs about 15% more CPU a cycle (4.70 and 4.30 s against 4.10 and 3.68 s apart), which the ratio does not see. The other whole-circuit benches now print the CPU seconds of their ngspice process too.
- **Step cross-check from a wrong operating point.** The stability bench's step cross-check runs a transient whose operating point ngspice found at ff_hot, 85 C only through its transient fallback, after gmin and source stepping failed (clean-clone run of 8bb23f3). There the OTA inputs sat at 0.59 V against vcmi at 1.37 V and the outputs at 1.39 V against vcmo at 1.00 V, so the printed step figures of that corner rested on a wrong state, while the loop-gain runs, which give the rows, started from operating points that the deck had checked within 20 mV. Nodesets near vcmi and vcmo on the OTA inputs and outputs were tried in one hand run of that corner's deck and did not help: ngspice fell back to the transient operating point all the same, and earlier in the deck, so they were not kept. The step now prints the largest input and output error of its own operating point (op_step_input_mv, op_step_output_mv) and withholds its figures with step_op_ok = 0 beyond 20 mV: at ff_hot, 85 C it reads 789 and 396 mV and withholds them, and at the other five temperatures of tt and ff_hot that were run it reads at most 1.4 and 7.9 mV (`signoff sim signoff/lapis.toml stability`, tree of bcf814b).
- **Errors passed as success.** The bench runner wrote ngspice's standard error to the console rather than the log, and its error pattern used `\b`, which is a backspace in Tcl regular expressions. Both hid "Error:" lines. The log now takes both streams and the pattern uses `\y`.
- **Tables written to the project root.** `wrdata` writes relative to the simulator's working folder, which is the project root under signoff. Every table path is now absolute, inside the run folder.
- **Noise spectra not found.** The number in a noise plot's name depends on every plot made before it, so `setplot noise1` failed. The bench takes the plot before the integrated one with `setplot previous`.

## Calibration

- **Residual of 0.62 mV at ff_hot, sample 4 (first attempt).** The cal bench at ff_hot left ota1 of mismatch sample 4 with a residual input offset of 0.615 mV in filter operation, against 0.5 mV, and the output offset barely moved (1.98 mV raw, 1.97 mV trimmed, still within the 4 mV row). Its latch decisions were 01111, the code the nominal circuit reaches, so the calibration saw almost no offset where the filter sees 0.6 mV. Across the twelve samples the residuals lean negative (about -0.25 mV), which points at a difference between the two conditions: the trims are decided with every switch idle and the output short just released, while in the filter the switches inject charge into the virtual grounds each cycle and their mismatch adds an offset that calibration never sees. The cold-start run of the same sample misses too (0.96 mV). The candidates then were deciding the trims with the switch phases running on a held input, and smaller or compensated switches at the virtual grounds. Neither was needed: the cause was the trial code, found in the second attempt below, and both rows have been met at every corner and sample since the clean-clone run of 18f67c7.
- **Residual up to a whole trim step on one side (second attempt).** Runs of the first sequence on the schematic (tt, four samples) read every residual between -0.01 and -0.38 mV, never positive. The cal bench now prints the latch input just before each strobe, and it showed the cause. A trial integrated the offset with the trial code alone, which lies one DAC unit (half a step) above the bits already decided, so the search ended on the highest code whose trial still read positive, and the null lay up to a whole step (0.31 mV at tt, 0.34 mV at ff_hot) away, always on the same side. The two conditions agree: ota1 of sample 1 ended with +29.5 mV at the latch at 16.9 mV a unit, which predicts -0.27 mV in the filter, and the filter read -0.266 mV (ota3, -0.256 predicted, -0.258 read). Switch charge injection, the first suspect, is not the cause. The sequencer now opens the trial OTA's short at the falling edge inside the first trial cycle, so that the OTA integrates for a whole cycle, half with the trial code and half with its complement (trial bit clear, lower bits set), one unit below the decided bits. The latch then compares the offset with the midpoint between the codes that remain, and the search ends within half a step. The sequence keeps its 60 cycles.
- **Latch decision flipped by the solver.** After that change ota1 of mismatch sample 2 ran to the top code at tt and ff_hot (residual -1.60 and 0.78 mV), although the latch input of its first trial read the right sign. A probe of the latch showed the StrongARM output reversing in the one time step (8 to 10 ns) that ngspice took across the rising clock edge, while its strobe was still high and its inputs unchanged, and the sequencer read the reversed value. Gear alone, or trtol 7, did not stop it. Forcing steps of 1 ns for the first 11 ns after the edge did: the latch then held. The bench clock now carries a corner every nanosecond for 15 ns after each rising edge, written out cycle by cycle because ngspice sets no breakpoints in the repeats of a PWL with r= (a first version with r= still let ota1 of sample 1 at tt take one wrong decision, residual 0.37 mV). The whole-circuit benches also moved from trapezoidal integration to gear, which damps ringing on the regenerating nodes, at 1.26 times the CPU a cycle. The earlier residual misses at ff_hot (0.62 mV and 0.96 mV cold) may have had the same cause.

## Layout of the first biquad

- **Four minutes to draw the array.** Each of the 1,140 capacitor units (978 and a ring of dummies) was its own generator call, and the generator redraws its cell every time. The array now calls the generator once and places the other units as copies of that cell, which gives the same GDS in about a second.
- **Extracted netlist eight times the schematic's devices.** Magic extracts every finger and every capacitor unit as a device of its own: 1,700 devices against 208 instances in the schematic, which would have cost far more than the 1.3 times a schematic cycle that sign-off allows. `make layout` writes a netlist of its own (216 devices), which signoff accepts because it matches the schematic and holds 11,449 fF of the 12,050 fF in Magic's own extraction.
- **Mismatch of one finger.** The first merged netlist came from `ext2spice merge aggressive`, which gives parallel fingers as m. The kit draws one mismatch sample for an m group at the size of one finger, so the extracted OTAs of the first biquad read raw offsets up to 9.8 mV at tt (ota2 of sample 3, 0.32 mV for the same sample on the schematic), and the merge had also folded the DAC reference's W 1 device into its W 0.42 devices as a fractional m of 5.38, which moves it to another width bin. The project's extraction script now merges only fingers of one width in parallel, into one device of their total width with nf, as the schematic writes them, and leaves devices of other widths apart.
- **Probes of the OTA's inner nets.** The stability bench reaches ts, fa, fb, cmc and vbn inside each OTA and cancels the gm of devices it finds by name. An unlabelled net is named after its coordinates, so those five nets are now labelled in the OTA layout, but device names do not survive extraction. The stability bench therefore reads the first biquad's OTAs in a copy of its schematic, renamed lapis_bq1_schematic by `make layout`. Its margins do not see the extracted wiring, which adds about 62 fF to each virtual ground (72 fF in all against the 10 fF the schematic estimated).
- **A netlist that changed from build to build.** Magic writes its coupling capacitors in an order that differs between runs of `make layout` on the same layout, so the merged netlist differed in order though not in content, and the two clean-clone runs of 8bb23f3 and bcf814b read bq1_linearity as 0.0105% and 0.0104% (extracted), a difference that this order most likely explains. The extraction script now writes the capacitors sorted by their nets, and two builds give the same file.
- **Estimated wire loads gone from lapis_bq1.** LVS refuses ideal capacitors in a drawn cell, and the extracted netlist carries the real ones, so the estimates were taken out of cells/lapis_bq1.spice. The second biquad and the top keep theirs.

## Crossed corners

- **OTA unity-gain frequency under 1 MHz at two crossings.** With 12 pF a side it read 0.93 MHz at ss, 1.62 V, 85 C and 0.88 MHz at ff, 1.98 V, 85 C with high R and C (`make crossed`), because the bias current follows the high-resistance poly and gm falls when hot. A 20% larger current out of lapis_bias gave 1.13 and 1.06 MHz but took the least gain at ss, 1.62 V, 85 C from 69 to 62 dB, against 66 dB, because the strong-inversion gate diodes of the output cascodes ate the swing at 1.62 V. It was taken back. The fix is a current that rises with temperature: lapis_bias now takes 80% of its sum from the PTAT share, which meets 1 MHz and 66 dB at all ten corners on nominal devices (least 1.009 MHz and 66.27 dB; doc/blocks.md has the table and a third attempt with a two-kind core resistor that also met them). The margins are about 1% and 0.3 dB, inside the spread of the bias mirror and the OTA, and no mismatch was run at the crossings. The OTA's current at tt rises from 23.3 to 24.6 uA, and the whole circuit's from 101.8 to 107.0 uA (clean-clone run of 95674ad, in which every row of sign-off was met with this bias).

## Review runs

- **Raw offset not settled after 150 cycles of reset.** `make review` (sources of 18f67c7, four samples at tt) read the raw offset after 150 and 300 cycles of reset from a cold start, and the two differed by 0.02, 0.12, 0.31 and 0.22 mV, against the 0.1 mV that the review asked for. Three time constants of the slowest pole leave about 5% of a 5 mV raw offset. The cal bench reads its raw offset 130 cycles after reset is asserted again and states that error beside the record; the raw offset is a reported figure with no limit. Not changed yet: a longer wait costs sign-off cycles, so the bound stays written down instead.
- **Tone-off floor.** `make review` (sources of 8bb23f3, tt, nominal devices) ran the atten record with the tone off at +0.1 V and -0.1 V a side. The 1 kHz bin lies 114.05 dB under DC, 33.8 dB under the 80.22 dB that atten reports at tt, against the 20 dB asked. The mean of the two levels gives a nominal output offset of 0.785 mV, which moves the single level's DC gain, and the attenuation with it, by 0.034 dB. Its first run timed out after 60 minutes under the load of sign-off (3.7 s a cycle for two records of 465 cycles), so the review benches now allow 180.
- **Calibrated cold, read hot.** The same run calibrated at -40 C and filtered at 85 C with those trims: output offset 0.06 to 0.52 mV and largest OTA residual 0.08 to 0.13 mV over the four samples, within the 4 mV and 0.5 mV rows.


## Model

- **OTA deck with no operating point.** The model bench's first OTA deck fed one lapis_ota from lapis_bias and left the three other bias outputs open. Their mirrors had no path, the matrix was singular at xdut.vbn, and every homotopy of ngspice failed. The unused outputs are now held at mid-supply, as in the block bench. Run by hand, a deck also needs signoff's .spiceinit (SPICE_USERINIT_DIR), whose ngbehavior=hsa the kit's models need.
- **Sample count of zero.** Verilator 5.046 ran the model's `forever` loop with a `break` and a delay inside it correctly, but the count of samples that the loop kept read zero at the end. The loop is now a `while` on the file's end, and the count is right (tests/model.test runs the model and checks its report).
- **10 kHz has no tone.** A tone at half the sample rate falls on the same two phases in every period, so its sampled amplitude depends on its phase alone. The attenuation grid stops at 9,980 Hz.
- **A layout-only unit slip is not an extraction.** The first planted capacitor fault changed the capacitor array's row plan alone. signoff then refused the extracted netlist as not an extraction of lapis_bq1, because its capacitor areas no longer matched the schematic, and the row was not measured, which is no catch. Units drawn as dummies in the middle of a row also cut the top plate's strap, so the plates landed on coordinate-named nets. The fault now changes the schematic and the layout alike, with units moved between two capacitors that share a top plate (K1 and K5).
- **Which slip.** On the ideal response of the units (scripts/filter.tcl, run by hand on the units of 4499710), K6 one unit low gives 0.21 dB of ripple and K6 at five units 0.94 dB; K6 units given to K4 stay under 0.3 dB; K3 and K2 slips move the stop band by a few dB at most. Four of K5's ten units given to K1 gives 0.77 dB against the 0.3 dB limit, and keeps the array's wiring, so that slip is planted.
- **Phase-1 output.** The ADC and the transistor benches read the output at the end of phase 1, when the second integrator already carries the input through the unswitched K3, and K5 samples that same value. The model now runs each clock cycle as its two phases and gives the phase-1 output, with the input taken at the end of phase 1 and again half a period later at the end of phase 2. On the ideal units of the cells the phase-1 response (scripts/filter.tcl) reads 80.06 dB of attenuation at 1 kHz and 76.76 dB at 9,980 Hz, where the phase-2 form reads 80.97 dB and 79.15 dB. The model bench at tt (`signoff sim signoff/lapis.toml model --corner tt`, model on the tt OTA table with the extracted first biquad's units) read atten_min_db 76.76 at 9,980 Hz and atten_1k_db 80.06 on the tree of 27b5365, against 79.15 and 80.98 on the tree of b43054e. Ripple read 0.0823 dB against 0.0824 dB, and THD -100.7 dBc on both.
- **Replay alignment.** The sequencer opens the shorts and raises cal_done at one rising clock edge, so the first cycle whose end-of-phase-1 sample finds cal_done high is the first in which the filter runs (cycle 64 of the atten record, from the sequencer's count). The replay's first line is the cycle before it, whose phase-2 input the unswitched capacitors hold when the shorts open. Line k is cycle first - 1 + k, and its phase-1 output is compared with the circuit's sample of the same cycle. Each line takes the input at that cycle's sample instant and 25 us later. Before, the model's end-of-phase-2 value of one cycle stood beside the circuit's phase-1 sample of the next.
- **Offset sign.** Each OTA's inverting input faces its positive output through the integrating capacitor (gan to v1p, gbn to outp), so the differential virtual ground gan - gap is minus the OTA's own input, -(Vos + v/A), with Vos the input at zero output as the OTA deck reads it. The model had +Vos. From the first integrator's balance at DC, Vos moves a biquad's output by +(1 + K1/K5) Vos, so 1 mV on the first OTA gives +1.7 mV after the first biquad and +2.43 mV at the output, and tests/model.test now checks the sign.
- **Units by area.** The unit reader used to skip any capacitor that was not one 4.85 um unit and to average the two halves. It now counts each capacitor's area in units and fails on a remainder, on halves that differ, on m and mult that differ, and on an mf other than the unit count. The merged extraction holds the OTAs' own MIM capacitors (15.7 um, about 10.48 units) on nets named after xa and xb, and those are left out by their nets.
- **Static transfer.** The parameter file carries a2 to a5 of each section's static transfer, referred to the section's input and applied to both input samples of a cycle. They are zero until a fit from transistor runs fills them, and zero reproduces the model without them.

## CPU room

- **Sign-off over the time that CI allows.** The clean-clone run of 2af7c43 took 87 minutes (32,300 CPU seconds), with 6,492 whole-circuit periods, and the passband record alone held one core for about 50 minutes. Every record waited 130 to 280 samples after a restart for the slowest pole (radius 0.980, about 50 samples a time constant) to die away before it was read. The records are now read by a least-squares fit of the level, the tones and the free response of the two pole pairs that the capacitor units give (scripts/measure.tcl, restart_fit), from windows that open 2 to 16 samples after the restart. Each pole pair also gets the terms n r^n cos and n r^n sin, the first order of an error in its radius and angle. On synthetic records with the poles 1% away (tests/restart_fit.test) the fit reads an 80 dB tone within 0.05 dB from 160 samples, a 100 Hz gain within 0.002 dB from 300 with 5 uV of noise, and an offset within 25 uV from 48 without the first-order terms. Sign-off now runs 3,242 periods of the clock pin of whole-circuit simulation: cal 12 x 169, atten 3 x 239, passband 385, idd 72, cpu 2 x 20. The longest run is the passband record.
- **Pole terms that trade the level for the ringing.** A first short run of the atten bench with a 40-sample window (a copy of the tree, not kept) read the DC level as 0.191 V with the first-order pole terms and 0.2006 V without them. Over a window shorter than a time constant, where the output is still rising from zero, n r^n and r^n nearly span a constant, and the level becomes an extrapolation. atten (160 samples) and passband (300) keep the terms. The passband bench first read 200 samples, one tone period, and printed -0.1168 dB against -0.1028 dB settled on the same record (`make records`, tree of 469fb5c): 100 Hz lies between the angles of the two pole pairs, and over one period the first-order terms traded with the tone. Over 300 samples the bench printed -0.1023 dB against -0.1028 dB settled (`signoff sim benches/blocks.toml passband_full --corner tt`, tree of fac83de), and the run is 385 periods long, under the 400 that one run may take. The cal bench reads its offsets from 48 samples without them, which costs at most 25 uV with the poles 1% away (tests/restart_fit.test). A noise of 5 uV rms on the synthetic records, standing for what no term describes, moves the 80 dB tone by at most 0.5 dB.
- **Full-length checks.** `make records` on the tree of 469fb5c ran each record on to full settling at tt and printed the fit's figure from the short window beside a settled reading of the same record (Hann window over whole periods, or a 20-cycle mean, after 232 to 500 samples). The passband record was run again with its 300-sample window on the tree of fac83de (`signoff sim benches/blocks.toml passband_full --corner tt`):

  | Figure | Restart fit, short window | Settled, same record | Allowed difference |
  |---|---|---|---|
  | atten_1k_db | 80.07 dB | 80.05 dB | 0.3 dB |
  | dc_gain_db | 0.0218 dB | 0.0220 dB | 0.02 dB |
  | gain_100_db | -0.1023 dB | -0.1028 dB | 0.02 dB |
  | offset_raw_mv, samples 1 and 2 | 1.7635, 2.8911 mV | 1.7944, 2.8941 mV | 0.05 mV |
  | offset_mv, samples 1 and 2 | 0.1415, 0.1568 mV | 0.1347, 0.1605 mV | 0.05 mV |
  | ota_residual_mv, samples 1 and 2 | 0.0638, 0.1265 mV | 0.0637, 0.1266 mV | 0.05 mV |

  The raw offset is now read settled, where the 130-cycle read of before lay 2.4 to 2.9% short, and the miss of the review run on the raw offset after 150 and 300 cycles of reset no longer bears on a figure.
- **Integration method.** The whole-circuit records still use gear with forced steps after each rising clock edge. Trapezoidal integration would cost about 0.88 of gear's CPU a period, but it was not tried, because the period budget is met without it and every latch decision at every corner and sample would first have to be shown to hold with it.
- **CPU of the plain decks.** ngspice's rusage in this build gives clock times only, so the clocks, stability and start-up decks print no CPU seconds and are not in the sum that `make check` prints. Their transients are short (block circuits, a few periods).

## Distortion

- **The model's distortion rested on the OTA's gain table.** The model gave -100.7 dBc at 30 Hz and full scale, from the OTA's gain falling with swing alone, while the extracted first biquad's INL of 0.0092% implied -75 to -85 dBc. The model bench now simulates both biquads at its corner at seven DC levels each (scripts/transfer.tcl), every level from cleared integrators and read by the restart fit on the section's own pole pair, fits a cubic through them, and gives the model each section's static transfer referred to its input. In the clean-clone run of fac83de the model read -87.6 dBc at tt, -72.5 dBc at ss_cold and -94.0 dBc at ff_hot, against -100.7, -99.7 and -101.7 dBc from the gain table alone (thd_gain_table_dbc). The section deck costs 461 periods at about 1 s of CPU a period, about a fifth of a whole-circuit period.
- **A staircase is not a set of settled levels.** The first transfer deck stepped each section through its seven levels in one staircase of 24 periods a step. The sections were still moving by 10 mV a period at each step, the fit had to extrapolate each level, and the levels lay up to 0.6 mV off any smooth curve, which gave a3 = -0.024 /V^2 and -53 dBc of HD3 (a copy of the tree, not kept). Every level now starts from cleared integrators, so what the fit leaves of the step scales with the level and goes into the linear term.
- **Levels read while the bias settled.** The next deck opened its first level at the start of the transient. Both sections then read their second level about 80 uV above a cubic through the others, alike, and the cubic took a3 = 5.1e-4 and 6.9e-4 /V^2 from that (`signoff sim signoff/lapis.toml model --corner tt`, tree of 469fb5c, model THD -81.4 dBc). The bias and the switched-capacitor CMFB were still settling from the start. The deck now holds every short closed for 40 periods before the first level, the residuals of the cubic fell from 90 to 26 uV, and the model's THD at tt to -87.6 dBc.
- **The distortion record over one tone period.** The first `make thd` (tree of dd8d438) read the harmonics from 667 samples, one period of 30 Hz, and printed -49.2 dBc with the drift term and -61.3 dBc without it. Over one period a straight drift is nearly a sum of the harmonics, and the second and fifth harmonics lie near the angles of the pole pairs (66 and 158 Hz), so the fit traded them against each other. On synthetic records with 5 uV of noise the one-period window missed harmonics near -85 dBc by more than 3 dB, and 1,000 samples read them within 0.5 dB (tests/restart_fit.test). The distortion bench now reads 1,000 samples.
- **Distortion on transistors.** `make thd` on the tree of b68a953 read -83.4 dBc at tt with the first biquad extracted: HD2 -108.5, HD3 -86.1, HD4 -110.3 and HD5 -86.8 dBc, with a drift of 3e-9 V a sample. Each biquad alone at its own full-scale 30 Hz level, in the static-transfer deck with tones in place of the levels (a copy of the tree, not kept), read -91.8 dBc (HD3 -93.5, HD5 -97.0 dBc) for the first and -88.9 dBc (HD3 -92.2, HD5 -91.7 dBc) for the second. Their third harmonics add to at most -86.8 dBc, near the whole circuit's -86.1, so the sections' own curvature is the mechanism, and the model's cubic carries it. The model reads 4.2 dB less distortion than the transistors, most of it the fifth harmonic, which a cubic leaves out. The review of 2af7c43 had read -79.3 to -80.5 dBc with HD2 near -87 dBc from one tone period of a record of its own, and the one-period read of our first record gave a similar second harmonic, which the 1,000-sample read does not show.

## Bench loads and capacitor mismatch

- **MIM mismatch and its library.** We added mf equal to the unit count beside m and mult on every capacitor of the biquads and in the merged extraction, because the kit's ngspice library (libs.ref, `tt_mm`) divides a unit's mismatch by mf. The combined library that signoff simulates divides it by mult, which every capacitor already carried, so its sign-off runs drew the right sigma before and after. In a deck of 25 capacitors a group at tt, the ngspice library drew 0.48 to 0.61% for a 219-unit capacitor without mf and 0.031 to 0.048% with it, against 0.039% expected; the combined library drew 0.006 to 0.008% either way. The two libraries also disagree on a unit's sigma, 0.58% against 0.094%.
- **Start-up with the OTAs as load.** Fed into four whole OTAs instead of one ideal source, the bias takes 8.1 us to settle after the fast ramp at tt and 10.2 us at ss_cold, -40 C, against 1.4 and 2.1 us before. The OTAs' gate capacitance on each current line is charged by about 0.5 uA. The limit is 100 us.
- **Clock phases at their estimated loads.** At the 100 fF a switch phase and 40 fF a CMFB phase that lapis_top estimates, the switch turn-off edges at tt are 3.3 ns on p1 and p2 and 5.5 ns on p1b and p2b, against 1.85 and 3.2 ns at the bench's earlier loads, and the least gap at ff_hot is 16.9 ns. The comments of lapis_clkgen that quote 3 ns edges stand for the earlier loads, and the generator itself is a set of NOR ramps where the specification names a cross-coupled NAND generator. Both are left for the rebuild of the clock generator.
