"""Datasheet plots from the run folders of signoff/walkphase.toml. Needs matplotlib.

usage: python3 doc/plots.py SPEC LABEL [--only BENCH ...] [--partial] [--out FOLDER]

SPEC is the spec folder of a run (build/signoff/walkphase/spec after signoff run,
build/signoff/walkphase.sim.BENCH/spec after signoff sim), and LABEL names the run
on every plot, for example "CI run of commit abc1234".
"""

import argparse
import importlib.util
import io
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from walkphase import figures
from walkphase.carrier import CARRIER, fitted_phase
from walkphase.fit import fit_sine
from walkphase.kitcorner import locked_corners
from walkphase.rawfile import read_raw

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image
except ImportError:
    raise SystemExit("doc/plots.py needs matplotlib, which the pinned environment does not install")

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BENCHES = ["states", "dnl", "settling", "startup"]
SIZE = (8, 4.5)
DPI = 100
LARGEST_PNG = 60_000

STATE_LINE = re.compile(r"# state\s+(\d+) phase\s+(\S+) error\s+(\S+) amplitude\s+(\S+) mV "
                        r"dc\s+(\S+) adder cm\s+(\S+) V")
BLOCK_NAMES = {"dac": "DAC"}
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")


class PlotError(Exception):
    pass


def bench_module(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from error


def figure_value(path, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", read_text(path), re.M)
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} lines '{name} = ...', one expected")
    return number(values[0], path)


def number(text, path):
    try:
        value = float(text)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable number '{text}'") from error
    if not np.isfinite(value):
        raise PlotError(f"{path}: non-finite number '{text}'")
    return value


def netlist_source(runs):
    """Which blocks the runs simulated from their extraction, read from signoff's cells.spice."""
    sources = set()
    for run in runs:
        text = read_text(run / "cells.spice")
        # signoff names each block once, and an extracted one first with its extractor
        # ("extracted by magic", or "extracted by the project" for the merged netlists)
        blocks = re.findall(r"^\* (\w+)(, extracted by [\w ]+)?\s*$", text, re.M)
        if not blocks:
            raise PlotError(f"{run / 'cells.spice'}: no block named")
        extracted = sorted(BLOCK_NAMES.get(name, name) for name, marker in blocks if marker)
        if extracted:
            sources.add(f"{' and '.join(extracted)} from extracted layout, other blocks from schematic")
        else:
            sources.add("every block from schematic")
    if len(sources) != 1:
        raise PlotError(f"the runs of one plot simulated different netlists: {sorted(sources)}")
    return sources.pop()


def corner_runs(spec, bench, partial):
    folder = spec / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    runs = {}
    for corner in CORNERS:
        if bench == "dnl":
            samples = [path for path in folder.iterdir()
                       if SAMPLE_FOLDER.fullmatch(path.name) and path.name.startswith(f"{corner}_sample_")]
            if samples:
                runs[corner] = sorted(samples, key=lambda path: int(SAMPLE_FOLDER.fullmatch(path.name)[2]))
        elif (folder / corner).is_dir():
            runs[corner] = [folder / corner]
    missing = [corner for corner in CORNERS if corner not in runs]
    if not runs:
        raise PlotError(f"{folder}: no run at any corner")
    if missing and not partial:
        raise PlotError(f"{folder}: no run at {', '.join(missing)} (--partial plots the corners present)")
    return runs, missing


def footnote(figure, label, bench, source, missing):
    text = f"{label}. {bench} bench, {source}."
    if missing:
        text += f" Partial: no run at {', '.join(missing)}."
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom")


def save(figure, path):
    # a 64-colour palette keeps each plot near a third of its RGBA size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        path.unlink()
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_PNG}")
    print(f"wrote {path} ({size} bytes)")


def read_states(run):
    log = run / "command.log"
    text = read_text(log)
    rows = {}
    for line in text.splitlines():
        if not line.startswith("# state "):
            continue
        match = STATE_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{log}: unparsed line '{line}'")
        state = int(match[1])
        if state in rows:
            raise PlotError(f"{log}: state {state} printed twice")
        rows[state] = [number(value, log) for value in match.groups()[1:]]
    if sorted(rows) != list(range(figures.STATES)):
        raise PlotError(f"{log}: {len(rows)} of {figures.STATES} states printed")
    # the last figure marks a run that finished
    figure_value(log, "adder_cm_movement_mv")
    table = np.array([rows[state] for state in range(figures.STATES)])
    return {"error": table[:, 1], "amplitude": table[:, 2], "dc": table[:, 3]}


def plot_states(spec, label, partial):
    drawn = []
    runs, missing = corner_runs(spec, "states", partial)
    source = netlist_source([run for folders in runs.values() for run in folders])
    results = {corner: read_states(folders[0]) for corner, folders in runs.items()}
    states = np.arange(figures.STATES)

    figure, (phase_axes, amplitude_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, result in results.items():
        rms = np.sqrt(np.mean(result["error"] ** 2))
        phase_axes.plot(states, result["error"], ".-", color=COLOURS[corner], lw=0.8, ms=3,
                        label=f"{corner}, {rms:.2f} deg RMS")
        spread = figures.amplitude_spread_db(result["amplitude"])
        amplitude_axes.plot(states, result["amplitude"], ".-", color=COLOURS[corner], lw=0.8, ms=3,
                            label=f"{corner}, {spread:.2f} dB spread")
    phase_axes.set_ylabel("phase error (deg)")
    phase_axes.set_title("Phase error and carrier amplitude of the 64 states")
    amplitude_axes.set_ylabel("peak diff. (mV)")
    amplitude_axes.set_xlabel("state k")
    for axes in (phase_axes, amplitude_axes):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, ncol=3, loc="best")
    amplitude_axes.set_xlim(-1, figures.STATES)
    footnote(figure, label, "states", source, missing)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn.append((figure, "states_phase.png"))

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, result in results.items():
        worst = np.abs(result["dc"]).max()
        axes.plot(states, result["dc"], ".-", color=COLOURS[corner], lw=0.8, ms=3,
                  label=f"{corner}, worst {worst:.2f} deg")
    axes.set_title("Test-mode prediction error: DC-solved phase less RF-fitted phase")
    axes.set_xlabel("state k")
    axes.set_ylabel("prediction error (deg)")
    axes.set_xlim(-1, figures.STATES)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    footnote(figure, label, "states", source, missing)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn.append((figure, "states_prediction.png"))
    return drawn


def read_dnl(run):
    log = run / "command.log"
    worst = figure_value(log, "phase_dnl_lsb")
    lines = [line for line in read_text(log).splitlines() if line.startswith("# steps ")]
    if not lines:
        return worst, None
    if len(lines) > 1:
        raise PlotError(f"{log}: {len(lines)} lines of steps")
    fields = lines[0].split()[2:]
    if len(fields) != figures.STATES:
        raise PlotError(f"{log}: unparsed line '{lines[0]}'")
    steps = np.array([number(field, log) for field in fields])
    if abs(np.abs(steps).max() - worst) > 2e-4:
        raise PlotError(f"{log}: steps reach {np.abs(steps).max():.4f} LSB, phase_dnl_lsb is {worst:.4f}")
    return worst, steps


def plot_dnl(spec, label, partial):
    drawn = []
    runs, missing = corner_runs(spec, "dnl", partial)
    source = netlist_source([run for folders in runs.values() for run in folders])

    figure, axes_row = plt.subplots(1, len(runs), figsize=SIZE, sharey=True, squeeze=False)
    for axes, (corner, folders) in zip(axes_row[0], runs.items()):
        results = [read_dnl(run) for run in folders]
        worst = max(result[0] for result in results)
        if all(result[1] is not None for result in results):
            for _, steps in results:
                axes.plot(np.arange(figures.STATES), steps, color=COLOURS[corner], lw=0.6, alpha=0.5)
            axes.set_xlabel("step k to k + 1")
            axes.set_xlim(-1, figures.STATES)
            axes.set_title(f"{corner}, {len(folders)} samples\nworst {worst:.3f} LSB", fontsize=9)
        else:
            numbers = [int(SAMPLE_FOLDER.fullmatch(run.name)[2]) for run in folders]
            axes.plot(numbers, [result[0] for result in results], "o", color=COLOURS[corner], ms=4)
            axes.set_xlabel("mismatch sample")
            axes.xaxis.get_major_locator().set_params(integer=True)
            axes.set_title(f"{corner}, largest |DNL| of each sample\n(steps not printed), worst {worst:.3f} LSB",
                           fontsize=9)
        axes.axhline(0, color="black", lw=0.5)
        axes.grid(alpha=0.3)
    axes_row[0][0].set_ylabel("phase DNL, step less 1 LSB (LSB)")
    figure.suptitle("Phase DNL over the mismatch samples (frozen-state DC weights, simulated skew)", fontsize=10)
    footnote(figure, label, "dnl", source, missing)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn.append((figure, "dnl.png"))
    return drawn


def worst_settling(run, settling, vdd):
    """Phase error against the settled phase after the step that settling.py reports as worst."""
    post = run / "post.log"
    match = re.search(r"^# worst step (\d+) to (\d+);", read_text(post), re.M)
    if not match:
        raise PlotError(f"{post}: no worst step printed")
    pair = (int(match[1]), int(match[2]))
    residual = figure_value(post, "residual_deg")

    data = read_raw(run / "settling.raw")
    time = data["time"]
    lo = data["v(lo_p)"] - data["v(lo_n)"]
    divider = data["v(xdut.xcore.i_p)"] - data["v(xdut.xcore.i_n)"]
    out = data["v(out_p)"] - data["v(out_n)"]
    edges, held = settling.code_edges(data, vdd)
    settling.check_chain(edges, held)
    step = list(zip(settling.CHAIN, settling.CHAIN[1:])).index(pair)
    edge = edges[step]
    end = edges[step + 1] if step + 1 < len(edges) else edge + settling.HOLD
    result = settling.measure_step(time, lo, divider, out, edge, end)
    if abs(result["residual"] - residual) > 1e-3:
        raise PlotError(f"{run}: residual {result['residual']:.4f} deg here, {residual:.4f} deg in post.log")

    count = int(np.floor((end - 1 / CARRIER - edge) / settling.SLIDE)) + 1
    starts = edge + settling.SLIDE * np.arange(count)
    errors = np.array([figures.wrap(fitted_phase(time, lo, divider, out, start, 1)[1] - result["final"])
                       for start in starts])
    return pair, starts - edge, errors, residual


def plot_settling(spec, label, partial):
    drawn = []
    runs, missing = corner_runs(spec, "settling", partial)
    source = netlist_source([run for folders in runs.values() for run in folders])
    settling = bench_module("settling")
    corners = locked_corners()

    figure, (whole_axes, tail_axes) = plt.subplots(1, 2, figsize=SIZE)
    for corner, folders in runs.items():
        pair, delay, errors, residual = worst_settling(folders[0], settling, corners[corner]["vdd"])
        name = f"{corner}, {pair[0]} to {pair[1]}, {residual:.3f} deg from 8 ns"
        whole_axes.plot(delay * 1e9, errors, color=COLOURS[corner], lw=0.8, label=name)
        late = delay >= settling.SETTLE - 2e-9
        tail_axes.plot(delay[late] * 1e9, errors[late], color=COLOURS[corner], lw=0.8)
    for axes in (whole_axes, tail_axes):
        axes.axvline(settling.SETTLE * 1e9, color="black", lw=0.6, ls="--")
        axes.set_xlabel("start of one-cycle fit after the code edge (ns)")
        axes.grid(alpha=0.3)
    whole_axes.set_ylabel("phase less settled phase (deg)")
    whole_axes.legend(fontsize=7)
    tail_axes.set_title("from 6 ns", fontsize=9)
    figure.suptitle("Settling after the worst code step of the chain", fontsize=10)
    footnote(figure, label, "settling", source, missing)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn.append((figure, "settling.png"))
    return drawn


def plot_startup(spec, label, partial):
    drawn = []
    runs, missing = corner_runs(spec, "startup", partial)
    source = netlist_source([run for folders in runs.values() for run in folders])
    startup = bench_module("startup")

    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folders in runs.items():
        run = folders[0]
        ready = figure_value(run / "post.log", "ready_ns")
        data = read_raw(run / "startup.raw")
        time = data["time"]
        if time[-1] < startup.STOP * (1 - 1e-9):
            raise PlotError(f"{run}: the transient stopped at {time[-1] * 1e9:.1f} ns")
        out_wave = data["v(out_p)"] - data["v(out_n)"]
        ends, amplitudes = startup.sliding_amplitudes(time, out_wave)
        final = fit_sine(time, out_wave, CARRIER, startup.STOP - startup.FINAL,
                         round(startup.FINAL * CARRIER))[0]
        after = (ends - startup.RAMP) * 1e9
        axes.plot(after, amplitudes * 1e3, color=COLOURS[corner], lw=0.8,
                  label=f"{corner}, {final * 1e3:.0f} mV, within 10 % from {ready:.0f} ns")
        axes.axvline(ready, color=COLOURS[corner], lw=0.6, ls="--")
    axes.set_title("Carrier amplitude after a 100 ns supply ramp (four-cycle fits)")
    axes.set_xlabel("end of fit window after the ramp (ns)")
    axes.set_ylabel("peak differential (mV)")
    axes.set_xlim(0, (startup.STOP - startup.RAMP) * 1e9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    footnote(figure, label, "startup", source, missing)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn.append((figure, "startup.png"))
    return drawn


PLOTTERS = {"states": plot_states, "dnl": plot_dnl, "settling": plot_settling, "startup": plot_startup}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a signoff run of walkphase. Needs matplotlib.")
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run or sim")
    parser.add_argument("label", help='the run, as the plots name it, e.g. "CI run of commit abc1234"')
    parser.add_argument("--only", nargs="+", choices=BENCHES, default=BENCHES, help="benches to plot")
    parser.add_argument("--partial", action="store_true", help="plot the corners present and say so")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    arguments = parser.parse_args()

    if not arguments.spec.is_dir():
        raise PlotError(f"{arguments.spec}: no such folder")
    if not arguments.label.strip():
        raise PlotError("the run label is empty")
    # every plot is drawn before any is written, so a failure leaves no new file
    drawn = []
    for bench in arguments.only:
        drawn += PLOTTERS[bench](arguments.spec, arguments.label, arguments.partial)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for figure, name in drawn:
        save(figure, arguments.out / name)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
