import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("agc_post", ROOT / "benches" / "agc_post.py")
agc_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agc_post)

FREQUENCY = 10e3
RELEASE = agc_post.RELEASE
STEP = agc_post.STEP
STOP = {0: 2.4e-3, 15: 1.6e-3}
TAU_STEP = 0.12e-3


def envelope_wave(amplitude, stop):
    """A 10 kHz sine about 0.7 V whose peak amplitude follows amplitude(t), sampled at 1 us."""
    time = np.arange(0, stop, 1e-6)
    return time, 0.7 + amplitude(time) * np.sin(2 * np.pi * FREQUENCY * time)


def step_down(time):
    """Start step of 0.6 V that decays to 0.15 V with a 0.1 ms time constant, no overshoot."""
    return 0.15 + 0.45 * np.exp(-np.maximum(time - RELEASE, 0) / 0.1e-3)


def ringing(time):
    """Decays from 0.6 V, then rings about 0.15 V: 30 % above at 0.9 ms, 40 % under at 0.6 ms."""
    t = np.maximum(time - RELEASE, 0)
    base = 0.15 + 0.45 * np.exp(-t / 0.05e-3)
    bump = np.where((t > 0.35e-3) & (t < 0.55e-3), -0.06, 0.0) + np.where((t > 0.65e-3) & (t < 0.85e-3), 0.045, 0.0)
    return base + bump


def with_step(amplitude):
    """amplitude(t), then 10 % more after the step with a first-order rise of TAU_STEP."""
    def stepped(time):
        rise = 1 - np.exp(-np.maximum(time - STEP, 0) / TAU_STEP)
        return amplitude(time) * (1 + 0.1 * rise * (time > STEP))
    return stepped


def write(folder, code, amplitude):
    time, out = envelope_wave(with_step(amplitude) if code == 0 else amplitude, STOP[code])
    vctl = 1.2 + 0.1 * (time > 0.5e-3)
    lines = ["time v(out) v(vctl)"] + [f"{t:.9e} {o:.9e} {v:.9e}" for t, o, v in zip(time, out, vctl)]
    (folder / f"agc_code{code}").write_text("\n".join(lines) + "\n")


def test_regulation_of_a_clean_decay():
    time, out = envelope_wave(step_down, 1.6e-3)
    final, high, low = measure.regulation(time, out, RELEASE, 5)
    assert final == pytest.approx(0.3, rel=1e-3)
    assert high == pytest.approx(1.0, abs=5e-3)
    assert low > 0.99


def test_settling_of_a_known_time_constant():
    time, out = envelope_wave(step_down, 1.6e-3)
    # 0.45 exp(-t/0.1 ms) falls under 2 % of 0.15 V after 0.1 ms * ln(150), within a cycle
    assert measure.settling(time, out, RELEASE, 0.02, 5) == pytest.approx(0.1e-3 * np.log(150), abs=0.11e-3)


@pytest.mark.parametrize("worse", [0, 15])
def test_worst_code_in_both_orders(tmp_path, worse):
    better = 15 if worse == 0 else 0
    write(tmp_path, worse, ringing)
    write(tmp_path, better, step_down)
    values = dict(agc_post.figures(tmp_path))
    assert values["overshoot_pct"] == pytest.approx(30, abs=2)
    assert values["undershoot_pct"] == pytest.approx(60, abs=2)
    assert values["overshoot_pct"] == values[f"overshoot_pct_code{worse}"]
    assert values["settle_ms"] == max(values["settle_ms_code0"], values["settle_ms_code15"])
    assert values[f"vctl_span_mv_code{worse}"] == pytest.approx(100, abs=1)
    assert values["thd_dbc"] == max(values["thd_dbc_code0"], values["thd_dbc_code15"])


def test_target_step_gives_its_time_constant(tmp_path):
    write(tmp_path, 0, step_down)
    write(tmp_path, 15, step_down)
    values = dict(agc_post.figures(tmp_path))
    assert values["step_pct"] == pytest.approx(10, abs=0.5)
    # a first-order rise of tau has a 10 to 90 % time of tau ln 9, so 2.2 over it is close to 1 / tau
    assert values["crossover_rad_s"] == pytest.approx(2.2 / (TAU_STEP * np.log(9)), rel=0.25)
    assert values["step_settle_ms"] == pytest.approx(1e3 * TAU_STEP * np.log(10 / 2 * 1.1), abs=0.12)
    assert values["step_overshoot_pct"] < 1


def test_no_overshoot_reads_zero(tmp_path):
    write(tmp_path, 0, step_down)
    write(tmp_path, 15, step_down)
    values = dict(agc_post.figures(tmp_path))
    assert values["overshoot_pct_code0"] == 0.0
    assert values["overshoot_pct"] == 0.0


def test_missing_file_fails(tmp_path):
    write(tmp_path, 0, step_down)
    with pytest.raises(measure.MeasureError):
        agc_post.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    write(tmp_path, 0, step_down)
    (tmp_path / "agc_code15").write_text("time v(out) v(vctl)\n0 0.7 x\n1e-6 0.71 0.5\n")
    with pytest.raises(measure.MeasureError):
        agc_post.figures(tmp_path)


def test_no_step_fails(tmp_path):
    time, out = envelope_wave(step_down, STOP[0])
    lines = ["time v(out) v(vctl)"] + [f"{t:.9e} {o:.9e} 1.2" for t, o in zip(time, out)]
    (tmp_path / "agc_code0").write_text("\n".join(lines) + "\n")
    write(tmp_path, 15, step_down)
    with pytest.raises(measure.MeasureError):
        agc_post.figures(tmp_path)
