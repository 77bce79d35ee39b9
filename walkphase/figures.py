import numpy as np

STATES = 64
LSB_DEG = 360.0 / STATES


def wrap(angle):
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def ideal_phase(state):
    return (np.asarray(state) + 0.5) * LSB_DEG


def phase_errors(phases):
    """Error of each state against its ideal phase, with the common offset removed."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (STATES,):
        raise ValueError(f"expected {STATES} phases, got {phases.shape}")
    raw = wrap(phases - ideal_phase(np.arange(STATES)))
    offset = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(raw)))))
    return wrap(raw - offset)


def rms_phase_error(phases):
    return float(np.sqrt(np.mean(phase_errors(phases) ** 2)))


def worst_state(phases):
    errors = phase_errors(phases)
    state = int(np.argmax(np.abs(errors)))
    return state, float(errors[state])


def steps(phases):
    phases = np.asarray(phases, dtype=float)
    return (np.roll(phases, -1) - phases) % 360.0


def monotonic_steps(phases):
    """Cyclic steps that advance the phase by more than 0 and less than 2 LSB."""
    advance = steps(phases)
    return int(np.count_nonzero((advance > 0) & (advance < 2 * LSB_DEG)))


def amplitude_spread_db(amplitudes):
    amplitudes = np.asarray(amplitudes, dtype=float)
    if np.any(amplitudes <= 0):
        raise ValueError("amplitudes must be positive")
    return float(20 * np.log10(amplitudes.max() / amplitudes.min()))


def code_phase(weight_i, weight_q):
    """Carrier phase of wI LO_I + wQ LO_Q, with LO_Q lagging LO_I by 90 deg."""
    return float(np.degrees(np.arctan2(weight_i, weight_q)) - 90.0) % 360.0


def prediction_errors(predicted, measured):
    """Difference of two phase sets for the same states, with their common offset removed."""
    difference = wrap(np.asarray(predicted, dtype=float) - np.asarray(measured, dtype=float))
    offset = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(difference)))))
    return wrap(difference - offset)
