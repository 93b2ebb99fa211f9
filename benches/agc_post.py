"""Post script of the agc bench: the envelope of out after release at codes 0 and 15, and after the target step."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

RELEASE = 200e-6
STEP = 1.6e-3
CODES = (0, 15)
# five cycles make the final swing, so that the window before the step still holds it
COUNT = 5
# THD over the last 0.4 ms before the step, or before the end of the run
WINDOW = 0.4e-3


def release_figures(time, out, vctl, stop):
    keep = time < stop
    time, out, vctl = time[keep], out[keep], vctl[keep]
    final, high, low = measure.regulation(time, out, RELEASE, COUNT)
    thd, _ = measure.distortion(time, out, time[-1] - WINDOW)
    vctl = vctl[time >= RELEASE]
    return {
        "swing_mvpp": 1e3 * final,
        "thd_dbc": thd,
        "overshoot_pct": 100 * max(high - 1, 0.0),
        "undershoot_pct": 100 * low,
        "settle_ms": 1e3 * measure.settling(time, out, RELEASE, 0.02, COUNT),
        "wakeup_ms": 1e3 * measure.settling(time, out, RELEASE, 0.1, COUNT),
        "vctl_final_v": float(vctl[-1]),
        "vctl_span_mv": 1e3 * float(vctl.max() - vctl.min()),
    }


def half_cycle_peaks(time, value, start, midline):
    """Time and size of the largest excursion from midline in every half cycle after start."""
    keep = time >= start
    time, value = time[keep], value[keep] - midline
    turns = np.nonzero(np.sign(value[1:]) != np.sign(value[:-1]))[0] + 1
    if len(turns) < 4:
        raise measure.MeasureError(f"only {len(turns)} midline crossings after the target step")
    times, peaks = [], []
    for begin, end in zip(turns[:-1], turns[1:]):
        k = begin + int(np.argmax(np.abs(value[begin:end])))
        times.append(time[k])
        peaks.append(abs(value[k]))
    return np.array(times), np.array(peaks)


def step_figures(time, out):
    """Settling and rise after the target step; the crossover is 2.2 over the 10 to 90 % rise of the amplitude.

    The rise is read from half-cycle peaks, interpolated in time, because the loop moves within a few cycles.
    """
    before = measure.final_swing(time[time < STEP], out[time < STEP], RELEASE, COUNT)[2]
    _, _, after = measure.final_swing(time, out, STEP, COUNT)
    change = after - before
    if abs(change) < 0.02 * before:
        raise measure.MeasureError(f"the target step moved the swing by only {100 * change / before:.2f} %")
    midline = float(np.mean(out[time >= STEP]))
    times, peaks = half_cycle_peaks(time, out, STEP, midline)
    progress = (2 * peaks - before) / change

    def first(level):
        reached = np.nonzero(progress >= level)[0]
        if len(reached) == 0:
            raise measure.MeasureError(f"the amplitude never reaches {100 * level:g} % of the step")
        k = reached[0]
        if k == 0:
            return STEP
        return times[k - 1] + (level - progress[k - 1]) / (progress[k] - progress[k - 1]) * (times[k] - times[k - 1])

    rise = first(0.9) - first(0.1)
    if rise <= 0:
        raise measure.MeasureError("the rise after the target step is too fast to resolve")
    return {
        "step_pct": 100 * change / before,
        "step_settle_ms": 1e3 * measure.settling(time, out, STEP, 0.02, COUNT),
        "step_overshoot_pct": 100 * max(float(2 * peaks.max()) / after - 1, 0.0),
        "crossover_rad_s": 2.2 / rise,
    }


def figures(folder):
    result = []
    per_code = []
    for code in CODES:
        time, columns = measure.read_wrdata(Path(folder) / f"agc_code{code}", ["v(out)", "v(vctl)"])
        out, vctl = columns["v(out)"], columns["v(vctl)"]
        code_figures = release_figures(time, out, vctl, STEP if code == 0 else time[-1] + 1)
        result += [(f"{name}_code{code}", value) for name, value in code_figures.items()]
        per_code.append(code_figures)
        if code == 0:
            result += list(step_figures(time, out).items())

    def worst(name, pick):
        return name, pick(figures[name] for figures in per_code)

    return result + [worst("thd_dbc", max), worst("overshoot_pct", max), worst("undershoot_pct", min),
                     worst("settle_ms", max), worst("wakeup_ms", max), worst("swing_mvpp", max),
                     ("swing_low_mvpp", min(figures["swing_mvpp"] for figures in per_code))]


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
