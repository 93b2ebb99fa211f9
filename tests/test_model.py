import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, noise  # noqa: E402
from model.describing import tanh_gain  # noqa: E402
from model.ladder import Ladder, ModelError, critical, ideal, node_admittances  # noqa: E402
from model.loop import Loop, Stage, bracketed_root  # noqa: E402
from model.transient import integrate  # noqa: E402
from model import measure  # noqa: E402


# ideal ladder

def test_ideal_ladder_needs_29_at_the_textbook_frequency():
    resistance, capacitance = 3.3e6, 2e-12
    frequency, gain = critical(ideal(resistance, capacitance))
    assert gain == pytest.approx(29, rel=1e-9)
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(6) * resistance * capacitance), rel=1e-9)


def test_ladder_frequency_scales_inversely_with_resistance():
    f_low, _ = critical(ideal(3.3e6, 2e-12))
    f_high, _ = critical(ideal(1.65e6, 2e-12))
    assert f_high / f_low == pytest.approx(2, rel=1e-9)


def test_node_admittances_recover_a_known_ladder():
    known = Ladder([2.4e5, 2.2e5, 2.6e5], [0.01, 0.02, 0.3], pair_tau=-1e-7, coupling=(27.0, 1.3e7))
    samples = []
    for frequency in (10e3, 15e3):
        omega = 2 * math.pi * frequency
        x = known.phasors(omega)
        samples.append((omega, list(x), known.pickup(omega) * x[0]))
    found = Ladder.from_bench(samples, -1e-7)
    assert found.conductance == pytest.approx(known.conductance, rel=1e-9)
    assert found.capacitance == pytest.approx(known.capacitance, rel=1e-7, abs=1e-12)
    assert found.coupling == pytest.approx(known.coupling, rel=1e-9)


def test_phasors_of_the_wrong_sign_are_refused():
    omega = 2 * math.pi * 10e3
    x = ideal(3.3e6, 2e-12).phasors(omega)
    with pytest.raises(ModelError, match="not positive"):
        node_admittances([np.conj(value) for value in x], 0j, omega)
    with pytest.raises(ModelError):
        Ladder([-1e5, 1e5, 1e5], [0, 0, 0])
    with pytest.raises(ModelError, match="finite"):
        node_admittances([x[0], float("nan"), x[2]], 0j, omega)


# describing function

def test_tanh_gain_is_one_on_small_signals():
    assert tanh_gain(1e-3) == pytest.approx(1 - 1e-6 / 4, rel=1e-9)
    assert tanh_gain(0.0) == 1.0


def test_tanh_gain_follows_a_cubic_and_a_square_wave():
    # tanh x = x - x^3/3 + ...; the fundamental of sin^3 is 3/4
    assert tanh_gain(0.05) == pytest.approx(1 - 0.05 ** 2 / 4, rel=1e-5)
    # tanh becomes a sign function, whose fundamental is 4/pi
    assert tanh_gain(200.0) == pytest.approx(4 / (math.pi * 200), rel=2e-3)


def test_tanh_gain_at_one_against_direct_quadrature():
    theta = np.linspace(0, math.pi, 200001)
    direct = 2 / math.pi * np.trapezoid(np.tanh(np.sin(theta)) * np.sin(theta), theta)
    assert tanh_gain(1.0) == pytest.approx(direct, rel=1e-7)
    assert tanh_gain(2.0) < tanh_gain(1.0) < 1


def test_tanh_gain_refuses_a_negative_amplitude():
    with pytest.raises(ValueError):
        tanh_gain(-0.1)


# loop

def flat_stage(gain):
    return Stage([1e3, 100e3], [gain, gain], [0.0, 0.0])


def test_loop_on_an_ideal_ladder_oscillates_at_its_textbook_frequency():
    ladder = ideal(3.3e6, 2e-12)
    loop = Loop(ladder, flat_stage(29 * 1.3), 0.08)
    frequency, gain = loop.small_signal()
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(6) * 3.3e6 * 2e-12), rel=1e-6)
    assert gain == pytest.approx(1.3, rel=1e-6)

    frequency, amplitude = loop.steady_state()
    omega = 2 * math.pi * frequency
    assert abs(loop.gain(omega, amplitude)) == pytest.approx(1, abs=1e-6)
    factors = loop.compression(omega, amplitude)
    # the first pair swings most, so it is compressed most; the frequency falls with its resistance's rise
    assert factors[0] < factors[1] < factors[2] < 1
    assert frequency < loop.small_signal()[0]


def test_loop_below_the_critical_gain_does_not_oscillate():
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(28), 0.08)
    with pytest.raises(ModelError, match="does not oscillate"):
        loop.steady_state()


def test_stage_table_refuses_bad_values_and_frequencies_outside_it():
    with pytest.raises(ModelError):
        Stage([1e3, 2e3], [-45, 45], [1, 2])
    stage = flat_stage(40)
    with pytest.raises(ModelError, match="outside"):
        stage(2 * math.pi * 500)
    assert stage(2 * math.pi * 10e3) == pytest.approx(-40)


def test_bracketed_root_finds_a_root_and_refuses_no_sign_change():
    assert bracketed_root(lambda x: x ** 3 - 2, 0, 2) == pytest.approx(2 ** (1 / 3), rel=1e-10)
    with pytest.raises(ModelError, match="no sign change"):
        bracketed_root(lambda x: x ** 2 + 1, -1, 1)


# time integration

def linear_oscillator(sigma, omega):
    return np.array([[sigma, -omega], [omega, sigma]])


@pytest.mark.parametrize("sigma", [0.0, 300.0, -300.0])
def test_integration_of_a_linear_oscillator_keeps_its_frequency_and_growth(sigma):
    omega = 2 * math.pi * 10e3
    stop, step = 2e-3, 1 / (10e3 * 400)
    times, states = integrate(linear_oscillator(0.0, omega), sigma * np.eye(2), lambda y: y, [1.0, 0.0],
                              stop, step, damped_steps=0)
    exact = np.exp(sigma * times) * np.cos(omega * times)
    # the trapezoid's phase error is (w h)^3 / 12 a step, about 2.6e-3 rad over these 20 cycles
    assert np.max(np.abs(states[:, 0] - exact)) < 4e-3 * np.max(np.abs(exact))
    assert measure.frequency(times, states[:, 0]) == pytest.approx(10e3, rel=1e-4)
    radius = np.hypot(states[:, 0], states[:, 1])
    assert math.log(radius[-1] / radius[0]) == pytest.approx(sigma * stop, rel=1e-3, abs=1e-6)


def test_integration_refuses_a_bad_step_and_reports_divergence():
    with pytest.raises(ModelError):
        integrate(np.eye(1), np.eye(1), lambda y: y, [1.0], 1e-3, 0)
    with pytest.raises(ModelError, match="diverged"), np.errstate(over="ignore", invalid="ignore"):
        integrate(np.zeros((1, 1)), np.eye(1), lambda y: y ** 3, [10.0], 1.0, 0.1)


# phase noise

def test_phase_noise_and_jitter_known_answers():
    level = noise.phase_noise(1e-6, 1.0, 10e3, 1.0, 1e3)
    assert level == pytest.approx(1e-12 / 2 * 25)
    assert noise.period_jitter(level, 10e3, 1e3) == pytest.approx(math.sqrt(level * 1e6 / 1e8 / 1e4))
    with pytest.raises(ModelError):
        noise.phase_noise(1e-6, -1.0, 10e3, 1.0, 1e3)


def test_loaded_q_of_an_ideal_ladder_loop():
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(29 * 1.3), 0.08)
    frequency, _ = loop.small_signal()
    omega = 2 * math.pi * frequency
    step = 1e-6
    slope = (loop.phase(omega * (1 + step)) - loop.phase(omega * (1 - step))) / (2 * omega * step)
    assert noise.loaded_q(loop, frequency, 1e-9) == pytest.approx(omega / 2 * abs(slope), rel=1e-3)


# bench outputs

def test_garbled_or_missing_bench_figures_fail_clearly():
    with pytest.raises(ModelError, match="not a number"):
        blocks.read_figures("isat_na = 3x.1\n", "log")
    figures = blocks.read_figures("isat_na = 36.9\nvs_mv = 80.1\n", "log")
    with pytest.raises(ModelError, match="printed no"):
        blocks.required("pair_iv", figures, "log")
    nan = {name: 1.0 for name in blocks.NEEDS["ref_short"]} | {"iptat_na": float("nan")}
    with pytest.raises(ModelError, match="not finite"):
        blocks.required("ref_short", nan, "log")


def test_a_missing_bench_deck_fails_clearly(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        blocks.compose(tmp_path / "nothing.sp", "header.spice", "netlist.spice")


# ladder over codes and its large-signal calibration

def bench_samples(ladder):
    samples = []
    for frequency in (10e3, 15e3):
        omega = 2 * math.pi * frequency
        x = ladder.phasors(omega)
        samples.append((omega, list(x), ladder.pickup(omega) * x[0]))
    return samples


def known_family(tau=-2e-8):
    from model.ladder import LadderFamily

    ratios = {0: 1.3333, 8: 1.6667, 15: 1.9583}
    benches = {}
    for code, ratio in ratios.items():
        g = [1.4e5 * ratio, 1.41e5 * ratio, 1.42e5 * ratio]
        c = [0.01 + tau * value for value in g]
        benches[code] = bench_samples(Ladder(g, c, 0.0, coupling=(27.0, 1.3e7)))
    return LadderFamily(benches, ratios), ratios


def test_family_separates_the_pair_lag_from_fixed_capacitance():
    family, ratios = known_family()
    assert family.pair_tau == pytest.approx([-2e-8] * 3, rel=1e-6)
    assert family.capacitance == pytest.approx([0.01] * 3, rel=1e-6)
    middle = family.at(1.5)
    assert middle.conductance[0] == pytest.approx(1.4e5 * 1.5, rel=1e-9)


def test_calibration_recovers_a_known_large_signal_admittance():
    family, ratios = known_family()
    truth = family.at(ratios[8])
    omega = 2 * math.pi * 10e3
    truth.large_signal = (omega, complex(0.02, -0.3), complex(-0.1, 0.05))
    loop = Loop(truth, flat_stage(40), 0.02, third=False)
    amplitude = 0.5
    factors = loop.compression(omega, amplitude)
    x = truth.phasors(omega, factors)
    reference = truth.pickup(omega, factors) * x[0]
    family.calibrate(ratios[8], omega, amplitude, list(x * amplitude), reference * amplitude, 0.02)
    _, extra, slope, _ = family.large_signal
    assert extra == pytest.approx(complex(0.02, -0.3), rel=1e-6)
    assert slope == pytest.approx(complex(-0.1, 0.05), rel=1e-6)


def test_calibration_refuses_a_run_that_does_not_compress():
    family, ratios = known_family()
    ladder = family.at(ratios[8])
    omega = 2 * math.pi * 10e3
    x = ladder.phasors(omega) * 1e-3
    with pytest.raises(ModelError, match="barely compresses"):
        family.calibrate(ratios[8], omega, 1e-3, list(x), ladder.pickup(omega) * x[0], 0.08)


def test_third_harmonic_vanishes_on_small_signals():
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(40), 0.08)
    omega = 2 * math.pi * 8e3
    factors = loop.harmonic_compression(omega, 1e-4, np.ones(3))
    assert np.abs(factors - 1) == pytest.approx(np.zeros(3), abs=1e-6)
    assert np.max(np.abs(loop.third_harmonic)) < 1e-9


def test_compose_sets_parameters_and_refuses_unknown_ones(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param ls_amp=0.5 ls_freq=10k\n.include benches/x.inc\n")
    text = blocks.compose(deck, "h.spice", "n.spice", {"ls_amp": 0.25})
    assert ".param ls_amp=0.25 ls_freq=10k" in text
    assert f".include {blocks.ROOT / 'benches/x.inc'}" in text
    with pytest.raises(ModelError, match="no single .param"):
        blocks.compose(deck, "h.spice", "n.spice", {"ls_third": 0.01})


# regulated loop

def closed_form_regulated(resistance, capacitance, vs, amplitude, stage_gain):
    """Ideal ladder with pair i at g N_i, solved by hand: 180 degrees where u1 u2 u3 = u1 + 2 u2 + 3 u3.

    With p_i = -j u_i and u_i = g N_i / w, drive over node 3 is D = 1 + p1 + 2 p2 + 3 p3 + p1 p2 + 2 p1 p3
    + 2 p2 p3 + p1 p2 p3, whose imaginary part vanishes at w^2 = g^2 N1 N2 N3 / (N1 + 2 N2 + 3 N3). The
    compressions are iterated on the exact describing function.
    """
    g = 1 / (resistance * capacitance)
    factors = np.ones(3)
    for _ in range(200):
        omega = g * math.sqrt(np.prod(factors) / (factors[0] + 2 * factors[1] + 3 * factors[2]))
        p = -1j * g * factors / omega
        d = (1 + p[0] + 2 * p[1] + 3 * p[2] + p[0] * p[1] + 2 * p[0] * p[2] + 2 * p[1] * p[2]
             + p[0] * p[1] * p[2])
        x3 = 1 / d
        x2 = (1 + p[2]) * x3
        x1 = (2 + p[1]) * x2 - x3
        factors = np.array([tanh_gain(abs(x) * amplitude / vs) for x in (x1, x2, x3)])
    return omega, abs(d) / stage_gain, (x1, x2, x3)


def test_regulated_loop_on_an_ideal_ladder_matches_the_closed_form():
    resistance, capacitance, vs, amplitude = 3.3e6, 2e-12, 0.08, 0.15
    loop = Loop(ideal(resistance, capacitance), flat_stage(29 * 1.3), vs, third=False)
    f_small, _ = loop.small_signal()
    frequency, factor = loop.regulated(amplitude)
    omega, expected_factor, _ = closed_form_regulated(resistance, capacitance, vs, amplitude, 29 * 1.3)
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert factor == pytest.approx(expected_factor, rel=1e-6)
    # n1 at 0.31 of drive, 46 mV against V_s = 80 mV: pair 1 compresses by 8 %, the loop falls 3.6 %
    assert 100 * (frequency / f_small - 1) == pytest.approx(-3.616, abs=1e-3)
    assert abs(loop.gain(2 * math.pi * frequency, amplitude)) == pytest.approx(1, abs=1e-9)


def test_regulated_pull_follows_the_square_of_a_small_amplitude():
    # N_i = 1 - (x_i A / V_s)^2 / 4 with |x| = sqrt(79), sqrt(7), 1 over 29 at the textbook point, and the
    # 180 degree condition weights the three drops by 5/6, 4/6 and 3/6: pull = -(71 / 6728) (A / V_s)^2
    vs, amplitude = 0.08, 0.02
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(29 * 1.3), vs, third=False)
    f_small, _ = loop.small_signal()
    frequency, factor = loop.regulated(amplitude)
    assert frequency / f_small - 1 == pytest.approx(-71 / 6728 * (amplitude / vs) ** 2, rel=2e-2)
    assert factor == pytest.approx(1 / 1.3, rel=1e-3)


def test_regulated_third_harmonic_matches_the_cubic_term():
    # tanh x = x - x^3/3, so pair i sources a third harmonic of -G X_i^3 / (12 V_s^2); the linear ladder and
    # the cut stage at 3w then give drive's third harmonic
    resistance, capacitance, vs, amplitude, stage_gain = 3.3e6, 2e-12, 0.08, 0.005, 29 * 1.3
    loop = Loop(ideal(resistance, capacitance), flat_stage(stage_gain), vs, third=True)
    frequency, factor = loop.regulated(amplitude)
    measured = loop.distortion(2 * math.pi * frequency, amplitude)

    omega, _, phasors = closed_form_regulated(resistance, capacitance, vs, amplitude, stage_gain)
    conductance = 1 / resistance
    sources = [-conductance * (x * amplitude) ** 3 / (12 * vs ** 2) for x in phasors]
    y = 3j * omega * capacitance
    gain = factor * stage_gain
    # unknowns v1, v2, v3 and drive at 3w
    matrix = np.array([[2 * y + conductance, -y, 0, -y],
                       [-y, 2 * y + conductance, -y, 0],
                       [0, -y, y + conductance, 0],
                       [0, 0, gain, 1]])
    drive = np.linalg.solve(matrix, -np.array([*sources, 0]))[3]
    assert measured == pytest.approx(abs(drive) / amplitude, rel=2e-3)


def test_regulated_at_the_free_running_amplitude_needs_the_full_gain():
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(29 * 1.3), 0.08, third=False)
    frequency, amplitude = loop.steady_state()
    regulated_frequency, factor = loop.regulated(amplitude)
    assert factor == pytest.approx(1, abs=1e-7)
    assert regulated_frequency == pytest.approx(frequency, rel=1e-7)
    # the free-running solution afterwards is the same again, at the full gain
    assert loop.steady_state() == pytest.approx((frequency, amplitude), rel=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -0.15, float("nan"), float("inf")])
def test_regulated_loop_refuses_a_bad_amplitude(amplitude):
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(29 * 1.3), 0.08)
    with pytest.raises(ModelError, match="positive and finite"):
        loop.regulated(amplitude)


def test_regulated_loop_refuses_an_amplitude_beyond_its_reach():
    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(29 * 1.3), 0.08, third=False)
    _, amplitude = loop.steady_state()
    with pytest.raises(ModelError, match="under one"):
        loop.regulated(1.2 * amplitude)


def test_operating_point_takes_its_mode_explicitly():
    from model.loop import FREE, REGULATED, operating_point

    loop = Loop(ideal(3.3e6, 2e-12), flat_stage(29 * 1.3), 0.08, third=False)
    frequency, amplitude, factor = operating_point(loop, REGULATED, 0.15)
    assert (amplitude, factor) == (0.15, loop.stage_factor)
    free = operating_point(loop, FREE)
    assert free[2] == 1.0 and free[1] > 0.15 and free[0] < frequency
    with pytest.raises(ModelError, match="needs the drive amplitude"):
        operating_point(loop, REGULATED)
    with pytest.raises(ModelError, match="none may be given"):
        operating_point(loop, FREE, 0.15)
    with pytest.raises(ModelError, match="unknown mode"):
        operating_point(loop, "agc", 0.15)


def test_drive_amplitude_from_a_number_or_a_bench_figure():
    def run(bench):
        assert bench == "agc_det"
        return {"balance_mv": 163.0, "slope_mv_per_mv": 0.4, "negative_mv": -2.0}

    assert blocks.drive_amplitude("150", run) == pytest.approx(0.150)
    assert blocks.drive_amplitude(" agc_det.balance_mv ", run) == pytest.approx(0.163)
    for source, message in (("0", "positive"), ("-150", "positive"), ("nan", "positive"),
                            ("agc_det.missing_mv", "printed no"), ("agc_det.negative_mv", "positive"),
                            ("150 mV", "neither")):
        with pytest.raises(ModelError, match=message):
            blocks.drive_amplitude(source, run)


def test_amplitude_source_from_the_argument_then_the_environment():
    variable = blocks.AMPLITUDE_VARIABLE
    assert blocks.amplitude_source("model", [], {}) is None
    assert blocks.amplitude_source("model", [], {variable: "  "}) is None
    assert blocks.amplitude_source("model", [], {variable: "163"}) == "163"
    assert blocks.amplitude_source("model", ["--amplitude", "agc_det.balance_mv"], {variable: "163"}) == \
        "agc_det.balance_mv"


def test_trim_search_on_regulated_frequencies():
    from model import trim

    # a regulated loop 4 % over 10 kHz at mid-scale, each code a step of 1/(32 + code)
    frequencies = {code: 10.4e3 * (32 + code) / 40 for code in trim.CODES}
    taken = []

    def frequency_at(code):
        taken.append(code)
        return frequencies[code]

    ideal, code, measured = trim.search(frequency_at)
    assert ideal == pytest.approx(40 / 1.04 - 32)
    assert code == 6
    assert sorted(taken) == [6, 7, 8]
    assert measured == {c: frequencies[c] for c in (6, 7, 8)}
