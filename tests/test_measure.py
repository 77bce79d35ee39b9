import numpy as np
import pytest

from walkphase import dcsolve, figures
from walkphase.carrier import CARRIER as BENCH_CARRIER, LO_FREQUENCY, LockError, carrier_phase, read_lo_frequency
from walkphase.fit import FitError, fit_sine
from walkphase.rawfile import RawFileError, read_raw
from tests.rawwrite import write_raw

CARRIER = 800e6


def carrier(amplitude, phase_deg, offset=0.0, cycles=8, step=2e-12, jitter=0.0):
    time = np.arange(0, cycles / CARRIER, step)
    if jitter:
        time = time + jitter * step * np.sin(np.arange(time.size))
        time[0] = 0.0
    value = amplitude * np.cos(2 * np.pi * CARRIER * time + np.radians(phase_deg)) + offset
    return time, value


# sine fit

@pytest.mark.parametrize("amplitude,phase", [(0.2, 37.0), (0.41, -123.0), (0.05, 179.0)])
def test_fit_recovers_known_sine(amplitude, phase):
    time, value = carrier(amplitude, phase, offset=1.3, jitter=0.3)
    fitted_amplitude, fitted_phase, offset = fit_sine(time, value, CARRIER, 2 / CARRIER, 4)
    assert fitted_amplitude == pytest.approx(amplitude, rel=1e-3)
    assert figures.wrap(fitted_phase - phase) == pytest.approx(0.0, abs=0.05)
    assert offset == pytest.approx(1.3, abs=1e-4)


def test_fit_tells_a_sign_flip_and_a_half_period_shift():
    time, value = carrier(0.3, 20.0)
    _, phase, _ = fit_sine(time, value, CARRIER, 1 / CARRIER, 4)
    _, flipped, _ = fit_sine(time, -value, CARRIER, 1 / CARRIER, 4)
    assert figures.wrap(flipped - phase) == pytest.approx(180.0, abs=0.05) or \
        figures.wrap(flipped - phase) == pytest.approx(-180.0, abs=0.05)

    delayed = np.interp(time - 0.25 / CARRIER, time, value)
    _, late, _ = fit_sine(time, delayed, CARRIER, 1 / CARRIER, 4)
    assert figures.wrap(late - phase) == pytest.approx(-90.0, abs=0.2)


def test_fit_window_must_be_whole_cycles():
    time, value = carrier(0.3, 0.0)
    with pytest.raises(FitError):
        fit_sine(time, value, CARRIER, 1 / CARRIER, 3.5)


def test_fit_window_must_lie_inside_the_data():
    time, value = carrier(0.3, 0.0, cycles=4)
    with pytest.raises(FitError):
        fit_sine(time, value, CARRIER, 1 / CARRIER, 4)


# figures

def ideal_phases():
    return figures.ideal_phase(np.arange(64)) + 17.0


def test_ideal_states_have_no_error_and_are_monotonic():
    phases = ideal_phases()
    assert figures.rms_phase_error(phases) == pytest.approx(0.0, abs=1e-9)
    assert figures.monotonic_steps(phases) == 64


def test_swapped_iq_polarity_is_caught():
    # the weights with Q's sign flipped walk the circle backwards
    phases = []
    for state in range(64):
        ideal = np.radians(figures.ideal_phase(state) + 90.0)
        weight_i, weight_q = np.sin(ideal), np.cos(ideal)
        phases.append(figures.code_phase(weight_i, -weight_q))
    assert figures.monotonic_steps(phases) == 0
    assert figures.rms_phase_error(phases) > 30.0


def test_code_phase_matches_the_decode_convention():
    # wI = sin(theta), wQ = cos(theta) gives theta - 90 deg
    assert figures.code_phase(np.sin(0.3), np.cos(0.3)) == pytest.approx(np.degrees(0.3) + 270.0)
    assert figures.code_phase(15.5, -0.5) == pytest.approx(np.degrees(np.arctan2(15.5, -0.5)) - 90.0)
    assert figures.code_phase(-15.5, 0.5) == pytest.approx(np.degrees(np.arctan2(-15.5, 0.5)) + 270.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_is_picked_in_both_orders(order):
    phases = ideal_phases()
    phases[5] += 1.2
    phases[40] -= 2.9
    if order < 0:
        phases[5] -= 1.2 + 2.9
        phases[40] += 2.9 + 1.2
    state, error = figures.worst_state(phases)
    expected = 40 if order > 0 else 5
    assert state == expected
    assert abs(error) == pytest.approx(2.9 * 63 / 64 + 1.2 / 64, abs=0.05)


def test_amplitude_spread_is_order_free_and_exact():
    amplitudes = np.full(64, 0.25)
    amplitudes[9] = 0.5
    assert figures.amplitude_spread_db(amplitudes) == pytest.approx(6.0206, abs=1e-3)
    assert figures.amplitude_spread_db(amplitudes[::-1]) == pytest.approx(6.0206, abs=1e-3)


def test_a_step_of_two_lsb_or_backwards_is_not_monotonic():
    phases = ideal_phases()
    phases[10] += 1.05 * figures.LSB_DEG
    phases[30] -= 1.2 * figures.LSB_DEG
    assert figures.monotonic_steps(phases) == 60


# frozen-state solve

def test_dc_solve_recovers_known_weights():
    levels = dcsolve.frozen_levels(3.5, -12.5, gain=0.02)
    weight_i, weight_q = dcsolve.solve_weights(levels)
    assert weight_i == pytest.approx(0.07)
    assert weight_q == pytest.approx(-0.25)


def test_dc_solve_phases_agree_for_every_start_state_up_to_a_quarter_turn():
    states = np.arange(64)
    angles = np.radians(figures.ideal_phase(states) + 90.0)
    reference = None
    for start in range(4):
        phases = []
        for angle in angles:
            levels = dcsolve.frozen_levels(np.sin(angle), np.cos(angle), start=start)
            phases.append(figures.code_phase(*dcsolve.solve_weights(levels)))
        phases = np.array(phases)
        assert figures.rms_phase_error(phases) == pytest.approx(0.0, abs=1e-9)
        offset = figures.wrap(phases - figures.ideal_phase(states))
        assert np.ptp(figures.wrap(offset - offset[0])) == pytest.approx(0.0, abs=1e-9)
        quarter = offset[0] / 90.0
        assert quarter == pytest.approx(round(quarter), abs=1e-9)
        if reference is not None:
            assert (offset[0] - reference) % 90.0 == pytest.approx(0.0, abs=1e-9)
        reference = offset[0]


# raw files

def sample_columns():
    time, value = carrier(0.3, 10.0, cycles=2)
    return {"time": time, "v(out_p,out_n)": value}


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    columns = sample_columns()
    write_raw(path, columns, binary=binary)
    data = read_raw(path)
    assert np.allclose(data["time"], columns["time"], rtol=1e-14, atol=0)
    assert np.allclose(data["v(out_p,out_n)"], columns["v(out_p,out_n)"], rtol=1e-14)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, sample_columns())
    data = path.read_bytes()
    path.write_bytes(data[:-13])
    with pytest.raises(RawFileError, match="data bytes"):
        read_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, sample_columns(), binary=False)
    text = path.read_text().replace("e-", "x-", 3)
    path.write_text(text)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, sample_columns())
    data = path.read_bytes().replace(b"No. Points", b"No. Pints", 1)
    path.write_bytes(data)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


# carrier phase against the LO at the pins

def modulator_waves(carrier_delay, divider_delay, carrier_phase_deg=30.0, lo_offset=0.0, carrier=CARRIER,
                    amplitude=0.2):
    time = np.arange(0, 12 / carrier, 1e-12)
    omega = 2 * np.pi * carrier
    lo = 0.5 * np.sign(np.cos(2 * omega * time)) + lo_offset
    divider = 0.6 * np.tanh(4 * np.cos(omega * (time - 150e-12 - divider_delay)))
    out = amplitude * np.cos(omega * (time - carrier_delay) + np.radians(carrier_phase_deg))
    return time, lo, divider, out


def test_the_benches_lo_frequency_is_read_from_the_decks_parameter(tmp_path):
    assert LO_FREQUENCY == read_lo_frequency() == 1.6e9
    assert BENCH_CARRIER == LO_FREQUENCY / 2
    garbled = tmp_path / "lo.spice"
    garbled.write_text(".param lo_frequency=1.6e9\n.param lo_frequency=1.66e9\n")
    with pytest.raises(ValueError, match="2 lo_frequency"):
        read_lo_frequency(garbled)
    garbled.write_text(".param lo_frequency=1.6\n")
    with pytest.raises(ValueError):
        read_lo_frequency(garbled)


@pytest.mark.parametrize("phase_deg, amplitude", [(30.0, 0.2), (-117.0, 0.35)])
def test_a_known_phase_and_amplitude_are_recovered_at_the_top_of_the_lo_band(phase_deg, amplitude):
    lo_frequency = 1.66e9
    time, lo, divider, out = modulator_waves(0.0, 0.0, phase_deg, carrier=lo_frequency / 2, amplitude=amplitude)
    reference_time, reference_lo, reference_divider, reference_out = modulator_waves(
        0.0, 0.0, 0.0, carrier=lo_frequency / 2)
    start = 2 / (lo_frequency / 2)
    fitted_amplitude, phase = carrier_phase(time, lo, divider, out, start, 4, lo_frequency)
    _, reference = carrier_phase(reference_time, reference_lo, reference_divider, reference_out, start, 4,
                                 lo_frequency)
    assert fitted_amplitude == pytest.approx(amplitude, rel=1e-4)
    assert figures.wrap(phase - reference) == pytest.approx(phase_deg, abs=0.01)

    # fitted at the band's bottom, the window holds no whole number of LO cycles
    with pytest.raises(LockError, match="mean differential"):
        carrier_phase(time, lo, divider, out, start, 4)


def test_a_delay_of_carrier_and_divider_against_the_lo_is_a_phase_error():
    time, lo, divider, out = modulator_waves(0.0, 0.0)
    _, phase = carrier_phase(time, lo, divider, out, 2 / CARRIER, 4)
    time, lo, divider, out = modulator_waves(14e-12, 14e-12)
    _, delayed = carrier_phase(time, lo, divider, out, 2 / CARRIER, 4)
    assert figures.wrap(delayed - phase) == pytest.approx(-360 * CARRIER * 14e-12, abs=0.05)


def test_the_divider_only_decides_the_half_turn():
    time, lo, divider, out = modulator_waves(0.0, 0.0)
    _, phase = carrier_phase(time, lo, divider, out, 2 / CARRIER, 4)
    _, inverted = carrier_phase(time, lo, -divider, out, 2 / CARRIER, 4)
    _, late = carrier_phase(time, lo, np.interp(time - 40e-12, time, divider), out, 2 / CARRIER, 4)
    assert figures.wrap(inverted - phase) == pytest.approx(180.0, abs=0.05) or \
        figures.wrap(inverted - phase) == pytest.approx(-180.0, abs=0.05)
    assert late == pytest.approx(phase, abs=1e-9)


def test_an_off_centre_lo_fails():
    time, lo, divider, out = modulator_waves(0.0, 0.0, lo_offset=0.01)
    with pytest.raises(LockError, match="mean differential"):
        carrier_phase(time, lo, divider, out, 2 / CARRIER, 4)


def test_a_divider_off_half_rate_fails():
    time, lo, _, out = modulator_waves(0.0, 0.0)
    free_running = np.cos(2 * np.pi * 0.93 * CARRIER * time)
    with pytest.raises(LockError):
        carrier_phase(time, lo, free_running, out, 2 / CARRIER, 4)


def test_pattern_parts_split_a_symmetric_and_an_antisymmetric_pattern():
    from walkphase.figures import pattern_parts
    k = np.arange(64)
    # a harmonic turn of 0.3 deg: its phase at state k and 31 - k is the same
    symmetric = 0.3 * np.cos(np.radians(4 * 5.625 * (k - 15.5)))
    # an error of 0.1 deg that changes sign across the Q axis
    antisymmetric = 0.1 * np.sin(np.radians(2 * 5.625 * (k - 15.5)))
    parts = pattern_parts(symmetric + antisymmetric)
    assert parts[0] == pytest.approx(0.3 / np.sqrt(2), abs=1e-9)
    assert parts[1] == pytest.approx(0.1 / np.sqrt(2), abs=1e-9)
    assert parts[2] == pytest.approx(0.0, abs=1e-9)


def test_compression_term_is_exact_on_orthogonal_patterns():
    theta = np.radians(figures.ideal_phase(np.arange(figures.STATES)))
    pattern = 0.7 * np.sin(4 * theta) + 0.3 * np.cos(4 * theta) + 0.2 * np.sin(8 * theta) + 0.1
    assert figures.compression_term(pattern) == pytest.approx(0.7, abs=1e-9)
    assert figures.compression_term(-pattern) == pytest.approx(-0.7, abs=1e-9)
    with pytest.raises(ValueError):
        figures.compression_term(pattern[:32])


def test_cubic_compression_of_the_frozen_levels_gives_its_sin_4_theta_term():
    amplitude, cubic = 0.5, 0.02
    theta = np.radians(figures.ideal_phase(np.arange(figures.STATES)))
    weight_i, weight_q = amplitude * np.cos(theta), -amplitude * np.sin(theta)
    assert figures.code_phase(weight_i[5], weight_q[5]) == pytest.approx(figures.ideal_phase(5))
    compressed_i = weight_i * (1 - cubic * (weight_i ** 2 + 3 * weight_q ** 2))
    compressed_q = weight_q * (1 - cubic * (weight_q ** 2 + 3 * weight_i ** 2))
    phases = [figures.code_phase(i, q) for i, q in zip(compressed_i, compressed_q)]
    errors = figures.prediction_errors(phases, figures.ideal_phase(np.arange(figures.STATES)))
    expected = -np.degrees(cubic * amplitude ** 2 / 2)
    assert figures.compression_term(errors) == pytest.approx(expected, rel=0.02)
