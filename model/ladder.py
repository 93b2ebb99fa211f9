"""Three-section CR ladder on pseudo-resistors, in admittances normalised to the series capacitor."""

import cmath
import math

import numpy as np


class ModelError(Exception):
    pass


def node_admittances(phasors, reference, omega, pair_tau=0.0):
    """Each node's pair conductance and fixed shunt capacitance, both over the series capacitor C.

    phasors are the three node voltages against drive at omega and reference is vref's, from the ladder bench.
    With every series capacitor equal to C, Kirchhoff's law at a node gives its shunt current over jwC from
    the phasors alone, so C itself is never needed. That current is the pair's, g (1/(jw) + tau) (x - vref),
    plus the fixed shunt's, c x, which gives g = G/C (1/s) and c = Csh/C.
    """
    x1, x2, x3 = phasors
    if any(abs(x) == 0 or not cmath.isfinite(x) for x in phasors) or not cmath.isfinite(reference):
        raise ModelError(f"ladder phasors must be finite and non-zero, got {phasors} and {reference}")
    currents = [(1 - x1) - (x1 - x2), (x1 - x2) - (x2 - x3), x2 - x3]
    conductance, capacitance = [], []
    for x, current in zip(phasors, currents):
        pair = (1 / (1j * omega) + pair_tau) * (x - reference)
        matrix = np.array([[pair.real, x.real], [pair.imag, x.imag]])
        g, c = np.linalg.solve(matrix, np.array([current.real, current.imag]))
        conductance.append(float(g))
        capacitance.append(float(c))
    if min(conductance) <= 0:
        raise ModelError(f"a node conductance is not positive ({conductance}); the phasors are not a CR ladder")
    return conductance, capacitance


def reference_coupling(samples):
    """vref's pick-up from node 1, vref = x1 jw tc / (1 + jw tr), fitted to (omega, x1, vref) samples.

    vref is held by the divider's resistance and its decoupling capacitor and picks up node 1 through the
    first pair's gates. 1/k = tr/tc - j (1/tc)/w is linear in tr/tc and 1/tc, so each sample gives both and
    the fit is their mean. Returns (tr/tc, 1/tc), or None when vref carries no signal.
    """
    ratios, inverses = [], []
    for omega, x1, reference in samples:
        if reference == 0:
            return None
        inverse = x1 / reference
        ratios.append(inverse.real)
        inverses.append(-omega * inverse.imag)
    if min(inverses) <= 0:
        raise ModelError(f"vref's pick-up from node 1 does not lead it as a capacitor's would ({samples})")
    return float(np.mean(ratios)), float(np.mean(inverses))


class Ladder:
    """The loaded ladder: per node a pair conductance g and fixed shunt c over C, the pairs' lag tau, and
    vref's pick-up from node 1."""

    def __init__(self, conductance, capacitance, pair_tau=0.0, coupling=None, large_signal=None):
        if len(conductance) != 3 or len(capacitance) != 3:
            raise ModelError("the ladder has three nodes")
        if min(conductance) <= 0:
            raise ModelError(f"pair conductances must be positive, got {conductance}")
        self.conductance = [float(g) for g in conductance]
        self.capacitance = [float(c) for c in capacitance]
        self.pair_tau = [float(tau) for tau in np.broadcast_to(pair_tau, 3)]
        self.coupling = coupling
        # (omega, e, q): a pair's admittance beyond its tanh, and vref's pick-up beyond node 1's voltage,
        # each in proportion to how far the pair is compressed (LadderFamily.calibrate)
        self.large_signal = large_signal

    @classmethod
    def from_bench(cls, samples, pair_tau=0.0):
        """Ladder from the bench's samples (omega, node phasors, vref phasor); the first sets g and c."""
        omega, phasors, reference = samples[0]
        conductance, capacitance = node_admittances(phasors, reference, omega, pair_tau)
        coupling = reference_coupling([(w, x[0], r) for w, x, r in samples])
        return cls(conductance, capacitance, pair_tau, coupling)

    def scaled(self, factors):
        """The same ladder with each pair's conductance multiplied by its factor (code, bias)."""
        return Ladder([g * f for g, f in zip(self.conductance, factors)], self.capacitance, self.pair_tau,
                      self.coupling, self.large_signal)

    def pickup(self, omega, compression=(1.0, 1.0, 1.0)):
        """vref over node 1's voltage at omega."""
        if self.coupling is None:
            return 0j
        ratio, inverse = self.coupling
        small = 1 / (ratio - 1j * inverse / omega)
        if self.large_signal is None:
            return small
        return small * (1 + self.large_signal[2] * (1 - compression[0]))

    def pair_admittances(self, omega, compression=(1.0, 1.0, 1.0)):
        """Each pair's admittance over jwC at omega and its compression."""
        pair = [n * g * (1 / (1j * omega) + tau)
                for g, n, tau in zip(self.conductance, compression, self.pair_tau)]
        if self.large_signal is not None:
            reference, extra, _ = self.large_signal
            # the conductive part of the extra admittance scales with the pair's conductance and falls as 1/w
            scale = [g / self.conductance[0] for g in self.conductance]
            pair = [p + (1 - n) * s * (extra.real + 1j * extra.imag * reference / omega)
                    for p, n, s in zip(pair, compression, scale)]
        return pair

    def phasors(self, omega, compression=(1.0, 1.0, 1.0)):
        """Node voltages against drive at omega, each pair's admittance multiplied by its compression."""
        p1, p2, p3 = self.pair_admittances(omega, compression)
        c = self.capacitance
        k = self.pickup(omega, compression)
        # rows of node 1, 2 and 3; the pick-up puts node 1 into every row
        a11, a12 = 2 + c[0] + p1 * (1 - k), -1
        a21, a22, a23 = -1 - p2 * k, 2 + c[1] + p2, -1
        a31, a32, a33 = -p3 * k, -1, 1 + c[2] + p3
        # Cramer's rule on the right-hand side (1, 0, 0)
        minor = a22 * a33 - a23 * a32
        determinant = a11 * minor - a12 * (a21 * a33 - a23 * a31)
        if determinant == 0:
            raise ModelError("the ladder's node equations are singular")
        x1 = minor / determinant
        x2 = -(a21 * a33 - a23 * a31) / determinant
        x3 = (a21 * a32 - a22 * a31) / determinant
        return np.array([x1, x2, x3])

    def pair_voltages(self, omega, compression=(1.0, 1.0, 1.0)):
        """Each pair's differential voltage, node less vref, against drive."""
        x = self.phasors(omega, compression)
        return x - self.pickup(omega, compression) * x[0]

    def transfer(self, omega, compression=(1.0, 1.0, 1.0)):
        return complex(self.phasors(omega, compression)[2])


class LadderFamily:
    """The loaded ladder over its tail current, from the ladder bench at three codes.

    Each node's conductance is interpolated through the three codes against the tail's ratio to I_PTAT
    (chain bench), which also carries it to another code or bias. The part of each node's susceptance that
    grows with its conductance is the pair's own, g tau; the rest is fixed capacitance.
    """

    def __init__(self, benches, ratios):
        codes = sorted(benches)
        if len(codes) != 3:
            raise ModelError(f"the ladder family needs three codes, got {codes}")
        self.ratios = np.array([ratios[code] for code in codes], dtype=float)
        if len(set(self.ratios)) != 3 or min(self.ratios) <= 0:
            raise ModelError(f"the chain's ratios at codes {codes} must be positive and distinct, got {self.ratios}")
        anchors = [Ladder.from_bench(benches[code]) for code in codes]
        self.conductance = np.array([ladder.conductance for ladder in anchors])
        susceptance = np.array([ladder.capacitance for ladder in anchors])
        self.pair_tau, self.capacitance = [], []
        for node in range(3):
            slope, intercept = np.polyfit(self.conductance[:, node], susceptance[:, node], 1)
            self.pair_tau.append(float(slope))
            self.capacitance.append(float(intercept))
        self.coupling = anchors[1].coupling
        self.large_signal = None

    def at(self, ratio):
        """The ladder whose tails carry ratio times the stand-in's I_PTAT."""
        if ratio <= 0:
            raise ModelError(f"tail ratio must be positive, got {ratio}")
        conductance = [float(np.polyval(np.polyfit(self.ratios, self.conductance[:, node], 2), ratio))
                       for node in range(3)]
        large = None
        if self.large_signal is not None:
            omega, extra, slope, reference_g = self.large_signal
            large = (omega, extra * conductance[0] / reference_g, slope)
        return Ladder(conductance, self.capacitance, self.pair_tau, self.coupling, large)

    def calibrate(self, ratio, omega, drive, nodes, reference, pair_vs):
        """Fit the first pair's admittance beyond its tanh, and vref's pick-up, to one large-signal run.

        drive, nodes and reference are fundamental phasors from the ladder bench's run at ratio (code 8).
        Node 1's pair is the one that compresses; what its current holds beyond N g (x - vref), and what vref
        holds beyond the small-signal pick-up, are both taken in proportion to 1 - N.
        """
        from model.describing import tanh_gain

        if abs(drive) == 0:
            raise ModelError("the large-signal run has no drive")
        ladder = self.at(ratio)
        x = [node / drive for node in nodes]
        rho = reference / drive
        current = (1 - x[0]) - (x[0] - x[1])
        swing = x[0] - rho
        compression = tanh_gain(abs(swing) * abs(drive) / pair_vs)
        if compression > 0.9:
            raise ModelError(f"the large-signal run barely compresses the first pair (N = {compression:.3f})")
        tau = ladder.pair_tau[0]
        tanh_part = compression * ladder.conductance[0] * (1 / (1j * omega) + tau) * swing
        extra = (current - tanh_part - ladder.capacitance[0] * x[0]) / swing / (1 - compression)
        slope = (rho / (x[0] * ladder.pickup(omega)) - 1) / (1 - compression) if ladder.coupling else 0j
        self.large_signal = (omega, complex(extra.real, extra.imag), complex(slope), ladder.conductance[0])


def phase_crossing(function, low, high, target=-math.pi, steps=200):
    """Lowest angular frequency in [low, high] where the unwrapped phase of function crosses target.

    The phase is unwrapped from a logarithmic scan, then the crossing is refined by bisection.
    """
    omegas = np.geomspace(low, high, steps)
    phases = np.unwrap([cmath.phase(function(w)) for w in omegas])
    # an unwrapped scan may start a whole turn off the target
    offset = 2 * math.pi * round((phases[0] - target) / (2 * math.pi))
    phases = phases - offset
    for index in range(steps - 1):
        below, above = phases[index] - target, phases[index + 1] - target
        if below == 0:
            return omegas[index]
        if below * above < 0:
            left, right = omegas[index], omegas[index + 1]
            reference = phases[index]
            for _ in range(60):
                middle = math.sqrt(left * right)
                value = cmath.phase(function(middle))
                value += 2 * math.pi * round((reference - value) / (2 * math.pi))
                if (value - target) * below > 0:
                    left = middle
                else:
                    right = middle
            return math.sqrt(left * right)
    raise ModelError(f"the phase never reaches {math.degrees(target):.1f} deg between "
                     f"{low / 2 / math.pi:.4g} and {high / 2 / math.pi:.4g} Hz")


def critical(ladder, low=2 * math.pi * 1e3, high=2 * math.pi * 100e3):
    """The ladder's 180 degree frequency (Hz) and the inverting gain it needs there."""
    omega = phase_crossing(ladder.transfer, low, high, target=-math.pi)
    return omega / (2 * math.pi), 1 / abs(ladder.transfer(omega))


def ideal(resistance, capacitance):
    """The ladder of three equal resistors and capacitors with no other load."""
    g = 1 / (resistance * capacitance)
    return Ladder([g, g, g], [0.0, 0.0, 0.0])
