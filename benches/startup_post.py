"""Start-up figures of hound_ref from the waveform that benches/startup.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402

# These follow the deck: run rises at 10 us, the clock period is 5 us and the start-up run ends 1 ms after
# run. Two supply segments follow; I_PTAT is read at the end of the run and of each segment.
RUN_TIME = 10e-6
PERIOD = 5e-6
RUN_END = 1010e-6
FINAL_SPAN = 100e-6
BAND = 0.02
SEGMENT_ENDS = (RUN_END, 1410e-6, 1810e-6)
SUPPLY_SPAN = 50e-6
SUPPLIES = (1.62, 1.8, 1.98)
NOMINAL_SUPPLY = 1.8
# vbn sink current, ibias sink current, SC node voltage, reference supply current, supply
COLUMNS = ("i(Vmeter_vbn)", "i(Vmeter_ibias)", "v(xref.sc)", "i(Vsupply_ref)", "v(vdd)")


class WaveformError(Exception):
    pass


def read_waveform(path):
    """Return time and one array per column of the wrdata file, or raise WaveformError."""
    try:
        time, columns = measure.read_wrdata(path, COLUMNS)
    except measure.MeasureError as error:
        raise WaveformError(str(error)) from None
    if time[0] > RUN_TIME or time[-1] < SEGMENT_ENDS[-1] * (1 - 1e-9):
        raise WaveformError(f"{path} spans {time[0]:.3g} to {time[-1]:.3g} s, too short")
    return time, [columns[name] for name in COLUMNS]


def window_mean(time, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points) / (stop - start)


def period_means(time, values):
    """Means over consecutive clock periods from RUN_TIME to RUN_END, with the start time of each period."""
    count = int(np.floor((RUN_END - RUN_TIME) / PERIOD + 1e-9))
    starts = RUN_TIME + PERIOD * np.arange(count)
    means = np.array([window_mean(time, values, start, start + PERIOD) for start in starts])
    return starts, means


def settle_time(starts, means, final):
    """Time from RUN_TIME until the period means enter the band around final and stay there."""
    if final <= 0:
        raise WaveformError(f"the settled current {final:.3g} A is not positive")
    outside = np.flatnonzero(np.abs(means / final - 1) > BAND)
    if outside.size == 0:
        return 0.0
    settled_at = starts[outside[-1]] + PERIOD
    if settled_at > starts[-1] + PERIOD - FINAL_SPAN:
        raise WaveformError(f"the current never settles within {100 * BAND:.0f} % before the final {FINAL_SPAN * 1e6:.0f} us")
    return settled_at - RUN_TIME


def settled_values(time, columns):
    """Averages over the final span of the start-up run, scaled to the printed units."""
    stop = RUN_END
    final = [window_mean(time, values, stop - FINAL_SPAN, stop) for values in columns[:4]]
    return {
        "iptat_na": 1e9 * final[0],
        "ibias_na": 1e9 * final[1],
        "vsc_mv": 1e3 * final[2],
        "ref_supply_na": -1e9 * final[3],
    }


def supply_change(time, current, supply):
    """I_PTAT at each of SUPPLIES, from the end of each segment, and the worst change from NOMINAL_SUPPLY in percent."""
    levels = {}
    for stop in SEGMENT_ENDS:
        vdd = window_mean(time, supply, stop - SUPPLY_SPAN, stop)
        match = [level for level in SUPPLIES if abs(vdd - level) < 1e-3]
        if not match:
            raise WaveformError(f"the supply before {stop * 1e6:.0f} us is {vdd:.4g} V, none of {SUPPLIES}")
        levels[match[0]] = window_mean(time, current, stop - SUPPLY_SPAN, stop)
    if len(levels) != len(SUPPLIES):
        raise WaveformError(f"the segments cover {sorted(levels)} V, not {SUPPLIES}")
    nominal = levels[NOMINAL_SUPPLY]
    if nominal <= 0:
        raise WaveformError(f"I_PTAT at {NOMINAL_SUPPLY} V is {nominal:.3g} A, not positive")
    worst = max(abs(value / nominal - 1) for vdd, value in levels.items() if vdd != NOMINAL_SUPPLY)
    return dict(sorted(levels.items())), 100 * worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, columns = read_waveform(os.path.join(folder, "startup.dat"))
        values = settled_values(time, columns)
        for name, value in values.items():
            print(f"{name} = {value:.4g}")
        starts, means = period_means(time, columns[0])
        settle = settle_time(starts, means, 1e-9 * values["iptat_na"])
        levels, worst = supply_change(time, columns[0], columns[4])
    except WaveformError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {1e6 * settle:.4g}")
    for vdd, value in levels.items():
        name = "iptat_" + f"{vdd:.2f}".replace(".", "v") + "_na"
        print(f"{name} = {1e9 * value:.5g}")
    print(f"iptat_supply_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
