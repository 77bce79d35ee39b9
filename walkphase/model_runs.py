import re
from time import perf_counter

import numpy as np

from walkphase import bench, figures, model
from walkphase.carrier import CARRIER, check_half_rate, check_lo_centred, fitted_phase
from walkphase.rawfile import read_raw

SETTLE = 5e-9
CYCLES = 4
STOP = SETTLE + CYCLES / CARRIER
TAILS = ["ip", "in", "qp", "qn"]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# the unit device of the DAC, as drawn
UNIT = "w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
UNIT_DRAIN = 0.4

BANDWIDTH = 20e6


class ReadError(Exception):
    pass


# each DAC's switch controls, as the decoder names them with the DAC's letter before
CONTROLS = ["ph", "nh", "p0", "n0", "d0", "p1", "n1", "d1", "p2", "n2", "d2", "p3", "n3", "d3"]


def blocks(dac_tails, vdd):
    """The six blocks wired as in the top level, with the DAC outputs as dac_tails connects them."""
    controls = " ".join(f"{{0}}_{name}" for name in CONTROLS)
    lines = [
        f"xdec code5 code4 code3 code2 code1 code0 pd {controls.format('i')} {controls.format('q')}"
        " fold2_n fold1_n fold0_n vdd 0 decoder",
        "xweight q_d3 q_d2 q_d1 q_d0 i_d3 i_d2 i_d1 i_d0 fold2_n fold1_n fold0_n pd"
        " ref_i ref_q ibias_lo ibias_div ibias_drv dump vdd 0 ref_weighting",
        "xlo lo_p lo_n tm step pd ibias_lo clk_p clk_n vdd 0 lo_buffer",
        "xdiv clk_p clk_n ibias_div i_p i_n q_p q_n vdd 0 divider",
        f"xdaci {controls.format('i')} ref_i dac_ip dac_in dac_dump_i 0 dac",
        f"xdacq {controls.format('q')} ref_q dac_qp dac_qn dac_dump_q 0 dac",
        "xadd i_p i_n q_p q_n tail_ip tail_in tail_qp tail_qn dump tm pd sum_p sum_n vdd 0 adder",
        "xdrv sum_p sum_n ibias_drv out_p out_n vdd 0 output_driver",
        *bench.supply_lines(vdd),
    ]
    wires = [("clk_p", 15), ("clk_n", 15), ("i_p", 20), ("i_n", 20), ("q_p", 20), ("q_n", 20),
             ("sum_p", 15), ("sum_n", 15), ("ref_i", 30), ("ref_q", 30), ("dump", 40)]
    wires += [(f"{path}_{name}", 10) for path in "iq" for name in CONTROLS]
    wires += [(f"fold{bit}_n", 10) for bit in range(3)]
    lines += [f"cw_{node} {node} 0 {value}f" for node, value in wires]
    lines += dac_tails
    return lines


def sensed_tails():
    """DAC outputs into the adder through 0 V sources, each current positive into the DAC."""
    return [f"vs_{tail} tail_{tail} dac_{tail} 0" for tail in TAILS] + \
        ["vs_dump_i dump dac_dump_i 0", "vs_dump_q dump dac_dump_q 0"]


def one_path(path):
    """One DAC into its adder path, the other DAC's outputs into the dump so that the adder keeps its current."""
    other = "q" if path == "i" else "i"
    lines = [f"vs_{path}{side} tail_{path}{side} dac_{path}{side} 0" for side in "pn"]
    lines += [f"vs_{other}{side} dump dac_{other}{side} 0" for side in "pn"]
    return lines + ["vs_dump_i dump dac_dump_i 0", "vs_dump_q dump dac_dump_q 0"]


def static_pins(corner, code):
    sources = [bench.cmos_source(pin, level, corner.vdd) for pin, level in bench.code_levels(code).items()]
    sources.append(bench.cmos_source("tm", 0, corner.vdd))
    sources.append(bench.cmos_source("step", 0, corner.vdd))
    return sources


def divider_seed(corner):
    return bench.divider_nodeset(1, corner.vdd).replace("xdut.", "")


def header(title, corner):
    return [title, corner.includes()]


# weighting law as realised

def dac_deck(corner):
    lines = header("walkphase model dac currents", corner)
    lines += blocks(sensed_tails(), corner.vdd)
    lines += static_pins(corner, 0)
    lines += [
        divider_seed(corner),
        # one unit device on the DAC reference, for its gm over Id
        f"vunit unit_drain 0 DC {UNIT_DRAIN}",
        f"xunit unit_drain ref_i 0 0 sky130_fd_pr__nfet_01v8 {UNIT}",
        ".control",
        "set num_threads=1",
    ]
    for code in range(figures.STATES):
        lines += [f"alter v{pin} dc={corner.vdd * level}" for pin, level in bench.code_levels(code).items()]
        lines.append("op")
        lines += [f"let current_{tail} = i(vs_{tail})" for tail in TAILS]
        currents = " ".join(f"$&current_{tail}" for tail in TAILS)
        lines += [
            "let unit_gm = @m.xunit.msky130_fd_pr__nfet_01v8[gm]",
            "let unit_id = @m.xunit.msky130_fd_pr__nfet_01v8[id]",
            f"echo dac {code} {currents} $&unit_gm $&unit_id",
            "destroy all",
        ]
    lines += [
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_dac(log):
    """Per-code tail currents (64 x 4) and the unit device's mean gm/Id."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "dac":
            continue
        if len(fields) != 8 or not all(re.fullmatch(NUMBER, value) for value in fields[1:]):
            raise ReadError(f"unreadable line '{line}'")
        rows[int(fields[1])] = [float(value) for value in fields[2:]]
    if sorted(rows) != list(range(figures.STATES)):
        raise ReadError(f"{len(rows)} of 64 DAC operating points read")
    table = np.array([rows[code] for code in range(figures.STATES)])
    if np.any(table[:, 5] <= 0):
        raise ReadError("the unit device carries no current")
    gm_over_id = float(np.mean(table[:, 4] / table[:, 5]))
    if not 1 < gm_over_id < 40:
        raise ReadError(f"unit device gm/Id of {gm_over_id:.2f}")
    return table[:, :4], gm_over_id


def realised_weights(tails):
    """Signed I and Q weights in amperes, each DAC's tail_p less its tail_n."""
    weights = np.column_stack([tails[:, 0] - tails[:, 1], tails[:, 2] - tails[:, 3]])
    # a DAC steers every unit to one side, so the other tail must carry none
    for code in range(figures.STATES):
        for path, (plus, minus) in enumerate([(0, 1), (2, 3)]):
            small = min(abs(tails[code, plus]), abs(tails[code, minus]))
            if small > 0.02 * abs(weights[code, path]):
                raise ReadError(f"code {code}: both tails of path {path} carry current")
    return weights


# unit mismatch

def unit_sigma(gm_over_id):
    """One sigma of a half-LSB unit's current, from its threshold mismatch at its own gm/Id.

    The threshold spread is taken from the PDK's Pelgrom constant for the
    nfet_01v8 and its size terms, because a sampled draw would need many runs
    to give the same figure to a few percent.
    """
    width, length = 5.0, 1.0
    constant = 3.356e-3
    size = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return gm_over_id * constant / np.sqrt(width * length) * size


# adder paths and quadrature skew

# each path alone at four DAC codes, then both paths near an axis and near 45 deg.
# The gain's phase moved by 7.3 deg between codes 0 and 1 at slow_cold and by under
# 2 deg over the codes above, so code 2 is kept to hold the linear interpolation to
# that knee. The driver alone needs no turn, and the run at 45 deg comes last.
PATH_RUNS = [("i", 0), ("i", 2), ("i", 8), ("i", 15), ("q", 15), ("q", 13), ("q", 7), ("q", 0),
             ("both", 0), ("both", 8)]


def adder_deck(corner, name, path, code):
    saved = "v(lo_p) v(lo_n) v(i_p) v(i_n) v(q_p) v(q_n) v(sum_p) v(sum_n) v(out_p) v(out_n)"
    lines = header(f"walkphase model adder {name}", corner)
    lines += blocks(sensed_tails() if path == "both" else one_path(path), corner.vdd)
    lines += static_pins(corner, code)
    lines += [
        bench.lo_source(),
        divider_seed(corner),
        # klu stopped one of these runs at fast_hot at its first steps (timestep too
        # small), which the default solver runs
        ".options method=gear",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 5p {STOP * 1.01:.4e} 0 5p",
        f"write {name}.raw {saved}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_adder(path):
    """Phasors of I, Q, the adder's sum and the output against half the LO, with the LO and divider checked."""
    data = read_raw(path)
    for name in ["time", "v(lo_p)", "v(lo_n)", "v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(sum_p)", "v(sum_n)",
                 "v(out_p)", "v(out_n)"]:
        if name not in data:
            raise ReadError(f"{path}: no {name}")
    time = data["time"]
    lo = data["v(lo_p)"] - data["v(lo_n)"]
    i_wave = data["v(i_p)"] - data["v(i_n)"]
    q_wave = data["v(q_p)"] - data["v(q_n)"]
    check_lo_centred(time, lo, SETTLE, STOP)
    check_half_rate(time, lo, i_wave, SETTLE, STOP)
    check_half_rate(time, lo, q_wave, SETTLE, STOP)

    def phasor(name):
        wave = data[f"v({name}_p)"] - data[f"v({name}_n)"]
        amplitude, phase = fitted_phase(time, lo, i_wave, wave, SETTLE, CYCLES)
        return amplitude * np.exp(1j * np.radians(phase))

    return phasor("i"), phasor("q"), phasor("sum"), phasor("out")


def skew_deg(i_phasor, q_phasor):
    lag = float(figures.wrap(np.degrees(np.angle(i_phasor / q_phasor))))
    if abs(lag - 90) > 45:
        raise ReadError(f"Q lags I by {lag:.2f} deg")
    return lag - 90


# noise floor

def noise_deck(corner, code):
    lines = header("walkphase model noise", corner)
    lines += blocks(sensed_tails(), corner.vdd)
    lines += static_pins(corner, code)
    lines += [
        divider_seed(corner),
        # .noise needs an input source with an AC value, and this one drives nothing of the circuit
        "vnoise_input noise_input 0 DC 0 AC 1",
        "rnoise_input noise_input 0 1k",
        ".control",
        "set num_threads=1",
        f"noise v(out_p,out_n) vnoise_input lin 1 {CARRIER:.4e} {CARRIER:.4e}",
        "setplot noise1",
        "let density = onoise_spectrum",
        "echo noise $&density",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_noise(log):
    values = [line.split() for line in log.splitlines() if line.startswith("noise ")]
    if len(values) != 1 or len(values[0]) != 2 or not re.fullmatch(NUMBER, values[0][1]):
        raise ReadError(f"noise density read {len(values)} times")
    density = float(values[0][1])
    if not 0 < density < 1e-6:
        raise ReadError(f"output noise density of {density:.3e} V/sqrt(Hz)")
    return density


# all block runs of one corner

def timed_run(deck, folder, name):
    start = perf_counter()
    log = bench.run(deck, folder, name)
    return log, perf_counter() - start


def begin(corner, folder, pool):
    """Submit the runs that need nothing measured first: the DAC currents and the noise floor."""
    return {
        "dac": pool.submit(timed_run, dac_deck(corner), folder, "dac"),
        "noise": pool.submit(timed_run, noise_deck(corner, 8), folder, "noise"),
    }


def finish(corner, folder, pool, started):
    """Model parameters of one corner and the run time of its block runs."""
    dac_log, seconds = started["dac"].result()
    tails, gm_over_id = read_dac(dac_log)
    weights = realised_weights(tails)

    def adder_run(name, path, code):
        log, run_seconds = timed_run(adder_deck(corner, name, path, code), folder, name)
        return read_adder(folder / f"{name}.raw"), run_seconds

    jobs = [pool.submit(adder_run, f"adder{index}", path, code) for index, (path, code) in enumerate(PATH_RUNS)]
    phasors = []
    for job in jobs:
        result, run_seconds = job.result()
        phasors.append(result)
        seconds += run_seconds
    noise_log, run_seconds = started["noise"].result()
    density = read_noise(noise_log)
    seconds += run_seconds

    parameters, details = parameters_from(weights, gm_over_id, phasors, density)
    details["seconds"] = seconds
    return parameters, details


def parameters_from(weights, gm_over_id, phasors, density):
    """Model parameters from the DAC weights, the adder runs' phasors in PATH_RUNS order and the noise density."""
    skews = [skew_deg(i_phasor, q_phasor) for i_phasor, q_phasor, _, _ in phasors]
    skew = float(np.mean(skews))

    # each path's gain against half the LO, with Q turned back by its mean lag, so
    # that a divider delay that follows the load of its own path stays in the gain
    references = {"i": 1.0, "q": np.exp(-1j * np.radians(90.0 + skew))}
    gains = {"i": [], "q": []}
    tails = {"i": [], "q": []}
    for (path, code), (_, _, summed, _) in zip(PATH_RUNS, phasors):
        if path != "both":
            column = 0 if path == "i" else 1
            gains[path].append(summed / (weights[code, column] * references[path]))
            tails[path].append(abs(weights[code, column]))

    # the driver with one path alone at the largest tail, where its input is as
    # large as in the states
    driver_single = np.mean([out / summed for (path, code), (_, _, summed, out) in zip(PATH_RUNS, phasors)
                             if path != "both" and abs(weights[code, 0 if path == "i" else 1]) == max(tails[path])])
    parameters = model.Parameters(
        weights=weights,
        skew_deg=skew,
        tails_i=np.array(tails["i"]),
        tails_q=np.array(tails["q"]),
        gain_i=np.array(gains["i"]),
        gain_q=np.array(gains["q"]),
        driver_single=complex(driver_single),
        unit_sigma=float(unit_sigma(gm_over_id)),
    )

    # both paths against each alone near an axis and near 45 deg, and the driver at
    # 45 deg against its value alone, each blend solved through the harmonic turns
    # of its two states
    alone = model.Parameters(weights=weights, skew_deg=skew, tails_i=parameters.tails_i, tails_q=parameters.tails_q,
                             gain_i=parameters.gain_i, gain_q=parameters.gain_q)
    ratios, turns = [], []
    for (path, code), (_, _, summed, _) in zip(PATH_RUNS, phasors):
        if path == "both":
            ratios.append(summed / model.adder_sum(alone, weights[code:code + 1])[0])
            turns.append(model.harmonic_turn(weights[code:code + 1])[0])
    parameters.compression_axis, parameters.compression = model.solve_blend(ratios, turns)
    _, _, summed, out = phasors[-1]
    _, parameters.driver_both = model.solve_blend([driver_single, out / summed], [1.0, turns[-1]])
    parameters.noise_deg = model.noise_phase_deg(density, float(np.mean(model.amplitudes(parameters))), BANDWIDTH)

    details = {"skews": skews, "density": density, "gm_over_id": gm_over_id}
    return parameters, details


def describe(parameters, details):
    """Comment lines that give the model's parameters."""
    def gains(values):
        return " ".join(f"{abs(value):.1f}/{np.degrees(np.angle(value)):.2f}" for value in values)

    def levels(values):
        return " ".join(f"{tail * 1e6:.1f}" for tail in values)

    skews = " ".join(f"{skew:.3f}" for skew in details["skews"])
    return [
        f"model weights, DAC tails from {np.abs(parameters.weights).min() * 1e6:.1f} "
        f"to {np.abs(parameters.weights).max() * 1e6:.1f} uA, alone {model.rms_phase_error(model.Parameters(parameters.weights)):.3f} deg RMS",
        f"model quadrature skew {parameters.skew_deg:.3f} deg (runs {skews})",
        f"model adder gains (ohm/deg): I {gains(parameters.gain_i)} at tails {levels(parameters.tails_i)} uA, "
        f"Q {gains(parameters.gain_q)} at tails {levels(parameters.tails_q)} uA",
        f"model adder both paths against each alone {abs(parameters.compression_axis):.4f} at "
        f"{np.degrees(np.angle(parameters.compression_axis)):.3f} deg on an axis, {abs(parameters.compression):.4f} at "
        f"{np.degrees(np.angle(parameters.compression)):.3f} deg at 45 deg",
        f"model driver gain {abs(parameters.driver_single):.4f} at {np.degrees(np.angle(parameters.driver_single)):.3f} deg "
        f"with one path, {abs(parameters.driver_both):.4f} at {np.degrees(np.angle(parameters.driver_both)):.3f} deg with both at 45 deg",
        f"model unit mismatch {parameters.unit_sigma * 100:.2f} % (1 sigma, gm/Id {details['gm_over_id']:.2f} /V)",
        f"model noise {details['density'] * 1e9:.2f} nV/sqrt(Hz) at the output, {parameters.noise_deg:.4f} deg RMS in 20 MHz "
        "(an estimate from .noise of the static circuit)",
        f"model block runs {details['seconds']:.1f} s, summed over the runs as they ran",
    ]
