import math

import matplotlib
from matplotlib.figure import Figure

SALT = "ughvsync-header-sizing"


def chart(path, title, x_label, y_label, series, command):
    """Line chart of series [(name, [(x, y), ...]), ...], one SVG group a series (series_1, ...), with the command
    that made it written below."""
    values = [value for _, points in series for point in points for value in point]
    if not values or any(not points for _, points in series):
        raise ValueError(f"{path}: nothing to plot, or a series without points")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"{path}: a value that is not a finite number")

    settings = {"svg.hashsalt": SALT, "svg.fonttype": "none"}
    with matplotlib.rc_context(settings):
        figure = Figure(figsize=(7.6, 4.8))
        axis = figure.subplots()
        for index, (name, points) in enumerate(series, start=1):
            xs, ys = zip(*sorted(points))
            axis.plot(xs, ys, marker="o", markersize=3, linewidth=1.2, label=name, gid=f"series_{index}")
        axis.set_title(title, fontsize=11)
        axis.set_xlabel(x_label)
        axis.set_ylabel(y_label)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0.0)
        figure.text(0.01, 0.01, f"made by {command}", fontsize=7, color="#555555")
        figure.tight_layout(rect=(0.0, 0.04, 1.0, 1.0))
        figure.savefig(path, format="svg", metadata={"Date": None, "Creator": None})
