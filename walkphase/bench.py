import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from walkphase.carrier import LO_FREQUENCY
from walkphase.dcsolve import QUADRATURE

CODE_PINS = ["code5", "code4", "code3", "code2", "code1", "code0"]

# ngspice goes on after some of these, so the log is read as well as the exit code
FAILURE = re.compile(r"(^|\s)(error|fatal|timestep too small|singular matrix|"
                     r"no such vector|gmin stepping failed|source stepping failed)", re.I)


class SimulationError(Exception):
    pass


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing} is not set")
        self.root = Path(__file__).resolve().parent.parent

    def includes(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'spice' / 'walkphase.spice'}",
        ])


def lo_source(amplitude=1.0, duty=0.5, mean_start=True):
    """Square LO from 50 ohm per side through 20 pF board capacitors, 50 ps edges.

    The open-circuit swing is twice the pins' because the source and the
    on-chip termination share it. A mean start begins each side at 0 V, so the
    board capacitors start at their steady charge.
    """
    period = 1 / LO_FREQUENCY
    edge = 50e-12
    high = duty * period
    peak = amplitude / 2
    if mean_start:
        points = [(0, 0), (edge / 2, peak), (high - edge / 2, peak), (high + edge / 2, -peak),
                  (period - edge / 2, -peak), (period + edge / 2, peak)]
        wave = "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + f") r={edge / 2:.6e}"
        negative = "PWL(" + " ".join(f"{t:.6e} {-v:.4f}" for t, v in points) + f") r={edge / 2:.6e}"
    else:
        wave = f"PULSE({peak} {-peak} {high:.6e} {edge:.3e} {edge:.3e} {period - high - edge:.6e} {period:.6e})"
        negative = f"PULSE({-peak} {peak} {high:.6e} {edge:.3e} {edge:.3e} {period - high - edge:.6e} {period:.6e})"
    return "\n".join([
        f"vlo_p lo_src_p 0 {wave}",
        f"vlo_n lo_src_n 0 {negative}",
        "rlo_p lo_src_p lo_board_p 50",
        "rlo_n lo_src_n lo_board_n 50",
        "clo_p lo_board_p lo_p 20p",
        "clo_n lo_board_n lo_n 20p",
    ])


def cmos_source(pin, level, vdd, wave=None):
    """A 1.8 V CMOS pin through 100 ohm; wave is a PWL of (time, 0 or 1) with 200 ps edges."""
    if wave is None:
        value = f"DC {vdd if level else 0}"
    else:
        value = "PWL(" + " ".join(f"{t:.6e} {vdd * v:.4f}" for t, v in wave) + ")"
    return f"v{pin} {pin}_src 0 {value}\nr{pin} {pin}_src {pin} 100"


def code_levels(code):
    return {pin: (code >> (5 - index)) & 1 for index, pin in enumerate(CODE_PINS)}


# frozen readings: the circuit is static between code edges, so the time step
# grows to FROZEN_MAX_STEP. 30 ns holds gave the same phase DNL as 120 ns holds
# within 0.001 LSB.
FROZEN_HOLD = 30e-9
FROZEN_EDGE = 200e-12
FROZEN_MAX_STEP = 20e-9


def slot_wave(levels):
    """PWL points of a pin that holds levels[k] through slot k of FROZEN_HOLD."""
    wave = [(0.0, levels[0])]
    for slot in range(1, len(levels)):
        if levels[slot] != levels[slot - 1]:
            start = slot * FROZEN_HOLD
            wave += [(start, levels[slot - 1]), (start + FROZEN_EDGE, levels[slot])]
    return wave


def frozen_code_sources(codes, vdd):
    """Code pins that hold codes[k] through slot k."""
    return [cmos_source(pin, 0, vdd, slot_wave([code_levels(code)[pin] for code in codes]))
            for pin in CODE_PINS]


def frozen_read_times(slots):
    """Just before the end of each slot."""
    return FROZEN_HOLD * np.arange(1, slots + 1) - 10e-12


def frozen_tran(slots):
    return f"tran {FROZEN_MAX_STEP:.3e} {slots * FROZEN_HOLD + FROZEN_HOLD / 2:.4e} 0 {FROZEN_MAX_STEP:.3e}"


def supply_lines(vdd):
    """The supply, the output load of 50 ohm and 0.3 pF per side to vdd, and pd held low."""
    return [
        f"vdd vdd 0 DC {vdd}",
        f"vload vload 0 DC {vdd}",
        "rload_p out_p vload 50",
        "rload_n out_n vload 50",
        "cload_p out_p 0 0.3p",
        "cload_n out_n 0 0.3p",
        "vpd pd 0 DC 0",
    ]


def supply_and_load(vdd):
    """Supply, output load and the blocks below the sequencer, whose code and step
    nets the bench then drives."""
    return "\n".join([
        *supply_lines(vdd),
        "xdut lo_p lo_n code5 code4 code3 code2 code1 code0 tm step pd out_p out_n vdd 0 walkphase_core",
    ])


def divider_nodeset(state, vdd, swing=0.5, margin=0.05):
    """Seed the divider in one of its four quadrature states (I, Q signs of dcsolve)."""
    sign_i, sign_q = QUADRATURE[state]
    high, low = vdd - margin, vdd - margin - swing
    level = {1: (high, low), -1: (low, high)}
    i_p, i_n = level[sign_i]
    q_p, q_n = level[sign_q]
    return (f".nodeset v(xdut.i_p)={i_p:.3f} v(xdut.i_n)={i_n:.3f} "
            f"v(xdut.q_p)={q_p:.3f} v(xdut.q_n)={q_n:.3f}")


def transient_totals(folder):
    """Transient seconds and time points from the rusage lines of a deck's run.log, or None."""
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    seconds = re.search(r"Transient analysis time = (\S+)", text)
    points = re.search(r"Transient timepoints = (\d+)", text)
    if seconds and points:
        return float(seconds[1]), int(points[1])
    return None


def children_cpu():
    """CPU seconds of every finished child process, the ngspice runs of a command bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{name}: '{line.strip()}' in {log}")
    return text + result.stdout
