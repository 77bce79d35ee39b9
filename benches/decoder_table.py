import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.decoder_table import OUTPUTS, decode  # noqa: E402
from walkphase.rawfile import read_raw  # noqa: E402

STEP = 5e-9
STEPS = 128
READ_BEFORE_END = 50e-12


def main():
    data = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "decoder_table.raw")
    time = data["time"]
    if time[-1] < STEPS * STEP - READ_BEFORE_END:
        sys.exit(f"the run ended at {time[-1] * 1e9:.1f} ns")
    supply = data["v(vdd)"]

    # tm is no port of the decoder, so each reading is judged against both of its entries
    failures = 0
    for index in range(STEPS):
        moment = (index + 1) * STEP - READ_BEFORE_END
        code, pd = index % 64, index // 64
        level = np.interp(moment, time, supply)
        for tm in (0, 1):
            expected = decode(code, tm, pd)
            for name in OUTPUTS:
                value = np.interp(moment, time, data[f"v({name})"])
                read = 1 if value > level / 2 else 0
                margin = min(value, level - value) / level
                if read != expected[name] or margin > 0.1:
                    failures += 1
                    print(f"# code {code} tm {tm} pd {pd}: {name} at {value:.3f} V, expected {expected[name]}")
    print(f"table_failures = {failures}")


if __name__ == "__main__":
    main()
