"""The code decoder's truth table, as the architecture's "Code and phase" gives it.

While pd is high every output is 0. The transistor decoder of ref_weighting had no
such rule: its high-Vt header held its supply at about 1.1 V at tt in DC, so its
outputs kept their pattern at a weak level. The DACs carry no current then, and a
defined 0 keeps their switches off.

ref_weighting's weighting branches take no outputs of their own: bit k of the I
code is q_dk and bit k of the Q code is i_dk, so the top level wires the I branch
select ci_k to q_dk and cq_k to i_dk.
"""

INPUTS = ["code5", "code4", "code3", "code2", "code1", "code0", "pd"]

DAC_CONTROLS = [f"{dac}_{name}" for dac in "iq"
                for name in ["ph", "nh"] + [f"{kind}{bit}" for bit in range(4) for kind in "pnd"]]
FOLDS = ["fold2_n", "fold1_n", "fold0_n"]
OUTPUTS = DAC_CONTROLS + FOLDS


def dac_controls(prefix, code, negative):
    levels = {f"{prefix}_ph": int(not negative), f"{prefix}_nh": int(negative)}
    for bit in range(4):
        on = (code >> bit) & 1
        levels[f"{prefix}_p{bit}"] = int(on and not negative)
        levels[f"{prefix}_n{bit}"] = int(on and negative)
        levels[f"{prefix}_d{bit}"] = int(not on)
    return levels


def decode(code, tm=0, pd=0):
    """Output levels (0 or 1) by name for a 6-bit code; tm has no effect."""
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is outside 0 to 63")
    if pd:
        return dict.fromkeys(OUTPUTS, 0)

    quadrant, magnitude = code >> 4, code & 15
    q1, q0 = quadrant >> 1, quadrant & 1

    # I code is the magnitude folded by q0, Q code its complement
    code_i = magnitude ^ (15 if q0 else 0)
    code_q = 15 - code_i
    sign_i = q1
    sign_q = q1 ^ q0

    levels = dac_controls("i", code_i, sign_i)
    levels.update(dac_controls("q", code_q, sign_q))

    # the common-mode complement folds the magnitude about its midpoint
    msb = magnitude >> 3
    for bit in range(3):
        levels[f"fold{bit}_n"] = ((magnitude >> bit) & 1) ^ msb
    return {name: levels[name] for name in OUTPUTS}


def table():
    """Every input combination as (code, tm, pd, levels)."""
    return [(code, tm, pd, decode(code, tm, pd)) for pd in (0, 1) for tm in (0, 1) for code in range(64)]
