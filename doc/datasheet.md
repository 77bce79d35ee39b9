# walkphase datasheet

walkphase is a 6-bit vector-sum phase modulator for SKY130. From a differential 1.6 GHz LO it makes an 800 MHz CML carrier at one of 64 phase states, 5.625 deg apart, chosen by a 6-bit code that can change at up to 100 MS/s. A divide-by-2 gives quadrature I and Q, two current DACs weight them, and a Gilbert-type adder sums them into a linear output driver. A code-dependent reference-weighting block scales each DAC's reference, so every state lands on its ideal phase with flat amplitude and no trim. In test mode the divider freezes in each of its four quadrature states in turn, and a tester solves the I and Q weights of every code from DC readings of the output.

## Block diagram

```
 lo_p, lo_n ----[lo_buffer]--clk--[divider]--I, Q--[adder]--[output_driver]---- out_p, out_n
                     ^ step                           ^ tails
 tm, tck ------[sequencer]--step                      |
 code5..code0 -[sequencer]--code--[ref_weighting]--[dac I]--+
                                        \----------[dac Q]--+
```

The sequencer passes the code pins through in functional mode and owns the code and step in test mode. ref_weighting also holds the master reference, which sets every CML tail current.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| lo_p, lo_n | input | differential, AC-coupled, 100 ohm on-chip termination with its centre tap held at the input common mode | 1.6 GHz LO |
| code5 to code0 | input | CMOS, 0 V and vdd | phase code k, code5 the most significant bit, ignored while tm is high |
| tm | input | CMOS, 0 V and vdd | test mode, active high, and asynchronous clear of the sequencer while low |
| tck | input | CMOS, 0 V and vdd | tester clock, ignored while tm is low |
| pd | input | CMOS, 0 V and vdd | power-down, active high, which stops every current and clears the sequencer |
| out_p, out_n | output | CML with 50 ohm back-termination per side | 800 MHz carrier into 50 ohm per side to vdd |
| vdd | supply | 1.62 to 1.98 V | supply of every block |
| vss | ground | 0 V | ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| LO frequency | | 1.6 | | GHz |
| LO amplitude at the pins, peak differential | | 0.5 | 0.5 | V |
| LO duty cycle | 48 | 50 | 52 | % |
| Code rate | | | 100 | MS/s |
| Output load per side, to vdd | | 50 ohm and 0.3 pF | | |

Every characteristic below was simulated with a 0.5 V LO (peak differential at the pins) of 50 % duty cycle, 50 ps edges and 50 ohm per side, through 20 pF coupling capacitors. The LO amplitude has no stated minimum, because no run has started the divider below 0.5 V at every corner and crossing. The limits of duty cycle and the slow_cold LO figures that follow come from runs outside CI on the circuit of commit a24d948, with every leaf from its layout. At slow_cold a divider seeded into a dividing state keeps dividing from 0.25 V down to 0.05 V at the pins (state 5 gave 261 mV of carrier at 0.075 V and 254 mV at 0.05 V) and stops dividing by exactly two at 0.025 V; these amplitudes at the pins are about half the open-circuit amplitudes that the run sets, since the source's 50 ohm and the on-chip termination share the swing. Later runs outside CI, with every leaf from its layout, found that at fast_hot the divider fails to start, after a pd release, with 0.15 V at the pins, and that at ff, 1.62 V, 105 C a divider that is already running stops dividing when the LO falls to 0.15 V at the pins. At 48 % and 52 % duty cycle the RMS phase error rises to 1.16 and 1.11 deg at tt, because the duty error skews the quadrature. Code, tm and tck were driven through 100 ohm with 200 ps edges.

## Electrical characteristics

The figures are the CI run of `bash .ci/run` on a clean clone of commit a24d948, which ran `signoff run` whole. All seven leaves were simulated from their layouts: the LO buffer, the divider, the DAC, the adder, the output driver and ref_weighting from their extractions (Magic, capacitance only, each schematic device's fingers merged into one device), the decoder from signoff's own extraction of the flow's GDS, the nets between blocks with estimated wire loads, and the sequencer's RTL in Icarus. Each row is without mismatch unless it says otherwise, and the two model rows come from the model with parameters from block runs at the same corner. The plots below come from the same CI run (`make plots` on its signoff folder, with matplotlib in an environment outside CI's).

| Parameter | Limit | tt | slow_cold | fast_hot | Unit |
| --- | --- | --- | --- | --- | --- |
| Monotonic steps of the 64 states | 64 | 64 | 64 | 64 | |
| RMS phase error over 64 states, no trim | at most 3.0 | 0.15 | 0.17 | 0.22 | deg |
| Amplitude spread over the states | at most 2.0 | 0.19 | 0.17 | 0.24 | dB |
| Smallest carrier, peak differential | at least 200 | 296 | 266 | 300 | mV |
| Test-mode DC prediction, worst state | within 1.5 | 0.38 | 0.96 | 0.37 | deg |
| Test-mode prediction's sin 4 theta term (project's own, missed) | at most 0.1 | 0.213 | 0.823 | 0.025 | deg |
| Power | at most 54 at tt | 43.4 | | | mW |
| Phase DNL, worst of 20 mismatch samples | at most 0.5 | 0.082 | 0.135 | 0.073 | LSB |
| Quadrature skew, worst of 20 mismatch samples (project's own) | at most 0.75 | 0.454 | 0.566 | 0.482 | deg |
| Phase error from 8 ns after a code step | at most 2.8 | 0.032 | 0.060 | 0.125 | deg |
| Start-up after a 100 ns supply ramp | at most 500 | 87 | 121 | 48 | ns |
| Test clock settled after the rise of tm | | 5.0 | 4.7 | 5.3 | ns |
| Adder output common-mode movement over the states | | 5.9 | 8.5 | 5.3 | mV |
| RMS phase error of the model, against the transistors' (model) | within 0.7 | 0.20 | 0.15 | 0.29 | deg |
| Model against transistors, state by state, RMS (project's own) | at most 0.3 | 0.11 | 0.11 | 0.10 | deg |
| Phase-only EVM, 20 MHz 64-QAM OFDM at 100 MS/s, 6 bits (model) | at most -27 | -30.9 | -30.9 | -30.8 | dB |
| Largest frozen test-mode level, of the driver's full swing | | 0.38 | 0.51 | 0.33 | |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and fast_hot (ff, 1.98 V, 105 C, low resistance and capacitance). The process crossings (slow and cold, fast and hot at 1.62 V, and passives against transistors, run outside CI on the circuit of a24d948) met every row that they ran, with RMS phase errors of 0.155 to 0.188 deg and smallest carriers of 245 to 304 mV.

## Code and phase

The code is k = 16 q + m, with the quadrant q = code[5:4] and the magnitude m = code[3:0]. State k lies at (k + 0.5) x 5.625 deg plus a phase offset common to every state, so the phase rises monotonically through 360 deg and no state sits on an axis. The offset is set by the delay from the LO pins to the output and is not specified. Each DAC gets a code c and a sign from the decoder:

| Quadrant (code5, code4) | States | I DAC code | I sign | Q DAC code | Q sign |
| --- | --- | --- | --- | --- | --- |
| 0 0 | 0 to 15 | m | + | 15 - m | + |
| 0 1 | 16 to 31 | 15 - m | + | m | - |
| 1 0 | 32 to 47 | m | - | 15 - m | - |
| 1 1 | 48 to 63 | 15 - m | - | m | + |

A DAC of code c gives (c + 0.5) half-LSB units scaled by the weighting factor r(c), so the output is wI LO_I + wQ LO_Q with weights in proportion to sin((cI + 0.5) x 5.625 deg) and sin((cQ + 0.5) x 5.625 deg). LO_Q lags LO_I by 90 deg, and the carrier phase is atan2(wI, wQ) - 90 deg. A code change settles to within 2.8 deg of its final phase in 8 ns, which leaves 2 ns of a 10 ns code period for the path from the code pins through the sequencer.

## Test mode

In test mode the LO pair of the LO buffer is off, and each edge of the internal step signal, rising or falling, advances the divider by one quadrature state. With step still the divider holds its state, and the adder's DC gain is lowered four to six times so that the largest frozen level stays inside the driver's linear range. The DAC currents stay as in functional mode, so the weights solved from DC readings are the functional weights.

### Procedure

1. Hold tm low. The sequencer is cleared asynchronously to code 0 with step low, and the code pins drive the DACs.
2. Hold the LO pins at rest. The frozen-state simulations hold both LO sources at their mean level.
3. Raise tm between 1 and 5 ns after a rising edge of tck. The divider freezes in a state that is not known, and the sequencer takes code 0 from the rise of tm on.
4. Clock tck with a period of at least 40 ns, which gives each state its 30 ns to settle after the sequencer's output delay of at most 10 ns. The release of the clear passes through two flops, so the first step toggle comes on the third rising tck edge after tm rose. From then on each rising edge toggles step, which advances one quadrature state, and every fourth rising edge also advances the code, from code 0 upwards.
5. Read the DC level of out_p - out_n once per tck period, at the end of the period. Reading n (n = 0 to 255) is taken in the period after rising edge n + 2, counted from the rise of tm, and belongs to code n div 4 and quadrature position n mod 4. The 256 readings cover every code in four states.
6. Lower tm to return to functional mode.

If tm rises within the recovery or removal window of a tck edge, that edge may or may not count, and the first toggle then comes on the third or fourth edge. The window of step 3 keeps tm clear of both.

The rise of tm steers the LO buffer's tail current from the LO pair to the test pair, whose bias is held in both modes, so the test clock is established within 5 ns of the rise and the divider is frozen in a whole state well before the first toggle. The fall of tm hands the current back to the LO pair within 6 ns (sequence bench, CI run of 8f592a3). There is no upper limit on the tck period, because every frozen state is a DC solution of the divider.

### Solving the weights

The four readings L0 to L3 of one code, in the order read, give the weights with the divider's output signs (I, Q) of the four positions, (+, -), (+, +), (-, +) and (-, -):

| Weight | Solve |
| --- | --- |
| wI | (L0 + L1 - L2 - L3) / 4 |
| wQ | (-L0 + L1 + L2 - L3) / 4 |
| predicted phase of code k | atan2(wI, wQ) - 90 deg, modulo 360 deg |

The state in which the divider froze is not known, so every code's solved phase is turned by the same whole number of quarter turns. That turn is common to every code, and removing the common phase offset removes it. The error of code k is its predicted phase less (k + 0.5) x 5.625 deg, wrapped to within 180 deg, less the circular mean of those differences over the 64 codes. The prediction agrees with the phase fitted to the RF carrier within 1.5 deg on every state at every corner (0.33 to 0.95 deg in the run above).

## Power-down

With pd high every current stops. The master reference is held in its zero-current state with its start-up pull-up cut, every mirror gate is held at its rail, and switches open the three paths biased straight from vdd: the LO buffer's centre-tap divider with its follower, and the adder's bias ladder. The code decoder drives every output low, so every DAC switch and weighting branch is off. The outputs rest at vdd through their loads, and the LO inputs' centre tap rests at vdd, so the board's LO coupling capacitors charge to vdd over a few microseconds.

| Parameter | Limit | tt | slow_cold | fast_hot | Unit |
| --- | --- | --- | --- | --- | --- |
| Supply current in power-down, tm low | at most 10 | 0.0025 | 0.0007 | 0.69 | uA |
| Supply current in power-down, tm high | at most 10 | 0.006 | 0.005 | 1.09 | uA |
| LO buffer alone in power-down with the LO running, tm low and high | at most 1 | -0.017 and 0.049 | -0.000 and 0.071 | 0.086 and 0.45 | uA |
| From the fall of pd to a carrier within 10 % and 2.8 deg of its state before | at most 500 | 137 | 171 | 119 | ns |

The supply current is the current through vss 1 us into power-down, with a static supply and the LO at rest. It leaves out the sequencer's 66 standard cells, which the simulation runs as RTL. The kit's Liberty at ff, 100 C and 1.95 V gives them 0.93 uW of leakage, about 0.5 uA. With the LO running, the LO buffer's reading is resolved to a few tens of nA, the mean of displacement currents of about 1 mA. The release is timed from a power-down of 50 ns after start-up. After a power-down of several microseconds, with the board capacitors charged to vdd, the release took 159 ns at slow_cold against 155 ns (one run outside signoff with its start-up file). The divider may come back in either of its two states, so the carrier's phase after a release is its phase before, or that phase turned by 180 deg, as after any start-up. The figures come from the CI run of a24d948, with every leaf from its layout, the LO buffer's own from its configuration in the same run. The sentences above on a long power-down and its release come from a run outside signoff on an earlier circuit, before ref_weighting was drawn.

A power-down ends a test. pd clears the sequencer as tm low does, because the divider loses its state. After the fall of pd with tm high, the sequencer starts a new test from code 0 with two release edges, as after the rise of tm. The divider's state is lost, and only the first step toggle decides it, so reading 0 of the new test is not valid and the readings are good from reading 1. The sequence bench's restart after a 30 ns power-down missed no step from the second toggle on at any corner, nor in 20 mismatch samples at slow_cold.

## Sequencer

The sequencer is one SystemVerilog module between the pins and the blocks, placed as 66 standard cells of the kit's high-density library (703 um² without fill and taps). The simulations above the cells run its RTL in ngspice through a co-simulation instance, with bridges at vdd/2.

| tm | Code to the DACs | step | tck |
| --- | --- | --- | --- |
| low, or pd high | code5 to code0 | held low | ignored, and every flop is cleared |
| high, with pd low | test counter, from 0 | toggles on each rising tck edge from the third | counted |

The clear is asserted asynchronously by tm low or pd high and released through two flops clocked by tck, so the step flop and the code counter leave it on the same edge. The code counter wraps from 63 to 0.

| Timing | Value |
| --- | --- |
| tck period as timed | 20 ns, with 0.2 ns setup and 0.05 ns hold uncertainty |
| tm and pd input delay | 1 to 5 ns after the rising tck edge |
| code and step output delay to the blocks | at most 10 ns after the rising tck edge |
| code pins to the DACs in functional mode | the sequencer's pass-through and the decoder, whose routed path takes up to 2.13 ns at ss_n40C_1v60 |
| worst setup slack, slow corner | 0.844 ns |
| worst hold slack, fast corner | 0.156 ns |
| routing DRC, antenna, slew, capacitance and fanout violations | 0 |
| library recovery time of the cleared flops, slow corner | 0.38 ns |

The timing comes from the kit's OpenROAD flow with a 5 % derate at its slow and fast corners, in the CI run of a24d948, with pd among its inputs. The logic bench and the reset test in Icarus passed in the same run with no failure and no unknown output.

## Decoder

The code decoder is logic placed and routed by the kit's OpenROAD flow as a block of its own: 82 cells of the high-density library, of drive 1 and 2 but for inv_4 on the five heaviest outputs (388 transistors, 375 um² of cells on a 60 by 60 um die), with no buffer on its ports. It takes code5 to code0 and pd, and gives the 28 DAC controls and the common-mode complement's three selects, fold2_n to fold0_n (bit k of the magnitude xor bit 3, inverted). Each DAC's weighting branch selects are the other DAC's dump controls, which carry the same bits, so ref_weighting takes them from those nets. tm reaches no output. With pd high every output is low.

| Timing, 5 % derate | Value |
| --- | --- |
| every input to every output, ss_n40C_1v60 | 1.67 ns, 0.67 ns over its 1 ns budget |
| hold slack, ff_n40C_1v95 | 0.142 ns |
| routing, antenna, slew, capacitance and fanout violations | 0 |

The worst path runs from code3 through an xnor2_1, a nand2_1 and an inv_4 into the 87 fF of i_d3, the largest dump control with the branch switches it also drives. The settling row is simulated from the code pins with the decoder's extraction in the circuit, so the decoder's delay at each corner is inside its 8 ns. The timing comes from the flow bench (CI run of a24d948).

## Noise

ngspice has no periodic noise analysis, and its devices make no noise in a transient run. The noise floor of the carrier is therefore an estimate from a .noise analysis of the signal path at the carrier frequency, taken into the model at each corner. It is not a simulated phase noise of the clocked circuit.

| Parameter | tt | slow_cold | fast_hot | Unit and source |
| --- | --- | --- | --- | --- |
| Output noise density at 800 MHz, static circuit at code 8 | 10.4 | 9.6 | 10.5 | nV/sqrt(Hz), .noise |
| Phase noise in 20 MHz, as used by the model | 0.0087 | 0.0089 | 0.0086 | deg RMS, model |

## Plots

Each plot is written by doc/plots.py from the run folders of a `signoff run` of the main configuration, and its footnote names the run and the netlists. The plots below come from the CI run of a24d948, as their footnotes say, with the LO buffer, the divider, the DAC, the adder, the output driver and ref_weighting from their merged extractions and the decoder from signoff's extraction of the flow's GDS.

![phase error and amplitude](states_phase.png)

Phase error of each state, with the common offset removed, and carrier amplitude, at tt, slow_cold and fast_hot (states bench, every leaf from its layout, CI run of a24d948).

![test-mode prediction](states_prediction.png)

Phase solved from the frozen DC levels less the phase fitted to the carrier, for each state at the three corners (states bench, every leaf from its layout, CI run of a24d948).

![phase DNL](dnl.png)

Phase DNL of every step in each of 20 mismatch samples, overlaid per corner (dnl bench, every leaf from its layout, CI run of a24d948).

![settling](settling.png)

Phase less its settled value after the step that settles last in the settling chain, at the three corners, taken from one-cycle fits sliding along the segment (settling bench, every leaf from its layout, CI run of a24d948).

![start-up](startup.png)

Carrier amplitude from four-cycle fits after a 100 ns supply ramp, with the time from which it stays within 10 % of its settled value (startup bench, every leaf from its layout, CI run of a24d948).

![DAC layout](dac_layout.png)

The drawn DAC, placed twice: a 3 by 13 point-symmetric unit array in a ring of dummies, with the steering switches below (drawn layout, `make layout-png`).

![adder layout](adder_layout.png)

The drawn adder, each Gilbert quad a mirrored row of split switches around a common centroid (drawn layout, `make layout-png`).
