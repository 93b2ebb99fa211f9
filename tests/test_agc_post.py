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
STOP = 5e-3


def envelope_wave(amplitude):
    """A 10 kHz sine about 0.7 V whose peak amplitude follows amplitude(t), sampled at 1 us."""
    time = np.arange(0, STOP, 1e-6)
    return time, 0.7 + amplitude(time) * np.sin(2 * np.pi * FREQUENCY * time)


def step_down(time):
    """Start step of 0.6 V that decays to 0.15 V with a 0.3 ms time constant, no overshoot."""
    return 0.15 + 0.45 * np.exp(-np.maximum(time - 50e-6, 0) / 0.3e-3)


def ringing(time):
    """Decays from 0.6 V, then rings about 0.15 V: 30 % above at 1.5 ms, 40 % under at 1 ms."""
    t = np.maximum(time - 50e-6, 0)
    base = 0.15 + 0.45 * np.exp(-t / 0.2e-3)
    bump = np.where((t > 0.8e-3) & (t < 1.2e-3), -0.06, 0.0) + np.where((t > 1.3e-3) & (t < 1.7e-3), 0.045, 0.0)
    return base + bump


def write(folder, code, amplitude):
    time, out = envelope_wave(amplitude)
    vctl = 0.5 - 0.1 * (time > 1e-3)
    lines = ["time v(out) v(xagc.vctl)"] + [f"{t:.9e} {o:.9e} {v:.9e}" for t, o, v in zip(time, out, vctl)]
    (folder / f"agc_code{code}").write_text("\n".join(lines) + "\n")


def test_regulation_of_a_clean_decay():
    time, out = envelope_wave(step_down)
    final, high, low = measure.regulation(time, out, 50e-6)
    assert final == pytest.approx(0.3, rel=1e-3)
    assert high == pytest.approx(1.0, abs=5e-3)
    assert low > 0.99


def test_regulation_sees_ringing_after_the_first_crossing():
    time, out = envelope_wave(ringing)
    final, high, low = measure.regulation(time, out, 50e-6)
    assert high == pytest.approx(1.3, abs=0.02)
    assert low == pytest.approx(0.6, abs=0.02)


def test_settling_of_a_known_time_constant():
    time, out = envelope_wave(step_down)
    # 0.45 exp(-t/0.3 ms) falls under 2 % of 0.15 V after 0.3 ms * ln(150), within a cycle
    assert measure.settling(time, out, 50e-6, 0.02) == pytest.approx(0.3e-3 * np.log(150), abs=0.11e-3)
    assert measure.settling(time, out, 50e-6, 0.10) == pytest.approx(0.3e-3 * np.log(30), abs=0.11e-3)


def test_settling_fails_when_still_moving():
    time, out = envelope_wave(lambda t: 0.1 + 0.05 * t / STOP)
    with pytest.raises(measure.MeasureError):
        measure.settling(time, out, 50e-6, 0.02)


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
    (tmp_path / "agc_code15").write_text("time v(out) v(xagc.vctl)\n0 0.7 x\n1e-6 0.71 0.5\n")
    with pytest.raises(measure.MeasureError):
        agc_post.figures(tmp_path)
