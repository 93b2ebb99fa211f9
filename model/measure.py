"""Waveform measurements for the HOUND benches: frequency, swing, wake-up, harmonics and average power."""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error

    data = np.array(rows)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite sample")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")

    columns = {name: data[:, header.index(name)] for name in names}
    return time, columns


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")

    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_edge(time, value, level, edge="rise"):
    found = crossings(time, value, level, edge)
    if len(found) == 0:
        raise MeasureError(f"no {edge} edge through {level:g}")
    return found[0]


def cycles(time, value, start=None):
    """Start times of whole cycles, from rising crossings of the midline after start."""
    if start is not None:
        keep = time >= start
        time, value = time[keep], value[keep]
    if len(time) < 2:
        raise MeasureError("no samples in the measurement window")

    midline = 0.5 * (value.max() + value.min())
    edges = crossings(time, value, midline, "rise")
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings in the window, need 3 or more")
    return edges


def peak_to_peak(time, value, edges):
    """Peak-to-peak value of each cycle between successive edges."""
    result = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        if not np.any(inside):
            raise MeasureError(f"no samples between {begin:g} s and {end:g} s")
        result.append(value[inside].max() - value[inside].min())
    return np.array(result)


def frequency(time, value, start=None, count=10):
    edges = cycles(time, value, start)[-(count + 1):]
    return (len(edges) - 1) / (edges[-1] - edges[0])


def swing(time, value, start=None, count=10):
    edges = cycles(time, value, start)[-(count + 1):]
    return float(np.mean(peak_to_peak(time, value, edges)))


def wakeup(time, value, enable_time, tolerance=0.1, count=10):
    """Time from enable until every later cycle's swing lies within tolerance of the final swing.

    This is settling() from enable. Its cycles are cut at the settled midline, as in envelope(): with the
    amplitude loop the swing is a few hundred mV, and the release excursion would put a midline taken over the
    whole run under every later cycle.
    """
    return settling(time, value, enable_time, tolerance, count)


def envelope(time, value, start):
    """Edges and peak-to-peak swing of every whole cycle after start.

    The midline is the mean of the last quarter of the window, because a start step can throw the first cycles
    far from the level that the signal settles to.
    """
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 8:
        raise MeasureError("no samples in the measurement window")
    midline = float(np.mean(value[time >= time[0] + 0.75 * (time[-1] - time[0])]))
    edges = crossings(time, value, midline, "rise")
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings in the window, need 3 or more")
    return edges, peak_to_peak(time, value, edges)


def final_swing(time, value, start, count=10):
    """Edges and swings of envelope(), and the final swing: the mean of the last count cycles."""
    edges, swings = envelope(time, value, start)
    if len(swings) < count + 1:
        raise MeasureError(f"only {len(swings)} cycles after start, need {count + 1} or more")
    final = float(np.mean(swings[-count:]))
    if final <= 0:
        raise MeasureError("no swing at the end of the run")
    return edges, swings, final


def regulation(time, value, start, count=10):
    """Final swing, and the largest and smallest swing after the envelope first reaches it, as fractions of it.

    A start step that puts the first cycles above the final swing is not counted as overshoot.
    """
    _, swings, final = final_swing(time, value, start, count)
    side = np.sign(swings - final)
    reached = np.nonzero(side[1:] != side[:-1])[0]
    if len(reached) == 0:
        raise MeasureError("the swing never reaches its final value")
    after = swings[reached[0] + 1:]
    return final, float(after.max() / final), float(after.min() / final)


def settling(time, value, start, tolerance, count=10):
    """Time from start until every later cycle's swing lies within tolerance of the final swing."""
    edges, swings, final = final_swing(time, value, start, count)
    outside = np.nonzero(np.abs(swings - final) > tolerance * final)[0]
    if len(outside) == 0:
        return float(edges[0] - start)
    if outside[-1] >= len(swings) - count:
        raise MeasureError(f"the swing is not within {100 * tolerance:g} % of final over the last {count} cycles")
    return float(edges[outside[-1] + 1] - start)


def harmonics(time, value, start=None, order=10):
    """Harmonic amplitudes over the whole cycles after start, by least squares at the measured fundamental.

    Returns the fundamental frequency and the amplitudes of harmonics 1 to order, in the unit of value.
    """
    if order < 2:
        raise MeasureError(f"harmonic order {order} is below 2")
    edges = cycles(time, value, start)
    begin, end = edges[0], edges[-1]
    fundamental = (len(edges) - 1) / (end - begin)
    if order * fundamental > 0.5 / np.max(np.diff(time)):
        raise MeasureError(f"harmonic {order} of {fundamental:.6g} Hz lies above half the sample rate")

    # Fitting whole cycles keeps the harmonics apart when the window holds few of them.
    keep = (time >= begin) & (time <= end)
    phase = 2 * np.pi * fundamental * (time[keep] - begin)
    basis = [np.ones_like(phase)]
    for number in range(1, order + 1):
        basis += [np.cos(number * phase), np.sin(number * phase)]
    matrix = np.column_stack(basis)
    if matrix.shape[0] < matrix.shape[1]:
        raise MeasureError(f"{matrix.shape[0]} samples for {matrix.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, value[keep], rcond=None)

    amplitude = np.hypot(solution[1::2], solution[2::2])
    if not amplitude[0] > 0:
        raise MeasureError("no fundamental in the window")
    return fundamental, amplitude


def distortion(time, value, start=None, order=10):
    """Each harmonic's power and the total from harmonic 2 to order, in dBc."""
    _, amplitude = harmonics(time, value, start, order)
    ratio = (amplitude[1:] / amplitude[0]) ** 2
    levels = {number: 10 * math.log10(power) if power > 0 else -math.inf
              for number, power in enumerate(ratio, start=2)}
    total = float(np.sum(ratio))
    return (10 * math.log10(total) if total > 0 else -math.inf), levels


def average(time, value, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2 or stop <= start:
        raise MeasureError(f"no samples to average between {start:g} s and {stop:g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def split_mean(before, after, change, start, stop):
    """Mean over start to stop of a quantity that is before until the time change and after from then on.

    A change before start gives after alone, and one after stop gives before alone.
    """
    values = (before, after, change, start, stop)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"split_mean needs finite numbers, got {values}")
    if stop <= start:
        raise MeasureError(f"window from {start:g} s to {stop:g} s is empty")
    split = min(max(change, start), stop)
    return (before * (split - start) + after * (stop - split)) / (stop - start)


def print_figures(figures, source):
    """Print (name, value) pairs as a bench's figures; 1 and nothing more once a value is not finite."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{source}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def oscillator(wave, vdd, signal="v(out)", enable="v(en)", supply="i(vdd)", window=1e-3, harmonics=0):
    """Frequency, swing and wake-up of a wrdata waveform, then THD and h2 to h5 and power if asked, as (name, value)."""
    if harmonics and harmonics < 5:
        raise MeasureError(f"harmonic order {harmonics} must be 0 or 5 and above")
    names = [signal, enable] + ([] if supply == "none" else [supply])
    time, columns = read_wrdata(wave, names)
    start = time[-1] - window

    enable_time = first_edge(time, columns[enable], 0.5 * vdd, "rise")
    results = [("freq_hz", frequency(time, columns[signal], start)),
               ("swing_mvpp", swing(time, columns[signal], start) * 1e3),
               ("wakeup_ms", wakeup(time, columns[signal], enable_time) * 1e3)]
    if harmonics:
        total, levels = distortion(time, columns[signal], start, harmonics)
        results.append(("thd_dbc", total))
        results += [(f"h{number}_dbc", levels[number]) for number in range(2, 6)]
    if supply != "none":
        power = -average(time, columns[supply], start, time[-1]) * vdd
        results.append(("power_uw", power * 1e6))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure an oscillator waveform written by ngspice wrdata.")
    parser.add_argument("wave", help="wrdata file with wr_singlescale and wr_vecnames")
    parser.add_argument("--signal", default="v(out)", help="column of the oscillator output")
    parser.add_argument("--enable", default="v(en)", help="column of the enable input")
    parser.add_argument("--supply", default="i(vdd)",
                        help="column of the supply current (negative out of the source); 'none' skips power")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    parser.add_argument("--window", type=float, default=1e-3, help="length of the settled window at the end, s")
    parser.add_argument("--harmonics", type=int, default=0,
                        help="print THD over harmonics 2 to N and h2 to h5 (dBc); 0 prints none")
    args = parser.parse_args(argv)
    if args.harmonics and args.harmonics < 5:
        parser.error("--harmonics must be 0 or 5 and above")

    try:
        results = oscillator(args.wave, args.vdd, args.signal, args.enable, args.supply, args.window,
                             args.harmonics)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    return print_figures(results, "measure")


if __name__ == "__main__":
    sys.exit(main())
