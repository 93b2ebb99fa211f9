import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def load(name):
    return measure.read_wrdata(CASES / name, ["v(out)", "v(en)", "i(vdd)"])


def run_cli(name):
    return subprocess.run([sys.executable, "-m", "model.measure", str(CASES / name), "--vdd", "1.8"],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def test_frequency_and_swing_of_known_sine():
    time, columns = load("sine_growing.txt")
    start = time[-1] - 1e-3
    assert measure.frequency(time, columns["v(out)"], start) == pytest.approx(10e3, rel=2e-3)
    assert measure.swing(time, columns["v(out)"], start) == pytest.approx(0.5, rel=1e-2)


def test_half_frequency_is_told_apart():
    time, columns = load("sine_5k.txt")
    start = time[-1] - 1e-3
    assert measure.frequency(time, columns["v(out)"], start) == pytest.approx(5e3, rel=2e-3)
    assert measure.swing(time, columns["v(out)"], start) == pytest.approx(0.2, rel=1e-2)


def test_wakeup_of_growing_envelope():
    time, columns = load("sine_growing.txt")
    enable_time = measure.first_edge(time, columns["v(en)"], 0.9, "rise")
    assert enable_time == pytest.approx(0.2e-3, abs=3e-6)
    # analytic 0.691 ms, rounded up to the next cycle start
    assert 0.69e-3 <= measure.wakeup(time, columns["v(out)"], enable_time) <= 0.80e-3


def test_wakeup_of_decaying_envelope():
    time, columns = load("sine_decaying.txt")
    enable_time = measure.first_edge(time, columns["v(en)"], 0.9, "rise")
    # analytic 0.899 ms, rounded up to the next cycle start
    assert 0.89e-3 <= measure.wakeup(time, columns["v(out)"], enable_time) <= 1.0e-3


def test_enable_edges_are_not_swapped():
    time, columns = load("sine_growing.txt")
    assert measure.first_edge(time, columns["v(en)"], 0.9, "rise") == pytest.approx(0.2e-3, abs=3e-6)
    assert measure.first_edge(time, columns["v(en)"], 0.9, "fall") == pytest.approx(2.9e-3, abs=3e-6)


def test_crossings_interpolate_on_the_right_edge():
    time = np.linspace(0.0, 1.0, 11)
    value = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 2], dtype=float)
    assert measure.crossings(time, value, 1.5, "rise") == pytest.approx([0.15, 0.75])
    assert measure.crossings(time, value, 1.5, "fall") == pytest.approx([0.45])


def test_average_sign_of_supply_current():
    time, columns = load("sine_growing.txt")
    assert measure.average(time, columns["i(vdd)"], 1e-3, 2e-3) == pytest.approx(-5e-6)


def test_command_line_prints_all_figures():
    result = run_cli("sine_growing.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["freq_hz"] == pytest.approx(10e3, rel=2e-3)
    assert values["swing_mvpp"] == pytest.approx(500, rel=1e-2)
    assert 0.69 <= values["wakeup_ms"] <= 0.80
    assert values["power_uw"] == pytest.approx(9.0, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty waveform"),
    ("garbled.txt", "fields"),
    ("truncated.txt", "rising crossings"),
    ("flat.txt", "rising crossings"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_waveforms_fail_with_a_message(name, message):
    result = run_cli(name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_garbled_number_is_refused(tmp_path):
    lines = (CASES / "sine_growing.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, ["v(out)"])


def test_missing_column_is_refused():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.read_wrdata(CASES / "sine_growing.txt", ["v(drive)"])


def test_time_must_increase(tmp_path):
    lines = (CASES / "sine_growing.txt").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "reversed.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.read_wrdata(path, ["v(out)"])


def levels_of(name):
    time, columns = load(name)
    return measure.distortion(time, columns["v(out)"], time[-1] - 1e-3)


def test_harmonics_of_known_signal():
    total, levels = levels_of("sine_h2_h3.txt")
    assert levels[2] == pytest.approx(-30.0, abs=0.5)
    assert levels[3] == pytest.approx(-40.0, abs=0.5)
    assert levels[4] < -80 and levels[5] < -80
    assert total == pytest.approx(10 * np.log10(1e-3 + 1e-4), abs=0.5)


def test_harmonic_a_factor_of_2_lower_is_told_apart():
    _, levels = levels_of("sine_h2_low.txt")
    assert levels[2] == pytest.approx(-36.0, abs=0.5)
    assert levels[3] == pytest.approx(-40.0, abs=0.5)


def test_harmonics_need_whole_cycles():
    time, columns = load("truncated.txt")
    with pytest.raises(measure.MeasureError, match="rising crossings"):
        measure.distortion(time, columns["v(out)"], time[-1] - 1e-3)


def test_harmonics_above_half_the_sample_rate_are_refused():
    time, columns = load("sine_h2_h3.txt")
    with pytest.raises(measure.MeasureError, match="half the sample rate"):
        measure.distortion(time, columns["v(out)"], time[-1] - 1e-3, order=60)


def test_command_line_prints_harmonics():
    result = subprocess.run([sys.executable, "-m", "model.measure", str(CASES / "sine_h2_h3.txt"), "--vdd", "1.8",
                             "--harmonics", "10"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["freq_hz"] == pytest.approx(9.67e3, rel=1e-3)
    assert values["thd_dbc"] == pytest.approx(-29.59, abs=0.5)
    assert values["h2_dbc"] == pytest.approx(-30.0, abs=0.5)
    assert values["h3_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert values["h5_dbc"] < -80


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty waveform"),
    ("garbled.txt", "fields"),
    ("flat.txt", "rising crossings"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_waveforms_fail_with_harmonics(name, message):
    result = subprocess.run([sys.executable, "-m", "model.measure", str(CASES / name), "--vdd", "1.8",
                             "--harmonics", "10"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# controller power over the osc window, counting until ready and holding after

def test_split_mean_weights_each_side_by_its_time():
    # ready at 2.67 ms: 0.67 of the window counting, 0.33 holding
    assert measure.split_mean(0.084, 0.058, 2.67e-3, 2e-3, 3e-3) == pytest.approx(0.07542)


def test_split_mean_either_side_larger():
    assert measure.split_mean(1.0, 3.0, 2.25e-3, 2e-3, 3e-3) == pytest.approx(2.5)
    assert measure.split_mean(3.0, 1.0, 2.25e-3, 2e-3, 3e-3) == pytest.approx(1.5)


@pytest.mark.parametrize("change, mean", [(1e-3, 3.0), (2e-3, 3.0), (3e-3, 1.0), (5e-3, 1.0)])
def test_split_mean_change_outside_the_window(change, mean):
    assert measure.split_mean(1.0, 3.0, change, 2e-3, 3e-3) == pytest.approx(mean)


@pytest.mark.parametrize("arguments, message", [
    ((1.0, 3.0, float("nan"), 2e-3, 3e-3), "finite"),
    ((1.0, float("inf"), 2.5e-3, 2e-3, 3e-3), "finite"),
    ((1.0, 3.0, "2.5e-3", 2e-3, 3e-3), "finite"),
    ((1.0, 3.0, None, 2e-3, 3e-3), "finite"),
    ((1.0, 3.0, 2.5e-3, 3e-3, 3e-3), "empty"),
    ((1.0, 3.0, 2.5e-3, 3e-3, 2e-3), "empty"),
])
def test_split_mean_bad_input_is_refused(arguments, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.split_mean(*arguments)


def test_oscillator_figures_refuse_a_low_harmonic_order():
    with pytest.raises(measure.MeasureError, match="harmonic order 3"):
        measure.oscillator(CASES / "sine_growing.txt", 1.8, harmonics=3)
