import numpy as np
import pytest

from walkphase import figures, model, model_runs
from walkphase.rawfile import RawFileError
from tests.rawwrite import write_raw

CARRIER = 800e6


# state phases

def test_ideal_weights_land_every_state_on_its_phase():
    parameters = model.Parameters(model.ideal_weights())
    phases = model.state_phases(parameters)
    offset = figures.wrap(phases[0] - figures.ideal_phase(0))
    assert np.allclose(figures.wrap(phases - figures.ideal_phase(np.arange(64)) - offset), 0, atol=1e-9)
    assert model.rms_phase_error(parameters) == pytest.approx(0, abs=1e-9)
    assert figures.monotonic_steps(phases) == 64


def test_weights_follow_the_code_phase_convention():
    weights = model.ideal_weights()
    parameters = model.Parameters(weights)
    expected = [figures.code_phase(*row) for row in weights]
    assert np.allclose(figures.wrap(model.state_phases(parameters) - expected), 0, atol=1e-9)


def test_quadrature_skew_gives_its_closed_form_error():
    skew = 1.2
    parameters = model.Parameters(model.ideal_weights(), skew_deg=skew)
    # ideal state at -alpha; with Q at -(90 + s): tan(phi) = -sin(alpha) cos(s) / (cos(alpha) - sin(alpha) sin(s))
    alpha = np.radians(90.0 - figures.ideal_phase(np.arange(64)))
    s = np.radians(skew)
    closed = np.degrees(np.arctan2(-np.sin(alpha) * np.cos(s), np.cos(alpha) - np.sin(alpha) * np.sin(s)))
    errors = figures.phase_errors(model.state_phases(parameters))
    assert np.allclose(errors, figures.phase_errors(closed), atol=1e-9)
    # first order: (s / 2) cos(2 alpha), so the RMS is s / 2.83
    assert np.allclose(errors, skew / 2 * np.cos(2 * alpha), atol=0.02)
    assert model.rms_phase_error(parameters) == pytest.approx(skew / (2 * np.sqrt(2)), rel=0.02)


def test_swapped_q_sign_is_gross():
    weights = model.ideal_weights() * np.array([1, -1])
    phases = model.state_phases(model.Parameters(weights))
    assert figures.monotonic_steps(phases) == 0
    assert figures.rms_phase_error(phases) > 30


def test_path_imbalance_moves_the_phase():
    balanced = model.Parameters(model.ideal_weights())
    unbalanced = model.Parameters(model.ideal_weights(), gain_q=np.array([1.02, 1.02]))
    # a 2 % gain step peaks at about 0.57 deg near 45 deg
    assert model.rms_phase_error(unbalanced) == pytest.approx(np.degrees(0.02 / 2) / np.sqrt(2), rel=0.05)
    assert model.rms_phase_error(balanced) < 1e-9


def test_tail_levels_out_of_order_are_refused():
    with pytest.raises(model.ModelError):
        model.Parameters(model.ideal_weights(), tails_q=np.array([1.0, 0.5]))


def test_mismatch_draw_is_seeded_and_sized():
    parameters = model.Parameters(model.ideal_weights(), unit_sigma=0.015)
    first = model.mismatched_weights(parameters, np.random.default_rng(3))
    again = model.mismatched_weights(parameters, np.random.default_rng(3))
    assert np.array_equal(first, again)
    assert 0.05 < model.rms_phase_error(parameters, first) < 1.5
    parameters.unit_sigma = 0.0
    assert np.allclose(model.mismatched_weights(parameters, np.random.default_rng(3)), parameters.weights)


# EVM and noise

def test_quantisation_alone_gives_minus_31_db():
    assert model.evm_db(np.zeros(64)) == pytest.approx(-31.0, abs=0.3)


def test_a_common_phase_error_costs_its_own_evm():
    # a constant 5 deg adds 2 sin(2.5 deg) in quadrature with the quantisation
    expected = 10 * np.log10(10 ** (model.evm_db(np.zeros(64)) / 10) + (2 * np.sin(np.radians(2.5))) ** 2)
    assert model.evm_db(np.full(64, 5.0)) == pytest.approx(expected, abs=0.2)


def test_noise_phase_from_density():
    assert model.noise_phase_deg(1e-8, 0.3, 20e6) == pytest.approx(np.degrees(1e-8 * np.sqrt(20e6) / 0.3))
    with pytest.raises(model.ModelError):
        model.noise_phase_deg(0.0, 0.3)


# block-run readers

def dac_log(codes=range(64), unit_current=2.6e-5):
    weights = model.ideal_weights() * 25e-6
    lines = []
    for code in codes:
        wi, wq = weights[code]
        tails = [max(wi, 0), max(-wi, 0), max(wq, 0), max(-wq, 0)]
        values = tails + [1.9e-4, unit_current]
        lines.append(f"dac {code} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines)


def test_dac_reader_reads_a_whole_log():
    tails, gm_over_id = model_runs.read_dac(dac_log())
    weights = model_runs.realised_weights(tails)
    assert np.allclose(weights, model.ideal_weights() * 25e-6)
    assert gm_over_id == pytest.approx(1.9e-4 / 2.6e-5)


@pytest.mark.parametrize("log", [
    dac_log(codes=range(63)),
    dac_log(unit_current=0.0),
    dac_log(unit_current=-1e-5),
    dac_log().replace("dac 5 ", "dac 5 nan "),
    dac_log().replace("dac 7 ", "dac 7 1.0 "),
    "",
])
def test_dac_reader_refuses_a_missing_or_garbled_log(log):
    with pytest.raises(model_runs.ReadError):
        model_runs.read_dac(log)


def test_both_tails_of_a_path_carrying_current_are_refused():
    tails, _ = model_runs.read_dac(dac_log())
    tails[9, 1] = 0.5 * tails[9, 0]
    with pytest.raises(model_runs.ReadError):
        model_runs.realised_weights(tails)


def test_noise_reader():
    assert model_runs.read_noise("x\nnoise 1.04e-08\n") == pytest.approx(1.04e-8)
    for log in ["", "noise\n", "noise abc\n", "noise 1e-8\nnoise 1e-8\n", "noise 0\n"]:
        with pytest.raises(model_runs.ReadError):
            model_runs.read_noise(log)


def adder_record(path, i_phase=0.0, q_lag=90.0, out_phase=30.0, drop=None):
    time = np.arange(0, model_runs.STOP * 1.01, 5e-12)
    omega = 2 * np.pi * CARRIER
    lo = 0.25 * np.sign(np.cos(2 * omega * time + 1e-3))
    columns = {
        "time": time,
        "v(lo_p)": 1.0 + lo, "v(lo_n)": 1.0 - lo,
        "v(i_p)": 1.5 + 0.2 * np.cos(omega * time + np.radians(i_phase)), "v(i_n)": np.full(time.size, 1.5),
        "v(q_p)": 1.5 + 0.2 * np.cos(omega * time + np.radians(i_phase - q_lag)), "v(q_n)": np.full(time.size, 1.5),
        "v(sum_p)": 1.4 + 0.1 * np.cos(omega * time + np.radians(out_phase)), "v(sum_n)": np.full(time.size, 1.4),
        "v(out_p)": 1.6 + 0.15 * np.cos(omega * time + np.radians(out_phase - 3)), "v(out_n)": np.full(time.size, 1.6),
    }
    if drop:
        del columns[drop]
    write_raw(path, columns)


@pytest.mark.parametrize("lag", [88.5, 91.5])
def test_adder_reader_gives_the_skew(tmp_path, lag):
    adder_record(tmp_path / "a.raw", i_phase=20.0, q_lag=lag)
    i_phasor, q_phasor, summed, out = model_runs.read_adder(tmp_path / "a.raw")
    assert model_runs.skew_deg(i_phasor, q_phasor) == pytest.approx(lag - 90, abs=0.01)
    assert abs(summed) == pytest.approx(0.1, rel=1e-3)
    assert np.degrees(np.angle(out / summed)) == pytest.approx(-3.0, abs=0.01)


def test_adder_reader_refuses_a_missing_signal_or_file(tmp_path):
    adder_record(tmp_path / "a.raw", drop="v(sum_n)")
    with pytest.raises(model_runs.ReadError):
        model_runs.read_adder(tmp_path / "a.raw")
    with pytest.raises(RawFileError):
        model_runs.read_adder(tmp_path / "none.raw")


def test_adder_reader_refuses_a_truncated_file(tmp_path):
    adder_record(tmp_path / "a.raw")
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-100])
    with pytest.raises(RawFileError):
        model_runs.read_adder(tmp_path / "a.raw")


def test_swapped_quadrature_is_refused(tmp_path):
    adder_record(tmp_path / "a.raw", q_lag=-90.0)
    i_phasor, q_phasor, _, _ = model_runs.read_adder(tmp_path / "a.raw")
    with pytest.raises(model_runs.ReadError):
        model_runs.skew_deg(i_phasor, q_phasor)


# harmonic turn

def test_harmonic_turn_is_one_alone_and_minus_one_at_45_deg():
    weights = np.array([[3.0, 0.0], [0.0, -2.0], [1.0, 1.0], [-1.0, 1.0]])
    assert np.allclose(model.harmonic_turn(weights), [1, 1, -1, -1])


def test_driver_term_gives_its_four_phi_pattern():
    # a driver that lags 1 deg more at 45 deg than alone gives 0.5 cos(4 phi) after the offset
    single = np.exp(-1j * np.radians(2.0))
    both = np.exp(-1j * np.radians(3.0))
    parameters = model.Parameters(model.ideal_weights(), driver_single=single, driver_both=both)
    phi = np.radians(figures.ideal_phase(np.arange(64)) - 90.0)
    errors = figures.phase_errors(model.state_phases(parameters))
    assert np.allclose(errors, 0.5 * np.cos(4 * phi), atol=0.01)
    swapped = model.Parameters(model.ideal_weights(), driver_single=both, driver_both=single)
    assert np.allclose(figures.phase_errors(model.state_phases(swapped)), -errors, atol=0.01)


# blend ends and parameters from the block runs

def test_blend_is_solved_from_two_turns_by_hand():
    # a + k turn through 1 at turn 1j and 0.98 at turn -1j: a = 0.99 and k = 0.02 / 2j = -0.01j
    single, both = model.solve_blend([1.0, 0.98], [1j, -1j])
    assert single == pytest.approx(0.99 - 0.01j)
    assert both == pytest.approx(0.99 + 0.01j)
    assert model.blend(single, both, 1j) == pytest.approx(1.0)
    with pytest.raises(model.ModelError):
        model.solve_blend([1.0, 0.98], [1.0, 0.999])


def test_compression_on_an_axis_shapes_the_four_phi_pattern():
    # with both ends of the blend real, each state's phase moves by about
    # (axis - both) / (axis + both) sin(-4 phi) rad, so equal ends leave the states alone
    weights = model.ideal_weights()
    same = model.Parameters(weights, compression_axis=0.99, compression=0.99)
    assert model.rms_phase_error(same) == pytest.approx(0, abs=1e-9)
    apart = model.Parameters(weights, compression_axis=0.998, compression=0.988)
    phi = np.radians(figures.ideal_phase(np.arange(64)) - 90.0)
    expected = np.degrees(0.005 / 0.993 * np.sin(-4 * phi))
    assert np.allclose(figures.phase_errors(model.state_phases(apart)), expected, atol=0.01)


def linear_gain(tail):
    return (430.0 - 4e4 * tail) * np.exp(1j * np.radians(52.0))


def test_parameters_come_back_from_ideal_block_runs():
    weights = model.ideal_weights() * 40e-6
    axis, both = 0.996 * np.exp(1j * np.radians(0.05)), 0.985 * np.exp(-1j * np.radians(0.25))
    driver = 0.98 * np.exp(-1j * np.radians(3.3))
    turns = model.harmonic_turn(weights)
    phasors = []
    for path, code in model_runs.PATH_RUNS:
        weight_i, weight_q = weights[code]
        if path == "i":
            summed = linear_gain(abs(weight_i)) * weight_i
        elif path == "q":
            summed = linear_gain(abs(weight_q)) * weight_q * -1j
        else:
            linear = linear_gain(abs(weight_i)) * weight_i - 1j * linear_gain(abs(weight_q)) * weight_q
            summed = linear * model.blend(axis, both, turns[code])
        phasors.append((0.2 + 0j, -0.2j, summed, driver * summed))
    parameters, details = model_runs.parameters_from(weights, 5.0, phasors, 1e-8)
    assert parameters.skew_deg == pytest.approx(0, abs=1e-9)
    assert len(parameters.tails_i) == len(parameters.tails_q) == 4
    assert np.allclose(parameters.gain_i, linear_gain(parameters.tails_i))
    assert np.allclose(parameters.gain_q, linear_gain(parameters.tails_q))
    assert parameters.compression_axis == pytest.approx(axis)
    assert parameters.compression == pytest.approx(both)
    assert parameters.driver_single == pytest.approx(driver)
    assert parameters.driver_both == pytest.approx(driver)
    # the whole states against the same equations written out by hand
    gain_i = linear_gain(np.abs(weights[:, 0]))
    gain_q = linear_gain(np.abs(weights[:, 1]))
    expected = driver * (gain_i * weights[:, 0] - 1j * gain_q * weights[:, 1]) * model.blend(axis, both, turns)
    assert np.allclose(model.phasors(parameters), expected, rtol=1e-9)
