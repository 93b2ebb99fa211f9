"""Wake-up plot of an osc run: out and en from the start, with release, the settled swing and ready marked.

Usage: python3 scripts/plot_wakeup.py RUN_FOLDER OUT.png "title"
RUN_FOLDER is the osc bench's own folder, which holds the deck's osc.txt and osc.log.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402
from scripts.plotting import COLORS, PlotError, figure, logged_value, read_text, save  # noqa: E402


def flag_times(log):
    """release and ready from the deck's own lines in its log, in seconds."""
    text = read_text(log)
    # ready_ms: the echo line, not the padded meas line in seconds above it
    return (logged_value(text, log, r"^release_s\s+=\s+(\S+)$"),
            logged_value(text, log, r"^ready_ms = (\S+)$", 1e-3))


def events(folder):
    """Time, out, en and the four marked times (en, release, swing settled, ready) of an osc run, in seconds."""
    time, columns = measure.read_wrdata(folder / "osc.txt", ["v(out)", "v(en)"])
    out, enable = columns["v(out)"], columns["v(en)"]
    enable_time = measure.first_edge(time, enable, enable.max() / 2, "rise")
    settled = enable_time + measure.wakeup(time, out, enable_time)
    release, ready = flag_times(folder / "osc.log")
    if not enable_time < release < settled < ready <= time[-1]:
        raise PlotError(f"en {enable_time:g} s, release {release:g} s, settled {settled:g} s and "
                        f"ready {ready:g} s are out of order")
    return time, out, enable, (enable_time, release, settled, ready)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, target, title = Path(argv[0]), argv[1], argv[2]
    try:
        time, out, enable, marks = events(folder)

        ms = time * 1e3
        plot, axes = figure(640, 300)
        axes.plot(ms, enable, color=COLORS[1], label="en")
        axes.plot(ms, out, color=COLORS[0], linewidth=0.7, label="out")
        names = ("en", "release", "swing within 10 %", "ready")
        # Labels alternate between two heights, because release and the settled swing are close together.
        for index, (name, when) in enumerate(zip(names, marks)):
            axes.axvline(when * 1e3, color=COLORS[3], linewidth=0.8, linestyle="--")
            axes.text(when * 1e3 + 0.02, 0.95 - 0.07 * (index % 2), f"{name} {when * 1e3:.2f} ms",
                      transform=axes.get_xaxis_transform(), fontsize=7, va="top")
        axes.set_xlim(0, ms[-1])
        axes.set_ylim(-0.1, 2.3)
        axes.set_xlabel("time (ms)")
        axes.set_ylabel("voltage (V)")
        axes.set_title(title, loc="left")
        axes.legend(loc="lower right")
        plot.tight_layout()
        save(plot, target)
    except (measure.MeasureError, PlotError) as error:
        print(f"plot_wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
