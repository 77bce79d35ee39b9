# walkphase

walkphase is a 6-bit vector-sum phase modulator IP on SKY130 for the 2.4 GHz transmitter of a wireless microcontroller. From a differential 1.6 GHz LO it makes an 800 MHz CML carrier at one of 64 phase states, 5.625 deg apart, set by a code of two quadrant bits and a 4-bit magnitude. Each current DAC carries a fixed half-LSB unit, so neither weight is ever zero, and a code-dependent reference-weighting block scales each DAC's reference so that every state lands on its ideal phase with flat amplitude and no trim. In test mode the divider freezes in each of its four quadrature states, and a tester solves the I and Q weights from DC outputs.

```
 lo_p/lo_n --[lo_buffer]--clk--[divider]--I,Q--[adder]--[output_driver]-- out_p/out_n
                 ^ step                            ^ tails
 tm, tck, pd, code[5:0] --[sequencer]--code--[ref_weighting: decode, steer, weight, bias]--[dac I]--+
                                                                              \--[dac Q]--------+
```

Every CML tail follows one master reference, a low-Vt Vgs/R loop on a high_po resistor, so each tail current times its high_po load stays within about 10 % over the corners and every swing with it. The weighting mirrors are built of identical 0.75 um fingers, and a complement of the reference sum is returned to the adder loads, so the adder's output common mode holds within 10 mV over the states. The LO buffer has one tail, whose gate stays on the reference in both modes, and tm steers its current by two drain switches to the LO pair or to the test pair, so the test clock is established within 5 ns of either edge of tm. In test mode a tm-gated, resistor-loaded predriver drives the test pair, so each edge of step advances the divider by one state with a clock as symmetric as the LO's. The divider's outputs carry a designed pole, four MIMs crossed over its output pairs beside the wiring, because the edge it shapes sets how much of the divider's third and fifth harmonics the adder and driver turn into phase error.

The code decoder (rtl/decoder.sv) is logic. It takes the code and pd and gives the 28 DAC controls and the common-mode complement's three selects, and ref_weighting takes each DAC's weighting branch selects from the other DAC's dump controls, which carry the same bits. It goes through the stock OpenROAD flow on sky130hd as a design of its own, without port buffers and held to 82 cells (388 transistors), each output an inverter after one NAND, with drive 4 only on the five heaviest outputs, because every bench simulates its extraction. Six leaves are drawn in Magic Tcl and the decoder's layout is the flow's GDS, and every bench simulates all seven from their layouts. In ref_weighting a branch that its select turns off hands its current through a PMOS like its switch, gated by a local inverter of the select, into a diode near its reference, so a branch drain stays near its on level and a code step settles as on the schematic.

The test-mode sequencer (rtl/sequencer.sv) sits between the pins and the blocks. With tm low, or pd high, it passes the code pins through and holds step low. With tm high each rising tck edge toggles step, which advances the divider by one quadrature state, and every fourth also advances the code, from code 0 upwards. The clear is released through two tck flops, so the first step comes on the third rising tck edge after tm rises. In ngspice the sequencer runs as its RTL in Icarus through a d_cosim instance, and it goes through the stock OpenROAD flow on sky130hd as a block of 66 cells. The datasheet (doc/datasheet.md) describes the IP for its user.

The pin pd powers the IP down. It holds the master reference in its zero-current state and cuts its start-up pull-up, holds every mirror gate at its rail, opens switches at the foot of the LO buffer's centre-tap divider, under the LO buffer's follower and under the adder's bias ladder, and clears every output of the code decoder. The outputs and the LO inputs' centre tap then rest at vdd. pd also clears the sequencer as tm low does, because a power-down loses the divider's state, so a power-down ends a test. After the fall of pd the start-up branch alone starts the master reference, and the driver's 5.6 pF of tail gate sets most of the time the carrier takes to return.

| Drawn cell | Layout | Area |
| --- | --- | --- |
| lo_buffer | the termination as one matched pair with the centre tap between its halves, the LO pair and the test pair each split A B B A over its steering switch, the split tail and the matched loads mirrored about the centre, and the test-mode logic in a row of its own | 24,382 um² |
| divider | the two latches as mirror images about the clock tracks, each a row of a common-centroid tail, symmetric loads and A B B A track, clock and hold pairs between dummies, with a vss shield on the axis, outputs of equal length, and clock tracks of equal length that end at the last clock device, 2 um apart | 8,911 um² |
| dac | 3 by 13 point-symmetric unit array (eight reference units, 31 half-LSB units) in a ring of dummies, with the steering switches below | 6,163 um² |
| adder | each Gilbert quad as a mirrored row of split switches, A1 B2 B1 A2, A2 B1 B2 A1, around a common centroid | 6,589 um² |
| output_driver | the tails in twelve pieces about one centre over three rows (A B B A, B A A B, A B B A), the pair in eight pieces A B B A A B B A, the degeneration resistor under the pair between mirrored source trunks, and metal sized for the DC current | 8,713 um² |
| ref_weighting | each DAC's weighting fingers, all 0.75 um wide and each a device of its own, as one point-symmetric array with dummies, over its branch switches and their steering; the common-mode complement beside them; the master reference split A B B A beside its high_po resistor between dummies, and the power-down switches at the foot of each path | 77,180 um² |
| decoder | the stock OpenROAD flow's placement and routing of 82 hd cells on a 60 by 60 um die, with each pin copied onto its drawn metal | 3,600 um² |

Every drawn cell passes DRC and LVS in its own configuration (signoff/CELL.toml), with one row on that cell alone. Magic writes every finger as a device of its own, which more than doubles the transistors of the top level, so walkphase/merge.py folds the fingers of each schematic device back into one device with their total width, finger count, areas and perimeters, keeps separate schematic devices (the DAC's units) and the dummies as drawn, and keeps every parasitic capacitor. signoff checks the merged netlist against the schematic and Magic's capacitance, and every bench of the main configuration simulates it. One state at tt took 16.1 s of ngspice time merged against 41.2 s unmerged, with the same phase within 0.004 deg (runs outside signoff on 8f592a3). An m-merge would give a device of four fingers the offset of one finger, which is why the merge writes nf instead.

![LO buffer layout](doc/lo_buffer_layout.png)

![divider layout](doc/divider_layout.png)

![DAC layout](doc/dac_layout.png)

![adder layout](doc/adder_layout.png)

![output driver layout](doc/output_driver_layout.png)

![ref_weighting layout](doc/ref_weighting_layout.png)

## Results

The table is the CI run of `bash .ci/run` on a clean clone of commit a24d948 with an empty HOME, which ran `signoff run` whole on each configuration in signoff/ and exited 0 after 90.1 minutes held to five of the machine's eight cores (`taskset -c 3-7`), while runs outside CI used the other three. All seven leaves were simulated from their layouts: the LO buffer, the divider, the DAC, the adder, the output driver and ref_weighting from their merged extractions (Magic, capacitance only), and the decoder from signoff's own extraction of the flow's GDS. The nets between blocks kept their estimated loads, and the sequencer ran as its RTL in Icarus. signoff labelled no row "met on the schematic". The seven cell configurations ended SIGNOFF PASS (DRC, LVS and each cell's own row), and the main configuration ended SIGNOFF OPEN: it met every row of the specification and every row of the project's own but testmode_compression and decoder_slack, which are listed in signoff/pending, and its five planted faults were caught. The LO buffer's two power-down rows with the LO running come from its own configuration in the same run. Rows are without mismatch unless the row says so.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| Monotonic steps | 64 | 64 | 64 | 64 | states |
| RMS phase error, 64 states | at most 3.0 deg | 0.15 deg | 0.17 deg | 0.22 deg | states |
| RMS phase error, 64 states, margin row | at most 0.3 deg | 0.15 deg | 0.17 deg | 0.22 deg | states |
| Amplitude spread | at most 2.0 dB | 0.19 dB | 0.17 dB | 0.24 dB | states |
| Smallest carrier, peak differential | at least 200 mV | 296 mV | 266 mV | 300 mV | states |
| Test-mode DC prediction | within 1.5 deg | 0.38 deg | 0.96 deg | 0.37 deg | states |
| Test-mode prediction's sin 4 theta term | at most 0.1 deg | 0.213 deg | 0.823 deg | 0.025 deg | states |
| Power | at most 54 mW at tt | 43.4 mW | | | states |
| Model against transistors, RMS phase error (model) | within 0.7 deg | 0.05 deg | 0.02 deg | 0.07 deg | states |
| Model against transistors, state by state, RMS (model) | at most 0.3 deg | 0.11 deg | 0.11 deg | 0.10 deg | states |
| Phase-only EVM, 64-QAM OFDM (model, stretch) | at most -27 dB | -30.9 dB | -30.9 dB | -30.8 dB | states |
| Phase DNL, worst of 20 mismatch samples | at most 0.5 LSB | 0.082 LSB | 0.135 LSB | 0.073 LSB | dnl |
| Quadrature skew, worst of 20 mismatch samples | at most 0.75 deg | 0.454 deg | 0.566 deg | 0.482 deg | dnl |
| Settling from 8 ns after a step | at most 2.8 deg | 0.032 deg | 0.060 deg | 0.125 deg | settling |
| Start-up after a 100 ns ramp | at most 500 ns | 87 ns | 121 ns | 48 ns | startup |
| Carrier back after the fall of pd | at most 500 ns | 137 ns | 171 ns | 119 ns | startup |
| Divider steps missed in test mode, stepped directly | 0 | 0 | 0 | 0 | steps |
| Divider moves missed through the sequencer | 0 | 0 | 0, and 0 in 20 mismatch samples | 0 | sequence |
| Step edges missed through the sequencer, 20 mismatch samples | 0 | | 0 | | sequence |
| Test clock settled after the rise of tm | at most 30 ns | 5.0 ns | 4.7 ns | 5.3 ns | sequence |
| Step edges missed after a power-down with tm high, from the second step | 0 | 0 | 0, and 0 in 20 mismatch samples | 0 | sequence |
| Clock back to functional mode after the fall of tm | at most 30 ns | 5.8 ns | 1.3 ns | 7.0 ns | sequence |
| DC weights, RMS phase error with ideal quadrature | at most 0.31 deg | 0.044 deg | 0.034 deg | 0.086 deg | weights |
| Master reference start from zero current | at least 0.9 | 1.000 | 1.000 | 1.000 | bias_start |
| Master reference start from power-down | at least 0.9 | 1.000 | 1.000 | 1.000 | bias_start |
| Supply current in power-down, tm low, 1 us in | at most 10 uA | 0.0025 uA | 0.0007 uA | 0.6899 uA | bias_start |
| Supply current in power-down, tm high | at most 10 uA | 0.0063 uA | 0.0046 uA | 1.0890 uA | bias_start |
| Logic bench failures and reset-test unknowns | 0 | 0 and 0 | | | logic |
| Sequencer setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.844 and 0.156 ns | | | flow |
| Sequencer routing, antenna, slew, capacitance and fanout violations | 0 | 0 | | | flow |
| Sequencer setup slack at ss_n40C_1v60 | at least 0 ns | 0.619 ns | | | flow |
| Decoder outputs against the table of code and phase, RTL and routed netlist | 0 | 0 and 0 | | | logic |
| Decoder, every input to every output within 1 ns at ss_n40C_1v60 | at least 0 ns of slack | -0.673 ns (missed, listed) | | | flow |
| Decoder hold slack at ff_n40C_1v95 | at least 0 ns | 0.142 ns | | | flow |
| Decoder violations and port buffers | 0 | 0 and 0 | | | flow |
| Decoder transistors | at most 400 | 388 | | | flow |
| Decoder outputs against the table, extraction alone | 0 | | 0 | | decoder_table |
| ref_weighting's r(c), extraction against schematic (drawn block alone) | at most 0.1 % RMS | 0.044 % | 0.043 % | 0.048 % | ref_factor |
| LO buffer duty error (drawn LO buffer alone) | at most 0.1 % | 0.0106 % | 0.0103 % | 0.0091 % | lo_duty |
| LO buffer power-down current with the LO running, tm low (drawn LO buffer alone) | -0.1 to 1 uA | -0.017 uA | -0.000 uA | 0.086 uA | lo_power_down |
| The same with tm high | -0.1 to 1 uA | 0.049 uA | 0.071 uA | 0.45 uA | lo_power_down |
| Divider quadrature skew (drawn divider alone) | at most 0.2 deg | 0.032 deg | 0.030 deg | 0.027 deg | divider_skew |
| DAC group weight error (drawn DAC alone) | at most 1 % | 0.12 % | 0.33 % | 0.01 % | dac_dc |
| Adder switched output (drawn adder alone) | at least 500 mV | 834 mV | 955 mV | 692 mV | adder_dc |
| Driver gain at 800 MHz into 50 ohm (drawn driver alone) | at least 0.58 dB | | 0.99 dB | | driver_gain |

The specification's rows are the monotonic steps, the RMS phase error, the amplitude spread, the smallest carrier, the test-mode prediction, the power, the model's RMS agreement and EVM, the phase DNL, settling, start-up, and the logic and flow rows. The others are the project's own. The driver's limit is its schematic's gain at slow_cold (0.887 dB) less 0.3 dB. The states bench also prints the largest frozen test-mode level as a fraction of the driver's full differential swing (0.38, 0.51 and 0.33), the movement of the adder's output common mode over the states (5.9, 8.5 and 5.3 mV), and the phase error's pattern over the half turn in two parts: symmetric between states k and 31 - k, the harmonic turn that the driver's AM-PM gives (0.094, 0.093 and 0.152 deg RMS), and antisymmetric, within reach of the weights (0.116, 0.144 and 0.163 deg). Both parts are under the 0.3 deg goal of the design review's R34 and R38 without a change at the driver or in the weighting law, and the row rms_phase_error_margin holds the RMS phase error at 0.3 deg. The RMS phase error fell from 0.49, 0.38 and 0.58 deg (CI run of 5cffac7) to 0.13, 0.18 and 0.20 deg (CI run of 8f592a3) when the LO buffer, the divider and the driver were first simulated from their layouts together. States runs at tt with one drawn block at a time back on its schematic, every other block extracted (the review of the circuit with five leaves drawn), gave 0.40 deg with the divider's schematic, 0.21 deg with the driver's and 0.14 deg with the LO buffer's, so the fall came mostly from the extracted divider, and runs with its capacitors removed by groups (signoff sim, states, tt, on a5ad676) put it on the capacitance of its four outputs, which forms a pole with its loads that softens the edges switching the adder's quads (record of design failures). That pole is now partly a drawn element, four MIMs crossed over the output pairs. The RMS phase error was 0.15, 0.17 and 0.22 deg in the CI run of a24d948, against 0.14, 0.17 and 0.19 deg in that of e87ecd1, before the decoder became logic and ref_weighting was drawn; which of the changes between the two runs moved it was not separated.

The quadrature skew with mismatch first missed its row on the extracted LO buffer and divider in three recorded attempts (record of design failures). The third found that the extracted clock lines slowed the clock edge, so that each offset of the LO pair and the clock pairs moved it further than on the schematic. The divider's clock tracks were shortened and spaced, the clock pairs and the LO pair widened to W 32 and the LO buffer's tail raised from 2.4 to 3.2 mA at the same swing, which costs 1.3 mW and brought the worst of 20 samples from 0.97, 1.01 and 1.12 deg (CI run of 8f592a3) to 0.757, 0.896 and 0.783 deg, one sample over the limit at each corner (CI run of 64e5b0c). After the power-down change, which added devices to the netlists, the CI run of e87ecd1 gave 0.683, 0.817 and 0.723 deg, over the limit at slow_cold only. Why the samples moved by up to 0.08 deg was not studied. The same change moved the model's state-by-state difference at slow_cold from 0.2967 to 0.3277 deg, over its 0.3 deg. The cause was the model's adder term, whose gain table missed the sharp change of phase at low tail current and whose harmonic blend took both paths near an axis as exactly the sum of each alone. With one more gain level a path and a measured axis end, the difference is about 0.11 deg at every corner (record of design failures). In the CI run of a24d948 the skew row is met, with 0.454, 0.566 and 0.482 deg at worst of 20 samples, and which of the later changes brought it under was not studied.

### Model

walkphase/model.py gives each state's phase and amplitude from the DC weights that ref_weighting and both DACs realise, the quadrature skew, the adder's I and Q gains against tail current at four levels, the change in gain with both paths on near an axis and at 45 deg, and the driver. Each parameter comes from block runs at the corner inside the states bench (walkphase/model_runs.py). In the CI run of e87ecd1 the skew was 0.05, 0.07 and 0.01 deg, unit mismatch (from the kit's Pelgrom values at the unit's gm/Id) 1.3, 1.7 and 1.1 % at one sigma, and the model's RMS phase error 0.18, 0.16 and 0.26 deg against the transistors' 0.14, 0.17 and 0.19 deg at tt, slow_cold and fast_hot. The driver's phase moves by 0.8 to 0.9 deg between one path alone and both at 45 deg, and the adder's sum by an opposite amount, through the third harmonic that the divider's square waves put into the sum, so each term alone gives a pattern repeating every 16 states that the other largely cancels. The noise floor is an estimate from .noise of the static circuit at the carrier, 0.009 deg RMS in 20 MHz at each corner, because ngspice has no periodic noise analysis. A res_high_po resistor gave 7.754 nV/sqrt(Hz) in .noise against 7.755 from 4kTR, so the kit's resistors make noise there (one run outside the bench). The EVM uses one seeded mismatch draw and the noise floor on a seeded 64-QAM OFDM record of 40 symbols at 100 MS/s, whose 6-bit quantisation alone gives about -31 dB.

### Planted faults

| Fault | Slip | Caught by |
| --- | --- | --- |
| startup_branch_cut | the master reference's start-up device removed | master_reference_start (bias_start) |
| weighting_bit2_sized_as_bit3 | the I weighting branch of bit 2 sized as bit 3 | weighting_law (weights) |
| sequencer_single_flop_release | the sequencer's state released from the first synchroniser flop | logic_bench (logic) |
| driver_mirror_on_in_power_down | the power-down switch of the driver's mirror gate tied to vdd instead of vss | power_down_current (bias_start), 3.6 to 60.6 mA over the corners |
| quad_drain_swapped | two drains of an adder quad swapped in the layout | LVS of the adder |
| divider_cross_gates_swapped | the gates of one latch's cross-coupled pair swapped in the layout | LVS of the divider |
| ref_weighting_bias_copy_gate_on_drain | XM196's gate drawn on its own drain | LVS of ref_weighting |
| decoder_sign_from_wrong_quadrant_bit | the I DAC's sign taken from code4 instead of code5 in the decoder's RTL | logic_bench (logic) |

Each was caught in the CI run of a24d948. With weighting_bit2_sized_as_bit3 applied to a copy, the states bench at tt gave an RMS phase error of 1.36 deg on the transistors and 1.57 deg on the model, against 0.49 and 0.62 deg without it, and an EVM of -27.9 dB (signoff sim, states, tt, on a clone of 7752fdd with the model files of 657f1e6 and the patch applied).

### Crossings

The crossings of the corners ran outside CI on the circuit of commit a24d948, with all seven leaves simulated from their layouts as in CI (`make crossings`, which runs crossings-process, crossings-duty and check-lo-lock, each states run in three workers). Each process crossing runs bias_start, the steps deck and all 64 states of the states bench without its frozen-state solve. Every crossing met every row that it ran, and none was mended. The crossings of c3c6632, before the LO buffer, the divider and the driver were changed or drawn, are replaced by these.

| Crossing | bias_start | Steps missed | RMS phase error | Amplitude spread | Smallest carrier | Power |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold (ss, 1.62 V, -40 C, high res and cap) | 1.000 | 0 | 0.172 deg | 0.168 dB | 265.7 mV | 32.9 mW |
| ff, 1.62 V, 105 C, low res and cap | 1.000 | 0 | 0.182 deg | 0.161 dB | 257.3 mV | 39.4 mW |
| ss, 1.62 V, -40 C, low res and cap | 1.000 | 0 | 0.155 deg | 0.167 dB | 304.2 mV | 42.4 mW |
| ff, 1.98 V, 105 C, high res and cap | 1.000 | 0 | 0.188 deg | 0.212 dB | 244.7 mV | 40.3 mW |
| tt, LO duty cycle 48 % | | | 1.155 deg | 0.497 dB | 288.3 mV | 43.4 mW |
| tt, LO duty cycle 52 % | | | 1.110 deg | 0.475 dB | 288.7 mV | 43.4 mW |

A duty error of 2 % skews the quadrature, which raises the RMS phase error from 0.15 deg to about 1.1 deg, inside the specification's 3.0 deg and its 1.5 deg stretch. check-lo-lock runs at slow_cold alone and seeds the divider by .nodeset, so it shows how far a running divider keeps dividing, not whether the divider starts. It prints the open-circuit amplitude that it sets, and the pins see about half of it, since the source's 50 ohm and the on-chip termination share the swing. The divider kept dividing with every LO amplitude from 250 mV down to 50 mV peak differential at the pins, and state 5 gave 268.2, 264.6, 261.1 and 253.7 mV of carrier at about 250, 100, 75 and 50 mV at the pins, its phase moving from 348.8 to 357.5 deg, a shift that every state shares. At 25 mV at the pins the states bench refused the run, with divider periods of 0.83 to 0.94 LO periods. Later runs outside CI, with every leaf from its layout, found that at fast_hot the divider fails to start after a pd release with 0.15 V at the pins, and that at ff, 1.62 V, 105 C a divider that is already running stops dividing at 0.15 V. The datasheet therefore gives the LO amplitude as 0.5 V at the pins, the level at which every characteristic was simulated, with no minimum. Its duty cycle (48 to 52 %) comes from these runs.

### Simulation cost

The CI run of a24d948 took 90.1 minutes of wall time held to five cores and 398 CPU-minutes in all, builds included (user and system time from `/usr/bin/time` around `.ci/run`), against 192 CPU-minutes for the CI run of e87ecd1 before the decoder became logic and ref_weighting was drawn. The budget of 150 CPU-minutes is not met, and it is listed in signoff/pending. signoff ran more simulations at once than the five cores held, and runs outside CI shared the machine early on, so each run's CPU time was inflated: one dnl sample at tt took 210 s in the CI run against 139 s in a run outside it on the same netlist at lighter load (signoff sim, dnl, tt, two samples). A second CI run, on a clean clone of 9610c4c with an empty HOME and all eight cores free of other work, exited 0 after 45.5 minutes of wall time and 304 CPU-minutes, with a load near eight throughout its simulations and every figure of the table above the same to the digits it gives; one dnl sample at tt took 131 s. Its benches and netlists are those of a24d948, so the fall from 398 CPU-minutes comes from the run's conditions (five held cores shared with runs outside CI, against eight free ones), whose parts were not separated; 304 CPU-minutes is still twice the budget. A third CI run, on a clean clone of 77df23a (which changes no bench), gave a values.csv identical to the run of 9610c4c and exited 0 after 52.0 minutes and 354 CPU-minutes, with a load of 11 to 15 on the eight cores for part of its simulations, so the same tree's CPU time moved by 16 % between two runs on this machine. No run held to two cores was made in this work. At 286 CPU-minutes of simulation such a run would take more than two hours and would not end within CI's 120 minutes. Every ngspice run is single-threaded. CPU time of each bench, summed over its corners and samples, from ngspice's own totals, or for the command benches from the CPU time of their ngspice children:

| Bench | CPU time, e87ecd1 | CPU time, a24d948 | CPU time, 9610c4c | Runs | Content |
| --- | --- | --- | --- | --- | --- |
| dnl | 64.2 min | 149.7 min | 123.2 min | 60 | 20 ns of LO and one frozen transient of 256 readings, 20 samples a corner |
| states | 51.8 min | 113.4 min | 72.5 min | 3 | 64 transients of 10.1 ns in eight ngspice sessions of eight codes at a 10 ps largest step, four frozen transients of 64 readings, and the model's block runs, in four workers a corner |
| startup | 32.5 min | 47.6 min | 42.2 min | 3 | one transient of 700 ns at a 10 ps largest step, with a power-down from 400 to 450 ns |
| sequence | 19.2 min | 37.0 min | 27.4 min | 23 | the whole top level through the sequencer for 603 ns with a power-down in mid-test, three corners and 20 samples at slow_cold |
| settling | 11.2 min | 14.7 min | 12.9 min | 3 | one transient of 200 ns at a 10 ps largest step |
| steps | 1.5 min | 2.9 min | 2.4 min | 3 | the blocks below the sequencer stepped directly for 630 ns |
| weights, bias_start | 2.1 min | 6.4 min | 5.1 min | 6 | 64 operating points of the six blocks, and short transients from the zero-current state and through 2.1 us of power-down |

One cut was made in this work. The states bench read its frozen levels from an operating point and 2 ns of transient per code, whose every operating point of the whole circuit needed gmin stepping, and now reads them from one transient per divider state as dnl does: one state took 41 s of CPU time against 171 s, with readings closer to those of 120 ns holds (record of design failures). The dnl bench's frozen transient takes 88 % of a sample's time points (11,225 of 12,720 in one sample at tt), about 44 for each code change, and each time point cost about twice as much CPU time as in the run of e87ecd1. The decoder's cells, ref_weighting's extraction and the machine's load changed between the two, and their shares were not separated. Walking the codes in Gray order saved 2 % of the time points and was not kept, and leaving out the merged netlists' shorted dummies gave the same readings at the same CPU time (frozen decks outside signoff). dnl and states are held by the specification's rows at three corners and 20 samples, and no further cut of either was compared.

## Layout of the repository

| Path | Holds |
| --- | --- |
| xschem/ | leaf schematics and symbols, and an xschemrc that sources the kit's |
| spice/ | the hand-written top level, and the LO frequency that every bench reads (lo.spice) |
| layout/ | Magic Tcl scripts that draw the six drawn cells into build/layout/, and the script of the layout pictures |
| benches/ | ngspice decks and their post scripts, the block decks of the drawn cells, and the crossings sweeps |
| walkphase/ | measurement code: raw-file reading, the sine fit, the carrier phase against the LO, the frozen-state solve, the figures, the merge of extracted fingers, and corners for runs outside signoff |
| rtl/ | the sequencer, the wrapper through which the circuit simulation loads it, and the code decoder |
| flow/ | the OpenROAD flow configurations of the sequencer and of the decoder (flow/decoder/), their constraints and timing scripts, and the generator of the decoder's cell-call netlist |
| tests/ | pytest cases, and in tests/faults/ the planted faults that signoff applies to a copy |
| signoff/ | the sign-off configurations (the whole circuit, and one for each drawn cell and the decoder), the locked limits and the pending list |
| doc/ | the datasheet and the script of its plots, the design review table, the record of design failures and the layout pictures, which `make layout-png` writes |

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (and matplotlib for `make plots` alone), and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run` on each configuration in signoff/ is signed off.

`make` netlists the leaf schematics, draws the layouts into build/ and runs the states bench at tt. The test command is `make check`, which runs the pytest cases and then `signoff run` on every configuration in signoff/. `bash .ci/run` installs a pinned Python environment, runs `make check`, prints signoff/pending whatever the checks returned, and fails when they failed. `make crossings` runs the sweeps above, and `make check-lo-pulse` and `make check-lo-lock` pass when the states bench refuses a pulse LO source at tt and an LO too small to divide at slow_cold.
