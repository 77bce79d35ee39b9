# Design failures

Each entry gives the run that showed the failure, its cause and the fix.

## Output swing at slow_cold

The states bench at slow_cold on the schematic gave a smallest carrier of 118 mV against the 200 mV that the specification asks for, while tt gave 201 mV (signoff sim, states, slow_cold and tt). The supply current fell from 20.5 mA at tt to 12.5 mA at slow_cold and rose to 37 mA at fast_hot. The master reference is a beta multiplier on a high_po resistor, so its current goes as 1/(mobility x R^2), and every CML stage, the driver included, follows it. The driver was also degenerated to a gain near 0.5. The fix in the driver raises its tail from 5.8 mA to 8.7 mA per side and cuts the degeneration resistor to a quarter, which gave 225 mV at slow_cold and 47 mW at tt in single-state runs (states 5 and 40). The spread of the master reference is still 2.6 to 1 across the corners and is the next thing to mend.

## Frozen states from operating points

The first frozen-state run at tt seeded each divider state by .nodeset and took an operating point per code. For some codes the operating point converged to the balanced latch, with I and Q at 0 V, and the check after the operating point stopped the run. Each code now starts from the seeded state held by .ic (without uic) and settles for 2 ns of transient, which held the divider state in all 256 readings at tt and slow_cold.

## Period check of the divider

The first states run failed every state with "4 divider periods in 7 LO periods". Rising crossings were counted inside a window of exactly four carrier cycles, so a crossing at either end of the window was counted or not by chance. Each divider period is now compared with two mean LO periods (within 1 %), and the count of divider edges may differ from the window's length by one edge at most.

## Settling of the references

The settling bench at tt and slow_cold (signoff sim, settling) first printed a residual of 1.7 deg, but the worst steps were still moving by 1.1 to 1.75 deg over the last 5 ns of their 15 ns segments, so the end of the segment was not a settled phase. Against 10 ns static runs of the same codes the error 8 ns after the step was 4.9 to 5.4 deg at tt and about 6 deg at slow_cold. The DAC's reference node has a single W/L 10/2 diode driving the gates of all 31 units, which gives a time constant of 10 to 15 ns, and weight_bias in the reference-weighting block carries 4.4 pF of long-channel branch gates and is kicked by about 20 mV when a branch switches off. The bench now fails a run whose phase moves by more than 0.25 deg over the last 5 ns of a segment. The fix makes the DAC diode eight units of W/L 5/1 (the units went from 10/2 to 5/1) fed with eight times the reference current, and sets every weighting branch at L = 0.5 um with its ratio in W, with eight times the current in weight_bias. Both nodes now have time constants near 0.6 ns. The settling bench at slow_cold then gave a residual of 0.02 deg with every segment settled, and the dnl bench at tt gave the same figure with 30 ns holds per code as with 120 ns holds.

## Step level in functional mode

The first dnl runs (signoff sim, dnl, tt) fitted a quadrature skew of 1.5 deg when tck, which drives step directly until the sequencer exists, was held high during the functional-mode LO run, against 0.01 deg with tck low. With step high the LO buffer's test-mode pair connects its idle tail node to clk_n, so the two clock lines are loaded unequally and the clock duty cycle moves. The sequencer will hold step low whenever tm is low. Until then every bench holds tck low in functional mode, and the dnl run starts its frozen states in (+, +), which holds with step low.

## Test-mode levels from operating points

Operating points for the 256 frozen states, taken one per code or as DC sweeps, failed now and then under the hspice compatibility mode that signoff sets, and ngspice then restarted from scratch and landed on the balanced latch. The dnl bench therefore runs one transient in which the codes are stepped by PWL, 120 ns apart, and a step edge after each block of 64 codes walks the divider to its next state, so every reading also checks that the divider advanced. Before the references were made fast, a 10 ns hold gave 0.09 LSB where the settled levels gave about 0.3 LSB, and 120 ns was needed. With the fast references 30 ns suffices.

## Complementary current into the adder loads

The adder's output common mode moved by 46 mV over the states at tt and 86 mV at fast_hot (signoff sim, states), because the DAC references change with the code, and r(cI) + r(cQ) varies by about 9 %. A first fix steered every weighting branch that a code turns off into a complementary node instead of switching it off, and mirrored that current 31 to 8 into the dump node, whose current the adder returns equally to both loads. The load current was then constant, and the movement fell to 13 mV at tt and 47 mV at fast_hot over five states. The constant current is the largest sum, so the common mode dropped by about 0.12 V at fast_hot, the quads compressed more, and the states bench at fast_hot (own run with the kit's models outside signoff) gave 1.94 deg of test-mode prediction error against the 1.5 deg limit. The change was taken out. The movement stays open with the master reference's spread across the corners, which sets the adder current at fast_hot.

## Divider stepping with mismatch at slow_cold

The first CI run judged the dnl bench with 20 mismatch samples at each corner. At slow_cold 12 of 20 runs failed: after the falling step edge from state (-, +) the divider read (+, +), so it moved back one state where it should have advanced to (-, -). Moving that step edge half a hold away from the code change did not help (3 of 3 samples still failed), so the edge itself is marginal. Without mismatch the steps bench misses no state at any corner, which is the hazard of design review R13. The cause is in the LO buffer's test-mode pair and in the frozen run's tolerance, below. At fast_hot 5 of 20 runs failed earlier for a reason in the bench: the frozen run's .ic seed of 0.5 V was smaller than the latch's own swing of 0.9 V, and its release left the latch balanced or flipped before the first reading. The seed is now 1.0 V, and three fast_hot samples passed with it.

## Master reference spread over the corners

The first cut's master reference was a beta multiplier on a high_po resistor, whose current goes as 1/(mobility R^2). Its current spread 2.6 to 1 over the three corners, so the driver carried 17.4 mA to hold 227 mV at slow_cold while the supply drew 48.4 mW at tt and 86.8 mW at fast_hot (CI run on the schematic). A swing is the tail current times a high_po load, so the reference must follow 1/R of the same resistor. In standalone operating points of the reference (build runs outside signoff at the three corners and at ss with low res and cap, ff with high res and cap, and ff hot at 1.62 V), the beta multiplier's current times a high_po load spread 2.35 to 1. A Vgs/R loop of regular-Vt devices did not fit the stack of a PMOS diode, a follower and a Vgs under 1.62 V and settled in a state with the follower in triode. A composite with a resistor across the beta multiplier's diode was held up by its start-up branch at every size tried. The reference is now a Vgs/R loop of low-Vt devices (W/L 20/1 with 6.9 kohm), whose current times a high_po load spreads 1.10 to 1 over those six conditions, with its current spread 1.32 to 1 over the three corners.

## Weighting branch ratios

The dnl bench without mismatch gave 0.285 LSB at tt on the schematic (signoff sim, dnl, tt, no samples), with errors that repeated every 16 states and jumped at the carries of m. A DC run of ref_weighting with both DACs, their tails held at 0.73 to 1.25 V, showed the DAC groups binary to 0.2 %, but the realised r(c) off its law by up to 3.8 %. The weighting branches had been sized by W at L = 0.5 um, while each finger carries about 1.9 uA more than W alone predicts, so the 0.5 um branches of bit 0 and of bits 0 and 1 carried 1.77 to 1.79 times their share per um. That narrow-width share moves by about 10 % over the corners, so a W correction fitted at tt left 0.10 LSB at slow_cold. Every weighting mirror, the weight_bias diode included, is now built of 0.75 um fingers. Whole fingers set the ratios, and a longer L gives a fraction of a finger, because the current ratio between lengths holds within 0.5 % over the corners. dnl without mismatch then gave 0.020 LSB at tt and 0.028 LSB at fast_hot, and the worst of 20 mismatch samples at tt was 0.098 LSB. At slow_cold the frozen run still missed a divider step, with or without this change, and an estimate from the two states that stepped gave 0.031 LSB.

## Tolerance of the frozen dnl run

The frozen dnl transient ran with trtol = 100. In the first CI run two of three slow_cold samples that failed with it passed with the default, so the tolerance decided the outcome. Runs without mismatch gave the same figure with both settings (0.0202 LSB at tt and 0.0279 LSB at fast_hot, signoff sim, dnl), but the hardest case, slow_cold, gave no figure with either, so the comparison on it could not be made and the frozen run keeps the default trtol. It costs about 37 s of CPU per run against 21 s.

## Test-mode stepping at slow_cold

The first cut's test pair compared step with a resistive reference at 0.67 vdd, so its clock was asymmetric (-0.37 V against +0.58 V at slow_cold), each edge kicked the reference by about 150 mV, and with step high in functional mode a test device hung the idle test tail on a clock line, which gave 1.5 deg of quadrature skew at tt. The dnl frozen run at slow_cold failed 13 of 20 mismatch samples. Three of those samples (1, 2 and 11) read all 256 states once the run's trtol = 100 was removed, so the tolerance decided those failures, and a steps bench at the default tolerance missed no state on the first-cut buffer. The test pair is now driven from a resistor-loaded predriver (five units of the buffer's bias into 4.3 kohm high_po loads) whose inputs are step and its complement, each gated by tm. A tm-switched header and clamps hold both test gates at 0 V in functional mode. The test clock is then symmetric within 1 mV at every corner (0.41 V at slow_cold), the test tail keeps at least 80 % of its current through an edge at slow_cold, and the quadrature skew is the same with tck high and low (0.017 deg at tt). The steps bench, with every code change on a step edge and each state held 30 ns, misses no state at any corner or in 20 slow_cold samples, and dnl at slow_cold reads all 20 samples.

## Adder common mode over the states

The adder's output common mode moved by 45 mV over the states at tt and 47 mV at fast_hot (signoff sim, states, DAC and adder extracted), against the 30 mV of the plan. The load current is 31/8 of ref_i + ref_q, and with cQ = 15 - cI the sum r(cI) + r(cQ) falls as the square of the magnitude folded about 7.5, so the current missing from a state is exactly 2d (v^2 + v) weighting units, where d is the law's square coefficient and v = mag[2:0] xor mag3. The earlier complement held the load current at its all-on value, 16 % above the mean, and failed the test-mode prediction at fast_hot. ref_weighting now adds only the missing current, from six switched mirror branches of the weighting fingers and a small keep-alive branch, mirrored 31 to 8 into the dump node, whose current the adder returns equally to both loads. The load current then stays at its value near 45 deg and its mean rises by about 3 %. The movement fell to 6.3, 9.4 and 5.3 mV at tt, slow_cold and fast_hot, and the test-mode prediction error at fast_hot went from 0.56 to 0.67 deg.

## Sequencer flops never cleared in the circuit simulation

The first run of the steps bench through the sequencer failed at tt because the sequencer's code outputs sat at the bridges' undefined level, vdd/2, from the rise of tm until the first tck edge (signoff sim, steps, tt). ngspice hands the pins' start levels to Icarus with no event, so a deck that starts with tm low never gives the flops the falling edge of their asynchronous clear, and a flop that was never cleared stays unknown. The same run with the first RTL left step unknown in functional mode, which would have put vdd/2 on the LO buffer's step input in every states run. The RTL now gates step with tm and holds its state clear until the release has passed both flops, and the circuit simulation loads the RTL through a wrapper that holds the clear for the first picosecond. The logic bench's reset test also powers one copy up with tm low and no edge, and counts 0 unknown outputs.

## A co-simulated deck runs one analysis

bias_start runs an operating point and then a transient in one ngspice session. With the sequencer in the top level, its second analysis stopped with "This VVP simulation has already run and can not be reused", because the Icarus run inside d_cosim cannot be restarted. bias_start judges the master reference alone, so it now instantiates the blocks below the sequencer (walkphase_core) with code and step held low, as the frozen-state solves of states and dnl do. Every deck that runs the whole top level runs one transient.

## Static states through the co-simulated sequencer

With the states bench running the whole top level, the adder's output common mode moved by 11.7 mV over the states at tt instead of 5.9 mV, and each state's phase differed by up to 0.074 deg from the earlier run (signoff sim, states, tt, DAC and adder extracted). d_cosim gives its outputs as 0 until the transient starts, so every state's operating point was solved at code 0 and the code stepped at the start of the transient. The adder's common mode settles with a time constant of about 4 ns, and 5 ns after the step it was still 2.7 mV short in state 5. The static states are a property of the blocks, so the states bench now drives the blocks below the sequencer with the code held from the operating point on, as its frozen-state solves already did. settling and startup still run the whole top level with the sequencer passing the code pins through.

## Model refused a circuit with unequal I and Q weights

With the planted fault weighting_bit2_sized_as_bit3, the first model stopped the states bench with "I and Q paths ran at tails ... A" (signoff sim, states, tt, on a copy with the patch applied). The model took one set of tail levels for the gains of both adder paths and refused a circuit whose I and Q DACs gave different currents at the codes of its gain runs, which is exactly the circuit that a weighting fault makes. Each path now keeps its own tail levels, and the model refuses only levels out of order. With the fault the model's RMS phase error rose from 0.619 deg to 1.569 deg and the transistors' from 0.490 deg to 1.362 deg.

## Divider undecided after the rise of tm at slow_cold

The first CI run with the sequencer failed divider_steps at slow_cold: 3 edges missed in the nominal run and 1 to 5 in each of the 20 mismatch samples (CI run of 0948854). Every miss was in the part of the steps bench that goes through the sequencer, and every later edge advanced exactly one state. When tm rises, the LO pair of the LO buffer hands the clock to the test pair, and at slow_cold the divider then sits near its balanced point, for example I at -0.013 V and Q at -0.236 V 28 ns later, with I and Q still drifting at the second release edge. The first step edge then starts from an undecided state. Running the LO through the rise of tm, rather than holding it at rest, gave the same readings (signoff sim, steps, slow_cold), so the collapse comes from the handover and not from a divider that had already stopped. The part of the bench that starts in test mode from a seeded whole state held it at 0.478 V and missed nothing. A probe of the nominal slow_cold run with the clock nets saved shows why. With tm low and the LO at rest the divider's clock is balanced and the divider runs free, and after tm rises the test pair's clock differential builds up only slowly: 0.005 V 1 ns after the rise, -0.089 V after 18 ns and -0.174 V after 37 ns, against about 0.41 V in a static test state. Until it is built up the divider keeps running free, so it has no whole state to freeze in, while by the first step edge, 88 ns after the rise, the clock is strong enough for every later edge. The moves through the sequencer are now a row of their own, sequencer_steps, which is listed in signoff/pending with this miss, and divider_steps keeps the direct stepping that it judged before. A second probe of the same run, to 100 ns with the LO buffer's bias nets saved, places the delay in the test bias. tm switches the reference diode's current from bias_lo to bias_test, the gate node of the test tail (W = 192 um) and of the predriver's tail, through a switch of W = 2 um. bias_test reached 0.68 V 8 ns after the rise and was still creeping at 0.80 V 87 ns after it, and the predriver's output (test_p - test_n) followed it from -0.04 V at 8 ns to -0.46 V at 87 ns. A mend would keep the test bias node at its level in functional mode and switch the tails by their sources or drains instead, so that the rise of tm only steers currents that already flow.

The fix gives the LO buffer one tail, whose gate stays on the reference diode in both modes, and steers its current by two drain switches (W = 40 um each, gates tmb and tm) into the LO pair or the test pair. The predriver's tail keeps its gate on the same node and is switched off by a drain switch, so functional mode draws no more current than before. The sequence bench now times the test clock from the rise of tm and the return to the functional level from its fall. In signoff sim of the sequence bench on e8006ad, the test clock settled within 10 % of its level 2.3, 1.9 and 2.8 ns after the rise of tm at tt, slow_cold and fast_hot, and the clock was back 2.8, 0.6 and 3.9 ns after its fall. Through the sequencer no move was missed at any corner, nor in 20 mismatch samples at slow_cold. With tm low, state 5 at tt gave the same phase within 0.0001 deg with step high and low (one run of each outside signoff).

## Largest time step of the startup and settling runs

The startup and settling decks held ngspice's largest step to 5 ps, and together they took about 40 of CI's CPU-minutes. At slow_cold, the hardest case of both, a 10 ps largest step gave the same figures: ready_ns 126.87 with either step, with the same 406 of 961 sliding fits outside the band and a drift of 0.014 % over the last 100 ns, and a settling residual of 0.0189 deg with either step (signoff sim of both decks side by side in a configuration outside the project, on 2ba2fb1 with the DAC, the adder and the driver extracted). The absolute phase of each settling segment moved by up to 0.16 deg, which the residual does not see because it compares each segment with its own final phase. Startup then took 253 s instead of 372 s and settling 27,807 time points instead of 44,997. Both decks now use 10 ps.

## Quadrature skew with mismatch set by load resistors

The dnl bench's 20 samples gave a quadrature skew of up to 0.74, 0.75 and 1.41 deg at tt, slow_cold and fast_hot (CI run of 59e53b9), against 0.75 deg. A split at fast_hot (`make skew-split`, 20 seeds, the mismatch of one block kept and the other's set to nominal) gave 1.62 deg worst and 0.56 deg sigma with the LO buffer's mismatch alone, and 0.88 deg worst and 0.47 deg sigma with the divider's alone. A sensitivity run moved one device of each pair by 5 mV: the LO pair and the four clock pairs gave 0.17 to 0.20 deg sigma each, the hold and track pairs and the tails 0.02 to 0.06 deg. The rest, about 0.47 deg in the LO buffer and 0.37 deg in the divider, came from the load resistors, whose head term at W = 3 um gives several percent of mismatch. Larger clock and LO pairs (W 28 L 0.21) were tried first and made tt and slow_cold worse (0.91 and 0.87 deg), because they load the clock lines and slow the edges, so they were not kept. The fix widens the loads at the same resistance: the LO buffer's XR7 and XR8 from W 3 L 1.14 to W 12 L 8.3 (259.7 ohm either way at tt) and the divider's four loads from W 3 L 1.6 to W 6 L 4.44 (309.5 and 309.7 ohm), which adds about 10 fF of resistor body to each clock line and about 3 fF to each divider output and costs no current. On the schematics the worst of 20 samples then fell to 0.47, 0.59 and 0.60 deg at tt, slow_cold and fast_hot, with phase_dnl at most 0.136 LSB (signoff sim, dnl, all three corners, on a clone of 2ba2fb1 with the two resistor changes).

## Clock coupling in the first divider layout

The first drawn divider gave 0.34 to 0.48 deg of skew extracted against at most 0.0013 deg on the schematic, over its own 0.2 deg row. With the clock coupling capacitors removed from a copy of the tt netlist the skew fell to 0.015 deg. A clock track ran beside an output track (5 fF), and the clk_n riser ran beside the ibias riser (3 fF against 0.5 fF on clk_p). The layout now puts the vdd track between the outputs and the clocks, moves ibias beside vss, adds a vss shield on the mirror axis and puts a supply riser beside every signal riser. The extracted skew became 0.065, 0.024 and 0.043 deg at tt, slow_cold and fast_hot (signoff run of the divider configuration on 8f592a3).

## Merged and unmerged extractions

Magic writes every finger as its own device and renames every device. The dnl bench reads two delvto values by their schematic names to check that its reset drew no new mismatch, so an unmerged extraction of the divider stops it with "no such device". The merge keeps each schematic device's name. Without mismatch, dnl at tt gave 0.1088 deg of skew and 0.0232 LSB on the merged netlist against 0.1412 deg and 0.0238 LSB on the unmerged one (runs outside signoff on 8f592a3, the unmerged one with the name check left out). The figures differ because the kit's delvto carries narrow-width terms in the device's w, which is a finger's width in the unmerged netlist and the total width in the schematic and in the merged one. The merged netlist follows the schematic's convention, and the difference of 0.03 deg is recorded, not removed. With mismatch the two netlists draw differently, one draw per finger against one per device, so a sample cannot give the same figures on both. State 5 at tt took 16.1 s of ngspice time merged and 41.2 s unmerged, with the same phase within 0.004 deg.

## Quadrature skew with mismatch on the extracted cells

With the LO buffer and the divider extracted, the worst of 20 samples was 0.97, 1.01 and 1.12 deg at tt, slow_cold and fast_hot (CI run of 8f592a3), against 0.47, 0.59 and 0.60 deg on their schematics with the same sizes. The sensitivity run of `make skew-split` at tt, on both netlists (runs outside CI on 8afa3a6), showed why: the hold and track pairs gave the same skew per offset on both, but the LO pair gave 0.21 deg sigma extracted against 0.12 on the schematic, and each of the divider's clock pairs 0.24 against 0.14. The extracted clock lines carried about 45 fF of wiring in the LO buffer and 75 fF in the divider, 22 fF of it between clk_p and clk_n, which counts twice against a differential edge, so the clock edge was slower than on the schematic and each offset of the clock path moved it further. This was the third attempt on the row, after the larger pairs and the wider loads above. Its steps, each measured by the same sensitivity run at tt (sigma of the LO pair, sigma of one clock pair):
- The divider's clock tracks now end at the last clock device rather than at the row's end, and clk_p lies 2 um from clk_n: 50 fF per line with 5 fF between them, and 0.186 and 0.210 deg.
- Smaller clock pairs (W 12) gave 0.195 and 0.322 deg and were not kept: the offset grew faster than the load fell.
- Clock pairs of W 32 at L 0.15 (four fingers of 8 um): 0.198 and 0.147 deg.
- With them, an LO pair of W 32 and the LO buffer's tail raised from 2.4 to 3.2 mA at the same swing (loads W 12 L 6.3, about 205 ohm, and the common resistor W 8 L 1.14, about 98 ohm): 0.118 and 0.116 deg. This is the change kept. It costs about 1.3 mW at tt (43.2 mW in the states run at tt).
The LO pair is drawn with eight fingers of 4 um, because the first drawing with four fingers of 8 um failed the via1 enclosure rules of its drawn bands. Over 20 samples the worst skew is now 0.757, 0.896 and 0.783 deg at tt, slow_cold and fast_hot, with one sample over 0.75 deg at each corner (sample 15 every time), and phase_dnl at most 0.139 LSB (signoff sim, dnl, 20 samples at each corner, on 8afa3a6 with this change). The row stays unmet and listed, with these as its best figures.

## The model's 16-state pattern after the clock path change

With the clock path of the third skew attempt, model_state_difference_deg rose from 0.2967 to 0.3287 deg at slow_cold (signoff sim, states, slow_cold, on 8afa3a6 with the change) and from 0.17 to 0.2066 deg at tt, over its 0.3 deg limit at slow_cold. A run with the LO buffer's tail kept at 2.4 mA and only the pairs and the divider's tracks changed gave 0.316 deg, so the rise does not come from the current alone. The transistors' RMS phase error fell, from 0.18 to 0.1698 deg at slow_cold. A fit of the difference over the 64 states of that run (a script outside the project, reading the run's block runs and states) shows where the model departs: the component that turns four times over the 64 states (the -4 phi term of the driver's and adder's harmonic blend) is 0.458 deg in the model against 0.141 deg in the transistors, and the one that turns eight times is 0.324 deg against 0.034 deg. The model's driver term, measured with one path alone and with both at 45 deg, moves the phase by 0.79 deg between the two (-3.27 and -4.07 deg), and this was first taken for the fault.

The adder's sum nodes, which the states runs save, split the transistors' phase into adder and driver at every state. At slow_cold the driver's phase from sum to output went from -3.32 deg at state 0 to -4.01 deg at state 8, as the block runs measured, and the old driver term matched the whole circuit within 0.057 deg RMS. The departure was in the adder's sum, 0.365 deg RMS from the transistors, for two reasons. Its gain table had three tail levels (32, 483 and 648 uA at slow_cold) joined by straight lines, while the gain's phase changes sharply at low current (44.5 deg at 32 uA, 51.8 at 96 uA, 53.0 at 159 uA and less than 2 deg over the rest, in single-path runs outside signoff with the run's start-up file), so the line spread the low-current lag up to 483 uA. And its harmonic blend took both paths on near an axis as exactly the sum of each alone, where the runs give 0.9958, 0.9965 and 0.9907 at tt, slow_cold and fast_hot. Three tries did not mend it: the extra gain level with the blend's axis end kept at 1 (fast_hot went from 0.080 to 0.246 deg, two errors had cancelled there), a blend linear in the smaller path's share (0.534 deg at fast_hot), and denser gain tables with the old blend (0.199 deg at slow_cold). The model now runs each adder path also at code 2 (I) and code 13 (Q), and both paths at code 0, whose ratio to the sum of each alone is the blend's axis end (compression_axis, solved with the 45 deg end by model.solve_blend). The state-by-state difference became 0.110, 0.113 and 0.099 deg at tt, slow_cold and fast_hot, with the model's agreement 0.045, 0.012 and 0.062 deg and the EVM -30.88, -30.91 and -30.83 dB (signoff sim, states, at each corner, before the power-down change, which left the transistors' figures of the tt run unchanged).

## The states bench's cost

CI's ngspice time was 156 CPU-minutes against a budget of 150, and the states bench took 64 of them. Of the 17 s that one state took at tt, 7 s went to loading and expanding the netlist (ngspice's rusage). The bench now runs eight codes in one ngspice session, each code from its own operating point; eight codes at tt gave the same amplitude, phase, power and common mode to six digits as eight decks of their own, in 86 against 117 CPU-seconds (runs outside signoff on 8afa3a6, made without the start-up file that signoff gives ngspice, so their figures differ from signoff's, by 13 mV of amplitude on state 0). The state runs' largest step went from 5 ps to 10 ps: at tt, on eight states (runs outside signoff with signoff's start-up file), every phase moved by 0.28 deg with a spread of 0.004 deg between states, which the figures remove with the common offset. A whole states run at slow_cold gave the same RMS phase error (0.1698 deg), power and model agreement, an amplitude spread of 0.1594 against 0.1616 dB, a smallest carrier of 265.88 against 265.98 mV, a test-mode prediction of 0.9611 against 0.9562 deg and a state-by-state model difference of 0.3277 against 0.3287 deg, in 650 against 949 CPU-seconds (signoff sim, states, slow_cold, both steps, on 8afa3a6 with the skew change).

## Plot footnotes that missed the merged extractions

doc/plots.py read which blocks a run simulated extracted from signoff's cells.spice, whose block lines it matched as "extracted by" and one word. The merged netlists are marked "extracted by the project", so the first plots drawn from the CI run of 64e5b0c said "every block from schematic" while five cells were extracted. The pattern now takes the extractor's name in several words, and the plots were drawn again.

## Power-down current of the decoder and the LO buffer

The first power-down cut stopped the master reference, held every mirror gate at its rail and put a switch at the foot of the LO buffer's centre-tap divider and of the adder's bias ladder. It drew 13.2 uA through vss at fast_hot with tm low (signoff sim, bias_start, fast_hot, 1 us into power-down), against 10 uA. A run with each block's ground in a sense source of its own put 13.0 uA in ref_weighting, whose decoder is static CMOS of 0.15 um devices, and a short PMOS at Vgs = 0 leaks about 0.1 uA/um at fast_hot. A high-Vt PMOS header (M320, W 20 um), off in power-down, now feeds the decoder. The same run then gave 0.67 uA with tm low and 1.06 uA with tm high. In the LO buffer alone, the foot switch left 2.35 uA at fast_hot (tm low), from the follower XM1 and the test predriver's header XM28 at Vgs = 0 and the pd inverter's PMOS (scratch decks of the buffer alone). A switch at the follower's drain (XM34) and at the clamps' sources (XM35), and L = 0.35 um on the inverter's PMOS, brought it to 0.12 uA, and 0.40 uA with tm high. The foot switch itself (W 40 um, about 22 ohm) first raised vg by 1.2 mV at tt and 1.8 mV at fast_hot, so XR5 was shortened by 0.07 um to give it back, and a follower switch of W 40 um raised ct by 1.7 mV at fast_hot, so it is W 80 um (0.8 mV).

## Power-down current read too early

The first benches read the power-down current 15 to 25 ns after the rise of pd. The current was still falling there as 1/t (219 uA at tt 15 ns in, in the sequence bench), for two reasons: the board's 20 pF LO capacitors charge to vdd through the centre tap's pull-up with a time constant near 0.5 us, and floating nodes such as the tail drains creep up through sub-threshold conduction and return their charging current through vss. The rows now read the current returning through vss over 100 ns after 1 us in power-down, in bias_start, with a static supply and the LO at rest. The LO buffer's own configuration reads its power-down current with the LO running, because the LO reaches no other block.

## Release from power-down at slow_cold

The first startup deck with a power-down ran to 650 ns, 200 ns after the fall of pd, and required the carrier to stay in its band over the last 50 ns. At slow_cold the carrier stayed near zero for about 110 ns after the release and entered the band about 160 ns after it, 45 ns before the end, so the bench failed (signoff sim, startup, slow_cold, on the tree of e87ecd1 before the change). The time is set by the master reference's start through its start-up pull-up (43 ns to 90 % at slow_cold in bias_start) and by the mirror current charging the driver's 5.6 pF of tail gate. The run now ends at 700 ns, and the release read 155 ns at slow_cold against the 500 ns limit.

## LO buffer's power-down current with the LO running

The LO buffer's own power-down bench first read -0.056 and -0.067 uA at tt and slow_cold with tm low (CI run of e87ecd1), a mean of displacement currents of about 1 mA over 32 LO cycles at ngspice's default tolerances, and the row, a lone maximum, passed them. With reltol = 1e-5 and abstol = 1e-15 the readings were -0.017 and -0.0002 uA with tm low, against 0.002 and 0.0005 uA for the whole circuit with the LO at rest, and the rows now fail any reading below -0.1 uA.

## Test-mode compression, first attempt

The states bench prints the sin 4 theta term of the test-mode prediction error. Before any change it read -0.247, -0.844 and -0.089 deg at tt, slow_cold and fast_hot (signoff sim, states, on c2ed0fe, extracted layouts but ref_weighting). Frozen-state runs outside signoff with the adder's test-mode shunt varied, and with the adder's output read beside the driver's, split the slow_cold term three ways: -0.35 deg from the shunt's transmission gate, whose PMOS carries most of the current with its source moving with the signal, so its Ron falls as the level grows; -0.37 deg from the driver, which goes as 12 A^2 with the frozen level A in volts; and -0.13 deg from the RF side, the sin 4 theta part of the RF phase error itself (-0.02 and +0.16 deg at tt and fast_hot), which DC readings cannot see. A larger divider swing at the quads (ideal sources at 0.49 and 0.9 V) changed nothing, so the quads switch fully in the frozen states. The first attempt halved the shunt resistors (W 12 um) and made the gate four times wider (PMOS 320 um, NMOS 60 um), which brought the frozen levels from 51 to 26 % of the driver's range at slow_cold. Its switch capacitance loaded the adder's outputs in functional mode: the RMS phase error rose to 0.26, 0.37 and 0.19 deg, the smallest carrier fell to 210 mV at slow_cold, and the sin 4 theta term grew to -0.40, -0.58 and -0.33 deg, because the sin 4 theta part of the RF error follows the poles at the adder's and the divider's outputs (signoff sim, states, three corners, on the tree of c2ed0fe with the change). The change was taken back. Since the RF part is +0.13 deg at slow_cold, only a DC path that expands rather than compresses could meet 0.1 deg there, and the row is listed in signoff/pending.

## Test-mode compression, second and third attempts

Both attempts scale every frozen level in test mode from ref_weighting: the NMOS that feeds weight_bias (W/L 20/1) was split into 5/1 always on and 15/1 whose gate tm pulls to vss, so tm high turns off three quarters of the weighting current and every DAC reference with it. The second attempt also removed the adder's test-mode shunt and its tm inverter. The frozen level fell from 0.51 to 0.375 of the driver's range at slow_cold, and the sin 4 theta term read +0.016, -0.210 and +0.169 deg at tt, slow_cold and fast_hot, but without the shunt's switch on the adder's outputs the RMS phase error rose to 0.362 and 0.447 deg at tt and fast_hot, over the project's 0.3 deg row. The third attempt put the shunt back at a third of its conductance (its resistors W 2 instead of 6), where a DC sweep of the adder alone put the shunt's cubic term near zero. The RMS phase error came back (0.155, 0.167 and 0.227 deg), the frozen levels became nearly equal over the corners (0.158 to 0.172 of range), and the term read -0.207, -0.411 and -0.049 deg. The third attempt differs from the second by -0.20 to -0.22 deg at every corner, which goes with the shunt switch's capacitance on the RF side rather than with DC compression, so most of the term at tt and slow_cold is the RF part. Scaling the current also moves the realised law: a DC run of ref_weighting's schematic alone put r(c) at a quarter of the current 1.2 to 1.5 % RMS from r(c) at full current, about -0.045 deg of the term at slow_cold, so the test mode would read a law that the functional mode does not use. All these runs were signoff sim of states, sequence and settling with every leaf from its layout, on the branch commits 49d64b9 and d5eddff, whose ref_weighting did not yet have the off-branch steering, so their settling refused the step from code 7 to 8 as the CI run of edfa1c2 did. Neither attempt was taken: the second breaks the 0.3 deg row, and the third leaves the row missed at slow_cold by four times its limit while it cuts the levels that the tester reads to a third and reads a law shifted from the functional one. The row stays listed.

## The divider's output pole

The RMS phase error at tt fell from 0.49 to 0.14 deg when the divider was first simulated from its layout (R43). States runs at tt with the extracted divider's capacitors removed by groups (each moved between vdd and vss in a private copy, because signoff refuses an extraction with less than half of Magic's capacitance) gave 0.403 deg with all 681 fF removed and 0.415 deg with only the 275 fF on the four outputs removed, while the clock lines, tails and latch nodes together left it at 0.13 to 0.15 deg (signoff sim, states, tt, on a5ad676). The outputs' capacitance forms a pole with the 300 ohm loads that softens the edges switching the adder's quads, and about half of it was the coupling across each output pair (29 fF). The pole is now set in part by four drawn MIMs of 2 by 2 um, crossed over each pair (about 19 of the 40 fF across each pair), and the output tracks are 1.2 um apart. The first placement of the MIMs failed DRC (capm.11 in Magic, capm.2b_a in KLayout) until their taps were moved 1.8 um clear of the plates. A MIM resized in the schematic alone failed LVS, so the recorded run takes the kit's low and high MIM values as an ideal capacitor beside each drawn MIM. With the outputs' capacitance at twice its value the RMS phase error at tt is 0.399 deg, over the 0.3 deg goal (make divider-waveform, tt, on f606f77).

## The decoder through the flow

The decoder's truth table was read from the transistor decoder at tt over every code with tm and pd (one operating point each, a deck outside signoff). Every output matched the table of code and phase with pd low, and tm changed none, so it is no port of the new decoder. With pd high the outputs did not fall to 0 V as expected: the high-Vt header's leakage held the decoder's supply at 1.1 V. The RTL clears every output while pd is high. The first routed decoder (stock flow, no port buffers) missed 1 ns from every input to every output at ss_n40C_1v60 by 1.67 ns, with or4_1 and nor3 cells of 0.7 to 1.4 ns and buffer trees on pd and code4. With the decode mapped to two-input gates it missed by 0.50 ns, but timing repair had brought it to 107 cells and 1,500 transistors, against 221 transistors in the decoder it replaced, which would have doubled the time of every bench. The flow's buffer removal also joined i_d0 to i_d3 with the Q branch selects and q_d0 to q_d3 with the I selects, which carry the same logic, as assign lines in the routed netlist. The branch selects were then dropped from the decoder, and ref_weighting takes them from the dump controls in the top level. The decode is now mapped for area to NAND2 gates and inverters of drive 1 and 2, with the flow's floorplan resizing held to the dont-use list (it ignored the list until the list was set in a pre-floorplan hook), no timing-driven placement (which kept 15 buffers) and no repair after placement. NOR2 cells could not drive the 87 fF of the largest dump control at ss_n40C_1v60, and XOR cells of drive 2 cost 51 transistors, so both are banned. The decoder is 91 cells and 384 transistors and misses the 1 ns by 1.13 ns (flow bench, on cf5bf3b), which is listed. The flow's GDS puts its pins on the pin layer away from the routed metal, so Magic found every port unconnected until a short script copied each pin shape onto its drawn metal.

## The decoder's 1 ns budget, third attempt

Synthesis shared one XOR between the two polarities of the code magnitude, with an inverter after it, even with both nets kept, and that XOR drove four inputs in 0.96 to 1.08 ns at ss_n40C_1v60. ABC's upsizing also added nand2_2 cells, which took one try to 406 transistors against the decoder_transistors row's 400. The decoder now puts one two-input NAND of a sign or power-down term and a code bit, and an inverter, before every output, and a pre-floorplan hook gives each code polarity an XOR gate of its own from the pins, sets every cell back to drive 1 and then sizes the output drivers by their loads (inv_4 on the d2 and d3 controls and on the pd inverter). It is 82 cells and 388 transistors and misses the budget by 0.673 ns, from code3 through an xnor2_1 (0.76 ns), a nand2_1 (0.39 ns) and an inv_4 into the 87 fF of i_d3 (0.52 ns), with hold met at ff_n40C_1v95 (flow bench on eee926e, three flow builds). An XOR at this corner takes 0.49 ns even at a fanout of one, and an inv_4 rising into 87 fF 0.51 ns, so every XOR, NAND and inverter path lands near 1.3 to 1.7 ns. A timing model of the kit's Liberty with estimated wire loads, outside the flow, reached -0.09 ns only with NAND minterms of about 756 transistors, so the row stays listed after its three attempts.

## ref_weighting drawn

Magic's transistor generator builds the gate from half the length on the 5 nm grid, so gate lengths of 0.565 and 0.625 um came out as 0.57 and 0.63 um. Those fingers are drawn 5 nm short and the gate widened by 5 nm on the drain side. Contact squares at half-grid edges were rounded to 5 nm under size, got no cut in the GDS and left nine finger drains floating in LVS; centring them on the grid then broke via1's metal enclosure (met2.5, via.5a). Every half-grid value is now rounded up the same way. The first drawing had the diode XM206 twice and the wrong nets on one device, which LVS caught. Each weighting finger is a device of its own, and the extraction with each finger as its own device realised r(c) 0.044, 0.218 and 0.246 % RMS away from the schematic at tt, slow_cold and fast_hot, against 0.1 %, while the merged extraction gave 0.044, 0.043 and 0.048 % (signoff run signoff/ref_weighting.toml on the ref_weighting branch's daa1799). The kit's model gives 54 fingers of one device each 2.6 % more current than one device of nf 54 at fast_hot, through its narrow-width terms, which see the finger's width only when the finger is a device of its own. The schematic draws each mirror with nf, and so does every bench, so the block's row compares the merged extraction, as the main configuration simulates it. Which of the two silicon follows was not settled.

## The divider's output pole, sized

The half-and-twice run of the outputs' capacitance (the extracted wiring and the estimated loads scaled, the MIMs held, as a routing change would move them) missed 0.3 deg on the circuit with the first MIMs at slow_cold twice (0.564 deg) and fast_hot half (0.313 deg), and its slow_cold nominal had risen from 0.17 to 0.249 deg (make divider-waveform, on 42ae659). The best pole is lower at slow_cold and higher at fast_hot than at tt, and the MIMs follow the capacitance corner, high at slow_cold and low at fast_hot, which is the wrong way at both. A quadratic fit of the error against the scaled capacitance at each corner puts every corner within 0.3 deg only if the wiring and the estimated loads fall to 0.3 to 0.4 of their present share of the pole. The first attempt cut the outputs' wiring by a quarter (the tail beyond the right load, each pair's tracks ending at its last landing, risers from track to track, 276.7 to 200.3 fF on the outputs) and held tt at 0.148, 0.244 and 0.263 deg, but gave 0.425 deg at slow_cold twice and 0.354 deg at fast_hot half (on 46f2523). Its q tracks were first 3.2 um longer than its i tracks, which raised the divider's own skew to 0.13 deg until every output track started beyond the farthest riser (0.03 deg). The second attempt lowered the loads to about 190 ohm on a 3.2 mA tail so that MIMs of 4 by 4 um would carry the pole. At fast_hot the hold latch lost its loop gain and the divider neither held a frozen state nor divided (on 49027b1), so it was taken back. The first attempt is kept, and no size was found that meets the run at every corner. A pole that tracks the corners, set by a resistor rather than a fixed capacitor, was not tried. The third attempt put a high_po resistor in series with each MIM, so that the resistance, high at slow_cold and low at fast_hot, would hide the MIM where less filtering is wanted and show it where more is wanted (a resistor in the signal path would move the pole the wrong way). It was tried in private copies of the extracted divider and of its schematic before drawing, with the MIM at 3 by 3 um. With 2.0 kohm the run gave 0.553 deg at slow_cold twice and 0.214 deg at fast_hot half, and with 6.0 kohm 0.436 and 0.252 deg, with tt nominal up from 0.148 to 0.184 deg (make divider-waveform's single conditions, on c2aa556 with the bench of d218f9e). The res corner is +-12.5 %, which the temperature coefficient cuts to about +8.5 % at slow_cold and -9 % at fast_hot, so a resistor of this kind moves the pole by far less than the 50 fF of effective output capacitance between slow_cold and fast_hot needs, while about 130 fF of wiring and devices on each output does not track at all. Neither candidate was drawn, and the divider is unchanged. The same runs found that the recorded bench had left the decoder out of its cells since the decoder became logic, so every run stopped on an unknown subcircuit; it now lists the decoder.

## Restart of the master reference from power-down, drawn

The first CI run with ref_weighting drawn (on 363dee5) missed power_down_restart: after the 30 ns power-down of the sequence bench the divider read 0 V on I and Q for every edge up to 180 ns after the release at slow_cold, in the nominal run and in all 20 mismatch samples, and one edge was missed at tt. The test clock's return after the fall of tm took 21.7 ns at slow_cold against 1.3 ns before. bias_start showed why: the start node, now 68 fF of drawn wiring, charged through the start-up pull-up M199 (W/L 0.42/20, about 0.6 uA at slow_cold) at about 4.5 V/us, so the reference started 200 to 250 ns after the fall of pd. M199 is now W/L 0.42/4. The reference then started within 75 ns of the release at slow_cold, the restart missed no edge at tt and slow_cold, and the test clock returned in 1.33 ns (signoff sim, bias_start and sequence, on the tree of 363dee5 with the change).

## ref_weighting's extraction in the benches

The CI run of edfa1c2, with ref_weighting simulated from its merged extraction in every bench, failed twice. The settling bench refused the step from code 32 to 7 at every corner, whose phase still moved by 0.36 deg at tt over the last 5 ns of its 15 ns segment. The same bench with ref_weighting's schematic and the decoder extracted gave 0.026 deg at tt (signoff sim, settling, on the tree of edfa1c2). The extraction carries 876 fF of wiring on weight_bias, the gate node of every weighting branch, and which parasitic slows the step was not found, so the main configuration simulates ref_weighting's schematic again and the item is listed. The states bench at fast_hot also stopped in one of the model's adder runs (adder3) at 94 fs with "timestep too small", blamed on node code4, which is a static pin behind 100 ohm. The same deck ran with ngspice's default solver and with gmin 1e-15, so the model's adder runs no longer use KLU.

The settling deck of the refused run was then run to 110 ns outside signoff (tt, with the start-up file that signoff writes) with ref_weighting's internal nodes saved, once with its extraction and once with its schematic. A branch that its select turns off is left with a floating drain, which the branch's own mirror current (1.9 to 44 uA) charges up to vdd. On the schematic that drain holds a few fF and reaches vdd within 3 ns. In the drawn array each branch drain runs on a channel track beside the others and carries 19 to 69 fF, most of it coupling to the neighbouring branch drains, so it was still rising 15 ns after the step, and weight_bias, which sets every branch, moved with it. With weight_bias's coupling capacitance removed from a copy of the extraction the phase still drifted by 0.7 deg over the same 10 ns, so the wiring on weight_bias was not the cause. Pulling each off branch to vss through an NMOS moved the fault to the turn-on, when the drain had to climb back from 0 V through the switch from the DAC's reference node, and the phase drifted by 6 deg. Steering each off branch by an NMOS into a diode of its own (W/L 16/1, 0.1 to 0.4 V under the reference) settled at tt, but the settling bench still refused a step at slow_cold (0.35 deg of movement over the last 5 ns, signoff sim, settling, slow_cold). There the NMOS, with its gate at 1.62 V and its source on a diode near 0.7 V, barely conducted, so the off drains rose to 1.59 V again, and with low-Vt steering the refusal moved to the turn-on: an on branch drain sits at its reference plus the switch's drop, 1.05 V at slow_cold, so a drain held at 0.7 V had to climb 0.35 V on its own 2 uA before the switch carried any current, which took 15 ns with the array's wiring. Each off branch is now steered through a PMOS of the switch's size, gated by a local inverter of its select, into a regular-Vt diode (W/L 4/1, one for each DAC and one for the common-mode complement), so an off drain sits within a few tens of mV of its on level. In a copy of the extraction at slow_cold this settled like the schematic (outside signoff, with the start-up file that signoff writes). The block passes its own configuration with the steering drawn (DRC, LVS and r(c)), and the main configuration simulates its merged extraction again. The settling bench then gave 0.032, 0.060 and 0.125 deg at tt, slow_cold and fast_hot, with every segment settled (signoff sim, settling, on 2c6334e with the main configuration's ref_weighting key).

## Test-mode levels in the states bench

In the CI run of edfa1c2 the states bench's frozen levels, one operating point and 2 ns of transient per code, took about 300 s of wall time per divider state at tt, about 40 % of the bench, because every operating point of the whole circuit needed gmin stepping. The .ic seed also holds the divider's outputs at its seed during that operating point, so the rest of the circuit was still moving 2 ns after the release. On the final netlist at slow_cold (decks outside signoff, state (+, -)) the readings of that method differed from readings after 120 ns holds by 0.27 mV RMS and 0.55 mV at most, on levels up to 167 mV, whether the LO ran or rested. The states bench now reads the levels as the dnl bench does, from one transient per divider state with the codes stepped 30 ns apart and the LO pins at rest. Its readings differ from those of 120 ns holds by 0.029 mV RMS and 0.099 mV at most, and a state takes 41 s of CPU time against 171 s. The states bench at tt then took 1,314 s of ngspice time in all (signoff sim, states, tt, on 4c7ae00).

## Crossings without the steps post's argument

The first crossings run of this work stopped each process crossing's steps deck with "usage: steps.py direct|sequencer" (make crossings, slow_cold), because the steps bench had been split into a direct and a sequencer post and crossings.py still called its post with no argument. crossings.py now gives each deck the arguments of its post, the direct one for steps, and the run was started again.

