"""Plot of an osc run: the output from enable to the end, and the last millisecond.

Usage: python3 scripts/plot_osc.py RUN_FOLDER/osc.txt doc/osc_tt.png "title"
Needs matplotlib, which only this script imports.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source, target, title = argv
    try:
        time, columns = measure.read_wrdata(source, ["v(out)", "v(en)"])
    except measure.MeasureError as error:
        print(f"plot_osc: {error}", file=sys.stderr)
        return 1

    ms = time * 1e3
    figure, (whole, last) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=80)
    whole.plot(ms, columns["v(out)"], linewidth=0.6, label="out")
    whole.plot(ms, columns["v(en)"], linewidth=0.8, label="en")
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("V")
    whole.legend(loc="upper right", fontsize=8)
    whole.set_title(title, fontsize=9)

    window = ms >= ms[-1] - 1.0
    last.plot(ms[window], columns["v(out)"][window], linewidth=0.8)
    last.set_xlabel("time (ms)")
    last.set_ylabel("out (V)")
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
