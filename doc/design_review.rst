Design review
=============

The plan was reviewed before any design work, and each finding below was recomputed before its fix went into the plan. The covering runs are those named in the last column. A run marked open has not been built yet and is listed in signoff/pending.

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
     - states at slow_cold and fast_hot printing the largest frozen level against the driver's range (open)
   * - R2
     - serious
     - A pulse LO source charges the board capacitors to its first level, which skews the clock duty cycle and the quadrature by about 13 deg.
     - Each LO source starts at its mean, the termination's centre tap is held by a follower, and every RF run fails when the pins' mean differential exceeds 5 mV.
     - one tt state with a pulse source, which the bench must refuse (open)
   * - R3
     - serious
     - The CPU estimates did not follow from the simulation rate, and a frozen-state transient through every code would take hours.
     - dnl takes the frozen states from operating points plus 20 ns of LO, and startup runs 800 ns after the ramp.
     - each bench's CPU time and step count at slow_cold in the README (open)
   * - R4
     - serious
     - The listed settling steps start close to their final phase, so a slow reference node would pass unseen.
     - The settling bench includes 48 to 38, 48 to 57, 16 to 6 and 47 to 25, which start 12.4 deg off.
     - settling at slow_cold (open)
   * - R5
     - minor
     - A phase taken against the divider's own output hides a divider that does not run at half the LO.
     - Every RF run checks one divider period per two LO periods over its window.
     - one slow_cold state with the LO lowered until the divider loses lock, which the bench must report (open)
   * - R6
     - minor
     - The adder's tail total moves by 35 % over the states, so its output common mode moves by about 80 mV.
     - The dumped DAC current is returned equally to both adder loads, so the load current stays nearly constant.
     - states at slow_cold printing the adder's common-mode movement (open)
   * - R7
     - minor
     - The test-mode budget left out the I and Q switching-gain difference at RF.
     - Added to the prediction budget at 1 % (0.3 deg).
     - dc_prediction_error_deg at every corner (open)
   * - R8
     - serious
     - A start-up run judged against its own still-rising end passes falsely.
     - ready_ns is taken against the amplitude over the last 20 ns, and a run still drifting by more than 1 % over its last 100 ns fails.
     - startup at slow_cold (open)
   * - R9
     - minor
     - The sequencer as standard cells would add about 450 transistors to every run.
     - The sequencer runs in ngspice as a d_cosim instance of its RTL.
     - device count and CPU time of states before and after the sequencer (open)
