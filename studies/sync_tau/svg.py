import math
from xml.sax.saxutils import escape

COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")
WIDTH, HEIGHT = 780, 500
LEFT, RIGHT, TOP, BOTTOM = 80, 230, 50, 70


def ticks(low, high, count=6):
    raw = (high - low)/count
    magnitude = 10**math.floor(math.log10(raw))
    step = next(factor*magnitude for factor in (1, 2, 2.5, 5, 10) if factor*magnitude >= raw)
    first = math.ceil(low/step)*step
    return [first + index*step for index in range(int((high - first)/step + 1e-9) + 1)]


def chart(title, x_label, y_label, series, note=""):
    """Markers and fitted lines on a log10 x axis: series is [(name, [(x, y), ...], [(x, y), (x, y)] or None)]."""
    xs = [x for _, points, line in series for x, _ in points + (line or [])]
    ys = [y for _, points, line in series for _, y in points + (line or [])]
    if not xs or min(xs) <= 0:
        raise ValueError("nothing to plot, or an offset that is not positive")
    x_low, x_high = math.floor(math.log10(min(xs))), math.ceil(math.log10(max(xs)))
    pad = 0.05*(max(ys) - min(ys) or 1)
    y_low, y_high = min(ys) - pad, max(ys) + pad
    width, height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def px(x):
        return LEFT + (math.log10(x) - x_low)/(x_high - x_low or 1)*width

    def py(y):
        return TOP + height - (y - y_low)/(y_high - y_low)*height

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
             f"<title>{escape(title)}</title>", f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{LEFT + width/2}" y="26" text-anchor="middle" font-size="15">{escape(title)}</text>']

    # grid and axes
    for power in range(x_low, x_high + 1):
        x = px(10.0**power)
        parts.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{TOP + height}" stroke="#e0e0e0"/>')
        parts.append(f'<text x="{x:.1f}" y="{TOP + height + 18}" text-anchor="middle">1e{power}</text>')
    for value in ticks(y_low, y_high):
        y = py(value)
        parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{LEFT + width}" y2="{y:.1f}" stroke="#e0e0e0"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" text-anchor="end">{value:g}</text>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{width}" height="{height}" fill="none" stroke="black"/>')
    parts.append(f'<text x="{LEFT + width/2}" y="{TOP + height + 42}" text-anchor="middle">{escape(x_label)}</text>')
    parts.append(f'<text x="18" y="{TOP + height/2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {TOP + height/2})">{escape(y_label)}</text>')

    # series and legend
    for index, (name, points, line) in enumerate(series):
        colour = COLOURS[index % len(COLOURS)]
        for x, y in points:
            parts.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="3" fill="{colour}"/>')
        if line:
            (x1, y1), (x2, y2) = line
            parts.append(f'<line x1="{px(x1):.1f}" y1="{py(y1):.1f}" x2="{px(x2):.1f}" y2="{py(y2):.1f}" '
                         f'stroke="{colour}" stroke-width="1.5"/>')
        legend = TOP + 12 + 20*index
        parts.append(f'<circle cx="{LEFT + width + 22}" cy="{legend}" r="3" fill="{colour}"/>')
        parts.append(f'<text x="{LEFT + width + 32}" y="{legend + 4}">{escape(name)}</text>')
    if note:
        parts.append(f'<text x="{LEFT}" y="{HEIGHT - 8}" font-size="10" fill="#555">{escape(note)}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"
