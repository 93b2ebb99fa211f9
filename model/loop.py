"""The oscillator loop: ladder, follower and inverting stage, solved by describing function."""

import cmath
import math

import numpy as np

from model.describing import tanh_gain_table
from model.ladder import ModelError, phase_crossing


class Stage:
    """Follower and inverting stage to drive, from node3 and from vref, from the stage bench's tables.

    drive = S_n node3 + S_r vref. S_n is an inversion with the table's gain and lag, S_r the replica's path
    through the op-amp's other input, both interpolated in log f.
    """

    def __init__(self, frequencies, gains, lags_deg, reference_gains=None, reference_phases_deg=None):
        order = np.argsort(frequencies)
        self.frequencies = np.asarray(frequencies, dtype=float)[order]
        self.gains = np.asarray(gains, dtype=float)[order]
        self.lags = np.radians(np.asarray(lags_deg, dtype=float)[order])
        if reference_gains is None:
            self.reference_gains = np.zeros_like(self.gains)
            self.reference_phases = np.zeros_like(self.gains)
        else:
            self.reference_gains = np.asarray(reference_gains, dtype=float)[order]
            self.reference_phases = np.unwrap(np.radians(np.asarray(reference_phases_deg, dtype=float)[order]))
        if len(self.frequencies) < 2 or np.any(self.frequencies <= 0) or np.any(self.gains <= 0):
            raise ModelError("the stage table needs two or more positive frequencies and gains")
        if np.any(self.reference_gains < 0):
            raise ModelError("the stage's gains from vref must not be negative")

    def _point(self, omega):
        frequency = omega / (2 * math.pi)
        if not self.frequencies[0] <= frequency <= self.frequencies[-1]:
            raise ModelError(f"{frequency:.4g} Hz lies outside the stage table "
                             f"({self.frequencies[0]:.4g} to {self.frequencies[-1]:.4g} Hz)")
        return math.log(frequency), np.log(self.frequencies)

    def __call__(self, omega):
        """drive / node3 at omega, vref quiet."""
        logf, logs = self._point(omega)
        gain = math.exp(np.interp(logf, logs, np.log(self.gains)))
        lag = float(np.interp(logf, logs, self.lags))
        return -gain * cmath.exp(-1j * lag)

    def reference(self, omega):
        """drive / vref at omega, node3 quiet."""
        logf, logs = self._point(omega)
        gain = float(np.interp(logf, logs, self.reference_gains))
        phase = float(np.interp(logf, logs, self.reference_phases))
        return gain * cmath.exp(1j * phase)


POINTS = 256
_theta = np.linspace(0, 2 * np.pi, POINTS, endpoint=False)
_first = np.exp(-1j * _theta)
_third = np.exp(-3j * _theta)


class Loop:
    """Loop gain drive -> node3 -> drive, every pair compressed at its own amplitude.

    With third set, each pair's describing function also takes the third harmonic that the loop feeds back
    to it: the ladder and stage are solved at 3w with the pairs' cycle-averaged conductance and their third
    harmonic currents as sources, and each pair's fundamental current is then taken from the waveform of
    both. The pairs' compression then becomes complex, which moves the loop's phase.
    """

    def __init__(self, ladder, stage, pair_vs, third=True):
        if pair_vs <= 0:
            raise ModelError(f"the pair's tanh scale V_s must be positive, got {pair_vs}")
        self.ladder = ladder
        self.stage = stage
        self.pair_vs = pair_vs
        self.third = third
        self.third_harmonic = None
        # the amplitude loop's cut of the stage's gain; regulated() sets it, the free-running loop keeps 1
        self.stage_factor = 1.0
        # warm starts: the last compression, the last crossing and the small-signal crossing
        self._factors = None
        self._last = None
        self._small = None
        frequencies = stage.frequencies
        # just inside the table, so that rounding never steps outside it
        self.low = 2 * math.pi * frequencies[0] * (1 + 1e-9)
        self.high = 2 * math.pi * frequencies[-1] * (1 - 1e-9)

    def compression(self, omega, drive_amplitude, start=None, tolerance=1e-10):
        """Each pair's describing-function gain at the pair voltages that drive_amplitude gives.

        A fixed-point iteration, lightly damped; where it does not settle (heavy compression), it goes on with
        more damping.
        """
        factors = np.ones(3) if start is None else np.array(start, dtype=float)
        for damping, iterations in ((0.8, 100), (0.4, 1000)):
            for _ in range(iterations):
                amplitudes = np.abs(self.ladder.pair_voltages(omega, factors)) * drive_amplitude
                step = tanh_gain_table(amplitudes / self.pair_vs) - factors
                factors = factors + damping * step
                if np.max(np.abs(step)) < tolerance:
                    return factors
        raise ModelError(f"pair compression did not converge at {drive_amplitude:.4g} V")

    def harmonic_compression(self, omega, drive_amplitude, start, iterations=200, tolerance=1e-10):
        """Complex compression of each pair with the loop's own third harmonic taken into account."""
        ladder, vs = self.ladder, self.pair_vs
        g = np.array(ladder.conductance)
        tau = np.array(ladder.pair_tau)
        c = ladder.capacitance
        triple = 3 * omega
        pickup3 = ladder.pickup(triple)
        stage3 = self.stage_factor * self.stage(triple)
        reference3 = self.stage_factor * self.stage.reference(triple)
        factors = np.array(start, dtype=complex)
        third = np.zeros(3, dtype=complex)
        for _ in range(iterations):
            first = ladder.pair_voltages(omega, factors) * drive_amplitude
            wave = (np.real(first[:, None] * np.conj(_first)[None, :])
                    + np.real(third[:, None] * np.conj(_third)[None, :]))
            current = vs * np.tanh(wave / vs)
            current_first = 2 * np.mean(current * _first, axis=1)
            current_third = 2 * np.mean(current * _third, axis=1)
            incremental = np.mean(1 / np.cosh(wave / vs) ** 2, axis=1)
            updated = current_first / first
            sources = current_third - incremental * third

            # ladder and stage at 3w: unknowns v1, v2, v3 and drive, every current over j 3w C
            pair = g * incremental * (1 / (1j * triple) + tau)
            source = g * sources / (1j * triple)
            k = pickup3
            matrix = np.array([
                [2 + c[0] + pair[0] * (1 - k), -1, 0, -1],
                [-1 - pair[1] * k, 2 + c[1] + pair[1], -1, 0],
                [-pair[2] * k, -1, 1 + c[2] + pair[2], 0],
                [-reference3 * k, 0, -stage3, 1]], dtype=complex)
            solution = np.linalg.solve(matrix, np.concatenate([-source, [0]]))
            nodes = solution[:3]
            updated_third = nodes - k * nodes[0]

            step = np.max(np.abs(updated - factors)) + np.max(np.abs(updated_third - third)) / vs
            factors = factors + 0.5 * (updated - factors)
            third = third + 0.5 * (updated_third - third)
            if step < tolerance:
                self.third_harmonic = solution
                return factors
        raise ModelError(f"the third-harmonic balance did not converge at {drive_amplitude:.4g} V")

    def gain(self, omega, drive_amplitude=0.0):
        if drive_amplitude > 0:
            factors = self.compression(omega, drive_amplitude, self._factors)
            self._factors = factors
            if self.third:
                factors = self.harmonic_compression(omega, drive_amplitude, factors)
        else:
            factors = np.ones(3)
        x = self.ladder.phasors(omega, factors)
        response = self.stage(omega) * x[2] + self.stage.reference(omega) * self.ladder.pickup(omega, factors) * x[0]
        return self.stage_factor * response

    def phase(self, omega, drive_amplitude=0.0):
        """The loop's phase in radians, between -3pi/2 and pi/2.

        Below its zero-phase frequency the loop leads by less than 90 degrees, so a phase past pi/2 can only be
        a lag beyond 180 degrees, which heavy compression reaches near the top of the search.
        """
        phase = cmath.phase(self.gain(omega, drive_amplitude))
        return phase - 2 * math.pi if phase > math.pi / 2 else phase

    def zero_phase(self, drive_amplitude=0.0):
        """Angular frequency where the loop's phase is zero.

        The phase falls through zero once between the low end of the stage table and a little above the
        small-signal crossing (compression only lowers the frequency), so a bracketing search serves.
        """
        if drive_amplitude == 0:
            return phase_crossing(lambda w: self.gain(w), self.low, self.high, target=0.0, steps=60)
        if self._small is None:
            self._small = self.zero_phase()
        high = min(1.05 * self._small, self.high)

        def phase(w):
            return self.phase(w, drive_amplitude)

        # the last crossing is a close guess; the whole range serves when it does not bracket
        if self._last is not None:
            near_low, near_high = max(0.97 * self._last, self.low), min(1.03 * self._last, high)
            if phase(near_low) > 0 > phase(near_high):
                self._last = bracketed_root(phase, near_low, near_high, tolerance=1e-10)
                return self._last
        self._last = bracketed_root(phase, self.low, high, tolerance=1e-10)
        return self._last

    def small_signal(self):
        """Frequency (Hz) and gain of the loop where its phase is zero, on small signals."""
        omega = self.zero_phase()
        self._small = omega
        return omega / (2 * math.pi), abs(self.gain(omega))

    def steady_state(self):
        """Frequency (Hz) and drive amplitude (V) where the compressed loop gain is exactly one.

        The gain at zero phase falls as the drive grows, so the root in log amplitude is bracketed.
        """
        self.stage_factor = 1.0
        _, small = self.small_signal()
        if small <= 1:
            raise ModelError(f"the small-signal loop gain is {small:.4f}, so the loop does not oscillate")
        self._factors = None

        def excess(log_amplitude):
            amplitude = math.exp(log_amplitude)
            return math.log(abs(self.gain(self.zero_phase(amplitude), amplitude)))

        # drive cannot swing much beyond 10 V_s (0.7 to 0.9 V) inside the rails
        low, high = math.log(1e-4 * self.pair_vs), math.log(10 * self.pair_vs)
        if excess(high) >= 0:
            raise ModelError(f"the loop gain is still above one at a drive of {math.exp(high):.3g} V")
        amplitude = math.exp(bracketed_root(excess, low, high, tolerance=1e-9))
        return self.zero_phase(amplitude) / (2 * math.pi), amplitude

    def regulated(self, drive_amplitude, tolerance=1e-10, iterations=100):
        """Frequency (Hz) and stage factor where the loop holds drive at drive_amplitude (V peak).

        The amplitude loop scales the stage's gain by a real factor until the loop gain at its zero-phase point
        is exactly one at the given drive, so the pairs' residual compression at that drive sets the frequency.
        We scale the path from vref by the same factor. A shunt at Rin's midpoint cuts that path by
        (1 + kG)/(1 + G) rather than k, but with G near 56 the two differ by under 1 % of a small term. The
        gain element's own change of the stage's lag is not modelled. With the third harmonic on, the factor
        also sets the loop's gain at 3w, so the two are iterated together.
        """
        if not (math.isfinite(drive_amplitude) and drive_amplitude > 0):
            raise ModelError(f"the regulated drive amplitude must be positive and finite, got {drive_amplitude}")
        self.stage_factor = 1.0
        if self._small is None:
            self.small_signal()
        self._factors = None
        factor = 1.0
        for _ in range(iterations):
            self.stage_factor = factor
            omega = self.zero_phase(drive_amplitude)
            updated = factor / abs(self.gain(omega, drive_amplitude))
            if abs(updated - factor) <= tolerance * factor:
                break
            factor = updated
        else:
            raise ModelError(f"the stage factor did not settle at a drive of {drive_amplitude:.4g} V")
        self.stage_factor = updated
        # the free-running amplitude itself is within reach, with no cut at all
        if updated > 1 + 1e-6:
            raise ModelError(f"the loop gain at a drive of {1e3 * drive_amplitude:.4g} mV is "
                             f"{1 / updated:.4f}, under one, so the loop settles below it with the full gain")
        return omega / (2 * math.pi), updated

    def distortion(self, omega, drive_amplitude):
        """Third harmonic of drive over its fundamental, from the harmonic balance at the operating point.

        The pairs' tanh is odd, so only odd harmonics arise. The fifth is left out, because the tanh's
        fifth-order term is about 0.1 a^2 of its third at a pair amplitude of a V_s.
        """
        factors = self.compression(omega, drive_amplitude, self._factors)
        self.harmonic_compression(omega, drive_amplitude, factors)
        return abs(self.third_harmonic[3]) / drive_amplitude


FREE = "free"
REGULATED = "regulated"


def operating_point(loop, mode, drive_amplitude=None):
    """Frequency (Hz), drive amplitude (V peak) and stage factor of the loop in the given mode.

    free: the pairs' compression alone sets the amplitude, at the stage's full gain (the macro as built).
    regulated: the amplitude loop holds drive at drive_amplitude and cuts the stage's gain to suit.
    """
    if mode == FREE:
        if drive_amplitude is not None:
            raise ModelError("the free-running loop sets its own amplitude; none may be given")
        frequency, amplitude = loop.steady_state()
        return frequency, amplitude, 1.0
    if mode == REGULATED:
        if drive_amplitude is None:
            raise ModelError("the regulated loop needs the drive amplitude")
        frequency, factor = loop.regulated(drive_amplitude)
        return frequency, drive_amplitude, factor
    raise ModelError(f"unknown mode {mode!r}; {FREE!r} or {REGULATED!r}")


def bracketed_root(function, low, high, tolerance=1e-12, iterations=200):
    """Root of a continuous function that changes sign between low and high (Illinois false position)."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if f_low * f_high > 0:
        raise ModelError(f"no sign change between {low:.6g} and {high:.6g} ({f_low:.3g}, {f_high:.3g})")
    side = 0
    for _ in range(iterations):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or abs(high - low) <= tolerance * max(abs(low), abs(high), 1.0):
            return middle
        if f_middle * f_high < 0:
            low, f_low = high, f_high
            high, f_high = middle, f_middle
            side = 0
        else:
            high, f_high = middle, f_middle
            side += 1
            if side >= 2:
                f_low /= 2
    raise ModelError(f"no root found between {low:.6g} and {high:.6g} in {iterations} steps")
