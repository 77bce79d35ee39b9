# walkphase

walkphase is a 6-bit vector-sum phase modulator IP on SKY130 for the 2.4 GHz transmitter of a wireless microcontroller. From a differential 1.6 GHz LO it makes an 800 MHz CML carrier at one of 64 phase states, 5.625 deg apart, set by a code of two quadrant bits and a 4-bit magnitude. Each current DAC carries a fixed half-LSB unit, so neither weight is ever zero, and a code-dependent reference-weighting block scales each DAC's reference so that every state lands on its ideal phase with flat amplitude and no trim. In test mode the divider freezes in each of its four quadrature states, and a tester solves the I and Q weights from DC outputs.

```
 lo_p/lo_n --[lo_buffer]--clk--[divider]--I,Q--[adder]--[output_driver]-- out_p/out_n
                 ^ step                            ^ tails
 tm, tck, code[5:0] --[sequencer]--code--[ref_weighting: decode, steer, weight, bias]--[dac I]--+
                                                                          \--[dac Q]--------+
```

Every CML tail follows one master reference, a low-Vt Vgs/R loop on a high_po resistor, so each tail current times its high_po load stays within about 10 % over the corners and every swing with it. The weighting mirrors are built of identical 0.75 um fingers, and a complement of the reference sum is returned to the adder loads, so the adder's output common mode holds within 10 mV over the states. In test mode a tm-gated, resistor-loaded predriver drives the LO buffer's test pair, so each edge of step advances the divider by one state with a clock as symmetric as the LO's. The DAC (placed twice) and the adder are drawn in Magic Tcl and simulated from their extracted netlists in every bench.

The test-mode sequencer (rtl/sequencer.sv) sits between the pins and the blocks. With tm low it passes the code pins through and holds step low. With tm high each rising tck edge toggles step, which advances the divider by one quadrature state, and every fourth also advances the code, from code 0 upwards. The clear is released through two tck flops, so the first step comes on the third rising tck edge after tm rises. In ngspice the sequencer runs as its RTL in Icarus through a d_cosim instance, and it goes through the stock OpenROAD flow on sky130hd as a block of 64 cells. The datasheet (doc/datasheet.md) describes the IP for its user.

| Drawn cell | Layout | Area |
| --- | --- | --- |
| dac | 3 by 13 point-symmetric unit array (eight reference units, 31 half-LSB units) in a ring of dummies, with the steering switches below | 6,163 um² |
| adder | each Gilbert quad as a mirrored row of split switches, A1 B2 B1 A2, A2 B1 B2 A1, around a common centroid | 5,768 um² |

![DAC layout](doc/dac_layout.png)

![adder layout](doc/adder_layout.png)

## Results

The table is the CI run of `bash .ci/run` on a clean clone of commit c3c6632 with an empty HOME, which ran `signoff run` whole on each configuration in signoff/. The DAC and the adder were simulated from their extracted layouts (Magic, capacitance only) and the other four blocks from their schematics with junction areas and estimated wire loads, as the whole circuit in ngspice. The DAC and adder configurations ended SIGNOFF PASS (DRC, LVS and their own rows), and the main configuration ended SIGNOFF OPEN, with only the model, logic and flow rows open. A second CI run on d7f5ae9, which changed only post-script comments and make prerequisites, gave every figure identically in 31.1 minutes. Rows without mismatch unless the row says so.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| Monotonic steps | 64 | 64 | 64 | 64 | states |
| RMS phase error, 64 states | at most 3.0 deg | 0.49 deg | 0.38 deg | 0.58 deg | states |
| Amplitude spread | at most 2.0 dB | 0.27 dB | 0.24 dB | 0.30 dB | states |
| Smallest carrier, peak differential | at least 200 mV | 301 mV | 272 mV | 305 mV | states |
| Test-mode DC prediction | within 1.5 deg | 0.67 deg | 0.74 deg | 0.71 deg | states |
| Power | at most 54 mW at tt | 42.0 mW | 31.9 mW | 53.2 mW | states |
| Phase DNL, worst of 20 mismatch samples | at most 0.5 LSB | 0.111 LSB | 0.175 LSB | 0.087 LSB | dnl |
| Settling from 8 ns after a step | at most 2.8 deg | 0.023 deg | 0.014 deg | 0.027 deg | settling |
| Start-up after a 100 ns ramp | at most 500 ns | 93 ns | 121 ns | 44 ns | startup |
| Divider steps missed in test mode | 0 | 0 | 0, and 0 in 20 mismatch samples | 0 | steps |
| Master reference start from zero current | at least 0.9 | 1.000 | 1.000 | 1.000 | bias_start |
| DAC group weight error (drawn DAC alone) | at most 1 % | 0.12 % | 0.33 % | 0.01 % | dac_dc |
| Adder switched output (drawn adder alone) | at least 500 mV | 834 mV | 955 mV | 692 mV | adder_dc |

The last two rows are the drawn cells' own, from the extracted DAC and adder alone in the same CI run. The phase DNL without mismatch, which the plan holds to 0.1 LSB, was 0.024, 0.059 and 0.027 LSB at tt, slow_cold and fast_hot (signoff sim, dnl, no samples, on commit 4f50d5e with the same extracted core and before the common-mode complement). The states bench also prints the largest frozen test-mode level as a fraction of the driver's full differential swing (0.38, 0.51 and 0.33) and the movement of the adder's output common mode over the states (5.9, 9.1 and 4.9 mV). The supply current spreads 1.37 to 1 over the corners (23.3, 19.7 and 26.9 mA). The model, the sequencer with its logic and flow benches, two planted faults and the datasheet are not built yet and are listed in signoff/pending. Each design failure met so far is in the record of design failures.

### Crossings

The crossings of the corners run outside CI on the final circuit, with the DAC and the adder extracted as in CI (`make crossings-process`, `make crossings-duty`, `make check-lo-lock`, commit c3c6632). Each process crossing runs bias_start, steps and all 64 states of the states bench without its frozen-state solve. Every crossing met every row that it ran, and none was mended.

| Crossing | bias_start | Steps missed | RMS phase error | Amplitude spread | Smallest carrier | Power |
| --- | --- | --- | --- | --- | --- | --- |
| slow_cold (ss, 1.62 V, -40 C, high res and cap) | 1.000 | 0 | 0.379 deg | 0.244 dB | 271.6 mV | 31.9 mW |
| ff, 1.62 V, 105 C, low res and cap | 1.000 | 0 | 0.405 deg | 0.197 dB | 262.4 mV | 38.2 mW |
| ss, 1.62 V, -40 C, low res and cap | 1.000 | 0 | 0.448 deg | 0.249 dB | 310.3 mV | 41.1 mW |
| ff, 1.98 V, 105 C, high res and cap | 1.000 | 0 | 0.503 deg | 0.296 dB | 249.0 mV | 39.0 mW |
| tt, LO duty cycle 48 % | | | 1.249 deg | 0.573 dB | 294.1 mV | 42.0 mW |
| tt, LO duty cycle 52 % | | | 1.254 deg | 0.569 dB | 294.2 mV | 42.0 mW |

A duty error of 2 % skews the quadrature, which raises the RMS phase error from about 0.45 deg to 1.25 deg, inside the specification's 3.0 deg and its 1.5 deg stretch. At slow_cold the divider still divides with an LO of 150 mV peak differential at the pins (state 5 gave 261 mV of carrier), and the states bench refuses 100 mV, where the divider periods spread from 0.39 to 0.55 LO periods. `make check-lo-pulse` refused a pulse LO source at tt, whose pins' mean differential was -18.9 mV over the fit window.

### Simulation cost

The CI run took 30.0 minutes of wall time on 8 cores, of which the main configuration's rows took 29.4, within the 60-minute budget and at the specification's 30-minute aim. Every ngspice run is single-threaded. Run time of each bench on the extracted core in that run, from ngspice's own totals, or for states from the times of its run files:

| Bench | tt | slow_cold | fast_hot | Content |
| --- | --- | --- | --- | --- |
| states | 45 run-min | 46 run-min | 45 run-min | 64 transients of 10.1 ns and four frozen runs of 64 settles of 2 ns, in four workers, about 11.5 minutes of wall time a corner |
| dnl | 75 to 99 s a run | 57 to 76 s a run | 54 to 62 s a run | 20 ns of LO and one frozen transient at the default tolerance, 20 samples a corner |
| settling | 222 s | 215 s | 229 s | one transient of 200 ns, 43,663 time points |
| startup | 710 s | 716 s | 737 s | one transient of 700 ns, 152,336 time points |
| steps | 27 s | 27 s, and 24 to 33 s for each of 20 samples | 36 s | one transient of 630 ns, about 6,800 time points |
| bias_start | 5 s | 6 s | 4 s | one transient of 1 us, about 1,040 time points |

## Layout of the repository

| Path | Holds |
| --- | --- |
| xschem/ | leaf schematics and symbols, and an xschemrc that sources the kit's |
| spice/ | the hand-written top level |
| layout/ | Magic Tcl scripts that draw the DAC and the adder into build/layout/, and the script of the layout pictures |
| benches/ | ngspice decks and their post scripts, the block decks of the drawn cells, and the crossings sweeps |
| walkphase/ | measurement code: raw-file reading, the sine fit, the carrier phase against the LO, the frozen-state solve, the figures, and corners for runs outside signoff |
| rtl/ | the sequencer, and the wrapper through which the circuit simulation loads it |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and timing scripts |
| tests/ | pytest cases, and in tests/faults/ the planted faults that signoff applies to a copy |
| signoff/ | the sign-off configurations (the whole circuit, and the DAC and adder layouts), the locked limits and the pending list |
| doc/ | the datasheet and the script of its plots, the design review table, the record of design failures and the layout pictures, which `make layout-png` writes |

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest (and matplotlib for `make plots` alone), and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run` on each configuration in signoff/ is signed off.

`make` netlists the leaf schematics, draws the layouts into build/ and runs the states bench at tt. The test command is `make check`, which runs the pytest cases and then `signoff run` on every configuration in signoff/. `bash .ci/run` installs a pinned Python environment, runs `make check`, prints signoff/pending whatever the checks returned, and fails when they failed. `make crossings` runs the sweeps above, and `make check-lo-pulse` and `make check-lo-lock` pass when the states bench refuses a pulse LO source at tt and an LO too small to divide at slow_cold.
