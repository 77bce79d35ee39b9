import re
from pathlib import Path

import numpy as np

from walkphase.figures import wrap
from walkphase.fit import FitError, fit_sine, periods

LO_PARAMETERS = Path(__file__).resolve().parent.parent / "spice" / "lo.spice"


def read_lo_frequency(path=LO_PARAMETERS):
    """The LO frequency that every deck's LO source takes from the same file."""
    found = re.findall(r"^\.param\s+lo_frequency\s*=\s*(\S+)\s*$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} lo_frequency parameters, one expected")
    frequency = float(found[0])
    if not 1e8 < frequency < 1e10:
        raise ValueError(f"{path}: lo_frequency {frequency:g} Hz")
    return frequency


LO_FREQUENCY = read_lo_frequency()
CARRIER = LO_FREQUENCY / 2
LO_MEAN_LIMIT = 5e-3
PERIOD_TOLERANCE = 0.01

# the divider's I output trails half the LO phase by about 60 deg at tt, so the
# half turn is decided around that delay rather than around zero
DIVIDER_DELAY_DEG = -60.0


class LockError(Exception):
    pass


def lo_mean(time, lo, start, stop):
    window = (time >= start) & (time <= stop)
    return float(np.trapezoid(lo[window], time[window]) / (time[window][-1] - time[window][0]))


def check_lo_centred(time, lo, start, stop):
    mean = lo_mean(time, lo, start, stop)
    if abs(mean) > LO_MEAN_LIMIT:
        raise LockError(f"LO pins' mean differential {mean * 1e3:.2f} mV over the fit window")
    return mean


def check_half_rate(time, lo, divider, start, stop):
    """Every divider period inside the window must span exactly two LO periods."""
    lo_edges = periods(time, lo, start, stop)
    divider_edges = periods(time, divider, start, stop)
    if len(lo_edges) < 3 or len(divider_edges) < 2:
        raise LockError(f"{len(divider_edges)} divider edges and {len(lo_edges)} LO edges in the window")
    lo_period = float(np.mean(np.diff(lo_edges)))
    ratio = np.diff(divider_edges) / (2 * lo_period)
    if np.any(np.abs(ratio - 1) > PERIOD_TOLERANCE):
        raise LockError(f"divider periods of {np.round(ratio * 2, 3)} LO periods")
    # a count check as well, so a divider that skips a whole period is not missed
    expected = (stop - start) / (2 * lo_period)
    if abs(len(divider_edges) - expected) > 1:
        raise LockError(f"{len(divider_edges)} divider edges where {expected:.1f} were due")


def fitted_phase(time, lo, divider, out, start, cycles, lo_frequency=LO_FREQUENCY):
    """Amplitude and phase of the carrier against the LO at the pins, with no lock checks.

    The carrier's phase less half the LO's leaves a half-turn ambiguity, which
    the divider's I output decides and does nothing else.
    """
    carrier = lo_frequency / 2
    _, lo_phase, _ = fit_sine(time, lo, lo_frequency, start, 2 * cycles)
    _, divider_phase, _ = fit_sine(time, divider, carrier, start, cycles)
    reference = lo_phase / 2
    if abs(wrap(divider_phase - reference - DIVIDER_DELAY_DEG)) > 90:
        reference += 180
    amplitude, phase, _ = fit_sine(time, out, carrier, start, cycles)
    return amplitude, float(wrap(phase - reference) % 360.0)


def carrier_phase(time, lo, divider, out, start, cycles, lo_frequency=LO_FREQUENCY):
    """fitted_phase over a window whose LO is centred and whose divider runs at half rate."""
    stop = start + 2 * cycles / lo_frequency
    check_lo_centred(time, lo, start, stop)
    check_half_rate(time, lo, divider, start, stop)
    return fitted_phase(time, lo, divider, out, start, cycles, lo_frequency)


class QuadratureError(Exception):
    pass


def quadrature_lag(time, clock, i_wave, q_wave, start, cycles, lo_frequency=LO_FREQUENCY):
    """Q's lag behind I in deg and the two amplitudes, from a sine fit of each over
    whole carrier cycles, once both are checked to divide the clock by two."""
    carrier = lo_frequency / 2
    stop = start + cycles / carrier
    check_half_rate(time, clock, i_wave, start, stop)
    check_half_rate(time, clock, q_wave, start, stop)
    i_amplitude, i_phase, _ = fit_sine(time, i_wave, carrier, start, cycles)
    q_amplitude, q_phase, _ = fit_sine(time, q_wave, carrier, start, cycles)
    lag = float(wrap(i_phase - q_phase))
    if abs(lag - 90) > 45:
        raise QuadratureError(f"Q lags I by {lag:.2f} deg")
    return lag, i_amplitude, q_amplitude


__all__ = ["CARRIER", "FitError", "LO_FREQUENCY", "LockError", "QuadratureError", "carrier_phase",
           "check_half_rate", "check_lo_centred", "fitted_phase", "lo_mean", "quadrature_lag", "read_lo_frequency"]
