"""Frequency against temperature from a freq_temp run: prints the table and draws the plot.

Usage: python3 scripts/plot_freq_temp.py LOG OUT.png "title"
LOG is what benches/freq_temp.py printed under signoff (command.log), with lines such as f_17p5c_hz = 10003.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts.plotting import COLORS, PlotError, figure, padded_range, read_text, save  # noqa: E402

EXPECTED = (0, 17.5, 35, 52.5, 70)


def read_figures(log):
    text = read_text(log)
    frequency = {}
    for label, value in re.findall(r"^f_([0-9p]+)c_hz = (\S+)$", text, flags=re.M):
        temp = float(label.replace("p", "."))
        if temp in frequency:
            raise PlotError(f"{log}: two frequencies at {temp:g} C")
        try:
            frequency[temp] = float(value)
        except ValueError as error:
            raise PlotError(f"{log}: f_{label}c_hz is not a number ({value})") from error
    missing = [temp for temp in EXPECTED if temp not in frequency]
    if missing:
        raise PlotError(f"{log}: no frequency at {', '.join(f'{temp:g}' for temp in missing)} C")
    return [(temp, frequency[temp]) for temp in EXPECTED]


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    log, target, title = argv
    try:
        rows = read_figures(log)
        reference = dict(rows)[35]
        print("| Temperature (C) | Frequency (Hz) | Change from 35 C (%) |")
        print("|---|---|---|")
        for temp, value in rows:
            print(f"| {temp:g} | {value:.0f} | {100 * (value / reference - 1):+.2f} |")

        temps = [temp for temp, _ in rows]
        khz = [value / 1e3 for _, value in rows]
        plot, axes = figure(480, 300)
        axes.plot(temps, khz, color=COLORS[0], marker="o", markersize=4)
        axes.set_xlim(-5, 75)
        axes.set_ylim(*padded_range(khz, fraction=0.3, least_half=0.05))
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel("frequency (kHz)")
        axes.set_title(title, loc="left")
        axes.grid(color="#dddddd", linewidth=0.5)
        plot.tight_layout()
        save(plot, target)
    except PlotError as error:
        print(f"plot_freq_temp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
