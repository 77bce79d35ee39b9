import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.bench import transient_totals
from walkphase.carrier import CARRIER, carrier_phase, check_half_rate, check_lo_centred, fitted_phase
from walkphase.figures import wrap
from walkphase.rawfile import read_raw

# must match the code sources of settling.sp
CHAIN = [0, 15, 16, 6, 0, 32, 7, 8, 48, 38, 48, 57, 47, 25]
FIRST_EDGE = 5e-9
HOLD = 15e-9

# full scale, carry, double sign flip, axis, and the four that move the references most
REQUIRED = [(0, 15), (7, 8), (0, 32), (15, 16), (48, 38), (48, 57), (16, 6), (47, 25)]

SETTLE = 8e-9
EARLY = 1e-9
DRIFT = 5e-9
SLIDE = 1 / (32 * CARRIER)
EDGE_TOLERANCE = 0.1e-9
MERGE = 1e-9

# the end of a segment stands in for the settled phase only if it has stopped moving
DRIFT_LIMIT = 0.25

# a dead output still fits to some phase, so it must not reach the figure
MIN_CARRIER = 20e-3

PINS = ["code5", "code4", "code3", "code2", "code1", "code0"]
SIGNALS = ["time", "v(lo_p)", "v(lo_n)", "v(xdut.xcore.i_p)", "v(xdut.xcore.i_n)", "v(out_p)", "v(out_n)",
           *[f"v({pin})" for pin in PINS]]


class BenchError(Exception):
    pass


def code_edges(data, vdd):
    time = data["time"]
    bits = [(data[f"v({pin})"] > vdd / 2).astype(int) for pin in PINS]
    codes = sum(bit << (5 - index) for index, bit in enumerate(bits))
    changes = np.nonzero(np.diff(codes))[0] + 1

    # the bits of one step cross a few picoseconds apart, so nearby crossings are one edge
    edges, held = [], [int(codes[0])]
    for index in changes:
        if edges and time[index] - edges[-1] < MERGE:
            held[-1] = int(codes[index])
        else:
            edges.append(float(time[index]))
            held.append(int(codes[index]))
    return edges, held


def check_chain(edges, held):
    steps = list(zip(CHAIN, CHAIN[1:]))
    missing = [step for step in REQUIRED if step not in steps]
    if missing:
        raise BenchError(f"the chain lacks the steps {missing}")
    if held != CHAIN:
        raise BenchError(f"codes at the pins {held}, where the chain is {CHAIN}")
    nominal = FIRST_EDGE + HOLD * np.arange(len(edges))
    if np.any(np.abs(np.array(edges) - nominal) > EDGE_TOLERANCE):
        raise BenchError(f"code edges at the pins at {np.round(np.array(edges) * 1e9, 3)} ns, "
                         f"due at {np.round(nominal * 1e9, 3)} ns")


def measure_step(time, lo, divider, out, edge, end):
    lo_mean = check_lo_centred(time, lo, edge, end)
    check_half_rate(time, lo, divider, edge, end)

    amplitude, final = carrier_phase(time, lo, divider, out, end - 2 / CARRIER, 2)
    if amplitude < MIN_CARRIER:
        raise BenchError(f"carrier of {amplitude * 1e3:.1f} mV at {end * 1e9:.2f} ns")
    _, earlier = carrier_phase(time, lo, divider, out, end - DRIFT - 2 / CARRIER, 2)
    drift = float(wrap(final - earlier))
    if abs(drift) > DRIFT_LIMIT:
        raise BenchError(f"phase still moved {drift:.2f} deg over the last {DRIFT * 1e9:g} ns of the segment, "
                         f"so it has not settled")

    count = int(np.floor((end - 1 / CARRIER - edge) / SLIDE)) + 1
    starts = edge + SLIDE * np.arange(count)
    errors = np.array([wrap(fitted_phase(time, lo, divider, out, start, 1)[1] - final) for start in starts])
    residual = float(np.abs(errors[starts >= edge + SETTLE]).max())
    early = float(errors[np.argmin(np.abs(starts - edge - EARLY))])
    return {"final": final, "amplitude": amplitude, "residual": residual, "early": early,
            "drift": drift, "lo_mean": lo_mean}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is not set")

    data = read_raw(folder / "settling.raw")
    absent = [name for name in SIGNALS if name not in data]
    if absent:
        raise BenchError(f"settling.raw lacks {absent}")
    time = data["time"]
    lo = data["v(lo_p)"] - data["v(lo_n)"]
    divider = data["v(xdut.xcore.i_p)"] - data["v(xdut.xcore.i_n)"]
    out = data["v(out_p)"] - data["v(out_n)"]

    edges, held = code_edges(data, vdd)
    check_chain(edges, held)
    ends = edges[1:] + [edges[-1] + HOLD]
    if ends[-1] > time[-1]:
        raise BenchError(f"the run stops at {time[-1] * 1e9:.3f} ns, before the last step has had {HOLD * 1e9:g} ns")

    results = []
    for step, (edge, end) in enumerate(zip(edges, ends)):
        try:
            result = measure_step(time, lo, divider, out, edge, end)
        except Exception as error:
            raise BenchError(f"step {CHAIN[step]} to {CHAIN[step + 1]} at {edge * 1e9:.2f} ns: {error}") from error
        results.append(result)
        print(f"# step {CHAIN[step]:2d} to {CHAIN[step + 1]:2d} at {edge * 1e9:7.3f} ns: "
              f"error {result['early']:6.2f} deg at {EARLY * 1e9:g} ns, residual {result['residual']:5.2f} deg, "
              f"final {result['final']:7.2f} deg (moved {result['drift']:5.2f} in the last {DRIFT * 1e9:g} ns), "
              f"carrier {result['amplitude'] * 1e3:.0f} mV")

    worst = max(range(len(results)), key=lambda step: results[step]["residual"])
    lo_mean = max(abs(result["lo_mean"]) for result in results)
    print(f"# worst step {CHAIN[worst]} to {CHAIN[worst + 1]}; LO mean within {lo_mean * 1e3:.2f} mV and "
          f"divider at half rate in all {len(results)} segments")
    totals = transient_totals(folder)
    if totals:
        print(f"# transient: {totals[0]:.0f} s CPU, {totals[1]} time points")
    print(f"residual_deg = {results[worst]['residual']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"settling failed: {error}", file=sys.stderr)
        sys.exit(1)
