"""Frequency against trim code at tt: the model at every code (reach bench) and transistors at 0, 8 and 15.

Usage: python3 scripts/plot_codes.py REACH_COMMAND_LOG CODES_COMMAND_LOG doc/codes_tt.png
The logs are the command.log files that signoff sim leaves for the reach and codes benches.
Drawn with scripts/mvg_plot.py, which renders through ImageMagick.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.blocks import read_figures  # noqa: E402
from model.ladder import ModelError  # noqa: E402
from mvg_plot import Figure, PlotError  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    reach_log, codes_log, target = argv
    try:
        model = read_figures(Path(reach_log).read_text(), reach_log)
        transistors = read_figures(Path(codes_log).read_text(), codes_log)
        modelled = [model[f"f_code{code}_hz"] / 1e3 for code in range(16)]
        checked = {code: transistors[f"f_code{code}_hz"] / 1e3 for code in (0, 8, 15)}
    except (OSError, KeyError, ModelError) as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1

    try:
        values = modelled + list(checked.values())
        figure = Figure(480, 300)
        figure.text(80, 16, "frequency against trim code at tt, 27 C, 1.8 V", size=10, anchor="start")
        axes = figure.axes(80, 28, 380, 222, (-0.5, 15.5), (min(values) * 0.97, max(values) * 1.03))
        axes.line([-0.5, 15.5], [9.8, 9.8], color=3, width=0.6, dash="3 3")
        axes.line([-0.5, 15.5], [10.2, 10.2], color=3, width=0.6, dash="3 3", label="within 2 %")
        axes.line(list(range(16)), modelled, color=0, width=1.0, label="model")
        axes.points(list(range(16)), modelled, color=0)
        axes.points(list(checked), list(checked.values()), color=1, radius=4)
        axes.entries.append(("transistors", 1, None))
        axes.frame("trim code", "frequency (kHz)", yformat="{:.1f}", ylabel_offset=40)
        axes.legend(90, 40)
        figure.save(target)
    except PlotError as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
