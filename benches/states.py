import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase import bench, dcsolve, figures, model, model_runs
from walkphase.carrier import CARRIER, carrier_phase
from walkphase.rawfile import read_raw

SETTLE = 5e-9
CYCLES = 4
STOP = SETTLE + CYCLES / CARRIER
SIGNALS = ["v(lo_p)", "v(lo_n)", "v(xdut.i_p)", "v(xdut.i_n)", "v(out_p)", "v(out_n)",
           "v(xdut.sum_p)", "v(xdut.sum_n)", "i(vdd)", "i(vload)"]

# with step static one latch is transparent, so each divider state is a DC
# solution at one step level only
STEP_LEVEL = {0: 1, 1: 0, 2: 1, 3: 0}


# codes to one ngspice session, because loading and expanding the netlist took
# 7 s of the 17 s that one state took alone (tt, five cells drawn)
BATCH = 8

# largest time step of the state runs. Against 5 ps, 10 ps moved every state's
# phase by the same 0.28 deg, which the figures remove, with 0.004 deg of spread
# between states and half the CPU time (eight states at tt outside signoff, record
# of design failures)
STEP = 10e-12


# the blocks below the sequencer, because the co-simulated sequencer gives code 0
# at the operating point, and the adder's common mode then needs more than the
# settling time to reach its static value. Each code's run starts from its own
# operating point, as in a deck of its own.
def states_deck(corner, codes, lo_options):
    sources = [bench.cmos_source(pin, level, corner.vdd) for pin, level in bench.code_levels(codes[0]).items()]
    sources.append(bench.cmos_source("tm", 0, corner.vdd))
    sources.append(bench.cmos_source("step", 0, corner.vdd))
    saved = " ".join(SIGNALS)
    lines = [
        f"walkphase states {' '.join(str(code) for code in codes)}",
        corner.includes(),
        bench.supply_and_load(corner.vdd),
        bench.lo_source(**lo_options),
        *sources,
        bench.divider_nodeset(0, corner.vdd),
        ".options method=gear klu",
        ".control",
        "set num_threads=1",
        f"save {saved}",
    ]
    for code in codes:
        for pin, level in bench.code_levels(code).items():
            lines.append(f"alter v{pin} dc={corner.vdd * level}")
        lines += [
            f"tran {STEP:.0e} {STOP * 1.01:.4e} 0 {STEP:.0e}",
            f"write state{code}.raw {saved}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_states(corner, folder, codes, lo_options):
    codes = list(codes)
    bench.run(states_deck(corner, codes, lo_options), folder, f"states{codes[0]}")
    return [read_state(corner, folder, code) for code in codes]


def measure_state(corner, folder, code, lo_options):
    return measure_states(corner, folder, [code], lo_options)[0]


def read_state(corner, folder, code):
    data = read_raw(folder / f"state{code}.raw")
    time = data["time"]
    lo = data["v(lo_p)"] - data["v(lo_n)"]
    divider = data["v(xdut.i_p)"] - data["v(xdut.i_n)"]
    out = data["v(out_p)"] - data["v(out_n)"]
    try:
        amplitude, phase = carrier_phase(time, lo, divider, out, SETTLE, CYCLES)
    except Exception as error:
        raise bench.SimulationError(f"state {code}: {error}") from error

    window = (time >= SETTLE) & (time <= STOP)
    span = time[window][-1] - time[window][0]
    supply = -(data["i(vdd)"] + data["i(vload)"])
    power = np.trapezoid(supply[window], time[window]) / span * corner.vdd
    common = (data["v(xdut.sum_p)"] + data["v(xdut.sum_n)"]) / 2
    adder_common = np.trapezoid(common[window], time[window]) / span
    return amplitude, phase, power, adder_common


FROZEN_SIGNALS = ["v(out_p)", "v(out_n)", "v(xdut.i_p)", "v(xdut.i_n)", "v(xdut.q_p)", "v(xdut.q_n)"]


def frozen_deck(corner, state):
    saved = " ".join(FROZEN_SIGNALS)
    lo = bench.lo_source().splitlines()
    codes = list(range(figures.STATES))
    lines = [
        f"walkphase frozen state {state}",
        corner.includes(),
        bench.supply_and_load(corner.vdd),
        # a delay beyond the run holds the LO pins at their mean
        lo[0] + " td=1",
        lo[1] + " td=1",
        *lo[2:],
        *bench.frozen_code_sources(codes, corner.vdd),
        bench.cmos_source("tm", 1, corner.vdd),
        bench.cmos_source("step", STEP_LEVEL[state], corner.vdd),
        # an operating point from .nodeset can land on the balanced latch, so the
        # run starts from a seed well beyond the latch's own swing, held by .ic
        bench.divider_nodeset(state, corner.vdd, swing=1.0, margin=0).replace(".nodeset", ".ic"),
        ".options method=gear klu",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        bench.frozen_tran(len(codes)),
        f"write frozen{state}.raw {saved}",
        "rusage totiter tranpoints",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure_frozen(corner, folder, state):
    bench.run(frozen_deck(corner, state), folder, f"frozen{state}")
    data = read_raw(folder / f"frozen{state}.raw")
    time = data["time"]
    times = bench.frozen_read_times(figures.STATES)
    if time[-1] < times[-1]:
        raise bench.SimulationError(f"frozen state {state}: the run stops at {time[-1]:.4e} s")

    def sample(name):
        return np.interp(times, time, data[f"v({name})"])

    out_p, out_n = sample("out_p"), sample("out_n")
    i_level = sample("xdut.i_p") - sample("xdut.i_n")
    q_level = sample("xdut.q_p") - sample("xdut.q_n")
    expected = dcsolve.QUADRATURE[state]
    levels = {}
    for code in range(figures.STATES):
        if np.sign(i_level[code]) != expected[0] or np.sign(q_level[code]) != expected[1] or \
                min(abs(i_level[code]), abs(q_level[code])) < 0.1:
            raise bench.SimulationError(
                f"frozen state {state}, code {code}: divider at I {i_level[code]:.3f} V, Q {q_level[code]:.3f} V")
        levels[code] = (out_p[code] - out_n[code], (out_p[code] + out_n[code]) / 2)
    return levels


def main():
    corner = bench.Corner()
    folder = corner.folder / "states"
    workers = int(os.environ.get("WALKPHASE_WORKERS", "4"))
    codes = range(figures.STATES)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        model_started = model_runs.begin(corner, folder / "model", pool)
        frozen_jobs = [pool.submit(measure_frozen, corner, folder, state) for state in range(4)]
        batches = [codes[start:start + BATCH] for start in range(0, len(codes), BATCH)]
        state_jobs = [pool.submit(measure_states, corner, folder, batch, {}) for batch in batches]
        parameters, model_details = model_runs.finish(corner, folder / "model", pool, model_started)
        frozen = [job.result() for job in frozen_jobs]
        results = [result for job in state_jobs for result in job.result()]

    amplitudes = np.array([result[0] for result in results])
    phases = np.array([result[1] for result in results])
    power = np.array([result[2] for result in results])
    adder_common = np.array([result[3] for result in results])

    levels = np.array([[frozen[state][code][0] for state in range(4)] for code in codes])
    dc_phases = np.array([figures.code_phase(*dcsolve.solve_weights(row)) for row in levels])
    driver_range = max(2 * (corner.vdd - frozen[state][code][1]) for state in range(4) for code in codes)

    errors = figures.phase_errors(phases)
    prediction = figures.prediction_errors(dc_phases, phases)
    for code in codes:
        print(f"# state {code:2d} phase {phases[code]:8.3f} error {errors[code]:7.3f} "
              f"amplitude {amplitudes[code] * 1e3:7.2f} mV dc {prediction[code]:7.3f} "
              f"adder cm {adder_common[code]:.4f} V")
    symmetric, antisymmetric, left = figures.pattern_parts(errors)
    print(f"# error pattern over the half turn: {symmetric:.3f} deg RMS symmetric between states k and 31 - k "
          f"(the harmonic turn, the driver's AM-PM), {antisymmetric:.3f} deg antisymmetric (within reach of "
          f"the weights), {left:.3f} deg left between the two half turns")
    worst, worst_error = figures.worst_state(phases)
    print(f"# worst state {worst} at {worst_error:.3f} deg")
    print(f"# frozen readings checked in their divider state: {4 * len(codes)}")

    print(f"monotonic_steps = {figures.monotonic_steps(phases)}")
    print(f"rms_phase_error_deg = {figures.rms_phase_error(phases):.4f}")
    print(f"amplitude_spread_db = {figures.amplitude_spread_db(amplitudes):.4f}")
    print(f"min_swing_mv = {amplitudes.min() * 1e3:.2f}")
    print(f"power_mw = {power.mean() * 1e3:.3f}")
    print(f"dc_prediction_error_deg = {np.abs(prediction).max():.4f}")
    compression = figures.compression_term(prediction)
    print(f"# prediction error's sin 4 theta term {compression:+.4f} deg, the compression of the frozen levels")
    print(f"dc_prediction_sin4_deg = {abs(compression):.4f}")
    print(f"frozen_level_of_range = {np.abs(levels).max() / driver_range:.4f}")
    print(f"adder_cm_movement_mv = {np.ptp(adder_common) * 1e3:.2f}")

    model_rms = model.rms_phase_error(parameters)
    for line in model_runs.describe(parameters, model_details):
        print(f"# {line}")
    print(f"model_rms_phase_error_deg = {model_rms:.4f}")
    print(f"model_noise_deg = {parameters.noise_deg:.4f}")
    difference = figures.prediction_errors(model.state_phases(parameters), phases)
    print(f"# model against transistors state by state: worst {np.abs(difference).max():.3f} deg")
    print(f"model_state_difference_deg = {np.sqrt(np.mean(difference ** 2)):.4f}")
    print(f"model_agreement_deg = {abs(model_rms - figures.rms_phase_error(phases)):.4f}")
    print(f"evm_db = {model.model_evm_db(parameters):.2f}")
    print(f"# ngspice {bench.children_cpu():.1f} s cpu")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"states failed: {error}", file=sys.stderr)
        sys.exit(1)
