import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.bench import transient_totals
from walkphase.carrier import CARRIER, check_half_rate, check_lo_centred
from walkphase.fit import fit_sine
from walkphase.rawfile import read_raw

RAMP = 100e-9
STOP = 400e-9
CYCLES = 4
FINAL = 20e-9
TAIL = 100e-9
BAND = 0.10
DRIFT = 0.01
SLIDE = 1 / (4 * CARRIER)

# a tenth of the nominal 200 mV, below which the relative band means nothing
SMALLEST_CARRIER = 0.02

# power-down from 400 to 450 ns, and the release judged to the end of the run
POWER_DOWN = 400e-9
RELEASE = 450e-9
END = 700e-9
SETTLED = 50e-9
PHASE_BAND = 2.8

# the divider may leave power-down in either of its two states, which turn the
# carrier by 180 deg as any start of a divide-by-two does
DIVIDER_TURN = 180.0


class StartupError(Exception):
    pass


def sliding_amplitudes(time, out):
    window = CYCLES / CARRIER
    ends = np.arange(RAMP, STOP + SLIDE / 2, SLIDE)
    ends = ends[ends <= time[-1]]
    amplitudes = np.array([fit_sine(time, out, CARRIER, end - window, CYCLES)[0] for end in ends])
    return ends, amplitudes


def release(time, out, final, static_phase):
    """From the fall of pd to the last four-cycle fit outside the amplitude or phase band."""
    window = CYCLES / CARRIER
    ends = np.arange(RELEASE + window, END + SLIDE / 2, SLIDE)
    ends = ends[ends <= time[-1]]
    fits = [fit_sine(time, out, CARRIER, end - window, CYCLES) for end in ends]
    amplitude = np.array([fit[0] for fit in fits])
    turn = np.array([fit[1] for fit in fits]) - static_phase
    turn = (turn + DIVIDER_TURN / 2) % DIVIDER_TURN - DIVIDER_TURN / 2
    outside = np.nonzero((np.abs(amplitude / final - 1) > BAND) | (np.abs(turn) > PHASE_BAND))[0]
    if len(outside) and ends[outside[-1]] > END - SETTLED:
        raise StartupError(f"the carrier is outside its band {(END - ends[outside[-1]]) * 1e9:.1f} ns "
                           "before the end, not back from power-down")
    back = ends[outside[-1] + 1] if len(outside) else ends[0]
    return back - RELEASE, amplitude[-1], turn[-1]


def reference_rise(time, core):
    """When the master reference's resistor voltage last crosses 90 % of its final value."""
    below = np.nonzero(core < 0.9 * core[-1])[0]
    return time[below[-1] + 1] if len(below) else time[0]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("not run by signoff: SIGNOFF_DIR is not set")
    data = read_raw(folder / "startup.raw")
    time = data["time"]
    if time[-1] < END * (1 - 1e-9):
        raise StartupError(f"the transient stopped at {time[-1] * 1e9:.1f} ns")
    lo = data["v(lo_p)"] - data["v(lo_n)"]
    divider = data["v(xdut.xcore.i_p)"] - data["v(xdut.xcore.i_n)"]
    out = data["v(out_p)"] - data["v(out_n)"]

    # lo and divider over the last 100 ns
    tail = STOP - TAIL
    lo_mean = check_lo_centred(time, lo, tail, STOP)
    check_half_rate(time, lo, divider, tail, STOP)

    final = fit_sine(time, out, CARRIER, STOP - FINAL, round(FINAL * CARRIER))[0]
    if final < SMALLEST_CARRIER:
        raise StartupError(f"carrier of {final * 1e3:.1f} mV over the last 20 ns")
    early = fit_sine(time, out, CARRIER, tail, round(FINAL * CARRIER))[0]
    drift = abs(final - early) / final
    if drift > DRIFT:
        raise StartupError(f"amplitude still drifts by {drift * 100:.2f} % over the last 100 ns, not settled")

    ends, amplitudes = sliding_amplitudes(time, out)
    outside = np.nonzero(np.abs(amplitudes / final - 1) > BAND)[0]
    if len(outside) and outside[-1] == len(ends) - 1:
        raise StartupError("the last four-cycle amplitude lies outside the band")
    ready = ends[outside[-1] + 1] - RAMP if len(outside) else 0.0

    print(f"# final amplitude {final * 1e3:.2f} mV, drift over the last 100 ns {drift * 100:.3f} %")
    print(f"# lo mean differential {lo_mean * 1e3:.3f} mV over the last 100 ns, divider at half rate")
    print(f"# {len(ends)} sliding fits, {len(outside)} outside the 10 % band")
    before = time <= STOP
    rise = reference_rise(time[before], data["v(xdut.xcore.xweight.core_source)"][before])
    print(f"# master reference at 90 % of its final current from {rise * 1e9:.1f} ns")
    totals = transient_totals(folder)
    if totals:
        print(f"# transient of {totals[1]} time points in {totals[0]:.0f} s")
    print(f"ready_ns = {ready * 1e9:.2f}")

    # power-down and its release
    pd = data["v(pd)"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    high = (time > POWER_DOWN + 1e-9) & (time < RELEASE - 1e-9)
    if pd[high].min() < 0.9 * vdd or pd[time > RELEASE + 1e-9].max() > 0.1 * vdd:
        raise StartupError("pd is not high from 400 to 450 ns and low after it")
    static_phase = fit_sine(time, out, CARRIER, STOP - FINAL, round(FINAL * CARRIER))[1]
    back, amplitude, turn = release(time, out, final, static_phase)
    print(f"# after the release: amplitude {amplitude / final * 100:.2f} % of its static value, phase "
          f"{turn:+.3f} deg from it (taken modulo 180 deg) at the end of the run")
    print(f"pd_release_ns = {back * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"startup failed: {error}", file=sys.stderr)
        sys.exit(1)
