import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from states import BATCH, measure_states
from walkphase import bench, figures
from walkphase.kitcorner import KitCorner

ROOT = Path(__file__).resolve().parent.parent

# process, vdd, temp, res and cap
PROCESS = {
    "slow_cold": ("ss", 1.62, -40, "high", "high"),
    "fast_hot_1v62": ("ff", 1.62, 105, "low", "low"),
    "ss_low_rc": ("ss", 1.62, -40, "low", "low"),
    "ff_high_rc": ("ff", 1.98, 105, "high", "high"),
}
DUTY = {"duty_48": 0.48, "duty_52": 0.52}
# each deck with the arguments of its post script
DECKS = {"bias_start": [], "steps": ["direct"]}


def run_deck(corner, name, arguments):
    """A bench deck outside signoff: the kit's models and the built leaves go in after its title."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    title, *body = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    text = "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", *body])
    text = text.replace("$ROOT", str(ROOT)).replace(".param vdd=1.8", "")
    bench.run(text, folder, name)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corner.vdd))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py"), *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        return f"{name} failed: {result.stderr.strip()}"
    return "; ".join(line for line in result.stdout.splitlines() if not line.startswith("#"))


def run_states(corner, codes, workers, lo_options):
    folder = corner.folder / "states"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        batches = [codes[start:start + BATCH] for start in range(0, len(codes), BATCH)]
        jobs = [pool.submit(measure_states, corner, folder, batch, lo_options) for batch in batches]
        results = []
        for job in jobs:
            try:
                results += job.result()
            except bench.SimulationError as error:
                return f"states failed: {error}"
    amplitudes = np.array([result[0] for result in results])
    phases = np.array([result[1] for result in results])
    power = np.mean([result[2] for result in results]) * 1e3
    text = (f"rms_phase_error_deg = {figures.rms_phase_error(phases):.3f}; "
            f"amplitude_spread_db = {figures.amplitude_spread_db(amplitudes):.3f}; "
            f"min_swing_mv = {amplitudes.min() * 1e3:.1f}; power_mw = {power:.2f}")
    if len(codes) == figures.STATES:
        text = f"monotonic_steps = {figures.monotonic_steps(phases)}; " + text
    return text


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("process", "duty"):
        raise SystemExit("usage: crossings.py process|duty FOLDER")
    sweep, folder = sys.argv[1], Path(sys.argv[2]).resolve()
    workers = int(os.environ.get("WALKPHASE_WORKERS", "4"))
    codes = list(range(figures.STATES))
    if sweep == "process":
        for name, (process, vdd, temp, res, cap) in PROCESS.items():
            corner = KitCorner(folder / name, name, process, vdd, temp, res, cap)
            for deck, arguments in DECKS.items():
                print(f"{name}: {run_deck(corner, deck, arguments)}", flush=True)
            print(f"{name}: {run_states(corner, codes, workers, {})}", flush=True)
    else:
        for name, duty in DUTY.items():
            corner = KitCorner.locked(folder / name, "tt")
            print(f"{name} at tt: {run_states(corner, codes, workers, {'duty': duty})}", flush=True)


if __name__ == "__main__":
    main()
