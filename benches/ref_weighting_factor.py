import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from walkphase import bench, merge

CODES = 16
SCHEMATIC = ROOT / "build" / "xschem" / "ref_weighting.spice"

# as the dac's reference diode
DIODE = ("sky130_fd_pr__nfet_01v8 L=1 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
         "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'")


def selects(code):
    """Branch select levels for cI = code: the I dac takes cI, the Q dac 15 - cI, and
    fold k is bit k xor bit 3 of cI, as the decoder's XOR gates give it."""
    bits = [(code >> k) & 1 for k in range(4)]
    levels = {f"ci{k}": bits[k] for k in range(4)}
    levels.update({f"cq{k}": 1 - bits[k] for k in range(4)})
    levels.update({f"fold{k}_n": bits[k] ^ bits[3] for k in range(3)})
    return levels


def deck(include, vdd):
    lines = ["* ref_weighting realised reference factor, one instance per code", include,
             f"vdd vdd 0 DC {vdd}", "vdump dump 0 DC 1.2", "vload load 0 DC 0.7", f"vhigh high 0 DC {vdd}"]
    for code in range(CODES):
        levels = selects(code)
        pins = " ".join(f"{'high' if levels[name] else '0'}" for name in
                        ["ci3", "ci2", "ci1", "ci0", "cq3", "cq2", "cq1", "cq0", "fold2_n", "fold1_n", "fold0_n"])
        lines += [
            f"x{code} {pins} 0 ref_i_{code} ref_q_{code} load load load dump vdd 0 ref_weighting",
            f"vsense_i_{code} ref_i_{code} diode_i_{code} 0",
            f"vsense_q_{code} ref_q_{code} diode_q_{code} 0",
            f"xdiode_i_{code} diode_i_{code} diode_i_{code} 0 0 {DIODE}",
            f"xdiode_q_{code} diode_q_{code} diode_q_{code} 0 0 {DIODE}",
        ]
    lines += [".options savecurrents=0", ".control", "set num_threads=1", "op"]
    for code in range(CODES):
        lines.append(f"print i(vsense_i_{code}) i(vsense_q_{code})")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_currents(log):
    """The reference currents by code, I and Q, from the printed lines."""
    currents = np.full((CODES, 2), np.nan)
    for match in re.finditer(r"i\(vsense_([iq])_(\d+)\)\s*=\s*(\S+)", log):
        side, code, value = match.groups()
        currents[int(code), "iq".index(side)] = float(value)
    if np.isnan(currents).any():
        raise bench.SimulationError("a reference current was not printed")
    return currents


def factors(currents):
    """r(c) of each dac at its codes 0..15, normalised to c = 15. The Q dac's code is 15 - cI."""
    i_side = currents[:, 0] / currents[CODES - 1, 0]
    q_side = currents[::-1, 1] / currents[0, 1]
    return np.column_stack([i_side, q_side])


def rms_difference_pct(extracted, schematic):
    """Per dac, the RMS over the codes of the relative difference, in %."""
    return 100 * np.sqrt(np.mean((extracted / schematic - 1) ** 2, axis=0))


def main():
    corner = bench.Corner()
    folder = corner.folder / "ref_factor"
    runs = {}
    folder.mkdir(parents=True, exist_ok=True)

    # the model gives a device of nf fingers less current per finger than as many single-finger devices
    # (2.5 % at nf 54, fast_hot), so the extraction is compared with its fingers merged, as the main
    # configuration simulates it
    merged = folder / "merged.spice"
    merged.write_text(merge.merge(Path(corner.netlist).read_text(), SCHEMATIC.read_text())[0])
    for name, netlist in (("extracted", merged), ("schematic", SCHEMATIC)):
        include = f".include {corner.header}\n.include {netlist}"
        runs[name] = factors(read_currents(bench.run(deck(include, corner.vdd), folder, name)))
    differences = rms_difference_pct(runs["extracted"], runs["schematic"])
    for code in range(CODES):
        print(f"# c {code:2d} r_i extracted {runs['extracted'][code, 0]:.5f} schematic {runs['schematic'][code, 0]:.5f}"
              f"  r_q extracted {runs['extracted'][code, 1]:.5f} schematic {runs['schematic'][code, 1]:.5f}")
    print(f"# rms difference i {differences[0]:.4f} %, q {differences[1]:.4f} %")
    print(f"rms_difference_pct = {differences.max():.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ref_factor failed: {error}", file=sys.stderr)
        sys.exit(1)
