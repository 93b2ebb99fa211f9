import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "clock_gap_post", Path(__file__).resolve().parent.parent / "benches" / "clock_gap_post.py")
clock_gap_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(clock_gap_post)

VDD = 1.8
STEP = 1e-6


def clock(time, gaps):
    """200 kHz from 1 us, as the deck, held low through each (start, stop) of gaps."""
    level = np.where(((time - 1e-6) % 5e-6) < 2.5e-6, VDD, 0.0)
    level[time < 1e-6] = 0
    for start, stop in gaps:
        level[(time >= start) & (time < stop)] = 0
    return level


def waveform(stop=4e-3, gaps=((2e-3, 2.1e-3),), swing=lambda time: 0.9 + 0 * time, period=lambda time: 1e-4 + 0 * time):
    time = np.arange(0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * np.cumsum(STEP / period(time))
    out = 0.9 + 0.5 * swing(time) * np.sin(phase)
    columns = {
        "v(out)": out,
        "v(clk)": clock(time, gaps),
        "iptat": np.full_like(time, 22e-9),
        "v(ready)": np.where(time > 2.67e-3, VDD, 0.0),
        "v(xhound.release)": np.where(time > 0.75e-3, VDD, 0.0),
        "v(xhound.run)": np.where(time > 0.11e-3, VDD, 0.0),
    }
    return time, columns


def figures(time, columns):
    return dict(clock_gap_post.figures(time, columns, VDD))


def test_an_undisturbed_output_recovers_at_once():
    result = figures(*waveform())
    assert result["clock_back_ms"] == pytest.approx(2.101, abs=1e-3)
    assert result["swing_before_mvpp"] == pytest.approx(900, rel=1e-2)
    assert result["freq_before_hz"] == pytest.approx(1e4, rel=1e-3)
    assert result["swing_recovered"] == 1 and result["swing_recovery_ms"] == 0
    assert result["freq_recovered"] == 1 and result["freq_recovery_ms"] == 0


def test_swing_recovery_counts_from_the_clock_return():
    def swing(time):
        return np.where((time > 2.05e-3) & (time < 2.6e-3), 0.5, 0.9)

    result = figures(*waveform(swing=swing))
    assert result["swing_recovered"] == 1
    assert result["swing_recovery_ms"] == pytest.approx(0.5, abs=0.11)
    assert result["freq_recovery_ms"] == 0


def test_a_slow_stretch_delays_the_frequency_only():
    def period(time):
        return np.where((time > 2.1e-3) & (time < 2.5e-3), 1.2e-4, 1e-4)

    result = figures(*waveform(period=period))
    assert result["swing_recovery_ms"] == 0
    assert result["freq_recovery_ms"] == pytest.approx(0.4, abs=0.13)


def test_a_stopped_output_has_not_recovered():
    def swing(time):
        return np.where(time > 2.05e-3, 0.0, 0.9)

    result = figures(*waveform(swing=swing))
    assert result["swing_recovered"] == 0
    assert result["swing_recovery_over_ms"] == pytest.approx(1.9, abs=0.01)
    assert result["freq_recovered"] == 0


def test_too_few_good_cycles_at_the_end_is_not_recovered():
    def swing(time):
        return np.where((time > 2.05e-3) & (time < 3.7e-3), 0.5, 0.9)

    result = figures(*waveform(swing=swing))
    assert result["swing_recovered"] == 0


def test_ready_flags_are_counted():
    time, columns = waveform()
    columns["v(ready)"] = np.where((time > 1.0e-3) & (time < 2.05e-3) | (time > 2.5e-3), VDD, 0.0)
    result = figures(time, columns)
    assert result["ready_rises"] == 2
    assert result["ready_falls"] == 1
    assert result["ready_gap_min_v"] == 0 and result["ready_gap_max_v"] == VDD
    assert result["release_falls"] == 0


def test_no_gap_fails():
    with pytest.raises(clock_gap_post.GapError, match="0 gaps"):
        figures(*waveform(gaps=()))


def test_two_gaps_fail():
    with pytest.raises(clock_gap_post.GapError, match="2 gaps"):
        figures(*waveform(gaps=((1.5e-3, 1.6e-3), (2e-3, 2.1e-3))))


def test_a_gap_too_early_for_a_reference_fails():
    with pytest.raises(clock_gap_post.GapError, match="whole cycles before the gap"):
        figures(*waveform(gaps=((0.12e-3, 0.2e-3),)))


def test_a_missing_column_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "clock_gap.txt").write_text(" time v(out)\n 0 0\n 1e-6 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert clock_gap_post.main() == 1
    assert "no column" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert clock_gap_post.main() == 1
