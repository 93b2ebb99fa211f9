"""Post script of the clock-gap bench: I_PTAT, the output's recovery and the controller's flags around the gap."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

COLUMNS = ("v(out)", "v(en)", "v(clk)", "v(ready)", "v(xhound.release)", "v(xhound.run)", "iptat")
REFERENCE_SPAN = 0.5e-3
SWING_TOLERANCE = 0.1
PERIOD_TOLERANCE = 0.01
SETTLED_CYCLES = 5
FINAL_SPAN = 0.1e-3


class GapError(Exception):
    pass


def clock_gap(time, clock, vdd):
    """The clock's last falling edge before its one long low stretch, and its first rising edge after it."""
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    if len(rises) < 3:
        raise GapError(f"only {len(rises)} clock edges")
    spacing = np.diff(rises)
    gaps = np.flatnonzero(spacing > 1.5 * np.median(spacing))
    if len(gaps) != 1:
        raise GapError(f"{len(gaps)} gaps in the clock, expected one")
    back = rises[gaps[0] + 1]
    before = falls[falls < back]
    if len(before) == 0:
        raise GapError("no falling clock edge before the gap")
    return before[-1], back


def cycles_after(time, out, start, back):
    """Swing and period before the gap, and every cycle from the one that holds the clock's return.

    Cycles run between rising crossings of the midline before the gap. A last stretch with no crossing,
    longer than two periods, is one more cycle of unknown swing, so an output that has stopped fails.
    """
    window = (time >= start - REFERENCE_SPAN) & (time <= start)
    if not np.any(window):
        raise GapError(f"no samples in the {REFERENCE_SPAN * 1e3:g} ms before the gap")
    midline = 0.5 * (out[window].max() + out[window].min())
    edges = measure.crossings(time, out, midline, "rise")
    if len(edges) < 2:
        raise GapError(f"{len(edges)} rising crossings of the midline")
    swings = measure.peak_to_peak(time, out, edges)

    reference = (edges[:-1] >= start - REFERENCE_SPAN) & (edges[1:] <= start)
    if np.count_nonzero(reference) < 3:
        raise GapError(f"only {np.count_nonzero(reference)} whole cycles before the gap")
    swing = float(np.mean(swings[reference]))
    period = float(np.mean(np.diff(edges)[reference]))

    first = max(np.count_nonzero(edges < back) - 1, 0)
    begins = edges[first:-1]
    lengths = np.diff(edges[first:])
    sizes = swings[first:]
    tail = time[-1] - edges[-1]
    if tail > 2 * period:
        begins = np.append(begins, edges[-1])
        lengths = np.append(lengths, tail)
        sizes = np.append(sizes, np.nan)
    return swing, period, begins, lengths, sizes


def settled(begins, good, back):
    """Start of the first cycle from which every later one is good; back if none is bad, None if too few follow."""
    bad = np.flatnonzero(~good)
    if len(bad) == 0:
        return back
    if len(good) - 1 - bad[-1] < SETTLED_CYCLES:
        return None
    return begins[bad[-1] + 1]


def flag_falls(time, value, vdd):
    return len(measure.crossings(time, value, vdd / 2, "fall"))


def window_mean(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise GapError(f"no samples between {start:g} s and {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def figures(time, columns, vdd):
    out, clock, iptat = columns["v(out)"], columns["v(clk)"], columns["iptat"]
    start, back = clock_gap(time, clock, vdd)
    swing, period, begins, lengths, sizes = cycles_after(time, out, start, back)
    with np.errstate(invalid="ignore"):
        amplitude = (lengths <= 2 * period) & (np.abs(sizes - swing) <= SWING_TOLERANCE * swing)
    frequency = np.abs(lengths - period) <= PERIOD_TOLERANCE * period

    during = (time >= start) & (time <= back)
    later = time >= back
    results = [
        ("clock_low_us", (back - start) * 1e6),
        ("clock_stop_ms", start * 1e3),
        ("clock_back_ms", back * 1e3),
        ("swing_before_mvpp", swing * 1e3),
        ("freq_before_hz", 1 / period),
        ("iptat_before_na", window_mean(time, iptat, start - REFERENCE_SPAN, start) * 1e9),
        ("iptat_gap_min_na", iptat[during].min() * 1e9),
        ("iptat_after_min_na", iptat[later].min() * 1e9),
        ("iptat_end_na", window_mean(time, iptat, time[-1] - FINAL_SPAN, time[-1]) * 1e9),
    ]
    for name, good in (("swing", amplitude), ("freq", frequency)):
        when = settled(begins, good, back)
        if when is None:
            results += [(f"{name}_recovered", 0), (f"{name}_recovery_over_ms", (time[-1] - back) * 1e3)]
        else:
            results += [(f"{name}_recovered", 1), (f"{name}_recovery_ms", (when - back) * 1e3)]

    ready = columns["v(ready)"]
    rises = measure.crossings(time, ready, vdd / 2, "rise")
    if len(rises):
        results.append(("ready_rise_ms", rises[0] * 1e3))
    results += [
        ("ready_gap_min_v", ready[during].min()),
        ("ready_gap_max_v", ready[during].max()),
        ("ready_rises", len(rises)),
        ("ready_falls", flag_falls(time, ready, vdd)),
        ("release_falls", flag_falls(time, columns["v(xhound.release)"], vdd)),
        ("run_falls", flag_falls(time, columns["v(xhound.run)"], vdd)),
    ]
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("clock_gap_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    try:
        time, columns = measure.read_wrdata(Path(folder) / "clock_gap.txt", COLUMNS)
        results = figures(time, columns, float(vdd))
    except (measure.MeasureError, GapError) as error:
        print(f"clock_gap_post: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
