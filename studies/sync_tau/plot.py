import math

import matplotlib
from matplotlib.figure import Figure

SALT = "ughvsync-sync-tau"


def chart(path, title, x_label, y_label, series, notes):
    """Markers and fitted lines on a log10 x axis: series is [(name, [(x, y), ...], [(x, y), (x, y)] or None)], and
    series n is drawn as the SVG groups points_n and fit_n."""
    xs = [x for _, points, line in series for x, _ in points + (line or [])]
    ys = [y for _, points, line in series for _, y in points + (line or [])]
    if not xs or any(not points for _, points, _ in series):
        raise ValueError(f"{path}: nothing to plot, or a series without points")
    if not all(math.isfinite(value) for value in xs + ys) or min(xs) <= 0:
        raise ValueError(f"{path}: a value that is not finite, or an offset that is not positive")

    settings = {"svg.hashsalt": SALT, "svg.fonttype": "none"}
    with matplotlib.rc_context(settings):
        figure = Figure(figsize=(7.8, 5.2))
        axis = figure.subplots()
        for index, (name, points, line) in enumerate(series, start=1):
            colour = f"C{(index - 1) % 10}"
            axis.plot(*zip(*points), linestyle="none", marker="o", markersize=4, color=colour, label=name,
                      gid=f"points_{index}")
            if line:
                axis.plot(*zip(*line), linewidth=1.2, color=colour, gid=f"fit_{index}")
        axis.set_xscale("log")
        axis.set_title(title, fontsize=11)
        axis.set_xlabel(x_label)
        axis.set_ylabel(y_label)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="lower left")
        for row, note in enumerate(reversed(notes)):
            figure.text(0.01, 0.01 + 0.025*row, note, fontsize=7, color="#555555")
        figure.tight_layout(rect=(0.0, 0.03*len(notes), 1.0, 1.0))
        figure.savefig(path, format="svg", metadata={"Date": None, "Creator": None})
