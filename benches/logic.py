import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCHES = {
    "sequencer_tb": r"sequencer_tb: checks = (\d+) failures = (\d+)",
    "reset_tb": r"reset_tb: trials = (\d+) unknowns = (\d+) mismatches = (\d+)",
}


# tool output goes to stderr, because its summary lines hold "name = number"
# pairs that would otherwise be read as figures
def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(name, pattern, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "logic" / f"{name}.sv"), str(RTL)])
    found = re.findall(pattern, run(["vvp", "-n", str(image)]))
    if len(found) != 1 or int(found[0][0]) == 0:
        sys.exit(f"{name} printed no summary, or ran nothing")
    return [int(value) for value in found[0][1:]]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (failures,) = simulate("sequencer_tb", BENCHES["sequencer_tb"], folder)
    unknowns, mismatches = simulate("reset_tb", BENCHES["reset_tb"], folder)
    print(f"failures = {failures + mismatches}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
