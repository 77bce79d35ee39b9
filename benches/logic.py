import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from walkphase.decoder_table import OUTPUTS, table  # noqa: E402

RTL = ROOT / "rtl" / "sequencer.sv"
DECODER = ROOT / "rtl" / "decoder.sv"
ROUTED = ROOT / "build" / "decoder" / "decoder.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = {
    "sequencer_tb": r"sequencer_tb: checks = (\d+) failures = (\d+)",
    "reset_tb": r"reset_tb: trials = (\d+) unknowns = (\d+) mismatches = (\d+)",
    "decoder_tb": r"decoder_tb: checks = (\d+) failures = (\d+)",
    "decoder_netlist_tb": r"decoder_netlist_tb: checks = (\d+) failures = (\d+)",
}


# tool output goes to stderr, because its summary lines hold "name = number"
# pairs that would otherwise be read as figures
def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(name, folder, sources, arguments=(), options=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *options, "-o", str(image),
         str(ROOT / "benches" / "logic" / f"{name}.sv"), *map(str, sources)])
    found = re.findall(BENCHES[name], run(["vvp", "-n", str(image), *arguments]))
    if len(found) != 1 or int(found[0][0]) == 0:
        sys.exit(f"{name} printed no summary, or ran nothing")
    return [int(value) for value in found[0][1:]]


def write_vectors(path):
    lines = []
    for code, tm, pd, levels in table():
        lines.append(f"{code:06b}{tm}{pd}" + "".join(str(levels[name]) for name in OUTPUTS))
    path.write_text("\n".join(lines) + "\n")


# the RTL is copied under another module name, so both can be elaborated together
def check_routed(folder):
    if not ROUTED.is_file():
        sys.exit(f"no routed decoder {ROUTED}, run make decoder")
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        sys.exit(f"no cell models {' '.join(missing)}")
    reference = folder / "decoder_rtl.sv"
    reference.write_text(re.sub(r"\bmodule decoder\b", "module decoder_rtl", DECODER.read_text()))
    (failures,) = simulate("decoder_netlist_tb", folder, [ROUTED, reference, *models],
                           options=["-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-Wno-timescale"])
    return failures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (sequencer_failures,) = simulate("sequencer_tb", folder, [RTL])
    unknowns, mismatches = simulate("reset_tb", folder, [RTL])

    vectors = folder / "decoder_vectors.txt"
    write_vectors(vectors)
    (decoder_failures,) = simulate("decoder_tb", folder, [DECODER], [f"+vectors={vectors}"])
    netlist_failures = check_routed(folder)

    print(f"failures = {sequencer_failures + mismatches + decoder_failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"sequencer_failures = {sequencer_failures + mismatches}")
    print(f"decoder_failures = {decoder_failures}")
    print(f"netlist_failures = {netlist_failures}")


if __name__ == "__main__":
    main()
