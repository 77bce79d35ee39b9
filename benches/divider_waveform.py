import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from walkphase import bench, dcsolve, figures  # noqa: E402

OUTPUTS = {"i_p", "i_n", "q_p", "q_n"}
TOP_LOADS = re.compile(r"^(cw_[iq]_[pn])\s+(\S+)\s+(\S+)\s+(\S+)f\s*$", re.I)

# the divider's capacitors removed by groups, to find what shapes its waveform
GROUPS = {
    "all": {"clk_p", "clk_n", "ibias", "l1_tail", "l2_tail", "l1_track", "l1_hold",
            "l2_track", "l2_hold", "i_p", "i_n", "q_p", "q_n", "vdd"},
    "clocks": {"clk_p", "clk_n"},
    "tails": {"l1_tail", "l2_tail", "ibias"},
    "internal": {"l1_track", "l1_hold", "l2_track", "l2_hold"},
    "outputs": OUTPUTS,
    "output_pairs": {"i_p:i_n", "q_p:q_n"},
    "output_supplies": {"i_p:vss", "i_n:vss", "q_p:vss", "q_n:vss", "i_p:vdd", "i_n:vdd", "q_p:vdd", "q_n:vdd"},
    "output_cross": {"i_p:q_p", "i_p:q_n", "i_n:q_p", "i_n:q_n"},
}

# the recorded runs on the drawn element: the outputs' capacitance at half and twice
# its value, and the element at the kit's spread of its value
RECORDED = {
    "nominal": {},
    "outputs_half": {"output_scale": 0.5},
    "outputs_twice": {"output_scale": 2.0},
    "mim_low": {"mim": "low"},
    "mim_high": {"mim": "high"},
    "resistor_low": {"resistor": "low"},
    "resistor_high": {"resistor": "high"},
}

# the kit's MIM per um^2 and per um of edge (fF) in its cap corners, and the cap
# corner that each of the configuration's corners simulates
MIM = {"low": (1.778, 0.03), "typical": (2.00, 0.19), "high": (2.231, 0.35)}
CAP_CORNER = {"tt": "typical", "slow_cold": "high", "fast_hot": "low"}


def mim_value(width, length, corner):
    area, edge = MIM[corner]
    return area * width * length + edge * 2 * (width + length)


# the kit's high_po head and sheet resistance (ohm) and its spread in the res corners
HIGH_PO = (345.8312, 317.3885)
RES_SPREAD = {"low": -0.125, "typical": 0.0, "high": 0.125}
RES_CORNER = {"tt": "typical", "slow_cold": "high", "fast_hot": "low"}


def high_po_value(width, length, corner):
    head, sheet = HIGH_PO
    effective = width - 0.001
    return (head / (effective + 0.1558) + sheet * (length + 0.247) / effective) * (1 + RES_SPREAD[corner])


RECORDED_CORNERS = ["tt", "slow_cold", "fast_hot"]


class PrivateTop(bench.Corner):
    def __init__(self, top):
        super().__init__()
        self.top = top

    def includes(self):
        return "\n".join([f".include {self.header}", f".include {self.netlist}", f".include {self.top}"])


def measure(top):
    import states

    corner = PrivateTop(top)
    folder = corner.folder / "divider_waveform"
    workers = int(os.environ.get("WALKPHASE_WORKERS", "4"))
    codes = range(figures.STATES)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        frozen_jobs = [pool.submit(states.measure_frozen, corner, folder, state) for state in range(4)]
        batches = [codes[start:start + states.BATCH] for start in range(0, len(codes), states.BATCH)]
        state_jobs = [pool.submit(states.measure_states, corner, folder, batch, {}) for batch in batches]
        frozen = [job.result() for job in frozen_jobs]
        results = [result for job in state_jobs for result in job.result()]

    phases = np.array([result[1] for result in results])
    levels = np.array([[frozen[state][code][0] for state in range(4)] for code in codes])
    dc_phases = np.array([figures.code_phase(*dcsolve.solve_weights(row)) for row in levels])
    errors = figures.phase_errors(phases)
    prediction = figures.prediction_errors(dc_phases, phases)
    for code in codes:
        print(f"# state {code:2d} error {errors[code]:7.3f} dc {prediction[code]:7.3f}")
    symmetric, antisymmetric, _ = figures.pattern_parts(errors)
    print(f"rms_phase_error_deg = {figures.rms_phase_error(phases):.4f}")
    print(f"symmetric_deg = {symmetric:.4f}")
    print(f"antisymmetric_deg = {antisymmetric:.4f}")
    print(f"dc_prediction_error_deg = {np.abs(prediction).max():.4f}")
    print(f"prediction_sin4_deg = {figures.compression_term(prediction):.4f}")
    print(f"rf_sin4_deg = {figures.compression_term(errors):.4f}")


# private copies: the divider's merged netlist and the top level, each changed as asked.
# signoff refuses a netlist with under half of Magic's capacitance, so a removed
# capacitor is parked between vdd and vss, which the benches hold from an ideal source.
def write_divider(source, target, drop=(), output_scale=1.0, mim=None, resistor=None, corner="tt", series=None):
    kept = removed = 0.0
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split()
        if series and "cap_mim" in line:
            # a candidate tried before it is drawn: each MIM resized, behind a high_po resistor
            mim_side, res_width, res_length = series
            middle = f"{fields[0]}_series"
            added = f"{fields[0]}_r {fields[1]} {middle} vss sky130_fd_pr__res_high_po w={res_width} l={res_length}"
            lines.extend(pole_resistor(added, resistor, corner))
            line = f"{fields[0]} {middle} {fields[2]} sky130_fd_pr__cap_mim_m3_1 l={mim_side} w={mim_side}"
            fields = line.split()
        elif resistor and "res_high_po" in line and "vdd" not in fields[1:3]:
            *head, line = pole_resistor(line, resistor, corner)
            lines.extend(head)
            fields = line.split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4:
            value = float(fields[3])
            nets = set(fields[1:3])
            if nets & set(drop) or ":".join(sorted(nets)) in {":".join(sorted(pair.split(":"))) for pair in drop}:
                removed += value
                continue
            if nets & OUTPUTS:
                value *= output_scale
            kept += value
            line = f"{fields[0]} {fields[1]} {fields[2]} {value:.6g}"
        elif mim and "cap_mim" in line:
            # LVS holds the drawn size, so the change to the kit's extreme is an ideal
            # capacitor beside the MIM, negative for the low one
            sizes = dict(field.lower().split("=") for field in fields[4:])
            width, length = float(sizes["w"]), float(sizes["l"])
            change = mim_value(width, length, mim) - mim_value(width, length, CAP_CORNER[corner])
            lines.append(line)
            line = f"C{fields[0]}_{mim} {fields[1]} {fields[2]} {change:.4g}f"
        if line.startswith(".ends") and removed:
            lines.append(f"Cparked vdd vss {removed:.6g}")
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return kept, removed


# the pole's resistor at the kit's extreme, as an ideal resistor in series with it
def pole_resistor(line, resistor, corner):
    fields = line.split()
    if not resistor or resistor == RES_CORNER[corner]:
        return [line]
    sizes = dict(field.lower().split("=") for field in fields[5:])
    width, length = float(sizes["w"]), float(sizes["l"])
    change = high_po_value(width, length, resistor) - high_po_value(width, length, RES_CORNER[corner])
    inner = f"{fields[0]}_{resistor}"
    return [f"{fields[0]} {fields[1]} {inner} {' '.join(fields[3:])}",
            f"R{fields[0]}_{resistor} {inner} {fields[2]} {change:.4g}"]


def write_top(target, output_scale=1.0):
    lines = []
    for line in (ROOT / "spice" / "walkphase.spice").read_text().splitlines():
        match = TOP_LOADS.match(line)
        if match:
            name, node, ground, value = match.groups()
            line = f"{name} {node} {ground} {float(value) * output_scale:g}f"
        elif line.startswith(".include ../"):
            line = f".include {ROOT / line.split()[1][3:]}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


# the schematic of a candidate not yet drawn, so that signoff's match still holds
def write_schematic(target, series):
    mim_side, res_width, res_length = series
    lines = []
    for line in (ROOT / "build" / "xschem" / "divider.spice").read_text().splitlines():
        fields = line.split()
        if "cap_mim" in line:
            middle = f"{fields[0]}_series"
            lines.append(f"{fields[0]}_r {fields[1]} {middle} vss sky130_fd_pr__res_high_po "
                         f"W={res_width:g} L={res_length:g} mult=1 m=1")
            line = f"{fields[0]} {middle} {fields[2]} sky130_fd_pr__cap_mim_m3_1 W={mim_side:g} L={mim_side:g} MF=1 m=1"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def write_config(target, divider, top, schematic=None):
    text = (ROOT / "signoff" / "walkphase.toml").read_text()
    # the bench lists every leaf of the main configuration, which a copy here would miss
    cells = json.dumps(tomllib.loads(text)["library"]["cells"])
    extracted = f'extracted = "{divider}"'
    if schematic:
        extracted += f'\nschematic = "{schematic}"'
    text = text.replace('extracted = "build/merged/divider.spice"', extracted, 1)
    if f'"{divider}"' not in text:
        raise SystemExit("walkphase.toml: the divider's extracted netlist was not found")
    text += f"""
[[bench]]
name = "divider_waveform"
command = "python3 benches/divider_waveform.py measure {top}"
cell = {cells}
minutes = 180
"""
    target.write_text(text)


def run_variant(folder, corner, series=None, **changes):
    folder = folder / corner
    folder.mkdir(parents=True, exist_ok=True)
    divider = folder / "divider.spice"
    top = folder / "walkphase.spice"
    config = folder / "walkphase.toml"
    kept, removed = write_divider(ROOT / "build" / "merged" / "divider.spice", divider, corner=corner,
                                  series=series, **changes)
    write_top(top, changes.get("output_scale", 1.0))
    schematic = None
    if series:
        schematic = folder / "divider_schematic.spice"
        write_schematic(schematic, series)
        schematic = schematic.relative_to(ROOT)
    write_config(config, divider.relative_to(ROOT), top, schematic)
    run = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "divider_waveform",
                          "--corner", corner, "--out", str((folder / "run").relative_to(ROOT))],
                         cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(run.stdout + run.stderr)
    figures_line = next((line for line in run.stdout.splitlines() if line.startswith("divider_waveform ")), "")
    if run.returncode != 0 or not figures_line:
        print(f"{folder}: signoff sim failed, see signoff.log there", file=sys.stderr)
        return kept, removed, None
    values = dict(re.findall(r"(\w+)=(-?[\d.]+)", figures_line))
    return kept, removed, values


COLUMNS = ["rms_phase_error_deg", "symmetric_deg", "dc_prediction_error_deg", "prediction_sin4_deg", "rf_sin4_deg"]


def report(name, corner, kept, removed, values):
    if values is None:
        figures_text = "failed"
    else:
        figures_text = " ".join(f"{values.get(column, 'missing'):>8}" for column in COLUMNS)
    print(f"{name:16} {corner:10} {kept * 1e15:7.1f} {removed * 1e15:7.1f} {figures_text}", flush=True)
    return values is not None and all(column in values for column in COLUMNS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["measure", "groups", "recorded"])
    parser.add_argument("target", nargs="?")
    parser.add_argument("--only", nargs="*")
    parser.add_argument("--corners", nargs="*", default=RECORDED_CORNERS)
    parser.add_argument("--series", nargs=3, type=float, metavar=("MIM_SIDE", "RES_WIDTH", "RES_LENGTH"))
    args = parser.parse_args()

    if args.mode == "measure":
        measure(args.target)
        return

    out = ROOT / args.target
    passed = True
    print(f"{'variant':16} {'corner':10} {'kept fF':>7} {'gone fF':>7} {'rms':>8} {'sym':>8} {'dc':>8} {'dc sin4':>8} {'rf sin4':>8}")
    if args.mode == "groups":
        for name, nets in GROUPS.items():
            if args.only and name not in args.only:
                continue
            passed &= report(name, "tt", *run_variant(out / name, "tt", drop=sorted(nets)))
        sys.exit(0 if passed else 1)

    drawn = ROOT / "build" / "merged" / "divider.spice"
    pole_resistors = args.series or any(
        "res_high_po" in line and "vdd" not in line.split()[1:3] for line in drawn.read_text().splitlines())
    for corner in args.corners:
        for name, changes in RECORDED.items():
            if args.only and name not in args.only:
                continue
            if "resistor" in changes and not pole_resistors:
                continue
            passed &= report(name, corner, *run_variant(out / name, corner, series=args.series, **changes))
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    try:
        main()
    except bench.SimulationError as error:
        print(f"divider_waveform failed: {error}", file=sys.stderr)
        sys.exit(1)
