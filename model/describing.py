"""Describing function of the pseudo-resistor's tanh curve, i = I_sat tanh(v / V_s)."""

import numpy as np

# Trapezoidal sum over one period; for a periodic smooth integrand it converges geometrically.
POINTS = 256
_theta = np.linspace(0, 2 * np.pi, POINTS, endpoint=False)
_sin = np.sin(_theta)


def tanh_gain(amplitude):
    """Fundamental of tanh(a sin theta) over its small-signal slope times a, for a = amplitude / V_s.

    The pair's conductance at amplitude A is G0 times this, where G0 = I_sat / V_s.
    """
    a = np.asarray(amplitude, dtype=float)
    if np.any(a < 0) or not np.all(np.isfinite(a)):
        raise ValueError(f"amplitude over V_s must be finite and not negative, got {amplitude}")
    small = a < 1e-6
    safe = np.where(small, 1.0, a)
    fundamental = 2 * np.mean(np.tanh(safe[..., None] * _sin) * _sin, axis=-1)
    gain = np.where(small, 1.0, fundamental / safe)
    return float(gain) if np.ndim(gain) == 0 else gain


# tanh_gain on a fine grid, for the model's inner loops; linear interpolation is within 1e-6 of it
_grid = np.linspace(0, 50, 20001)
_table = tanh_gain(_grid)


def tanh_gain_table(amplitude):
    a = np.asarray(amplitude, dtype=float)
    inside = a <= _grid[-1]
    if np.all(inside):
        return np.interp(a, _grid, _table)
    return np.where(inside, np.interp(np.minimum(a, _grid[-1]), _grid, _table), tanh_gain(np.maximum(a, 1e-6)))
