import numpy as np

# divider output signs (I, Q) in the order the step edges visit them, I leading Q
QUADRATURE = np.array([[1, -1], [1, 1], [-1, 1], [-1, -1]])


def solve_weights(levels, start=0):
    """wI and wQ from the four frozen-state DC levels, taken from divider state start on."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,):
        raise ValueError(f"expected four frozen levels, got {levels.shape}")
    signs = np.roll(QUADRATURE, -start, axis=0)
    weight_i, weight_q = signs.T @ levels / 4.0
    return float(weight_i), float(weight_q)


def frozen_levels(weight_i, weight_q, start=0, gain=1.0):
    signs = np.roll(QUADRATURE, -start, axis=0)
    return gain * (signs @ np.array([weight_i, weight_q]))
