import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.carrier import QuadratureError, quadrature_lag
from walkphase.rawfile import read_raw

START = 5e-9
CYCLES = 12


class BenchError(Exception):
    pass


def skew(path):
    data = read_raw(path)
    try:
        time = data["time"]
        clock = data["v(clk_p)"] - data["v(clk_n)"]
        i_wave = data["v(i_p)"] - data["v(i_n)"]
        q_wave = data["v(q_p)"] - data["v(q_n)"]
    except KeyError as error:
        raise BenchError(f"{path.name} has no {error.args[0]}") from error
    lag, i_amplitude, q_amplitude = quadrature_lag(time, clock, i_wave, q_wave, START, CYCLES)
    print(f"# Q lags I by {lag:.4f} deg, amplitudes {i_amplitude * 1e3:.1f} and {q_amplitude * 1e3:.1f} mV")
    return abs(lag - 90)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    print(f"skew_deg = {skew(folder / 'divider_skew.raw'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"divider_skew failed: {error}", file=sys.stderr)
        sys.exit(1)
