import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.bench import transient_totals
from walkphase.dcsolve import QUADRATURE
from walkphase.rawfile import read_raw

HOLD = 30e-9
EDGE_SLIP = 0.5e-9
READ_BEFORE = 0.2e-9
FIRST_STATE = 1

# direct stepping: every step edge is one state, five edges a code
DIRECT_EDGES = 20
DIRECT_CODES = [48, 63, 0, 15, 48]
EDGES_PER_CODE = 5

# through the sequencer: rising tck edges only. The first two release the
# clear and leave the divider where it is, then each edge advances one state
# and every fourth also the code.
RELEASE_EDGES = 2
SEQUENCER_STEPS = 8
SEQUENCER_EDGES = RELEASE_EDGES + SEQUENCER_STEPS

# then pd with tm high, just after the eleventh edge and across the twelfth. Six
# edges restart the test. The first step after the release only decides the
# divider, whose state the power-down lost, and each later one advances it.
POWER_DOWN = (331e-9, 361e-9)
SWALLOWED_EDGES = 2
RESTART_STEPS = 4
RESTART_EDGES = RELEASE_EDGES + RESTART_STEPS
ALL_EDGES = SEQUENCER_EDGES + SWALLOWED_EDGES + RESTART_EDGES

CODE_BITS = [5, 4, 3, 2, 1, 0]
DIRECT_CODE_NETS = [f"v(direct_code{bit})" for bit in CODE_BITS]
SEQUENCER_CODE_NETS = [f"v(xdut.seq{bit})" for bit in CODE_BITS]
DIRECT_DIVIDER = "xdirect"
SEQUENCER_DIVIDER = "xdut.xcore"

# the test clock must build up after the rise of tm, and hand back to the LO
# pair after its fall, within one tck period of the bench
CLOCK_BAND = 0.1
COMMON_BAND = 0.01
CLOCK_NETS = ["v(xdut.xcore.clk_p)", "v(xdut.xcore.clk_n)"]

# a settled latch reads its whole swing, about 0.37 V at slow_cold with
# mismatch, and regenerates within a few ns. A reading under 0.2 V at the end
# of a 30 ns hold is therefore a latch near its balance point. It counts as
# undecided, and both edges beside it as missed.
DECIDE_LIMIT = 0.2


class BenchError(Exception):
    pass


def crossings(time, wave, vdd, rising_only=False):
    high = wave > vdd / 2
    index = np.nonzero(high[1:] != high[:-1])[0]
    if rising_only:
        index = index[high[index + 1]]
    return time[index + 1]


def check_edges(data, signal, count, vdd, rising_only=False):
    edges = crossings(data["time"], data[signal], vdd, rising_only)
    due = HOLD * np.arange(1, count + 1)
    if len(edges) != count or np.abs(edges - due).max() > EDGE_SLIP:
        raise BenchError(f"{signal} edges at {np.round(edges * 1e9, 2).tolist()} ns, "
                         f"{count} due every {HOLD * 1e9:g} ns")
    return due


def code_at(data, nets, time, vdd):
    bits = [float(np.interp(time, data["time"], data[net])) for net in nets]
    if any(min(value, vdd - value) > 0.1 * vdd for value in bits):
        raise BenchError(f"{nets[0]} and the other code nets between levels at {time * 1e9:.2f} ns")
    return sum(int(value > vdd / 2) << (5 - index) for index, value in enumerate(bits))


def divider_state(data, path, time):
    i_level = float(np.interp(time, data["time"], data[f"v({path}.i_p)"] - data[f"v({path}.i_n)"]))
    q_level = float(np.interp(time, data["time"], data[f"v({path}.q_p)"] - data[f"v({path}.q_n)"]))
    if min(abs(i_level), abs(q_level)) < DECIDE_LIMIT:
        return None, i_level, q_level
    signs = [int(np.sign(i_level)), int(np.sign(q_level))]
    state = next(index for index, row in enumerate(QUADRATURE) if list(row) == signs)
    return state, i_level, q_level


def reading_times(data, edges):
    """One reading at the end of each hold, before each edge and after the last."""
    readings = np.append(edges, edges[-1] + HOLD) - READ_BEFORE
    if data["time"][-1] < readings[-1]:
        raise BenchError(f"the run stops at {data['time'][-1] * 1e9:.2f} ns, before the last reading")
    return readings


def count_missed(label, data, path, edges, readings, codes, advances, seeded=FIRST_STATE):
    """Edges after which the divider did not move by its due advance. An advance of None is not judged."""
    states = [divider_state(data, path, time) for time in readings]
    state, i_level, q_level = states[0]
    print(f"# {label}: start in state {state} (I {i_level:+.3f} V, Q {q_level:+.3f} V), seeded {seeded}")
    missed = []
    for edge, code, advance, before, after in zip(edges, codes[1:], advances, states, states[1:]):
        if advance is None:
            verdict = ", not judged"
        else:
            moved = before[0] is not None and after[0] is not None and (after[0] - before[0]) % 4 == advance
            missed.append(not moved)
            verdict = "" if moved else " missed"
        reached = "undecided" if after[0] is None else f"state {after[0]}"
        print(f"# {label}: edge at {edge * 1e9:5.1f} ns, code {code:2d}: {reached} "
              f"(I {after[1]:+.3f} V, Q {after[2]:+.3f} V){verdict}")
    judged = [state for state, advance in zip(states, [advances[0], *advances]) if advance is not None]
    smallest = min(min(abs(level[1]), abs(level[2])) for level in judged)
    return missed, smallest


def direct(data, vdd):
    edges = check_edges(data, "v(step)", DIRECT_EDGES, vdd)
    readings = reading_times(data, edges)
    codes = [code_at(data, DIRECT_CODE_NETS, time, vdd) for time in readings]
    due = [DIRECT_CODES[index // EDGES_PER_CODE] for index in range(DIRECT_EDGES + 1)]
    if codes != due:
        raise BenchError(f"direct codes {codes} where {due} were due")
    missed, smallest = count_missed("direct", data, DIRECT_DIVIDER, edges, readings, codes, [1] * DIRECT_EDGES)
    return sum(missed), smallest


def sequencer(data, vdd, edges):
    readings = reading_times(data, edges)
    codes = [code_at(data, SEQUENCER_CODE_NETS, time, vdd) for time in readings]
    due = [max(index - RELEASE_EDGES, 0) // 4 for index in range(SEQUENCER_EDGES + 1)]
    if codes != due:
        raise BenchError(f"sequencer codes {codes} where {due} were due")
    advances = [0] * RELEASE_EDGES + [1] * SEQUENCER_STEPS
    missed, smallest = count_missed("sequencer", data, SEQUENCER_DIVIDER, edges, readings, codes, advances)
    return sum(missed), sum(missed[RELEASE_EDGES:]), smallest, edges[RELEASE_EDGES]


def restart(data, vdd, edges):
    """The test after a power-down with tm high: codes from 0 again, and one state a step."""
    readings = reading_times(data, edges)
    codes = [code_at(data, SEQUENCER_CODE_NETS, time, vdd) for time in readings]
    due = [max(index - RELEASE_EDGES, 0) // 4 for index in range(RESTART_EDGES + 1)]
    if codes != due:
        raise BenchError(f"codes after the power-down {codes} where {due} were due")
    advances = [None] * (RELEASE_EDGES + 1) + [1] * (RESTART_STEPS - 1)
    missed, smallest = count_missed("after power-down", data, SEQUENCER_DIVIDER, edges, readings, codes,
                                    advances, seeded="none")
    return sum(missed), smallest


def check_power_down(data, vdd):
    time = data["time"]
    start, stop = POWER_DOWN
    high = (time > start + 1e-9) & (time < stop - 1e-9)
    if data["v(pd)"][high].min() < 0.9 * vdd or data["v(pd)"][time < start - 1e-9].max() > 0.1 * vdd:
        raise BenchError("pd is not low before 331 ns and high to 361 ns")


def test_clock(data, vdd, first_toggle):
    """Times from the rise of tm to a settled test clock, and from its fall back to the functional level."""
    time = data["time"]
    tm_edges = crossings(time, data["v(tm)"], vdd)
    if len(tm_edges) != 2:
        raise BenchError(f"tm crosses mid-supply {len(tm_edges)} times, 2 due")
    rise, fall = tm_edges
    clock = data[CLOCK_NETS[0]] - data[CLOCK_NETS[1]]
    common = (data[CLOCK_NETS[0]] + data[CLOCK_NETS[1]]) / 2

    # step stays low until the first toggle, so the test clock is static there
    held = (time > first_toggle - 10e-9) & (time < first_toggle - 1e-9)
    level = clock[held].mean()
    # the LO pair at rest draws less than the test pair, so the fall is held to
    # the functional level from before the rise
    functional = common[time < rise - 0.1e-9].mean()
    if abs(level) < 0.1:
        raise BenchError(f"test clock of {level * 1e3:.1f} mV before the first toggle")
    window = (time > rise) & (time < first_toggle - 1e-9)
    outside = np.nonzero(np.abs(clock[window] - level) > CLOCK_BAND * abs(level))[0]
    start = (time[window][outside[-1] + 1] if len(outside) else rise) - rise

    after = time > fall
    if time[-1] < fall + HOLD:
        raise BenchError(f"the run stops {(time[-1] - fall) * 1e9:.1f} ns after the fall of tm")
    unsettled = (np.abs(clock[after]) > CLOCK_BAND * abs(level)) | \
        (np.abs(common[after] - functional) > COMMON_BAND * vdd)
    if unsettled[-1]:
        raise BenchError(f"clock at {clock[-1] * 1e3:.1f} mV, common mode {common[-1]:.3f} V at the end")
    index = np.nonzero(unsettled)[0]
    release = (time[after][index[-1] + 1] if len(index) else fall) - fall
    return start, release


def main(arguments):
    if arguments not in (["direct"], ["sequencer"]):
        raise BenchError("usage: steps.py direct|sequencer")
    part = arguments[0]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(folder / "steps.raw")
    if part == "direct":
        needed = ["time", "v(step)", *DIRECT_CODE_NETS]
        path = DIRECT_DIVIDER
    else:
        needed = ["time", "v(tck)", "v(tm)", "v(pd)", *CLOCK_NETS, *SEQUENCER_CODE_NETS]
        path = SEQUENCER_DIVIDER
    needed += [f"v({path}.{node})" for node in ["i_p", "i_n", "q_p", "q_n"]]
    for name in needed:
        if name not in data:
            raise BenchError(f"{name} missing from the raw file")

    totals = transient_totals(folder)
    if totals:
        print(f"# transient of {totals[1]} time points in {totals[0]:.1f} s")

    # the smallest reading goes with each count, so that a mismatch run shows its draw
    if part == "direct":
        missed, smallest = direct(data, vdd)
        print(f"smallest_reading_mv = {smallest * 1e3:.1f}")
        print(f"missed_states = {missed}")
    else:
        edges = check_edges(data, "v(tck)", ALL_EDGES, vdd, rising_only=True)
        missed, step_missed, smallest, first_toggle = sequencer(data, vdd, edges[:SEQUENCER_EDGES])
        start, release = test_clock(data, vdd, first_toggle)
        check_power_down(data, vdd)
        restart_missed, restart_smallest = restart(data, vdd, edges[-RESTART_EDGES:])
        print(f"restart_smallest_reading_mv = {restart_smallest * 1e3:.1f}")
        print(f"restart_missed_states = {restart_missed}")
        print(f"test_clock_start_ns = {start * 1e9:.2f}")
        print(f"test_clock_release_ns = {release * 1e9:.2f}")
        print(f"sequencer_smallest_reading_mv = {smallest * 1e3:.1f}")
        print(f"sequencer_missed_states = {missed}")
        print(f"step_missed_states = {step_missed}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"steps failed: {error}", file=sys.stderr)
        sys.exit(1)
