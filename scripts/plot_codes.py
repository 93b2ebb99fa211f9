"""Frequency against trim code at tt: the model at every code (reach bench) and transistors at 0, 8 and 15.

Usage: python3 scripts/plot_codes.py REACH_COMMAND_LOG CODES_COMMAND_LOG doc/codes_tt.png
The logs are the command.log files that signoff sim leaves for the reach and codes benches.
Needs matplotlib, which only the plot scripts import.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.blocks import read_figures  # noqa: E402
from model.ladder import ModelError  # noqa: E402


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

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    axes.plot(range(16), modelled, "o-", markersize=4, label="model (27 C, 1.8 V)")
    axes.plot(list(checked), list(checked.values()), "s", markersize=7, fillstyle="none",
              label="transistors, extracted ladder")
    axes.axhspan(9.8, 10.2, color="0.9", zorder=0, label="10 kHz within 2 %")
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_xticks(range(0, 16, 2))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("HOUND at tt: frequency against trim code", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
