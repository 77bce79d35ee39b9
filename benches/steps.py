import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.bench import transient_totals
from walkphase.dcsolve import QUADRATURE
from walkphase.rawfile import read_raw

HOLD = 30e-9
EDGES = 20
EDGES_PER_CODE = 5
EDGE_SLIP = 0.5e-9
READ_BEFORE = 0.2e-9
CODES = [48, 63, 0, 15, 48]
CODE_PINS = ["code5", "code4", "code3", "code2", "code1", "code0"]
FIRST_STATE = 1

# a settled latch reads its whole swing, about 0.37 V at slow_cold with
# mismatch, and regenerates within a few ns. A reading under 0.2 V at the end
# of a 30 ns hold is therefore a latch near its balance point. It counts as
# undecided, and both edges beside it as missed.
DECIDE_LIMIT = 0.2


class BenchError(Exception):
    pass


def crossings(time, wave, vdd):
    high = wave > vdd / 2
    index = np.nonzero(high[1:] != high[:-1])[0]
    return time[index + 1]


def check_edges(data, vdd):
    edges = crossings(data["time"], data["v(tck)"], vdd)
    due = HOLD * np.arange(1, EDGES + 1)
    if len(edges) != EDGES or np.abs(edges - due).max() > EDGE_SLIP:
        raise BenchError(f"tck edges at {np.round(edges * 1e9, 2).tolist()} ns, {EDGES} due every {HOLD * 1e9:g} ns")
    return due


def code_at(data, time, vdd):
    bits = [float(np.interp(time, data["time"], data[f"v({pin})"])) for pin in CODE_PINS]
    if any(min(value, vdd - value) > 0.1 * vdd for value in bits):
        raise BenchError(f"code pins between levels at {time * 1e9:.2f} ns")
    return sum(int(value > vdd / 2) << (5 - index) for index, value in enumerate(bits))


def divider_state(data, time):
    i_level = float(np.interp(time, data["time"], data["v(xdut.i_p)"] - data["v(xdut.i_n)"]))
    q_level = float(np.interp(time, data["time"], data["v(xdut.q_p)"] - data["v(xdut.q_n)"]))
    if min(abs(i_level), abs(q_level)) < DECIDE_LIMIT:
        return None, i_level, q_level
    signs = [int(np.sign(i_level)), int(np.sign(q_level))]
    state = next(index for index, row in enumerate(QUADRATURE) if list(row) == signs)
    return state, i_level, q_level


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(folder / "steps.raw")
    for name in ["time", "v(tck)", "v(xdut.i_p)", "v(xdut.i_n)", "v(xdut.q_p)", "v(xdut.q_n)",
                 *(f"v({pin})" for pin in CODE_PINS)]:
        if name not in data:
            raise BenchError(f"{name} missing from the raw file")

    edges = check_edges(data, vdd)
    readings = np.append(edges, edges[-1] + HOLD) - READ_BEFORE
    if data["time"][-1] < readings[-1]:
        raise BenchError(f"the run stops at {data['time'][-1] * 1e9:.2f} ns, before the last reading")

    codes = [code_at(data, time, vdd) for time in readings]
    due = [CODES[index // EDGES_PER_CODE] for index in range(EDGES + 1)]
    if codes != due:
        raise BenchError(f"codes {codes} where {due} were due")

    states = [divider_state(data, time) for time in readings]
    state, i_level, q_level = states[0]
    print(f"# start in state {state} (I {i_level:+.3f} V, Q {q_level:+.3f} V), seeded {FIRST_STATE}")
    missed = 0
    for edge, code, before, after in zip(edges, codes[1:], states, states[1:]):
        advanced = before[0] is not None and after[0] is not None and (after[0] - before[0]) % 4 == 1
        missed += not advanced
        reached = "undecided" if after[0] is None else f"state {after[0]}"
        print(f"# edge at {edge * 1e9:5.1f} ns, code {code:2d}: {reached} "
              f"(I {after[1]:+.3f} V, Q {after[2]:+.3f} V){'' if advanced else ' missed'}")
    totals = transient_totals(folder)
    if totals:
        print(f"# transient of {totals[1]} time points in {totals[0]:.1f} s")

    # the smallest reading goes with the count, so that a mismatch run shows its draw
    smallest = min(min(abs(level[1]), abs(level[2])) for level in states)
    print(f"smallest_reading_mv = {smallest * 1e3:.1f}")
    print(f"missed_states = {missed}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"steps failed: {error}", file=sys.stderr)
        sys.exit(1)
