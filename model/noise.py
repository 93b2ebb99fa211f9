"""Phase-noise and jitter estimates from .noise of the opened loop (ngspice has no periodic noise analysis).

These are estimates, and are printed as such: the loop's noise is taken on small signals at the operating
frequency and turned into phase noise by Leeson's formula with the loop's own phase slope as its Q.
"""

import math

import numpy as np

from model.blocks import run_bench
from model.ladder import ModelError

NOISE_POINTS_KHZ = [8, 9, 10, 11, 12]
OFFSETS_HZ = [100, 1000]


def loaded_q(loop, frequency, amplitude, relative_step=1e-4):
    """Q = (w/2) |d phase / d w| of the compressed loop at its operating point."""
    omega = 2 * math.pi * frequency
    ahead = loop.phase(omega * (1 + relative_step), amplitude)
    behind = loop.phase(omega * (1 - relative_step), amplitude)
    slope = (ahead - behind) / (2 * omega * relative_step)
    return omega / 2 * abs(slope)


def phase_noise(density, amplitude, frequency, q, offset):
    """Single-sideband phase noise (1/Hz) at offset from additive noise density (V/rtHz) at the loop's break.

    Half of the additive noise is phase noise; the loop's filter then multiplies it by (f0 / (2 Q df))^2.
    """
    if min(density, amplitude, frequency, q, offset) <= 0:
        raise ModelError("noise density, amplitude, frequency, Q and offset must all be positive")
    return density ** 2 / (2 * amplitude ** 2) * (frequency / (2 * q * offset)) ** 2


def period_jitter(level, frequency, offset):
    """RMS period jitter (s) of white-noise phase diffusion whose phase noise is level (1/Hz) at offset."""
    diffusion = level * offset ** 2 / frequency ** 2
    return math.sqrt(diffusion / frequency)


def estimate(loop, frequency, amplitude, folder, header, netlist):
    figures = run_bench("noise", folder, header, netlist)
    names = [f"out_noise_{f}k_nv" for f in NOISE_POINTS_KHZ]
    points = np.array(NOISE_POINTS_KHZ) * 1e3
    if not points[0] <= frequency <= points[-1]:
        raise ModelError(f"{frequency:.5g} Hz lies outside the noise bench's 8 to 12 kHz")
    density = 1e-9 * float(np.interp(frequency, points, [figures[name] for name in names]))
    q = loaded_q(loop, frequency, amplitude)
    result = {"noise_density_estimate_nv": 1e9 * density, "loop_q_estimate": q}
    for offset in OFFSETS_HZ:
        level = phase_noise(density, amplitude, frequency, q, offset)
        result[f"phase_noise_{offset}hz_estimate_dbc"] = 10 * math.log10(level)
    level = phase_noise(density, amplitude, frequency, q, OFFSETS_HZ[-1])
    result["period_jitter_estimate_ns"] = 1e9 * period_jitter(level, frequency, OFFSETS_HZ[-1])
    return result
