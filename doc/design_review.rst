Design review
=============

The plan was reviewed before any design work, and each finding below was recomputed before its fix went into the plan. R10 to R14 came from a second reading of the plan, in which nothing was simulated, and R15 to R18 from a reading of the plan after those fixes. A run marked open has not been built yet and is listed in signoff/pending.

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
     - A pytest case with a divider at 0.93 of half the LO, and ``make check-lo-lock``, state 5 at slow_cold with the LO lowered from 500 mV. The bench measured the state at 500, 350 and 250 mV and refused it at 200 mV, where one divider period in the window spanned 1.628 LO periods (schematic).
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
     - Device count and CPU time of states before and after the sequencer (open, the sequencer is not built).
   * - R10
     - serious
     - Once the DAC and adder are drawn, a states bench on their schematics would print the schematic's phase error under the row that asks for the extracted core.
     - dac and adder take their layout key with parasitics "c" in the main configuration, so every bench simulates their extracted netlists and a missing extraction fails the run. The nets between them keep estimated loads.
     - rms_phase_error at every corner once the core is drawn (open, the layout is not built).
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
     - steps at every corner, a row of the project's own (divider_steps). It missed no state at tt, slow_cold or fast_hot (schematic, no mismatch). dnl also walks the divider through its four states with step edges and checks every reading, and with mismatch at slow_cold it found a falling edge that moves the divider back one state in 12 of 20 samples. That case is open in signoff/pending.
   * - R14
     - minor
     - With no reset and no agreed count the sequencer may start at any code or count both tck edges.
     - tm low clears the sequencer asynchronously to code 0 with step low. With tm high each rising tck edge toggles step and every fourth advances the code.
     - The logic bench's reset and count cases (open, the sequencer is not built).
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
     - The logic bench and the flow's recovery and removal checks (open, the sequencer is not built).
   * - R18
     - minor
     - startup at about 1.35 s per ns of transient takes about 20 minutes a corner, and CI about 195 core-minutes.
     - startup starts first and sets its own time limit. Each bench is timed again on the extracted core.
     - Each bench's CPU time at slow_cold in the README.
