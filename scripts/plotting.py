"""Shared pieces of the datasheet plots: matplotlib on Agg, log reading and small PNGs."""

import io
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

DPI = 80
COLORS = ("#1f77b4", "#d62728", "#2ca02c", "#7f7f7f")

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "axes.labelsize": 8, "legend.fontsize": 7,
                     "xtick.labelsize": 7, "ytick.labelsize": 7, "lines.linewidth": 1.0})


class PlotError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except UnicodeDecodeError as error:
        raise PlotError(f"{path}: not a text file") from error
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from error


def logged_value(text, source, pattern, scale=1.0):
    """The one number that pattern captures in text, times scale."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise PlotError(f"{source}: {len(found)} lines match {pattern}, expected one")
    try:
        return float(found[0]) * scale
    except ValueError as error:
        raise PlotError(f"{source}: {found[0]} is not a number") from error


def padded_range(values, fraction=0.05, least_half=0.0):
    """Axis limits around values, widened by fraction of their span on each side and at least least_half
    either side of their middle."""
    low, high = min(values), max(values)
    middle, half = (low + high) / 2, (high - low) / 2 * (1 + 2 * fraction)
    half = max(half, least_half)
    if half <= 0:
        raise PlotError(f"no range to plot: every value is {low:g}")
    return middle - half, middle + half


def figure(width, height, rows=1):
    """A figure of width by height pixels with rows axes stacked."""
    return plt.subplots(rows, 1, figsize=(width / DPI, height / DPI), dpi=DPI)


def save(plot, path):
    """Write the figure as a 64-colour palette PNG, under half the size of matplotlib's own RGBA file."""
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    plt.close(plot)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    try:
        image.save(path, format="PNG", optimize=True)
    except OSError as error:
        raise PlotError(f"{path}: cannot write ({error.strerror or error})") from error
