"""Post script of the agc bench: the envelope of out after release at codes 0 and 15, and the range of vctl."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

RELEASE = 50e-6
CODES = (0, 15)


def figures(folder):
    result = []
    worst = {"overshoot_pct": 0.0, "undershoot_pct": 100.0, "settle_ms": 0.0, "wakeup_ms": 0.0}
    for code in CODES:
        time, columns = measure.read_wrdata(Path(folder) / f"agc_code{code}", ["v(out)", "v(xagc.vctl)"])
        out = columns["v(out)"]
        final, high, low = measure.regulation(time, out, RELEASE)
        settle = measure.settling(time, out, RELEASE, 0.02)
        wakeup = measure.settling(time, out, RELEASE, 0.1)
        vctl = columns["v(xagc.vctl)"][time >= RELEASE]
        code_figures = {
            "swing_mvpp": 1e3 * final,
            "overshoot_pct": 100 * (high - 1),
            "undershoot_pct": 100 * low,
            "settle_ms": 1e3 * settle,
            "wakeup_ms": 1e3 * wakeup,
            "vctl_final_v": float(vctl[-1]),
            "vctl_span_mv": 1e3 * float(vctl.max() - vctl.min()),
        }
        result += [(f"{name}_code{code}", value) for name, value in code_figures.items()]
        worst["overshoot_pct"] = max(worst["overshoot_pct"], code_figures["overshoot_pct"])
        worst["undershoot_pct"] = min(worst["undershoot_pct"], code_figures["undershoot_pct"])
        worst["settle_ms"] = max(worst["settle_ms"], code_figures["settle_ms"])
        worst["wakeup_ms"] = max(worst["wakeup_ms"], code_figures["wakeup_ms"])
    return result + list(worst.items())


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
