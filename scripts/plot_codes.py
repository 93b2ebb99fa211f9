"""Frequency against trim code at tt: the model at every code (reach bench) and transistors at 0, 8 and 15.

Usage: python3 scripts/plot_codes.py REACH_COMMAND_LOG CODES_COMMAND_LOG OUT.png "title"
The logs are the command.log files that signoff sim leaves for the reach and codes benches.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.blocks import read_figures  # noqa: E402
from model.ladder import ModelError  # noqa: E402
from scripts.plotting import COLORS, PlotError, figure, padded_range, read_text, save  # noqa: E402

CHECKED = (0, 8, 15)


def frequencies(log, codes):
    """f_codeN_hz of each code in log, in kHz."""
    try:
        figures = read_figures(read_text(log), log)
    except ModelError as error:
        raise PlotError(str(error)) from error
    missing = [code for code in codes if f"f_code{code}_hz" not in figures]
    if missing:
        raise PlotError(f"{log}: no frequency at code {', '.join(str(code) for code in missing)}")
    return {code: figures[f"f_code{code}_hz"] / 1e3 for code in codes}


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    reach_log, codes_log, target, title = argv
    try:
        modelled = frequencies(reach_log, range(16))
        checked = frequencies(codes_log, CHECKED)

        plot, axes = figure(480, 300)
        axes.axhspan(9.8, 10.2, color=COLORS[3], alpha=0.15, linewidth=0, label="within 2 % of 10 kHz")
        axes.plot(list(modelled), list(modelled.values()), color=COLORS[0], marker="o", markersize=3,
                  label="model")
        axes.plot(list(checked), list(checked.values()), color=COLORS[1], marker="o", markersize=6,
                  linestyle="none", label="transistors")
        axes.set_xlim(-0.5, 15.5)
        axes.set_xticks(range(0, 16))
        axes.set_ylim(*padded_range(list(modelled.values()) + list(checked.values()) + [9.8, 10.2]))
        axes.set_xlabel("trim code")
        axes.set_ylabel("frequency (kHz)")
        axes.set_title(title, loc="left")
        axes.grid(color="#dddddd", linewidth=0.5)
        axes.legend(loc="upper left")
        plot.tight_layout()
        save(plot, target)
    except PlotError as error:
        print(f"plot_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
