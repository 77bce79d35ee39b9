import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase import bench, dcsolve, figures
from walkphase.carrier import CARRIER, check_lo_centred, quadrature_lag
from walkphase.rawfile import read_raw

LO_START = 5e-9
LO_CYCLES = 12
LO_STOP = LO_START + LO_CYCLES / CARRIER
LO_STEP = 20e-12

READINGS = 4 * figures.STATES
DIVIDER_LIMIT = 0.1
SEED_SWING = 1.0
LO_REST_LIMIT = 1e-3

# with step static one latch is transparent, so each divider state is a DC
# solution at one step level only. The run starts in (+, +), which holds with
# step low, because a high step in functional mode loads one clock line and
# skews the quadrature.
FIRST_STATE = 1

# the skew comes from before the reset and the levels from after it, so both
# must see the same draw
MISMATCH = ["@m.xdut.xdiv.xm11.msky130_fd_pr__nfet_01v8_lvt[delvto]",
            "@m.xdut.xdiv.xm21.msky130_fd_pr__nfet_01v8_lvt[delvto]"]

SIGNALS = ["v(lo_p)", "v(lo_n)", "v(out_p)", "v(out_n)",
           "v(xdut.i_p)", "v(xdut.i_n)", "v(xdut.q_p)", "v(xdut.q_n)"]


def step_wave():
    # one step edge after the last code of each state walks the divider to the next
    return bench.slot_wave([(slot // figures.STATES) % 2 for slot in range(READINGS)])


def mismatch(label):
    lines = [f"let offset{index} = {name}" for index, name in enumerate(MISMATCH)]
    values = " ".join(f"$&offset{index}" for index in range(len(MISMATCH)))
    return lines + [f"echo mismatch {label} {values}"]


def deck(corner):
    vdd = corner.vdd
    saved = " ".join(SIGNALS)
    lo = bench.lo_source().splitlines()
    lo[0] += " td={lo_delay}"
    lo[1] += " td={lo_delay}"
    lines = [
        "walkphase phase dnl",
        corner.includes(),
        ".param lo_delay=0",
        bench.supply_and_load(vdd),
        *lo,
        *bench.frozen_code_sources([slot % figures.STATES for slot in range(READINGS)], vdd),
        bench.cmos_source("tm", 0, vdd),
        # step is ignored with tm low, so its test-mode wave can run from the start
        bench.cmos_source("step", 0, vdd, step_wave()),
        # a seed well beyond the latch's own swing, so that the release of .ic cannot flip it
        bench.divider_nodeset(FIRST_STATE, vdd, swing=SEED_SWING, margin=0).replace(".nodeset", ".ic"),
        ".options method=gear klu",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {LO_STEP:.3e} {LO_STOP + 0.2e-9:.4e} 0 {LO_STEP:.3e}",
        f"write lo.raw {saved}",
        "rusage totiter tranpoints",
        "destroy all",
        *mismatch("lo"),
        # a delay beyond every run holds the LO sources at their mean
        "alterparam lo_delay=1",
        "reset",
        *mismatch("frozen"),
        # the frozen run keeps the default trtol, because trtol = 100 decided
        # whether some slow_cold samples stepped
    ]

    lines += [
        f"alter vtm dc={vdd}",
        f"save {saved}",
        bench.frozen_tran(READINGS),
        "write frozen.raw " + saved,
        "rusage totiter tranpoints",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_mismatch(log):
    draws = {}
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == "mismatch":
            if len(fields) != 2 + len(MISMATCH):
                raise bench.SimulationError(f"unreadable line '{line}'")
            draws[fields[1]] = [float(value) for value in fields[2:]]
    if sorted(draws) != ["frozen", "lo"]:
        raise bench.SimulationError(f"mismatch read for {sorted(draws)} only")
    if draws["lo"] != draws["frozen"]:
        raise bench.SimulationError(f"the reset drew new mismatch: {draws['lo']} against {draws['frozen']}")


def frozen_levels(folder):
    """Output levels as a 64 x 4 array of codes and the states visited from FIRST_STATE, each reading checked."""
    data = read_raw(folder / "frozen.raw")
    time = data["time"]
    times = bench.frozen_read_times(READINGS)
    if time[-1] < times[-1]:
        raise bench.SimulationError(f"the frozen run stops at {time[-1]:.4e} s")
    # a step edge kicks the pins through the clock pairs, so only the readings are held to rest
    lo = np.abs(np.interp(times, time, data["v(lo_p)"] - data["v(lo_n)"])).max()
    if lo > LO_REST_LIMIT:
        raise bench.SimulationError(f"LO pins {lo * 1e3:.2f} mV apart at a frozen reading")

    def sample(name):
        return np.interp(times, time, data[f"v({name}_p)"] - data[f"v({name}_n)"])

    out = sample("out")
    i_level = sample("xdut.i")
    q_level = sample("xdut.q")
    expected = np.repeat(np.roll(dcsolve.QUADRATURE, -FIRST_STATE, axis=0), figures.STATES, axis=0)
    wrong = (np.sign(i_level) != expected[:, 0]) | (np.sign(q_level) != expected[:, 1]) | \
        (np.minimum(np.abs(i_level), np.abs(q_level)) < DIVIDER_LIMIT)
    if np.any(wrong):
        slot = int(np.argmax(wrong))
        raise bench.SimulationError(
            f"frozen state {(FIRST_STATE + slot // figures.STATES) % 4}, code {slot % figures.STATES}: "
            f"divider at I {i_level[slot]:.3f} V, Q {q_level[slot]:.3f} V")
    return out.reshape(4, figures.STATES).T


def quadrature_skew(folder):
    data = read_raw(folder / "lo.raw")
    time = data["time"]
    lo = data["v(lo_p)"] - data["v(lo_n)"]
    i_wave = data["v(xdut.i_p)"] - data["v(xdut.i_n)"]
    q_wave = data["v(xdut.q_p)"] - data["v(xdut.q_n)"]
    check_lo_centred(time, lo, LO_START, LO_STOP)
    lag, _, _ = quadrature_lag(time, lo, i_wave, q_wave, LO_START, LO_CYCLES)
    return lag - 90


def code_phases(levels, skew):
    q_phasor = np.exp(-1j * np.radians(90 + skew))
    phases = []
    for row in levels:
        weight_i, weight_q = dcsolve.solve_weights(row, start=FIRST_STATE)
        phases.append(np.degrees(np.angle(weight_i + weight_q * q_phasor)) % 360.0)
    return np.array(phases)


def main():
    corner = bench.Corner()
    folder = corner.folder / "dnl"
    log = bench.run(deck(corner), folder, "dnl")
    check_mismatch(log)

    skew = quadrature_skew(folder)
    levels = frozen_levels(folder)
    phases = code_phases(levels, skew)
    steps = figures.steps(phases) / figures.LSB_DEG
    dnl = np.abs(steps - 1)
    worst = int(np.argmax(dnl))

    counts = {key: sum(int(value) for value in re.findall(rf"{key}\s*=\s*(\d+)", log))
              for key in ("Total iterations", "Transient timepoints")}
    print(f"# readings checked in their divider state: {levels.size}")
    print(f"# quadrature skew {skew:.3f} deg")
    print(f"# worst step {worst} to {(worst + 1) % figures.STATES} of {steps[worst]:.4f} LSB")
    print("# steps " + " ".join(f"{step - 1:.4f}" for step in steps))
    print(f"# ngspice {bench.children_cpu():.1f} s cpu, {counts['Total iterations']} iterations, "
          f"{counts['Transient timepoints']} time points")
    print(f"phase_dnl_lsb = {dnl[worst]:.4f}")
    print(f"quadrature_skew_deg = {abs(skew):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"dnl failed: {error}", file=sys.stderr)
        sys.exit(1)
