"""Small line plots drawn as ImageMagick vector graphics (MVG) and rendered to PNG by magick.

The machine has no matplotlib, so the datasheet plots use this instead.
"""

import math
import shutil
import subprocess

COLORS = ("#1f77b4", "#d62728", "#2ca02c", "#7f7f7f", "#9467bd")
FONT = "DejaVu-Sans"


class PlotError(Exception):
    pass


def nice_ticks(low, high, count=6):
    """Round tick values that span low to high with about count steps."""
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise PlotError(f"bad axis range {low:g} to {high:g}")
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = next(factor * power for factor in (1, 2, 2.5, 5, 10) if factor * power >= raw)
    first = math.ceil(low / step - 1e-9)
    last = math.floor(high / step + 1e-9)
    return [round(index * step, 12) for index in range(first, last + 1)]


def quote(text):
    return "'" + str(text).replace("\\", "\\\\").replace("'", "\\'") + "'"


class Axes:
    def __init__(self, figure, left, top, width, height, xlim, ylim):
        self.figure = figure
        self.left, self.top, self.width, self.height = left, top, width, height
        self.xlim, self.ylim = xlim, ylim
        self.entries = []

    def x(self, value):
        low, high = self.xlim
        return self.left + (value - low) / (high - low) * self.width

    def y(self, value):
        low, high = self.ylim
        return self.top + self.height - (value - low) / (high - low) * self.height

    def line(self, xs, ys, color=0, width=1.0, label=None, dash=None, step=1):
        points = [(self.x(a), self.y(b)) for a, b in zip(xs[::step], ys[::step])
                  if self.xlim[0] <= a <= self.xlim[1]]
        if len(points) < 2:
            raise PlotError(f"fewer than two points of {label or 'a line'} inside the axes")
        draw = self.figure.commands
        draw += ["push graphic-context", "fill none", f"stroke {COLORS[color]}", f"stroke-width {width}",
                 f"stroke-dasharray {dash}" if dash else "stroke-dasharray none",
                 "stroke-linejoin round"]
        draw.append("polyline " + " ".join(f"{a:.1f},{b:.1f}" for a, b in points))
        draw.append("pop graphic-context")
        if label:
            self.entries.append((label, color, dash))

    def points(self, xs, ys, color=0, radius=2.5):
        draw = self.figure.commands
        draw += ["push graphic-context", f"fill {COLORS[color]}", "stroke none"]
        for a, b in zip(xs, ys):
            cx, cy = self.x(a), self.y(b)
            draw.append(f"circle {cx:.1f},{cy:.1f} {cx + radius:.1f},{cy:.1f}")
        draw.append("pop graphic-context")

    def marker(self, value, text, color=3, height=10):
        """A dashed vertical line at x = value, with text beside it, height pixels below the top."""
        self.line([value, value], list(self.ylim), color=color, width=0.8, dash="4 3")
        self.figure.text(self.x(value) + 3, self.top + height, text, size=9, anchor="start")

    def frame(self, xlabel, ylabel, xformat="{:g}", yformat="{:g}", ylabel_offset=36):
        draw = self.figure.commands
        right, bottom = self.left + self.width, self.top + self.height
        draw += ["push graphic-context", "fill none", "stroke black", "stroke-width 0.8",
                 "stroke-dasharray none",
                 f"rectangle {self.left:.1f},{self.top:.1f} {right:.1f},{bottom:.1f}"]
        for value in nice_ticks(*self.xlim):
            position = self.x(value)
            draw.append(f"line {position:.1f},{bottom:.1f} {position:.1f},{bottom - 4:.1f}")
        for value in nice_ticks(*self.ylim, count=5):
            position = self.y(value)
            draw.append(f"line {self.left:.1f},{position:.1f} {self.left + 4:.1f},{position:.1f}")
        draw.append("pop graphic-context")
        for value in nice_ticks(*self.xlim):
            self.figure.text(self.x(value), bottom + 13, xformat.format(value), size=9)
        for value in nice_ticks(*self.ylim, count=5):
            self.figure.text(self.left - 4, self.y(value) + 3, yformat.format(value), size=9, anchor="end")
        self.figure.text(self.left + self.width / 2, bottom + 28, xlabel, size=10)
        self.figure.text(self.left - ylabel_offset, self.top + self.height / 2, ylabel, size=10, rotate=-90)

    def legend(self, x, y):
        """The labelled lines in one row from (x, y), in figure pixels."""
        for label, color, dash in self.entries:
            self.figure.commands += [
                "push graphic-context", "fill none", f"stroke {COLORS[color]}", "stroke-width 1.5",
                f"stroke-dasharray {dash}" if dash else "stroke-dasharray none",
                f"line {x:.1f},{y - 3:.1f} {x + 18:.1f},{y - 3:.1f}", "pop graphic-context"]
            self.figure.text(x + 22, y, label, size=9, anchor="start")
            x += 30 + 7 * len(label)


class Figure:
    def __init__(self, width, height):
        self.width, self.height = width, height
        self.commands = [f"viewbox 0 0 {width} {height}", "fill white", "stroke none",
                         f"rectangle 0,0 {width},{height}"]

    def axes(self, left, top, width, height, xlim, ylim):
        return Axes(self, left, top, width, height, xlim, ylim)

    def text(self, x, y, text, size=10, anchor="middle", rotate=0):
        self.commands += ["push graphic-context", "fill black", "stroke none", f"font {FONT}",
                          f"font-size {size}", f"text-anchor {anchor}", f"translate {x:.1f},{y:.1f}"]
        if rotate:
            self.commands.append(f"rotate {rotate}")
        self.commands += [f"text 0,0 {quote(text)}", "pop graphic-context"]

    def save(self, path):
        magick = shutil.which("magick")
        if not magick:
            raise PlotError("ImageMagick's magick is not on PATH")
        script = "\n".join(self.commands) + "\n"
        # An eight-bit palette keeps the PNG near a tenth of its RGB size.
        result = subprocess.run([magick, "-size", f"{self.width}x{self.height}", "mvg:-", "-strip",
                                 f"PNG8:{path}"], input=script, text=True, capture_output=True)
        if result.returncode != 0:
            raise PlotError(f"magick failed: {result.stderr.strip()}")
