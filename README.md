# walkphase

walkphase is a 6-bit vector-sum phase modulator IP on SKY130 for the 2.4 GHz transmitter of a wireless microcontroller. From a differential 1.6 GHz LO it makes an 800 MHz CML carrier at one of 64 phase states, 5.625 deg apart, set by a code of two quadrant bits and a 4-bit magnitude. Each current DAC carries a fixed half-LSB unit, so neither weight is ever zero, and a code-dependent reference-weighting block scales each DAC's reference so that every state lands on its ideal phase with flat amplitude and no trim. In test mode the divider freezes in each of its four quadrature states, and a tester solves the I and Q weights from DC outputs.

```
 lo_p/lo_n --[lo_buffer]--clk--[divider]--I,Q--[adder]--[output_driver]-- out_p/out_n
 tck, tm ------^ (step clock, test mode)          ^ tails
 code[5:0] --[ref_weighting: decode, steer, weight, bias]--[dac I]--+
                                                  \--[dac Q]--------+
```

## Results

Every figure below comes from the schematic (xschem leaves with junction areas and estimated wire loads) simulated as the whole circuit in ngspice. Each was printed by `signoff sim signoff/walkphase.toml BENCH --corner CORNER` on the committed netlist. No layout is drawn yet, so no figure comes from an extracted layout, and the RMS phase error row, which the specification asks of the extracted core, is met on the schematic only.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
| --- | --- | --- | --- | --- | --- |
| Monotonic steps | 64 | 64 | 64 | 64 | states |
| RMS phase error, 64 states | at most 3.0 deg | 0.88 deg | 0.74 deg | 1.09 deg | states |
| Amplitude spread | at most 2.0 dB | 0.77 dB | 0.66 dB | 1.15 dB | states |
| Smallest carrier, peak differential | at least 200 mV | 376 mV | 224 mV | 503 mV | states |
| Test-mode DC prediction | within 1.5 deg | 0.94 deg | 0.90 deg | 1.39 deg | states |
| Power | at most 54 mW at tt | 46.9 mW | 25.9 mW | 84.5 mW | states |
| Phase DNL with mismatch | at most 0.5 LSB | open | open | open | dnl, not built yet |
| Settling after a worst-case step | 2.8 deg within 8 ns | fails | fails | not run | settling |
| Start-up after a 100 ns ramp | at most 500 ns | open | open | open | startup, not built yet |

The settling bench fails its runs because the phase still moves at the end of the 15 ns segments (doc/failures.md). The states bench also prints the largest frozen test-mode level as a fraction of the driver's full differential swing (0.39, 0.37 and 0.38 at tt, slow_cold and fast_hot) and the movement of the adder's output common mode over the states (46, 27 and 86 mV). Open rows and parts are listed in signoff/pending.

### Simulation cost

CPU time of each bench on the schematic, summed over its ngspice runs, with the runs sharing 8 cores with other work.

| Bench | tt | slow_cold | Content |
| --- | --- | --- | --- |
| states | 25.5 CPU-min | 25.6 CPU-min | 64 transients of 10.1 ns and 256 frozen-state settles of 2 ns, in four workers |
| settling | 6.5 CPU-min | 6.8 CPU-min | one transient of 200 ns, 43,663 time points |

## Layout of the repository

| Path | Holds |
| --- | --- |
| xschem/ | leaf schematics and symbols, and an xschemrc that sources the kit's |
| spice/ | the hand-written top level |
| benches/ | ngspice decks and their post scripts |
| walkphase/ | measurement code: raw-file reading, the sine fit, the frozen-state solve, the figures |
| tests/ | pytest cases, with own inputs in tests/cases/ |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | the design review table and the record of design failures |

## Tools

The project needs ngspice, xschem, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off command. Only a SIGNOFF PASS from `signoff run signoff/walkphase.toml` is signed off.

`make` netlists the leaf schematics into build/. The test command is `make check`, which runs the pytest cases and then `signoff run` on every configuration in signoff/. `bash .ci/run` installs a pinned Python environment, runs `make check` and prints signoff/pending.
