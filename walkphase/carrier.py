import numpy as np

from walkphase.figures import wrap
from walkphase.fit import FitError, fit_sine, periods

LO_FREQUENCY = 1.6e9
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


def fitted_phase(time, lo, divider, out, start, cycles):
    """Amplitude and phase of the carrier against the LO at the pins, with no lock checks.

    The carrier's phase less half the LO's leaves a half-turn ambiguity, which
    the divider's I output decides and does nothing else.
    """
    _, lo_phase, _ = fit_sine(time, lo, LO_FREQUENCY, start, 2 * cycles)
    _, divider_phase, _ = fit_sine(time, divider, CARRIER, start, cycles)
    reference = lo_phase / 2
    if abs(wrap(divider_phase - reference - DIVIDER_DELAY_DEG)) > 90:
        reference += 180
    amplitude, phase, _ = fit_sine(time, out, CARRIER, start, cycles)
    return amplitude, float(wrap(phase - reference) % 360.0)


def carrier_phase(time, lo, divider, out, start, cycles):
    """fitted_phase over a window whose LO is centred and whose divider runs at half rate."""
    stop = start + cycles / CARRIER
    check_lo_centred(time, lo, start, stop)
    check_half_rate(time, lo, divider, start, stop)
    return fitted_phase(time, lo, divider, out, start, cycles)


class QuadratureError(Exception):
    pass


def quadrature_lag(time, clock, i_wave, q_wave, start, cycles):
    """Q's lag behind I in deg and the two amplitudes, from a sine fit of each over
    whole carrier cycles, once both are checked to divide the clock by two."""
    stop = start + cycles / CARRIER
    check_half_rate(time, clock, i_wave, start, stop)
    check_half_rate(time, clock, q_wave, start, stop)
    i_amplitude, i_phase, _ = fit_sine(time, i_wave, CARRIER, start, cycles)
    q_amplitude, q_phase, _ = fit_sine(time, q_wave, CARRIER, start, cycles)
    lag = float(wrap(i_phase - q_phase))
    if abs(lag - 90) > 45:
        raise QuadratureError(f"Q lags I by {lag:.2f} deg")
    return lag, i_amplitude, q_amplitude


__all__ = ["FitError", "LockError", "QuadratureError", "carrier_phase", "check_half_rate", "check_lo_centred",
           "fitted_phase", "lo_mean", "quadrature_lag"]
