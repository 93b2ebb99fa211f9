"""The nonlinear ladder and its stage integrated in time from the release step, for THD and wake-up."""

import math

import numpy as np

from model.ladder import ModelError


def integrate(linear, forcing, nonlinear, state, stop, step, damped_steps=20):
    """dy/dt = linear y + forcing q(y): the linear part implicit, the nonlinear part explicit.

    Crank-Nicolson on the linear part keeps the oscillation's amplitude, and second-order extrapolation of q
    keeps its accuracy. The closed stage is far faster than the ladder, so the first steps after the release
    step are backward Euler, which damps that fast mode instead of leaving it ringing at half the step rate.
    """
    if step <= 0 or stop <= 0:
        raise ModelError(f"step and stop must be positive, got {step} and {stop}")
    size = len(state)
    identity = np.eye(size)
    euler = np.linalg.inv(identity - step * linear)
    trapezoid = np.linalg.inv(identity - step / 2 * linear)
    explicit = identity + step / 2 * linear
    count = int(math.ceil(stop / step))
    times = np.arange(count + 1) * step
    states = np.empty((count + 1, size))
    y = np.array(state, dtype=float)
    states[0] = y
    previous = forcing @ nonlinear(y)
    for index in range(count):
        current = forcing @ nonlinear(y)
        if index < damped_steps:
            y = euler @ (y + step * current)
        else:
            y = trapezoid @ (explicit @ y + step * (1.5 * current - 0.5 * previous))
        previous = current
        if not np.all(np.isfinite(y)):
            raise ModelError(f"the integration diverged at {times[index]:.4g} s")
        states[index + 1] = y
    return times, states


class LadderTransient:
    """Node voltages v1..v3 and vref's signal r about their DC levels, and drive d about vref.

    Each pair carries g V_s tanh((v - r)/V_s) over C, plus its small linear lag. vref picks up node 1 as the
    ladder bench showed. The stage from node3 to drive is an inversion with one pole, fitted to the stage
    table's gain and lag at the loop's frequency.
    """

    def __init__(self, ladder, stage, pair_vs, frequency, vdd):
        omega = 2 * math.pi * frequency
        self.pair_vs = pair_vs
        self.rail = vdd / 2
        response = -stage(omega)
        lag = -math.atan2(response.imag, response.real)
        if not 0 < lag < math.pi / 2:
            raise ModelError(f"the stage's lag at {frequency:.4g} Hz is {math.degrees(lag):.3f} deg; "
                             "a one-pole fit needs a lag between 0 and 90 deg")
        stage_tau = math.tan(lag) / omega
        stage_gain = abs(response) * math.hypot(1, omega * stage_tau)
        # vref's path through the replica, with the same pole, fitted in magnitude and sign
        reference = stage.reference(omega)
        reference_gain = math.copysign(abs(reference), reference.real) * math.hypot(1, omega * stage_tau)
        if ladder.coupling is None:
            pickup_c, pickup_r = 0.0, 1.0
        else:
            ratio, inverse = ladder.coupling
            pickup_c, pickup_r = 1 / inverse, ratio / inverse

        g = np.array(ladder.conductance)
        c = ladder.capacitance
        lag_terms = g * np.array(ladder.pair_tau)
        # E dy/dt = A y + F q, with y = (v1, v2, v3, r, d)
        mass = np.array([
            [2 + c[0] + lag_terms[0], -1, 0, -lag_terms[0], -1],
            [-1, 2 + c[1] + lag_terms[1], -1, -lag_terms[1], 0],
            [0, -1, 1 + c[2] + lag_terms[2], -lag_terms[2], 0],
            [-pickup_c, 0, 0, pickup_r, 0],
            [0, 0, 0, 0, stage_tau]])
        system = np.zeros((5, 5))
        system[3, 3] = -1
        system[4, 2] = -stage_gain
        system[4, 3] = reference_gain
        system[4, 4] = -1
        drive = np.zeros((5, 3))
        drive[:3, :3] = -np.eye(3)
        inverse_mass = np.linalg.inv(mass)
        self.linear = inverse_mass @ system
        self.forcing = inverse_mass @ drive
        self.conductance = g
        self.stage_gain, self.stage_tau = stage_gain, stage_tau

    def pair_currents(self, y):
        return self.conductance * self.pair_vs * np.tanh((y[:3] - y[3]) / self.pair_vs)

    def release(self, held, stop, frequency, steps_per_cycle=400):
        """Drive held at held (about vref) with every node at rest, then let go; returns times and drive."""
        step = 1 / (frequency * steps_per_cycle)
        times, states = integrate(self.linear, self.forcing, self.pair_currents, [0.0, 0.0, 0.0, 0.0, held],
                                  stop, step)
        drive = states[:, 4]
        if np.max(np.abs(drive[1:])) > self.rail:
            raise ModelError(f"drive reaches {np.max(np.abs(drive[1:])):.3f} V from vref, past the rails; "
                             "the model has no op-amp clipping")
        return times, drive
