"""Plot of an osc run: the output from enable to the end, and the last millisecond.

Usage: python3 scripts/plot_osc.py RUN_FOLDER/osc.txt OUT.png "title"
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402
from scripts.plotting import COLORS, PlotError, figure, save  # noqa: E402

WINDOW_MS = 1.0


def last_window(time_ms, window_ms=WINDOW_MS):
    """Mask of the samples in the last window_ms of the run."""
    if time_ms[-1] - time_ms[0] < 2 * window_ms:
        raise PlotError(f"the run lasts {time_ms[-1] - time_ms[0]:g} ms, shorter than twice the "
                        f"{window_ms:g} ms window")
    return time_ms >= time_ms[-1] - window_ms


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target, title = argv
    try:
        time, columns = measure.read_wrdata(source, ["v(out)", "v(en)"])
        ms = time * 1e3
        window = last_window(ms)

        plot, (whole, last) = figure(512, 336, rows=2)
        whole.plot(ms, columns["v(out)"], color=COLORS[0], linewidth=0.6, label="out")
        whole.plot(ms, columns["v(en)"], color=COLORS[1], linewidth=0.8, label="en")
        whole.set_xlim(ms[0], ms[-1])
        whole.set_ylim(-0.1, 2.3)
        whole.set_xlabel("time (ms)")
        whole.set_ylabel("voltage (V)")
        whole.legend(loc="upper right", ncol=2)
        whole.set_title(title, loc="left")

        last.plot(ms[window], columns["v(out)"][window], color=COLORS[0], linewidth=0.8)
        last.set_xlim(ms[window][0], ms[-1])
        last.set_xlabel("time (ms)")
        last.set_ylabel("out (V)")
        plot.tight_layout()
        save(plot, target)
    except (measure.MeasureError, PlotError) as error:
        print(f"plot_osc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
