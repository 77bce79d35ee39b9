import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.dcsolve import QUADRATURE
from walkphase.rawfile import read_raw

EDGES = 8
SETTLE = 4.5e-9
SIGN_LIMIT = 0.1


class BenchError(Exception):
    pass


def tck_edges(time, tck):
    high = tck > tck.max() / 2
    index = np.nonzero(high[1:] != high[:-1])[0]
    return time[index + 1]


def divider_state(data, time):
    i_level = float(np.interp(time, data["time"], data["v(xdut.i_p)"] - data["v(xdut.i_n)"]))
    q_level = float(np.interp(time, data["time"], data["v(xdut.q_p)"] - data["v(xdut.q_n)"]))
    if min(abs(i_level), abs(q_level)) < SIGN_LIMIT:
        raise BenchError(f"divider signs unreadable at {time * 1e9:.2f} ns: I {i_level:.3f} V, Q {q_level:.3f} V")
    signs = [int(np.sign(i_level)), int(np.sign(q_level))]
    state = next(index for index, row in enumerate(QUADRATURE) if list(row) == signs)
    return state, i_level, q_level


def main():
    data = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "steps.raw")
    edges = tck_edges(data["time"], data["v(tck)"])
    if len(edges) != EDGES:
        raise BenchError(f"{len(edges)} tck edges where {EDGES} were due")
    readings = [edges[0] - 0.5e-9, *(edges + SETTLE)]
    if readings[0] < 0 or readings[-1] > data["time"][-1]:
        raise BenchError("the run does not cover every reading")

    states = [divider_state(data, time) for time in readings]
    print(f"# start in state {states[0][0]} (I {states[0][1]:+.3f} V, Q {states[0][2]:+.3f} V)")
    missed = 0
    for edge, before, after in zip(edges, states, states[1:]):
        advance = (after[0] - before[0]) % 4
        missed += advance != 1
        print(f"# edge at {edge * 1e9:5.2f} ns: state {before[0]} to {after[0]} "
              f"(I {after[1]:+.3f} V, Q {after[2]:+.3f} V)")
    print(f"missed_states = {missed}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"steps failed: {error}", file=sys.stderr)
        sys.exit(1)
