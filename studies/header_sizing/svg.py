import math
from pathlib import Path
from xml.sax.saxutils import escape

COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf", "#7f7f7f")
WIDTH, HEIGHT = 760, 480
LEFT, RIGHT, TOP, BOTTOM = 90, 190, 50, 90


def nice_ticks(low, high, count=6):
    span = high - low
    if span <= 0:
        return [low]
    raw = span/count
    magnitude = 10**math.floor(math.log10(raw))
    step = next(factor*magnitude for factor in (1, 2, 2.5, 5, 10) if factor*magnitude >= raw)
    first = math.ceil(low/step - 1e-9)*step
    return [round(first + index*step, 12) for index in range(int((high - first)/step + 1e-9) + 1)]


def label(value):
    return f"{value:g}"


def chart(path, title, x_label, y_label, series, command, log_y=False):
    """Line chart of series [(name, [(x, y), ...]), ...]; the command that made it is written below."""
    xs = [x for _, points in series for x, _ in points]
    ys = [y for _, points in series for _, y in points]
    if not xs or (log_y and min(ys) <= 0):
        raise ValueError(f"{path}: nothing to plot, or a non-positive value on a log axis")
    x_low, x_high = min(xs), max(xs)
    if log_y:
        y_low, y_high = 10**math.floor(math.log10(min(ys))), 10**math.ceil(math.log10(max(ys)))
        y_ticks = [10**power for power in range(round(math.log10(y_low)), round(math.log10(y_high)) + 1)]
        scale = math.log10
    else:
        pad = 0.05*(max(ys) - min(ys) or abs(max(ys)) or 1)
        y_low, y_high = min(ys) - pad, max(ys) + pad
        y_ticks = nice_ticks(y_low, y_high)
        scale = float

    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def px(x):
        return LEFT + (x - x_low)/(x_high - x_low or 1)*plot_width

    def py(y):
        low, high = scale(y_low), scale(y_high)
        return TOP + plot_height - (scale(y) - low)/(high - low or 1)*plot_height

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
             f"<title>{escape(title)}</title>",
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{WIDTH/2}" y="24" text-anchor="middle" font-size="15">{escape(title)}</text>']

    # axes and grid
    for x in nice_ticks(x_low, x_high):
        parts.append(f'<line x1="{px(x):.1f}" y1="{TOP}" x2="{px(x):.1f}" y2="{TOP + plot_height}" style="stroke:#e0e0e0;stroke-width:1"/>')
        parts.append(f'<text x="{px(x):.1f}" y="{TOP + plot_height + 18}" text-anchor="middle">{label(x)}</text>')
    for y in y_ticks:
        if y_low <= y <= y_high:
            parts.append(f'<line x1="{LEFT}" y1="{py(y):.1f}" x2="{LEFT + plot_width}" y2="{py(y):.1f}" style="stroke:#e0e0e0;stroke-width:1"/>')
            parts.append(f'<text x="{LEFT - 6}" y="{py(y) + 4:.1f}" text-anchor="end">{label(y)}</text>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{plot_width}" height="{plot_height}" style="fill:none;stroke:black;stroke-width:1"/>')
    parts.append(f'<text x="{LEFT + plot_width/2}" y="{TOP + plot_height + 40}" text-anchor="middle">{escape(x_label)}</text>')
    parts.append(f'<text x="18" y="{TOP + plot_height/2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {TOP + plot_height/2})">{escape(y_label)}</text>')

    # series and legend
    for index, (name, points) in enumerate(series):
        colour = COLOURS[index % len(COLOURS)]
        path_points = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in sorted(points))
        parts.append(f'<polyline points="{path_points}" style="fill:none;stroke:{colour};stroke-width:1.6"/>')
        for x, y in points:
            parts.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="2.5" style="fill:{colour}"/>')
        legend_y = TOP + 10 + 18*index
        parts.append(f'<line x1="{LEFT + plot_width + 14}" y1="{legend_y}" x2="{LEFT + plot_width + 34}" '
                     f'y2="{legend_y}" style="stroke:{colour};stroke-width:2"/>')
        parts.append(f'<text x="{LEFT + plot_width + 40}" y="{legend_y + 4}">{escape(name)}</text>')

    parts.append(f'<text x="10" y="{HEIGHT - 12}" font-size="11" fill="#555">made by {escape(command)}</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")
