"""Post script of the agc bench: the envelope of out after release at codes 0 and 15, and the range of vctl."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

RELEASE = 50e-6
CODES = (0, 15)
# THD over the last 0.5 ms, where the loop has settled
WINDOW = 0.5e-3


def figures(folder):
    result = []
    per_code = []
    for code in CODES:
        time, columns = measure.read_wrdata(Path(folder) / f"agc_code{code}", ["v(out)", "v(xagc.vctl)"])
        out = columns["v(out)"]
        final, high, low = measure.regulation(time, out, RELEASE)
        thd, _ = measure.distortion(time, out, time[-1] - WINDOW)
        vctl = columns["v(xagc.vctl)"][time >= RELEASE]
        code_figures = {
            "swing_mvpp": 1e3 * final,
            "thd_dbc": thd,
            "overshoot_pct": 100 * max(high - 1, 0.0),
            "undershoot_pct": 100 * low,
            "settle_ms": 1e3 * measure.settling(time, out, RELEASE, 0.02),
            "wakeup_ms": 1e3 * measure.settling(time, out, RELEASE, 0.1),
            "vctl_final_v": float(vctl[-1]),
            "vctl_span_mv": 1e3 * float(vctl.max() - vctl.min()),
        }
        result += [(f"{name}_code{code}", value) for name, value in code_figures.items()]
        per_code.append(code_figures)

    def worst(name, pick):
        return name, pick(figures[name] for figures in per_code)

    return result + [worst("thd_dbc", max), worst("overshoot_pct", max), worst("undershoot_pct", min),
                     worst("settle_ms", max), worst("wakeup_ms", max)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("agc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(folder)
    except measure.MeasureError as error:
        print(f"agc_post: {error}", file=sys.stderr)
        return 1
    return measure.print_figures(values, "agc_post")


if __name__ == "__main__":
    sys.exit(main())
