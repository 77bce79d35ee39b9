import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from states import measure_state
from walkphase.bench import SimulationError
from walkphase.kitcorner import KitCorner

CODE = 5
AMPLITUDES = [0.5, 0.35, 0.25, 0.2, 0.15, 0.1, 0.05]


def refused(corner, folder, lo_options):
    try:
        amplitude, phase, _, _ = measure_state(corner, folder, CODE, lo_options)
    except SimulationError as error:
        return str(error)
    print(f"  state {CODE} measured: {amplitude * 1e3:.1f} mV at {phase:.2f} deg")
    return None


def pulse(folder):
    corner = KitCorner.locked(folder, "tt")
    reason = refused(corner, folder, {"mean_start": False})
    print(f"tt, pulse LO source: {'refused: ' + reason if reason else 'not refused'}")
    return reason is not None and "mean differential" in reason


def lock(folder):
    corner = KitCorner.locked(folder, "slow_cold")
    for amplitude in AMPLITUDES:
        reason = refused(corner, folder, {"amplitude": amplitude})
        print(f"slow_cold, LO {amplitude * 1e3:g} mV peak differential open circuit: "
              f"{'refused: ' + reason if reason else 'divides'}")
        if reason:
            return "divider" in reason or "edges" in reason
    print("the divider still divided at the smallest LO tried")
    return False


if __name__ == "__main__":
    checks = {"pulse": pulse, "lock": lock}
    if len(sys.argv) != 3 or sys.argv[1] not in checks:
        raise SystemExit("usage: lo_checks.py pulse|lock FOLDER")
    sys.exit(0 if checks[sys.argv[1]](Path(sys.argv[2]).resolve()) else 1)
