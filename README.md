# walkphase

walkphase is a 6-bit vector-sum phase modulator IP on SKY130 for the 2.4 GHz transmitter of a wireless microcontroller. From a differential 1.6 GHz LO it makes an 800 MHz CML carrier at one of 64 phase states, 5.625 deg apart, set by a code of two quadrant bits and a 4-bit magnitude. Each current DAC carries a fixed half-LSB unit, so neither weight is ever zero, and a code-dependent reference-weighting block scales each DAC's reference so that every state lands on its ideal phase with flat amplitude and no trim. In test mode the divider freezes in each of its four quadrature states, and a tester solves the I and Q weights from DC outputs.

```
 lo_p/lo_n --[lo_buffer]--clk--[divider]--I,Q--[adder]--[output_driver]-- out_p/out_n
 tck, tm ------^ (step clock, test mode)          ^ tails
 code[5:0] --[ref_weighting: decode, steer, weight, bias]--[dac I]--+
                                                  \--[dac Q]--------+
```

## Results

No figure of the circuit has been measured yet. Every row of the specification is open and listed in signoff/pending with its reason, and CI prints that list.

| Row | Limit | Figure | Run |
| --- | --- | --- | --- |
| RMS phase error, 64 states, extracted core | at most 3.0 deg | open | states bench, not built yet |
| Phase DNL with mismatch | at most 0.5 LSB | open | dnl bench, not built yet |
| Amplitude spread | at most 2.0 dB | open | states bench, not built yet |
| Settling after a worst-case step | 2.8 deg within 8 ns | open | settling bench, not built yet |
| Output swing, slow and cold | at least 200 mV | open | states bench, not built yet |
| Test-mode DC prediction | within 1.5 deg | open | states bench, not built yet |
| Power at typical | at most 54 mW | open | states bench, not built yet |
| Start-up after a 100 ns ramp | at most 500 ns | open | startup bench, not built yet |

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
