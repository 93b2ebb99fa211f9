import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import plot_codes, plot_freq_temp, plot_osc, plot_wakeup, plotting  # noqa: E402

CASES = ROOT / "tests" / "cases"
TEMPERATURE_LOG = ("f_0c_hz = 9950\nswing_0c_mvpp = 880\nf_17p5c_hz = 9985\nf_35c_hz = 10010\n"
                   "f_52p5c_hz = 10030\nf_70c_hz = 10040\n")
DECK_LOG = ("release_s           =  3.000000e-04\nready_ms            =  1.500000e-03\nready_ms = 1.5\n"
           "release_step_mv = 784.4\n")


def write(path, text):
    path.write_text(text)
    return path


def code_log(path, codes, scale=1.0):
    return write(path, "best_error_pct = 0.4\n" + "".join(
        f"f_code{code}_hz = {scale * (9000 + 140 * code):g}\n" for code in codes))


def osc_run(folder, log=DECK_LOG, stop=2e-3):
    """An osc run folder: en at 0.1 ms, a steady 10 kHz sine on out from 0.5 ms, and the deck's log."""
    folder.mkdir(exist_ok=True)
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    enable = np.where(time >= 0.1e-3, 1.8, 0.0)
    out = 0.9 + np.where(time >= 0.5e-3, 0.4 * np.sin(2 * np.pi * 10e3 * (time - 0.5e-3)), 0.0)
    rows = "".join(f"{t:.9e} {o:.9e} {e:.9e}\n" for t, o, e in zip(time, out, enable))
    write(folder / "osc.txt", "time v(out) v(en)\n" + rows)
    write(folder / "osc.log", log)
    return folder


def png(path):
    with Image.open(path) as image:
        return image.size, image.mode


# shared helpers

def test_padded_range_widens_the_span_on_each_side():
    assert plotting.padded_range([1, 3], fraction=0.5) == pytest.approx((0, 4))
    assert plotting.padded_range([3, 1, 2]) == pytest.approx((0.9, 3.1))


def test_padded_range_keeps_the_least_half_width():
    assert plotting.padded_range([5, 5.01], fraction=0, least_half=0.5) == pytest.approx((4.505, 5.505))


def test_padded_range_of_one_value_fails():
    with pytest.raises(plotting.PlotError, match="every value is 5"):
        plotting.padded_range([5, 5])


def test_logged_value_reads_and_scales_one_match():
    assert plotting.logged_value("a = 1\nready_ms = 2.5\n", "log", r"^ready_ms = (\S+)$", 1e-3) == 2.5e-3


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "0 lines match"),
    ("ready_ms = 1\nready_ms = 2\n", "2 lines match"),
    ("ready_ms = fast\n", "fast is not a number"),
])
def test_logged_value_fails_on_bad_logs(text, message):
    with pytest.raises(plotting.PlotError, match=message):
        plotting.logged_value(text, "log", r"^ready_ms = (\S+)$")


def test_read_text_of_a_missing_file_fails(tmp_path):
    with pytest.raises(plotting.PlotError, match="cannot read"):
        plotting.read_text(tmp_path / "none.log")


def test_read_text_of_a_binary_file_fails(tmp_path):
    path = tmp_path / "binary.log"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    with pytest.raises(plotting.PlotError, match="not a text file"):
        plotting.read_text(path)


def test_save_writes_a_palette_png_of_the_asked_size(tmp_path):
    plot, axes = plotting.figure(480, 300)
    axes.plot([0, 1], [0, 1])
    plotting.save(plot, tmp_path / "line.png")
    assert png(tmp_path / "line.png") == ((480, 300), "P")


def test_save_into_a_missing_folder_fails(tmp_path):
    plot, axes = plotting.figure(480, 300)
    with pytest.raises(plotting.PlotError, match="cannot write"):
        plotting.save(plot, tmp_path / "none" / "line.png")


# frequency against temperature

def test_the_five_temperatures_are_read_in_order(tmp_path):
    log = write(tmp_path / "command.log", TEMPERATURE_LOG)
    assert plot_freq_temp.read_figures(log) == [(0, 9950), (17.5, 9985), (35, 10010), (52.5, 10030), (70, 10040)]


def test_a_missing_temperature_fails(tmp_path):
    log = write(tmp_path / "command.log", TEMPERATURE_LOG.replace("f_35c_hz = 10010\n", ""))
    with pytest.raises(plotting.PlotError, match="no frequency at 35 C"):
        plot_freq_temp.read_figures(log)


def test_a_repeated_temperature_fails(tmp_path):
    log = write(tmp_path / "command.log", TEMPERATURE_LOG + "f_70c_hz = 10041\n")
    with pytest.raises(plotting.PlotError, match="two frequencies"):
        plot_freq_temp.read_figures(log)


def test_the_temperature_plot_is_drawn(tmp_path, capsys):
    log = write(tmp_path / "command.log", TEMPERATURE_LOG)
    assert plot_freq_temp.main([str(log), str(tmp_path / "plot.png"), "title"]) == 0
    assert "| 0 | 9950 | -0.60 |" in capsys.readouterr().out
    assert png(tmp_path / "plot.png") == ((480, 300), "P")


# frequency against trim code

def test_frequencies_are_read_in_khz(tmp_path):
    log = code_log(tmp_path / "codes.log", (0, 8, 15))
    assert plot_codes.frequencies(log, (0, 8, 15)) == pytest.approx({0: 9.0, 8: 10.12, 15: 11.1})


def test_a_missing_code_fails(tmp_path):
    log = code_log(tmp_path / "reach.log", range(15))
    with pytest.raises(plotting.PlotError, match="no frequency at code 15"):
        plot_codes.frequencies(log, range(16))


def test_a_frequency_that_is_not_a_number_fails(tmp_path):
    log = write(tmp_path / "codes.log", "f_code8_hz = nan10\n")
    with pytest.raises(plotting.PlotError, match="not a number"):
        plot_codes.frequencies(log, (8,))


def test_the_code_plot_is_drawn(tmp_path):
    reach = code_log(tmp_path / "reach.log", range(16))
    codes = code_log(tmp_path / "codes.log", (0, 8, 15), scale=1.003)
    assert plot_codes.main([str(reach), str(codes), str(tmp_path / "plot.png"), "title"]) == 0
    assert png(tmp_path / "plot.png") == ((480, 300), "P")


# wake-up

def test_release_and_ready_come_from_the_deck_lines(tmp_path):
    log = write(tmp_path / "osc.log", DECK_LOG)
    assert plot_wakeup.flag_times(log) == pytest.approx((3e-4, 1.5e-3))


def test_the_marked_times_of_a_run(tmp_path):
    # out rests on the settled midline until 0.5 ms, so the first whole cycle starts at the next rising crossing
    _, _, _, marks = plot_wakeup.events(osc_run(tmp_path / "osc"))
    assert marks == pytest.approx((0.1e-3, 0.3e-3, 0.6e-3, 1.5e-3), abs=2e-6)


def test_times_out_of_order_fail(tmp_path, capsys):
    folder = osc_run(tmp_path / "osc", log=DECK_LOG.replace("3.000000e-04", "7.000000e-04"))
    assert plot_wakeup.main([str(folder), str(tmp_path / "plot.png"), "title"]) == 1
    assert "out of order" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_the_wakeup_plot_is_drawn(tmp_path):
    folder = osc_run(tmp_path / "osc")
    assert plot_wakeup.main([str(folder), str(tmp_path / "plot.png"), "title"]) == 0
    assert png(tmp_path / "plot.png") == ((640, 300), "P")


# output waveform

def test_the_last_window_is_the_last_millisecond():
    window = plot_osc.last_window(np.linspace(0, 3, 31))
    assert np.count_nonzero(window) == 11
    assert window[-11:].all()


def test_a_run_shorter_than_two_windows_fails():
    with pytest.raises(plotting.PlotError, match="shorter than twice"):
        plot_osc.last_window(np.linspace(0, 1.5, 16))


def test_the_output_plot_is_drawn(tmp_path):
    folder = osc_run(tmp_path / "osc", stop=3e-3)
    assert plot_osc.main([str(folder / "osc.txt"), str(tmp_path / "plot.png"), "title"]) == 0
    assert png(tmp_path / "plot.png") == ((512, 336), "P")


# bad input to the scripts as make runs them

def command(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def bad_inputs(tmp_path):
    missing = tmp_path / "missing"
    garbled = write(tmp_path / "garbled.log", "f_0c_hz = 99x5\nf_code0_hz = ??\n")
    target = tmp_path / "plot.png"
    return [
        ("plot_freq_temp.py", (missing / "command.log", target, "title"), "cannot read"),
        ("plot_freq_temp.py", (garbled, target, "title"), "not a number"),
        ("plot_codes.py", (missing / "reach.log", garbled, target, "title"), "cannot read"),
        ("plot_codes.py", (garbled, garbled, target, "title"), "not a number"),
        ("plot_wakeup.py", (missing, target, "title"), "cannot read"),
        ("plot_wakeup.py", (osc_run(tmp_path / "osc", log="ready_ms = 1.5\n"), target, "title"), "0 lines match"),
        ("plot_osc.py", (missing / "osc.txt", target, "title"), "cannot read"),
        ("plot_osc.py", (CASES / "garbled.txt", target, "title"), "garbled.txt"),
        ("plot_layout.py", (missing / "hound_ladder.gds", target), "no layout"),
    ]


def test_bad_input_fails_with_a_message(tmp_path):
    for script, arguments, message in bad_inputs(tmp_path):
        result = command(script, *arguments)
        assert result.returncode == 1, (script, arguments, result.stderr)
        assert result.stderr.startswith(f"{script[:-3]}: ") and message in result.stderr, (script, result.stderr)
        assert "Traceback" not in result.stderr
        assert not (tmp_path / "plot.png").exists()


@pytest.mark.parametrize("script", ["plot_freq_temp.py", "plot_codes.py", "plot_wakeup.py", "plot_osc.py"])
def test_a_wrong_argument_count_prints_the_usage(script):
    result = command(script, "only-one")
    assert result.returncode == 2
    assert "Usage:" in result.stderr
