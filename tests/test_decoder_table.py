import math

import pytest

from walkphase.decoder_table import OUTPUTS, decode, table

LSB_DEG = 360 / 64


def weight(levels, dac):
    total = 0.5 * (levels[f"{dac}_ph"] - levels[f"{dac}_nh"])
    for bit in range(4):
        total += (levels[f"{dac}_p{bit}"] - levels[f"{dac}_n{bit}"]) * 2**bit
    return total


# the common offset of the carrier phase is left in, so errors sit near -90 deg
def phase_error_deg(levels, code):
    phase = math.degrees(math.atan2(weight(levels, "i"), weight(levels, "q"))) - 90
    return (phase - (code + 0.5) * LSB_DEG + 180) % 360 - 180


# the weighting branch selects of ref_weighting are the other DAC's dump controls
def branch_codes(levels):
    code_i = sum(levels[f"q_d{bit}"] << bit for bit in range(4))
    code_q = sum(levels[f"i_d{bit}"] << bit for bit in range(4))
    return code_i, code_q


def test_known_entries():
    code_5 = decode(5)
    assert branch_codes(code_5) == (5, 10)
    assert (code_5["i_ph"], code_5["i_nh"], code_5["q_ph"], code_5["q_nh"]) == (1, 0, 1, 0)
    assert (code_5["i_p0"], code_5["i_d1"], code_5["q_p1"], code_5["q_d0"]) == (1, 1, 1, 1)
    assert (code_5["fold2_n"], code_5["fold1_n"], code_5["fold0_n"]) == (1, 0, 1)

    # quadrant 3 folds the magnitude, and both DACs are negative
    code_55 = decode(55)
    assert branch_codes(code_55) == (8, 7)
    assert (code_55["i_nh"], code_55["q_nh"], code_55["i_n3"], code_55["i_p3"]) == (1, 0, 1, 0)
    assert (code_55["q_ph"], code_55["q_p0"], code_55["q_d3"]) == (1, 1, 1)


def test_each_state_within_the_unweighted_error():
    errors = [phase_error_deg(decode(code), code) for code in range(64)]
    offset = sum(errors) / len(errors)
    assert abs(offset + 90) < 0.01
    assert max(abs(error - offset) for error in errors) < 4.1


@pytest.mark.parametrize("code", [3, 12, 19, 28, 35, 44, 51, 60])
def test_unequal_codes_both_ways(code):
    levels = decode(code)
    code_i, code_q = branch_codes(levels)
    assert code_i + code_q == 15
    assert abs(abs(weight(levels, "i")) - code_i - 0.5) < 1e-12
    assert abs(abs(weight(levels, "q")) - code_q - 0.5) < 1e-12

    # I is the larger weight past the middle of each quadrant's magnitude
    magnitude_high = (code & 15) >= 8
    assert (code_i > code_q) == (magnitude_high != bool(code & 16))


def test_one_control_of_each_group_on():
    for code, tm, pd, levels in table():
        if pd:
            continue
        for dac in "iq":
            assert levels[f"{dac}_ph"] + levels[f"{dac}_nh"] == 1
            for bit in range(4):
                assert sum(levels[f"{dac}_{kind}{bit}"] for kind in "pnd") == 1


def test_wrong_sign_caught():
    for code in (5, 21, 37, 53):
        levels = dict(decode(code))
        levels["q_ph"], levels["q_nh"] = levels["q_nh"], levels["q_ph"]
        for bit in range(4):
            levels[f"q_p{bit}"], levels[f"q_n{bit}"] = levels[f"q_n{bit}"], levels[f"q_p{bit}"]
        assert abs(phase_error_deg(levels, code) + 90) > 45


def test_tm_has_no_effect_and_pd_clears():
    for code in range(64):
        assert decode(code, tm=1) == decode(code, tm=0)
        assert set(decode(code, pd=1).values()) == {0}
        assert set(decode(code, tm=1, pd=1).values()) == {0}
    assert len(OUTPUTS) == 31


def test_code_out_of_range():
    with pytest.raises(ValueError):
        decode(64)
