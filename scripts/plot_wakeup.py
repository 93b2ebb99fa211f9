"""Wake-up plot of an osc run: out and en from the start, with release, the settled swing and ready marked.

Usage: python3 scripts/plot_wakeup.py RUN_FOLDER OUT.png "title"
RUN_FOLDER is the osc bench's own folder, which holds osc.txt and run.log.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402
from scripts.mvg_plot import Figure, PlotError  # noqa: E402


def logged_time(text, log, pattern, scale):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} lines match {pattern}, expected one")
    try:
        return float(found[0]) * scale
    except ValueError as error:
        raise PlotError(f"{log}: {found[0]} is not a number") from error


def flag_times(log):
    """release and ready from the deck's own lines in run.log, in seconds."""
    try:
        text = log.read_text()
    except OSError as error:
        raise PlotError(f"{log}: cannot read ({error.strerror})") from error
    # ready_ms: the echo line, not the padded meas line in seconds above it
    return (logged_time(text, log, r"^release_s\s+=\s+(\S+)$", 1),
            logged_time(text, log, r"^ready_ms = (\S+)$", 1e-3))


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, target, title = Path(argv[0]), argv[1], argv[2]
    try:
        time, columns = measure.read_wrdata(folder / "osc.txt", ["v(out)", "v(en)"])
        out, enable = columns["v(out)"], columns["v(en)"]
        enable_time = measure.first_edge(time, enable, enable.max() / 2, "rise")
        settled = enable_time + measure.wakeup(time, out, enable_time)
        release, ready = flag_times(folder / "run.log")
        if not enable_time < release < settled < ready <= time[-1]:
            raise PlotError(f"en {enable_time:g} s, release {release:g} s, settled {settled:g} s and "
                            f"ready {ready:g} s are out of order")

        ms = time * 1e3
        figure = Figure(640, 300)
        figure.text(60, 16, title, size=10, anchor="start")
        axes = figure.axes(60, 28, 560, 222, (0, ms[-1]), (-0.1, 2.3))
        axes.line(ms, enable, color=1, width=1.0, label="en")
        axes.line(ms, out, color=0, width=0.7, label="out")
        axes.marker(enable_time * 1e3, f"en {enable_time * 1e3:.2f} ms")
        axes.marker(release * 1e3, f"release {release * 1e3:.2f} ms", height=24)
        axes.marker(settled * 1e3, f"swing within 10 % {settled * 1e3:.2f} ms")
        axes.marker(ready * 1e3, f"ready {ready * 1e3:.2f} ms")
        axes.frame("time (ms)", "V")
        axes.legend(530, 16)
        figure.save(target)
    except (measure.MeasureError, PlotError) as error:
        print(f"plot_wakeup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
