import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mvg_plot = load("mvg_plot")
plot_freq_temp = load("plot_freq_temp")

LOG = "f_0c_hz = 9950\nswing_0c_mvpp = 880\nf_17p5c_hz = 9985\nf_35c_hz = 10010\nf_52p5c_hz = 10030\nf_70c_hz = 10040\n"


def test_ticks_are_round_and_inside():
    assert mvg_plot.nice_ticks(0, 3) == [0, 0.5, 1, 1.5, 2, 2.5, 3]
    assert mvg_plot.nice_ticks(9.93, 10.06, count=5) == pytest.approx([9.95, 10.0, 10.05])


def test_an_empty_range_fails():
    with pytest.raises(mvg_plot.PlotError):
        mvg_plot.nice_ticks(1, 1)


def test_the_five_temperatures_are_read_in_order(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert plot_freq_temp.read_figures(log) == [(0, 9950), (17.5, 9985), (35, 10010), (52.5, 10030), (70, 10040)]


def test_a_missing_temperature_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG.replace("f_35c_hz = 10010\n", ""))
    with pytest.raises(plot_freq_temp.PlotError, match="no frequency at 35 C"):
        plot_freq_temp.read_figures(log)


def test_a_repeated_temperature_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG + "f_70c_hz = 10041\n")
    with pytest.raises(plot_freq_temp.PlotError, match="two frequencies"):
        plot_freq_temp.read_figures(log)
