# walkphase

walkphase is a 6-bit vector-sum phase modulator IP on SKY130 for the 2.4 GHz transmitter of a wireless microcontroller. From a differential 1.6 GHz LO it makes an 800 MHz CML carrier at one of 64 phase states, 5.625 deg apart, set by a code of two quadrant bits and a 4-bit magnitude. Each current DAC carries a fixed half-LSB unit, so neither weight is ever zero, and a code-dependent reference-weighting block scales each DAC's reference so that every state lands on its ideal phase with flat amplitude and no trim. In test mode the divider freezes in each of its four quadrature states, and a tester solves the I and Q weights from DC outputs.

```
 lo_p/lo_n --[lo_buffer]--clk--[divider]--I,Q--[adder]--[output_driver]-- out_p/out_n
 tck, tm ------^ (step clock, test mode)          ^ tails
 code[5:0] --[ref_weighting: decode, steer, weight, bias]--[dac I]--+
                                                  \--[dac Q]--------+
```

## Results

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads) simulated as the whole circuit in ngspice. The table is the CI run of `bash .ci/run` on a clean clone of commit dd8c0f4, which ran `signoff run signoff/walkphase.toml` whole and ended SIGNOFF OPEN. Rows without mismatch unless the row says so. No layout is drawn yet, so no figure comes from an extracted layout, and the RMS phase error row, which the specification asks of the extracted core, is met on the schematic only.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| Monotonic steps | 64 | 64 | 64 | 64 | states |
| RMS phase error, 64 states | at most 3.0 deg | 0.83 deg | 0.73 deg | 1.08 deg | states |
| Amplitude spread | at most 2.0 dB | 0.52 dB | 0.47 dB | 0.86 dB | states |
| Smallest carrier, peak differential | at least 200 mV | 383 mV | 227 mV | 517 mV | states |
| Test-mode DC prediction | within 1.5 deg | 0.80 deg | 0.76 deg | 1.32 deg | states |
| Power | at most 54 mW at tt | 48.4 mW | 26.6 mW | 86.8 mW | states |
| Phase DNL, 20 mismatch samples | at most 0.5 LSB | 0.37 LSB | open, 7 samples at most 0.45 LSB | 0.28 LSB | dnl |
| Settling from 8 ns after a step | at most 2.8 deg | 0.015 deg | 0.019 deg | 0.017 deg | settling |
| Start-up after a 100 ns ramp | at most 500 ns | 82 ns | 121 ns | 57 ns | startup |
| Divider steps missed in test mode | 0 | 0 | 0 | 0 | steps |
| Master reference start from zero current | at least 0.9 | 1.000 | 1.000 | 1.000 | bias_start |

The DNL row is open. At slow_cold with mismatch a falling step edge in test mode moved the divider back one state in 13 of 20 samples (doc/failures.md). The states bench also prints the largest frozen test-mode level as a fraction of the driver's full differential swing (0.40, 0.38 and 0.39 at tt, slow_cold and fast_hot) and the movement of the adder's output common mode over the states (54, 32 and 100 mV). Open rows and parts are listed in signoff/pending, and each design failure met so far is in doc/failures.md.

### Simulation cost

The CI run took 42.8 minutes of wall time on 8 cores and 241 CPU-minutes, against an aim of 30 minutes. The three startup runs start after the command benches and take about 25 minutes each, which sets the length. CPU time of each bench on the schematic, from ngspice's own totals or the shell's:

| Bench | tt | slow_cold | Content |
| --- | --- | --- | --- |
| states | 25.5 CPU-min | 25.6 CPU-min | 64 transients of 10.1 ns and 256 frozen-state settles of 2 ns, in four workers |
| dnl | 57 to 64 s per run | 78 s per run | 20 ns of LO and one 7.7 us frozen transient, 60 runs in CI |
| settling | 5.3 to 6.5 CPU-min | 6.3 to 6.8 CPU-min | one transient of 200 ns, 43,663 time points |
| startup | 25.7 CPU-min | 24.6 CPU-min | one transient of 900 ns, 195,856 time points |
| steps | 6 s | 4 s | one transient of 45 ns, about 630 time points |
| bias_start | 11 s | 7 s | one transient of 1 us, about 1,040 time points |

## Layout of the repository

| Path | Holds |
| --- | --- |
| xschem/ | leaf schematics and symbols, and an xschemrc that sources the kit's |
| spice/ | the hand-written top level |
| benches/ | ngspice decks and their post scripts |
| walkphase/ | measurement code: raw-file reading, the sine fit, the carrier phase against the LO, the frozen-state solve, the figures, and corners for runs outside signoff |
| tests/ | pytest cases, and in tests/faults/ the planted faults that signoff applies to a copy |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | the design review table and the record of design failures |

## Tools

The project needs ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run signoff/walkphase.toml` is signed off.

`make` netlists the leaf schematics into build/ and runs the states bench at tt. `make check-lo-pulse` and `make check-lo-lock` run one state with a pulse LO source at tt and with a falling LO amplitude at slow_cold, and pass when the states bench refuses them. The test command is `make check`, which runs the pytest cases and then `signoff run` on every configuration in signoff/. `bash .ci/run` installs a pinned Python environment, runs `make check` and prints signoff/pending.
