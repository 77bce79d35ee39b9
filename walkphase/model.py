from dataclasses import dataclass, field

import numpy as np

from walkphase import figures

LSB_RAD = np.radians(figures.LSB_DEG)
BITS = 4
FULL = 2 ** BITS - 1

# half-LSB devices in each DAC group, the fixed half unit first
GROUP_UNITS = np.array([1, 2, 4, 8, 16])

SAMPLE_RATE = 100e6
OFDM_RATE = 20e6
OFDM_SIZE = 64
OFDM_PREFIX = 16
OFDM_USED = np.r_[-26:0, 1:27]
OFDM_SYMBOLS = 40


class ModelError(Exception):
    pass


def ideal_law(c):
    """Reference scale r(c) that puts (c + 0.5) units on A sin((c + 0.5) a)."""
    c = np.asarray(c, dtype=float)
    return np.sin((c + 0.5) * LSB_RAD) / ((c + 0.5) * np.sin((FULL + 0.5) * LSB_RAD) / (FULL + 0.5))


def decode(code):
    """DAC codes and signs (cI, cQ, sI, sQ) of a 6-bit phase code."""
    quadrant, magnitude = code >> BITS, code & FULL
    flip, negative = quadrant & 1, quadrant >> 1
    code_i = magnitude ^ (FULL if flip else 0)
    sign_i = -1 if negative else 1
    sign_q = -1 if negative ^ flip else 1
    return code_i, FULL - code_i, sign_i, sign_q


def ideal_weights(law=ideal_law):
    """Signed I and Q weights of every state in LSB."""
    weights = np.zeros((figures.STATES, 2))
    for code in range(figures.STATES):
        code_i, code_q, sign_i, sign_q = decode(code)
        weights[code] = (sign_i * (code_i + 0.5) * law(code_i), sign_q * (code_q + 0.5) * law(code_q))
    return weights


def unit_groups(c):
    """Half-LSB units switched on in each group for DAC code c."""
    bits = [(c >> bit) & 1 for bit in range(BITS)]
    return GROUP_UNITS * np.array([1, *bits])


def mismatch_scale(c, unit_errors, reference_error):
    """Relative error of a DAC's output at code c from its own unit and reference draws."""
    units = unit_groups(c)
    return (1 + np.dot(units, unit_errors) / units.sum()) * (1 - reference_error)


def draw_mismatch(sigma, rng):
    """Group errors (each the mean of its units) and a reference error, for each DAC."""
    groups = rng.standard_normal((2, GROUP_UNITS.size)) * sigma / np.sqrt(GROUP_UNITS)
    # the reference diode is two units in parallel
    reference = rng.standard_normal(2) * sigma / np.sqrt(2)
    return groups, reference


@dataclass
class Parameters:
    weights: np.ndarray
    skew_deg: float = 0.0
    tails_i: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    tails_q: np.ndarray = field(default_factory=lambda: np.array([0.0, 1.0]))
    gain_i: np.ndarray = field(default_factory=lambda: np.array([1.0 + 0j, 1.0 + 0j]))
    gain_q: np.ndarray = field(default_factory=lambda: np.array([1.0 + 0j, 1.0 + 0j]))
    compression_axis: complex = 1.0 + 0j
    compression: complex = 1.0 + 0j
    driver_single: complex = 1.0 + 0j
    driver_both: complex = 1.0 + 0j
    unit_sigma: float = 0.0
    noise_deg: float = 0.0

    def __post_init__(self):
        self.weights = np.asarray(self.weights, dtype=float)
        if self.weights.shape != (figures.STATES, 2):
            raise ModelError(f"expected 64 x 2 weights, got {self.weights.shape}")
        if not np.all(np.isfinite(self.weights)) or np.any(self.weights == 0):
            raise ModelError("every weight must be finite and non-zero")
        if len(self.tails_i) != len(self.gain_i) or len(self.tails_q) != len(self.gain_q):
            raise ModelError("gains and tail levels differ in length")
        if np.any(np.diff(self.tails_i) <= 0) or np.any(np.diff(self.tails_q) <= 0):
            raise ModelError("the tail levels of each path must rise")


def path_gain(gains, tails, tail):
    """Complex gain of one adder path at a tail current, linear between the measured levels."""
    return np.interp(tail, tails, np.real(gains)) + 1j * np.interp(tail, tails, np.imag(gains))


def harmonic_turn(weights):
    """exp(-4j phi) of each state's ideal fundamental phi.

    The divider drives the adder with square waves, so the third harmonic of
    the sum turns against its fundamental as the I and Q weights trade. A
    cubic stage then adds a term to the fundamental that turns by -4 phi, 1 with
    one path alone and -1 with both at 45 deg.
    """
    fundamental = weights[:, 0] - 1j * weights[:, 1]
    return (np.conj(fundamental) / fundamental) ** 2


def blend(single, both, turn):
    """A gain that is single with one path alone and both at 45 deg, varying as the harmonic turn."""
    return (single + both) / 2 + (single - both) / 2 * turn


def solve_blend(values, turns):
    """The single and both ends of the blend that passes through two measured gains at their own turns."""
    (first, second), (first_turn, second_turn) = values, turns
    if abs(first_turn - second_turn) < 0.5:
        raise ModelError(f"harmonic turns {first_turn:.3f} and {second_turn:.3f} lie too close to solve the blend")
    slope = (first - second) / (first_turn - second_turn)
    middle = first - slope * first_turn
    return complex(middle + slope), complex(middle - slope)


def adder_sum(parameters, weights):
    """Adder output phasor of every state, I at 0 deg and Q lagging it by 90 deg plus the skew."""
    q_phasor = np.exp(-1j * np.radians(90.0 + parameters.skew_deg))
    gain_i = path_gain(parameters.gain_i, parameters.tails_i, np.abs(weights[:, 0]))
    gain_q = path_gain(parameters.gain_q, parameters.tails_q, np.abs(weights[:, 1]))
    linear = gain_i * weights[:, 0] + gain_q * weights[:, 1] * q_phasor
    return linear * blend(parameters.compression_axis, parameters.compression, harmonic_turn(weights))


def phasors(parameters, weights=None):
    """Output phasor of every state through the driver."""
    weights = parameters.weights if weights is None else weights
    driver = blend(parameters.driver_single, parameters.driver_both, harmonic_turn(weights))
    return driver * adder_sum(parameters, weights)


def mismatched_weights(parameters, rng):
    groups, reference = draw_mismatch(parameters.unit_sigma, rng)
    weights = parameters.weights.copy()
    for code in range(figures.STATES):
        code_i, code_q = decode(code)[:2]
        weights[code, 0] *= mismatch_scale(code_i, groups[0], reference[0])
        weights[code, 1] *= mismatch_scale(code_q, groups[1], reference[1])
    return weights


def state_phases(parameters, weights=None):
    return np.degrees(np.angle(phasors(parameters, weights))) % 360.0


def amplitudes(parameters, weights=None):
    return np.abs(phasors(parameters, weights))


def rms_phase_error(parameters, weights=None):
    return figures.rms_phase_error(state_phases(parameters, weights))


def ofdm_record(seed=1, symbols=OFDM_SYMBOLS):
    """Complex 64-QAM OFDM baseband at 20 MS/s with cyclic prefix, interpolated to 100 MS/s."""
    rng = np.random.default_rng(seed)
    levels = np.arange(-7, 8, 2)
    record = []
    for _ in range(symbols):
        bins = np.zeros(OFDM_SIZE, dtype=complex)
        bins[OFDM_USED] = rng.choice(levels, OFDM_USED.size) + 1j * rng.choice(levels, OFDM_USED.size)
        symbol = np.fft.ifft(bins)
        record.append(np.r_[symbol[-OFDM_PREFIX:], symbol])
    record = np.concatenate(record)

    # ideal band-limited interpolation of the periodic record by zero padding its spectrum
    factor = int(SAMPLE_RATE / OFDM_RATE)
    spectrum = np.fft.fft(record)
    half = record.size // 2
    padded = np.zeros(record.size * factor, dtype=complex)
    padded[:half] = spectrum[:half]
    padded[-half:] = spectrum[-half:]
    return np.fft.ifft(padded) * factor


def quantise(phase_deg):
    return (np.floor(np.asarray(phase_deg) % 360.0 / figures.LSB_DEG).astype(int)) % figures.STATES


def evm_db(state_errors_deg, noise_deg=0.0, seed=1):
    """Phase-only EVM of the OFDM record through 64 states with the given phase errors."""
    state_errors_deg = np.asarray(state_errors_deg, dtype=float)
    if state_errors_deg.shape != (figures.STATES,):
        raise ModelError(f"expected {figures.STATES} state errors, got {state_errors_deg.shape}")
    wanted = np.degrees(np.angle(ofdm_record(seed)))
    states = quantise(wanted)
    produced = figures.ideal_phase(states) + state_errors_deg[states]
    produced = produced + noise_deg * np.random.default_rng(seed + 1).standard_normal(produced.size)
    error = np.exp(1j * np.radians(produced)) - np.exp(1j * np.radians(wanted))
    return float(20 * np.log10(np.sqrt(np.mean(np.abs(error) ** 2))))


def model_evm_db(parameters, seed=1):
    """EVM with one mismatch draw and the noise floor, both from fixed seeds."""
    weights = mismatched_weights(parameters, np.random.default_rng(seed))
    errors = figures.phase_errors(state_phases(parameters, weights))
    return evm_db(errors, parameters.noise_deg, seed)


def noise_phase_deg(density, amplitude, bandwidth=20e6):
    """RMS phase of white output noise (V/sqrt(Hz)) on a carrier of peak amplitude, over a band."""
    if not density > 0 or not amplitude > 0:
        raise ModelError(f"noise density {density} and amplitude {amplitude} must be positive")
    return float(np.degrees(density * np.sqrt(bandwidth) / amplitude))
