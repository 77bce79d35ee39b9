import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walkphase.rawfile import read_raw

STOP = 1e-6
RELEASE = 2.1e-6
CURRENT_WINDOWS = {"pd_current_ua": ("low", 1.0e-6, 1.1e-6), "pd_current_test_ua": ("high", 1.98e-6, 2.08e-6)}
CORE = "v(xdut.xweight.core_source)"

# the core resistor carries about 0.5 V when running and nanovolts in the
# zero-current state, so an operating point below 10 mV is no normal current
SMALLEST_NORMAL = 0.01
HELD = 0.01


class BiasStartError(Exception):
    pass


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")

    normal = read_raw(folder / "bias_normal.raw")
    if len(normal[CORE]) != 1:
        raise BiasStartError(f"bias_normal.raw holds {len(normal[CORE])} points, not one operating point")
    normal_core = float(normal[CORE][0])
    if normal_core < SMALLEST_NORMAL:
        raise BiasStartError(f"the plain operating point has {normal_core * 1e3:.3f} mV on the core resistor, "
                             "the zero-current state")

    data = read_raw(folder / "bias_start.raw")
    time = data["time"]
    core = data[CORE]
    if time[-1] < STOP * (1 - 1e-9):
        raise BiasStartError(f"the transient stopped at {time[-1] * 1e9:.1f} ns")

    # the transient must begin where .ic held it
    if abs(core[0]) > HELD * normal_core or abs(data["v(xdut.xweight.vbp_core)"][0] - vdd) > 0.01:
        raise BiasStartError(f"the transient starts at {core[0] / normal_core:.3f} of the normal current "
                             f"with vbp_core at {data['v(xdut.xweight.vbp_core)'][0]:.3f} V, not in the zero-current state")

    ratio = core / normal_core
    risen = np.nonzero(ratio >= 0.9)[0]
    late = np.interp(STOP - 100e-9, time, ratio)
    print(f"# normal core resistor voltage {normal_core * 1e3:.2f} mV, start node {normal['v(xdut.xweight.start)'][0]:.4f} V")
    if len(risen):
        print(f"# 90 % of the normal current first reached at {time[risen[0]] * 1e9:.1f} ns")
    else:
        print("# 90 % of the normal current never reached")
    print(f"# ratio {late:.4f} at 100 ns before the end, start node {data['v(xdut.xweight.start)'][-1]:.4f} V at the end")
    print(f"start_ratio = {ratio[-1]:.4f}")

    # power-down with tm low and then high, released at 2.1 us
    down = read_raw(folder / "bias_power_down.raw")
    time = down["time"]
    if time[-1] < (RELEASE + STOP) * (1 - 1e-9):
        raise BiasStartError(f"the power-down transient stopped at {time[-1] * 1e9:.1f} ns")
    held = time < RELEASE - 1e-9
    if down["v(pd)"][held].min() < 0.9 * vdd or down["v(pd)"][time > RELEASE + 5e-9].max() > 0.1 * vdd:
        raise BiasStartError("pd is not high before 2.1 us and low after it")
    currents = {}
    for name, (level, start, stop) in CURRENT_WINDOWS.items():
        inside = (time >= start) & (time <= stop)
        tm = down["v(tm)"][inside]
        if (level == "high" and tm.min() < 0.9 * vdd) or (level == "low" and tm.max() > 0.1 * vdd):
            raise BiasStartError(f"tm is not {level} from {start * 1e6:.1f} to {stop * 1e6:.1f} us")
        currents[name] = np.trapezoid(down["i(vss)"][inside], time[inside]) / (stop - start)
        edge = np.interp(start, time, down["i(vss)"])
        print(f"# power-down with tm {level}: {edge * 1e6:.4f} uA at {start * 1e6:.2f} us, "
              f"{currents[name] * 1e6:.4f} uA mean to {stop * 1e6:.2f} us")
    core = down[CORE]
    if np.abs(core[held]).max() > HELD * normal_core or np.abs(down["v(xdut.xweight.start)"][held]).max() > 0.01:
        raise BiasStartError(f"power-down holds the core at up to {np.abs(core[held]).max() / normal_core:.4f} of "
                             "its normal current or the start node off 0 V")
    ratio = core / normal_core
    risen = np.nonzero((ratio >= 0.9) & (time > RELEASE))[0]
    if len(risen):
        print(f"# from power-down: 90 % of the normal current {(time[risen[0]] - RELEASE) * 1e9:.1f} ns after the release")
    else:
        print("# from power-down: 90 % of the normal current never reached")
    for name, current in currents.items():
        print(f"{name} = {current * 1e6:.4f}")
    print(f"pd_start_ratio = {ratio[-1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"bias_start failed: {error}", file=sys.stderr)
        sys.exit(1)
