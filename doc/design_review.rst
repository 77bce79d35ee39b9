Design review
=============

The plan was reviewed before any design work, and each finding below was recomputed before its fix went into the plan. R10 to R14 came from a second reading of the plan, in which nothing was simulated, and R15 to R18 from a reading of the plan after those fixes. R19 to R24 came from a review of the first circuit, in which its runs were repeated, R25 to R30 from a reading of the changed plan against the first circuit's netlists and figures, R31 to R36 from a review of the circuit that met the specification, R37 to R41 from a reading of the plan beyond the specification, P1 to P5 from the review of the power-down change, in which its runs were read and repeated, R42 to R44 from a review of the circuit with five leaves drawn, in which its runs were repeated, R45 to R51 from a reading of the plan for the macro, and R52 from a filed report on the datasheet's LO amplitude. A run marked open has not been built yet and is listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - At slow_cold the frozen DC levels exceed the output driver's linear range, so the solved weights misplace states by 4.7 to 13.6 deg.
     - A tm-switched differential shunt across the adder loads lowers the DC gain four to six times. The DAC currents stay as in functional mode.
     - states prints frozen_level_of_range (the largest frozen level over the driver's full differential swing) beside dc_prediction_error_deg, at every corner.
   * - R2
     - serious
     - A pulse LO source charges the board capacitors to its first level, which skews the clock duty cycle and the quadrature by about 13 deg.
     - Each LO source starts at its mean, the termination's centre tap is held by a follower, and every RF run fails when the pins' mean differential exceeds 5 mV.
     - ``make check-lo-pulse`` runs state 5 at tt with a pulse source. The bench refused it: the pins' mean differential was -18.9 mV over the fit window (schematic).
   * - R3
     - serious
     - The CPU estimates did not follow from the simulation rate, and a frozen-state transient through every code would take hours.
     - dnl takes the frozen states from one transient with PWL codes plus 20 ns of LO, and startup runs 800 ns after the ramp.
     - Each bench's CPU time at tt and slow_cold and the CI wall time, recorded in the README.
   * - R4
     - serious
     - The listed settling steps start close to their final phase, so a slow reference node would pass unseen.
     - The settling bench includes 48 to 38, 48 to 57, 16 to 6 and 47 to 25, which start 12.4 deg off.
     - settling at every corner, with a run failing when a segment still moves by more than 0.25 deg over its last 5 ns. Residuals of 0.015, 0.019 and 0.017 deg at tt, slow_cold and fast_hot (schematic), after the reference nodes were made fast (doc/failures.md).
   * - R5
     - minor
     - A phase taken against the divider's own output hides a divider that does not run at half the LO.
     - Every RF run checks that each divider period spans two LO periods within 1 % over its window.
     - A pytest case with a divider at 0.93 of half the LO, and ``make check-lo-lock``, state 5 at slow_cold with the LO lowered from 500 mV open circuit. The bench measured the state at 500, 350 and 250 mV and refused it at 200 mV (open circuit, about twice the pins'), where one divider period in the window spanned 1.628 LO periods (schematic).
   * - R6
     - minor
     - The adder's tail total moves by 35 % over the states, so its output common mode moves by about 80 mV.
     - The dumped DAC current is returned equally to both adder loads through a cascode pair. The complementary current from ref_weighting is not in the circuit (doc/failures.md).
     - states prints adder_cm_movement_mv at every corner. The dump return alone leaves 54 mV at tt, 32 mV at slow_cold and 100 mV at fast_hot (schematic), above the 30 mV of the plan, and is listed in signoff/pending.
   * - R7
     - minor
     - The test-mode budget left out the I and Q switching-gain difference at RF.
     - Added to the prediction budget at 1 % (0.3 deg).
     - dc_prediction_error_deg at every corner.
   * - R8
     - serious
     - A start-up run judged against its own still-rising end passes falsely.
     - ready_ns is taken against the amplitude over the last 20 ns, and a run still drifting by more than 1 % over its last 100 ns fails.
     - startup at every corner: 82 ns at tt, 121 ns at slow_cold and 57 ns at fast_hot in the CI run (schematic).
   * - R9
     - minor
     - The sequencer as standard cells would add about 450 transistors to every run.
     - The sequencer runs in ngspice as a d_cosim instance of its RTL.
     - Fixed. The whole top level holds 630 transistors, 33 high_po resistors and one MIM capacitor with the sequencer as without it, and the sequencer adds three XSPICE instances (its input bridge, the d_cosim instance and its output bridge), against 64 standard cells after the flow. One state of the states deck (state 5, tt, DAC and adder extracted, run alone) took 9.10 s of transient time with the sequencer and 8.28 s on the blocks below it. The states bench now runs its static states on the blocks below the sequencer, for the reason in the record of design failures.
   * - R10
     - serious
     - Once the DAC and adder are drawn, a states bench on their schematics would print the schematic's phase error under the row that asks for the extracted core.
     - dac and adder take their layout key with parasitics "c" in the main configuration, so every bench simulates their extracted netlists and a missing extraction fails the run. The nets between them keep estimated loads.
     - rms_phase_error at every corner, with the DAC and the adder drawn and their extracted netlists in every bench of the main configuration (the CI run in the README).
   * - R11
     - serious
     - A code-dependent delay on both divider outputs moves the carrier against the LO, and a phase taken against the divider's own I output reports zero.
     - Each state's phase is the carrier's phase less half the LO phase at the pins, on the same time base. The fitted I output only decides the half turn.
     - states at tt, and the pytest case that delays carrier and divider by 14 ps against the LO and must read exactly that phase error.
   * - R12
     - serious
     - A 100 ns supply ramp couples enough charge into the master reference to start it even when its start-up branch never conducts.
     - bias_start starts the master reference from its zero-current state with the supply static at every corner.
     - bias_start at every corner, a row of the project's own (master_reference_start). It gave 1.000 at tt, slow_cold and fast_hot, and 3e-9 at slow_cold with the start-up device removed (schematic).
   * - R13
     - serious
     - Operating points seeded by .nodeset cannot show a step edge that advances the divider by more than one state.
     - The steps bench drives the transistor divider through two codes in test mode and counts every edge that does not advance exactly one quadrature state.
     - steps at every corner, a row of the project's own (divider_steps). It missed no state at tt, slow_cold or fast_hot (schematic, no mismatch). dnl also walks the divider through its four states with step edges and checks every reading, and with mismatch at slow_cold it found a falling edge that moves the divider back one state in 12 of 20 samples. That case was mended with R19.
   * - R14
     - minor
     - With no reset and no agreed count the sequencer may start at any code or count both tck edges.
     - tm low clears the sequencer asynchronously to code 0 with step low. With tm high each rising tck edge toggles step and every fourth advances the code.
     - Fixed. The logic bench compares 1412 outputs with a reference model (pass-through of all 64 codes, the clear count, a walk through all 256 states past the wrap with the code pins scrambled, tm dropped mid-walk) and found 0 failures (signoff sim, logic). steps at tt steps the transistor divider through the sequencer: the two release edges left it in its state, the next eight each advanced one state, and the sequencer's outputs read codes 0, 1 and 2 in turn, with 0 states missed (signoff sim, steps, tt, no samples). At slow_cold the test clock builds up slowly after tm rises, so the release edges and the first step read as missed there. That case is a row of its own, sequencer_steps, listed in signoff/pending and recorded in the record of design failures. The planted fault sequencer_single_flop_release was caught by logic_bench with 1341 failures (signoff run, faults check).
   * - R15
     - serious
     - bias_start with uic steps vdd in the first time step, which kicks the reference on.
     - The zero-current state is held by .ic during the operating point, without uic.
     - bias_start holds the zero-current state by .ic without uic. The planted fault startup_branch_cut removes the start-up device, and signoff's faults check must see master_reference_start fail with it.
   * - R16
     - serious
     - With step static only two of the four divider states are DC solutions, so seeding all four at one step level collapses half the frozen states.
     - Each frozen state is solved with step at its own level, and its divider state is checked after it settles.
     - states and dnl print the count of frozen readings whose divider state was checked, 256 of 256 in every run so far (schematic).
   * - R17
     - minor
     - An asynchronous clear released near a tck edge can let the step flop and the code counter disagree.
     - The clear is released through two flops clocked by tck.
     - Fixed. The reset test in Icarus releases tm at ten offsets from a tck edge, from 5 ns before to 5 ns after, exactly on it both ways. It found 0 unknown outputs, the first step on the third rising edge for every release before the edge and on the fourth after it, and step and the code counter in agreement for 24 edges after every release (signoff sim, logic). The flow times tm against tck with 5 % derate: recovery slack 13.76 and 14.40 ns, removal slack 1.06 and 1.01 ns at the slow and fast corners (flow bench, run once outside CI).
   * - R18
     - minor
     - startup at about 1.35 s per ns of transient takes about 20 minutes a corner, and CI about 195 core-minutes.
     - startup starts first and sets its own time limit. Each bench is timed again on the extracted core.
     - Each bench's CPU time at slow_cold in the README.
   * - R19
     - serious
     - At slow_cold the frozen dnl run failed without mismatch after the falling step edge into (-, -) at code 0, with the test pair compared against a resistive reference (clock -0.37 V against +0.58 V), and 13 of 20 mismatch samples failed.
     - The test pair is driven from a tm-gated resistor-loaded predriver of step and its complement. The steps bench holds codes 0, 15, 48 and 63 through every step edge, 30 ns a state, with each code change on a step edge and landing in each of the four divider states once.
     - Fixed. steps missed no state at tt, slow_cold and fast_hot, or in 20 slow_cold samples (signoff sim, steps), and dnl at slow_cold read all 20 samples, worst 0.140 LSB (signoff sim, dnl, slow_cold; DAC and adder extracted).
   * - R20
     - serious
     - Without mismatch the phase DNL was 0.285 LSB at tt, with jumps at the carries of m.
     - The weighting branches were sized by W while each finger carries a width-independent share. Every weighting mirror is now built of 0.75 um fingers, with the fraction of a finger set by L.
     - Fixed. dnl without mismatch gave 0.024, 0.059 and 0.027 LSB at tt, slow_cold and fast_hot (signoff sim, dnl, no samples; DAC and adder extracted).
   * - R21
     - serious
     - The frozen dnl run used trtol = 100, and two of three slow_cold samples that failed with it passed with the default.
     - The frozen run keeps the default trtol, because the hardest case gave no figure to compare.
     - Fixed. The comparison and its cost are in the record of design failures (Tolerance of the frozen dnl run).
   * - R22
     - serious
     - The beta multiplier spread 2.6 to 1 over the corners, which left 13 % of swing margin at slow_cold and 86.8 mW at fast_hot.
     - The master reference is a low-Vt Vgs/R loop on high_po, whose current times a high_po load spread 1.10 to 1 over the three corners and three crossings in operating points.
     - Fixed. states gave 41.9, 31.9 and 53.2 mW and 327, 293 and 331 mV at tt, slow_cold and fast_hot, a supply current spread of 1.37 to 1 (signoff sim, states, adder extracted).
   * - R23
     - minor
     - The README's main command exits 2 on a clean clone while the states bench prints no model_agreement_deg or evm_db.
     - The main command ends 0 once every row of its bench prints.
     - Fixed. `make` on a clean clone of 5cffac7 with an empty HOME, with the pinned Python environment of .ci/run first on PATH, netlisted the leaves, drew the layouts, ran the states bench at tt with every row printed (model_agreement_deg 0.1288, evm_db -30.32) and exited 0 after 912 s.
   * - R24
     - minor
     - .ci/run stopped under set -e before it printed signoff/pending when make check failed.
     - make check's status is kept, the pending list is printed, and the run then fails.
     - Fixed. bash .ci/run on a clone of 4f50d5e with one failing pytest case added outside the repository printed signoff/pending and exited 1.
   * - R25
     - serious
     - Step and its CMOS complement straight on the test pair would hang the idle test tail on a clock line in functional mode.
     - Both predriver inputs are gated by tm, a tm-switched header removes the predriver's load supply, and clamps hold both test gates at 0 V while tm is low.
     - Fixed. The quadrature skew with tm low was 0.017 deg with tck high and with tck low at tt, against 1.511 deg with tck high on the first cut (the LO part of the dnl deck).
   * - R26
     - serious
     - CMOS levels on the test pair cross near vdd/2, where the test tail collapses mid-edge.
     - The predriver's outputs swing from vdd down by 0.71 V at slow_cold, and its own pair is low-Vt.
     - Fixed. At slow_cold the test tail kept 1.14 mA of its 1.43 mA (80 %) through an edge, with its node at 0.31 V (a probe of the steps deck, once).
   * - R27
     - serious
     - A second self-biased loop summed into the reference would start unseen if bias_start read only the beta multiplier.
     - The reference became one Vgs/R loop with one start-up branch, so no second loop exists. bias_start holds that loop at zero by .ic and the planted cut of its start-up branch follows the new schematic.
     - Fixed. bias_start gave 1.000 at every corner, and startup_branch_cut was caught by master_reference_start.
   * - R28
     - serious
     - CI could not hold 45 minutes with the added steps samples, dnl at the default tolerance and the extracted core.
     - steps samples run at slow_cold only, startup ends 600 ns after its ramp, and CI is budgeted at 60 minutes on 8 cores from measured runs.
     - Fixed. The CI run on c3c6632 took 30.0 minutes on 8 cores with the DAC and the adder extracted, and each bench's run time is in the README.
   * - R29
     - serious
     - The steps bench read 4.5 ns after each edge, so a divider falling to its balance point in 15 ns passed.
     - Each state is held 30 ns and read at the end of its hold, and a reading under 0.2 V counts as a missed state.
     - Fixed. steps at every corner (R19).
   * - R30
     - minor
     - The beta multiplier falls at ff alone, so a mix fitted at the three corners spreads about 1.6 to 1 at the passives-against-transistors crossings.
     - The Vgs/R loop follows the high_po with no beta term, and its current times a load spread 1.10 to 1 over the corners and those crossings.
     - Fixed. At ss with low res and cap and at ff with high res and cap, states gave 310 and 249 mV of smallest carrier and 41.1 and 39.0 mW (make crossings-process on c3c6632, extracted core), recorded in the README.
   * - R31
     - serious
     - At slow_cold the test bias node crept up for about 90 ns after the rise of tm, through a 2 um switch into 212 um of tail gate, and the divider ran free meanwhile, so three moves through the sequencer were missed.
     - The LO buffer has one tail with its gate held in both modes, steered by drain switches into the LO pair or the test pair, and the predriver's tail is switched by its drain, so no current is added.
     - Fixed. The sequence bench (CI run of 8f592a3) missed no move at any corner nor in 20 slow_cold samples, with the test clock settled 4.4 to 4.9 ns after the rise of tm and back 1.9 to 5.8 ns after its fall. With tm low, state 5 at tt gave the same phase within 0.0001 deg with step high and low (one run of each outside signoff).
   * - R32
     - serious
     - With mismatch the quadrature skew reached 0.74, 0.75 and 1.41 deg at tt, slow_cold and fast_hot, which alone is about 0.5 deg RMS of phase error.
     - dnl prints each sample's skew with a row of at most 0.75 deg. The split by block found the load resistors of the LO buffer and the divider dominant, and both were widened at the same resistance.
     - Open after three recorded attempts. On the schematics the worst of 20 samples was 0.47, 0.59 and 0.60 deg (signoff sim, dnl, on a clone of 2ba2fb1 with the resistor change), and on the extracted LO buffer and divider 0.97, 1.01 and 1.12 deg (CI run of 8f592a3). The sensitivity run of make skew-split found the extracted clock lines slowing the clock edge; with shorter, spaced divider clock tracks, clock and LO pairs of W 32 and 3.2 mA in the LO buffer it is 0.757, 0.896 and 0.783 deg, one sample over at each corner (CI run of 64e5b0c), listed in signoff/pending with those figures.
   * - R33
     - serious
     - Every row was marked met on the schematic while the LO buffer, divider, ref_weighting and driver had no layout.
     - The divider, LO buffer and driver are drawn, each with its own configuration and row, and simulated extracted in the main configuration.
     - Fixed for three of the four. The three configurations ended SIGNOFF PASS in the CI run of 8f592a3 (duty error at most 0.0099 %, divider skew at most 0.065 deg, driver gain 0.99 dB at slow_cold), and the planted divider_cross_gates_swapped was caught by LVS. ref_weighting is not drawn yet.
   * - R34
     - moderate
     - The phase error is a 16-state pattern from the driver's AM-PM, which the test-mode prediction cannot see.
     - Taken out at its source in the next work.
     - Met without a change at the source. With the driver drawn the RMS phase error is 0.14, 0.17 and 0.19 deg, with a symmetric part of 0.070, 0.098 and 0.115 deg and an antisymmetric part of 0.117, 0.138 and 0.156 deg, which the states bench prints (CI run of e87ecd1). The row rms_phase_error_margin holds the RMS phase error at 0.3 deg at every corner, and it was met. No driver or law change was built, because neither part reaches the goal.
   * - R35
     - minor
     - `make` ran the benches with whatever python3 the machine had.
     - The Makefile builds the pinned environment (make venv), which .ci/run also uses, and puts it first on PATH.
     - Fixed. .ci/run on a clean clone of 8f592a3 with an empty HOME built the environment through make.
   * - R36
     - minor
     - The model's state-by-state difference was printed only as a comment.
     - states prints model_state_difference_deg with the row model_state_agreement, at most 0.3 deg.
     - Fixed. The row missed at slow_cold (0.33 deg, CI run of 64e5b0c) until the model's adder term took a fourth tail level a path and a measured blend end with both paths near an axis, after which it was 0.11, 0.11 and 0.10 deg (CI run of e87ecd1). The driver term was found right and left as it was (record of design failures).
   * - R37
     - serious
     - A power-down that stops the reference and the mirrors leaves three paths biased from vdd, about 0.45 mA at tt.
     - pd switches at the foot of the LO buffer's centre-tap divider, under its follower and under the adder's bias ladder, XM199's pull-up cut by pd, and a high-Vt header on the decoder, whose leakage review P2 found.
     - Fixed. The current through vss 1 us into power-down with a static supply was 0.002, 0.0005 and 0.67 uA with tm low and 0.006, 0.004 and 1.06 uA with tm high (bias_start, CI run of e87ecd1), and the LO buffer alone with the LO running read at most 0.45 uA (lo_power_down). The planted driver_mirror_on_in_power_down was caught at 3.6 to 60.6 mA.
   * - R38
     - serious
     - A law correction can cancel only the pattern's part antisymmetric between states k and 31 - k.
     - Both parts are printed, and the driver's AM-PM would be taken out at its source.
     - Met. Both parts are printed by states and both lie under 0.2 deg at every corner (CI run of e87ecd1), so neither a law change nor a driver change was built.
   * - R39
     - serious
     - Cutting AM-PM by drive or range would break the power or swing budget.
     - R31 was mended by drain switches at no current, and no AM-PM fix was needed.
     - Met. Power was 43.2 mW at tt and the smallest carrier 266 mV at slow_cold in the states runs of the CI run of e87ecd1, against 45 mW and 250 mV.
   * - R40
     - serious
     - Magic's extraction writes every finger as a device, so the top level would reach about 1,280 transistors and CI would pass 60 minutes.
     - walkphase/merge.py folds each schematic device's fingers into one device with its total W and nf, keeps separate schematic devices and dummies, and is given as each drawn cell's extracted netlist.
     - Fixed for the merge, open for the CI budget. One state at tt took 16.1 s merged and 41.2 s unmerged with the same phase within 0.004 deg. Without mismatch dnl gave 0.109 deg and 0.0232 LSB merged against 0.141 deg and 0.0238 LSB unmerged, a difference from the kit's narrow-width terms (record of design failures). The CI run of 8f592a3 took 22.9 minutes on 8 cores and 156 CPU-minutes of ngspice, over the budget of 150. The states bench now runs eight codes to an ngspice session at a 10 ps largest step, which halved its CPU time in runs outside CI with the same figures, but the CI run of 64e5b0c took 28.3 minutes and 207 CPU-minutes in all, with every bench's CPU time about 1.5 times that of the earlier run, so the budget is not shown met. In the CI run of e87ecd1, with the power-down added, it took 28.8 minutes and 192 CPU-minutes in all, of which states took 51.8, dnl 64.2, startup 32.5 and sequence 19.2 CPU-minutes, so the budget is still not met. A CI run held to two cores (44c008e, documents only against e87ecd1) exited 0 after 85.5 minutes and 167 CPU-minutes, with the same values.csv.
   * - R41
     - serious
     - A pd pulse with tm high loses the divider's state while a counting sequencer goes on.
     - pd clears the sequencer as tm low does (rtl/sequencer.sv), and the datasheet says that a power-down ends a test.
     - Fixed. The sequence bench holds pd high for 30 ns in mid-test with tm high; afterwards the codes restarted from 0 and no step from the second on missed, at every corner and in 20 samples at slow_cold (CI run of e87ecd1). The logic bench checks the clear by pd and the restart.
   * - P1
     - serious
     - The first power-down benches read the current 15 to 25 ns into a power-down, where it still fell as 1/t (219 uA at tt in the sequence bench), from the board's LO capacitors and floating nodes charging.
     - The current is read through vss 1 us into power-down, in bias_start.
     - Fixed. bias_start prints the current at the start of each 100 ns window beside its mean, which agree within 7 %, and within 1.1 % at fast_hot (CI run of e87ecd1).
   * - P2
     - serious
     - The decoder's short devices leaked 13 uA at fast_hot in power-down, over the 10 uA limit.
     - A high-Vt header, off in power-down, feeds the decoder.
     - Fixed. 0.67 uA at fast_hot (bias_start, CI run of e87ecd1), and the RMS phase error, settling residual and weighting law moved by at most 0.001 deg against the CI run of 64e5b0c.
   * - P3
     - moderate
     - The release is timed from a 50 ns power-down, in which the board's LO capacitors hardly charge.
     - A run from the steady power-down state was made once.
     - Open as a CI run. From the steady state at slow_cold, with the capacitors at vdd, the carrier was back in 159 ns against 155 ns (one run outside signoff with its start-up file, on e87ecd1).
   * - P4
     - moderate
     - The startup bench's master reference time read its last rise, which after the power-down is the release's.
     - The time is taken before the power-down.
     - Fixed in e87ecd1 (114 ns at tt in signoff sim, against 476 ns before the mend).
   * - P5
     - minor
     - The LO buffer's power-down current with the LO running read -0.06 uA at tt, the mean of displacement currents of about 1 mA.
     - Tight tolerances in its deck, and a row from -0.1 to 1 uA that fails a reading below the numerical floor.
     - Fixed after e87ecd1: -0.017 to 0.45 uA over the corners (signoff run of signoff/lo_buffer.toml).
   * - R42
     - serious
     - The test-mode prediction error at slow_cold (0.96 deg) is almost all one term, -0.84 sin 4 theta over the states, which compression of the frozen DC levels gives.
     - states prints the fitted sin 4 theta term as dc_prediction_sin4_deg with the row testmode_compression (at most 0.1 deg). The term was split into the shunt switch's compression, the driver's and the RF phase error's own sin 4 theta part, which DC readings cannot see and which is +0.13 deg at slow_cold. A wider switch with half the shunt resistance loaded the adder's outputs and was taken back, and scaling the weighting current in test mode either broke the 0.3 deg row or read a law shifted from the functional one.
     - Open. -0.213, -0.823 and -0.025 deg at tt, slow_cold and fast_hot (states, CI run of a24d948, every leaf from its layout), listed in signoff/pending with three recorded attempts: the wider switch, test mode at a quarter of the weighting current without the shunt, and the same with the shunt at a third of its conductance, which showed that most of the term at tt and slow_cold follows the capacitance on the adder's outputs on the RF side.
   * - R43
     - serious
     - The fall of the RMS phase error from 0.49 to 0.14 deg at tt came mostly from the extracted divider, through a parasitic that nobody chose.
     - The capacitors of the extracted divider were removed by groups: the 275 fF on its four outputs make the difference (0.415 deg without them). The output pole is now set in part by drawn MIMs crossed over each output pair.
     - Open. make divider-waveform at the three corners, the outputs' wiring and estimated loads at half and twice with the MIMs held and the MIMs at the kit's low and high values: at most 0.3 deg at tt (0.148, 0.244 and 0.263 deg nominal, half and twice), but 0.425 deg at slow_cold twice and 0.354 deg at fast_hot half (extracted layout, on 46f2523). Three attempts are recorded in the record of design failures, the third a high_po resistor in series with each MIM (0.436 deg at best at slow_cold twice, on c2aa556 with the bench of d218f9e).
   * - R44
     - moderate
     - The crossings and the LO conditions came from c3c6632, and the README said the blocks were unchanged since.
     - The crossings run again on the final circuit.
     - make crossings on the circuit of a24d948, every leaf from its layout: every process crossing met every row it ran (RMS phase error 0.155 to 0.188 deg), 48 and 52 % duty gave 1.16 and 1.11 deg at tt, and a seeded divider kept dividing at slow_cold down to 0.05 V of LO at the pins. The README and the datasheet take their duty-cycle limits from this run.
   * - R45
     - serious
     - The routed decoder's cell-call netlist has no capacitance and no junction areas.
     - Every bench simulates signoff's own extraction of the decoder's GDS (parasitics "c"), and the cell-call netlist serves LVS and the Icarus check.
     - signoff/decoder.toml ends SIGNOFF PASS, and the main configuration lists the decoder with its layout (CI run of a24d948).
   * - R46
     - serious
     - Port buffers and timing repair would take the decoder far past the transistor decoder it replaces, and every bench with it.
     - DONT_BUFFER_PORTS, one NAND and inverter before every output, cells of drive 1 and 2 but inv_4 on the five heaviest outputs, and no repair after placement: 82 cells and 388 transistors, with the row decoder_transistors (at most 400). The 1 ns budget is missed by 0.673 ns after three recorded attempts and listed.
     - One states run at tt took 727 s of ngspice time before the decoder and ref_weighting's extraction joined the benches and 1,315 s after (signoff sim, states, tt, two workers each, run side by side on 436c7f0 and c28b414). The CI run of a24d948 took 398 CPU-minutes held to five cores and the CI run of 9610c4c 304 CPU-minutes on all eight, over the 150 budget, which is listed in signoff/pending, and no run held to two cores was made.
   * - R47
     - serious
     - A 0.3 deg row on the whole test-mode prediction fails at fast_hot whatever the test-mode gain.
     - The row judges the fitted sin 4 theta term only, and the whole prediction keeps the specification's row.
     - testmode_compression and testmode_prediction (states, CI run of a24d948).
   * - R48
     - serious
     - A row holding the realised r(c) to 0.2 % of the ideal law fails with a perfect layout.
     - ref_weighting's row compares its extracted r(c) with the same DC run on its schematic, within 0.1 % RMS.
     - 0.044, 0.043 and 0.048 % at tt, slow_cold and fast_hot (signoff/ref_weighting.toml in the CI run of a24d948, merged extraction, with the off-branch steering drawn). Every bench of the main configuration simulates its merged extraction. The extraction with every finger a device of its own gave 0.218 % at slow_cold, through the kit's narrow-width terms, which the record of design failures explains.
   * - R49
     - serious
     - Every fit, window and LO source was fixed at 1.6 GHz.
     - spice/lo.spice holds lo_frequency, which every deck's LO source and every fit reads.
     - test_a_known_phase_and_amplitude_are_recovered_at_the_top_of_the_lo_band (pytest). The band run waits for the assembled core.
   * - R51
     - minor
     - The flow timed the sequencer at ss_100C_1v60, faster than slow_cold at -40 C.
     - The flow bench times the sequencer and the decoder at ss_n40C_1v60 as well.
     - sequencer_cold_setup_slack 0.619 ns and decoder_slack -0.673 ns (flow, CI run of a24d948).
   * - R52
     - serious
     - The 0.15 V LO minimum came from a seeded divider at slow_cold, at open-circuit amplitude; at fast_hot the divider does not start at 0.15 V.
     - The minimum is withdrawn; 0.5 V stands.
     - Documents only, no run.
