#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wakeup_plot.py    wake-up waveforms of one run as PNG
# ---------------------------------------------------------------------------
"""Draws PD, VOUT and the VIN pin current of one wake-up run from its raw
file (vectors v(pd_p), v(vout) and i(vmin)) as an SVG, and converts it to
PNG with ImageMagick, because matplotlib is not installed on this machine.

    python3 doc/plots/wakeup_plot.py RAW OUT.png "caption line"
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
from regulation_activity import read_raw, vector  # noqa: E402

WIDTH = 720
PANEL_HEIGHT = 150
LEFT = 70
RIGHT = 20
TOP = 60
GAP = 36
BOTTOM = 50
BAND_LOW = 1.152
FONT = "DejaVu Sans"


# ---------------------------------------------------------------------------
# Scaling
# ---------------------------------------------------------------------------

def nice_step(span, count=5):
    """Tick step of 1, 2 or 5 times a power of ten giving about count ticks."""
    raw = span / count
    power = 10.0 ** np.floor(np.log10(raw))
    for factor in (1, 2, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def ticks(low, high, step):
    """Multiples of step from low to high, with no negative zero."""
    first = np.ceil(low / step - 1e-9)
    last = np.floor(high / step + 1e-9)
    return [round(count * step, 9) + 0.0 for count in np.arange(first, last + 1)]


def envelope(time, signal, start, stop, columns):
    """Lowest and highest value in each pixel column, so no spike is lost."""
    edges = np.linspace(start, stop, columns + 1)
    column = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, columns - 1)
    low = np.full(columns, np.nan)
    high = np.full(columns, np.nan)
    np.fmin.at(low, column, signal)
    np.fmax.at(high, column, signal)
    centres = 0.5 * (edges[:-1] + edges[1:])
    keep = ~np.isnan(low)
    return centres[keep], low[keep], high[keep]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def bar(x, y, width, thickness, colour):
    """Horizontal line drawn as a filled strip: ImageMagick's own SVG
    renderer greys every stroke colour."""
    return (f'<rect x="{x}" y="{y - thickness / 2:.2f}" width="{width}" '
            f'height="{thickness}" fill="{colour}"/>')


def panel(svg, index, time, signal, label, unit, limits, t_stop, marks=()):
    top = TOP + index * (PANEL_HEIGHT + GAP)
    plot_width = WIDTH - LEFT - RIGHT
    low, high = limits

    def x_of(t):
        return LEFT + plot_width * t / t_stop

    def y_of(v):
        return top + PANEL_HEIGHT * (high - v) / (high - low)

    right, bottom = LEFT + plot_width, top + PANEL_HEIGHT
    for x1, y1, x2, y2 in ((LEFT, top, right, top), (right, top, right, bottom),
                           (LEFT, bottom, right, bottom), (LEFT, top, LEFT, bottom)):
        svg.append(f'<line x1="{x1}" y1="{y1}" x2="{x2}" y2="{y2}" stroke="black" stroke-width="1"/>')

    step = nice_step(high - low, 4)
    for tick in ticks(low, high, step):
        y = y_of(tick)
        svg.append(bar(LEFT, y, plot_width, 1, "#d8d8d8"))
        svg.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" font-size="12" '
                   f'text-anchor="end">{tick:g}</text>')
    svg.append(f'<text x="{LEFT}" y="{top - 6}" font-size="13">{label} ({unit})</text>')

    for level, colour in marks:
        y = y_of(level)
        svg.append(bar(LEFT, y, plot_width, 1.5, colour))

    centres, lowest, highest = envelope(time, signal, 0.0, t_stop, plot_width)
    points = [(x_of(t), y_of(v)) for t, v in zip(centres, lowest)]
    points += [(x_of(t), y_of(v)) for t, v in zip(centres[::-1], highest[::-1])]
    path = " ".join(f"{x:.1f},{y:.1f}" for x, y in points)
    svg.append(f'<polygon points="{path}" fill="#1f4e99" stroke="#1f4e99" stroke-width="1"/>')
    return x_of


def draw(vectors, caption):
    time = vector(vectors, "time")
    pd = vector(vectors, "pd_p")
    vout = vector(vectors, "vout")
    iin_ma = 1e3 * vector(vectors, "i(vmin)")
    t_stop = time[-1]
    time_us = 1e6 * time
    t_stop_us = 1e6 * t_stop

    height = TOP + 3 * PANEL_HEIGHT + 2 * GAP + BOTTOM
    svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}">',
           f'<rect width="{WIDTH}" height="{height}" fill="white"/>',
           f'<text x="{LEFT}" y="24" font-size="13">{caption}</text>']

    pd_span = (-0.1, 1.1 * pd.max())
    vout_span = (-0.05, 1.3)
    iin_span = (min(0.0, iin_ma.min()), 1.1 * iin_ma.max())
    panel(svg, 0, time_us, pd, "PD", "V", pd_span, t_stop_us)
    panel(svg, 1, time_us, vout, "VOUT", "V", vout_span, t_stop_us, [(BAND_LOW, "#c03030")])
    x_of = panel(svg, 2, time_us, iin_ma, "VIN pin current", "mA", iin_span, t_stop_us)

    axis_y = TOP + 3 * PANEL_HEIGHT + 2 * GAP
    step = nice_step(t_stop_us, 6)
    for tick in ticks(0.0, t_stop_us, step):
        x = x_of(tick)
        svg.append(f'<line x1="{x:.1f}" y1="{axis_y}" x2="{x:.1f}" y2="{axis_y + 5}" stroke="black"/>')
        svg.append(f'<text x="{x:.1f}" y="{axis_y + 20}" font-size="12" text-anchor="middle">{tick:g}</text>')
    svg.append(f'<text x="{LEFT + (WIDTH - LEFT - RIGHT) / 2}" y="{axis_y + 40}" font-size="13" '
               'text-anchor="middle">time (us)</text>')
    svg.append("</svg>")
    return "\n".join(svg).replace("<text ", f'<text font-family="{FONT}" ')


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(raw_path, png_path, caption):
    vectors = read_raw(Path(raw_path))
    svg = draw(vectors, caption)
    with tempfile.TemporaryDirectory() as folder:
        svg_path = Path(folder) / "wakeup.svg"
        svg_path.write_text(svg)
        subprocess.run(["convert", f"msvg:{svg_path}", "-colors", "32", f"png8:{png_path}"],
                       check=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: wakeup_plot.py RAW OUT.png CAPTION")
    main(*sys.argv[1:])
