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


def pattern_parts(errors):
    """RMS of the phase error's parts over half the states, in deg.

    The error repeats over each half turn, so the two halves are averaged first.
    Within the half turn, states k and 31 - k lie mirrored about the Q axis
    (their ideal phases sum to 180 deg), with the same Q weight and I weights of
    opposite sign. The design review (R34) takes the part symmetric between them
    as the driver's AM-PM, which no change of the weights reaches, and the
    antisymmetric part as within reach of the weights. Returns the symmetric
    part, the antisymmetric part and what the folding leaves.
    """
    errors = np.asarray(errors, dtype=float)
    half = STATES // 2
    folded = (errors[:half] + errors[half:]) / 2
    mirrored = folded[::-1]
    symmetric = (folded + mirrored) / 2
    antisymmetric = (folded - mirrored) / 2
    left = errors - np.tile(folded, 2)

    def rms(values):
        return float(np.sqrt(np.mean(values ** 2)))

    return rms(symmetric), rms(antisymmetric), rms(left)


def compression_term(errors):
    """Least-squares coefficient of sin 4 theta in a per-state error, in deg.

    Cubic compression of the frozen DC levels turns the solved weights into
    wI (1 - a (wI^2 + 3 wQ^2)) and wQ (1 - a (wQ^2 + 3 wI^2)), whose phase error
    is a A^2 / 2 sin 4 theta, with theta the state's ideal phase.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (STATES,):
        raise ValueError(f"{errors.size} errors, {STATES} expected")
    shape = np.sin(np.radians(4 * ideal_phase(np.arange(STATES))))
    return float(shape @ errors / (shape @ shape))
