from pathlib import Path

import matplotlib
import numpy
from matplotlib.figure import Figure

from .experiments import START_NS, MeasurementError, nodes, probe

# one sample every 0.1 ns from just before the trickle SLEEP falls, which keeps the SVG small
WINDOW_NS = (START_NS - 5.0, START_NS + 120.0)
SAMPLE_NS = 0.1
SALT = "ughvsync-wakeup"


def read_waves(path):
    """Columns of a wrdata file written with one time scale and vector names, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no samples")
    names = lines[0].split()
    try:
        data = numpy.array([[float(item) for item in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: a garbled sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "time":
        raise MeasurementError(f"{path}: {len(names)} names do not match the samples")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: samples not finite or time not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def curve(region, run):
    """VDDV at the cell that reaches 99 % last and the VDD current, sampled over the window, against ns from the
    trickle SLEEP falling."""
    columns = read_waves(Path(run.folder) / "waves.txt")
    cell = run.where["t99_ns"]
    node = next(node for node, cells in nodes(region).items() if cell in cells)
    wanted = (probe(node), "i(vpvdd)")
    for name in wanted:
        if name not in columns:
            raise MeasurementError(f"{run.folder}: waves.txt has no {name}")
    grid = numpy.arange(WINDOW_NS[0], WINDOW_NS[1] + SAMPLE_NS/2, SAMPLE_NS)
    time = columns["time"]*1e9
    return (grid - START_NS, numpy.interp(grid, time, columns[wanted[0]]),
            numpy.interp(grid, time, columns[wanted[1]])*1e3)


def draw(path, series, label, which, note):
    """One panel a corner, one curve a trickle count; series is {corner: {nt: (time, vddv, current)}}."""
    matplotlib.rcParams["svg.hashsalt"] = SALT
    matplotlib.rcParams["svg.fonttype"] = "none"
    corners = list(series)
    figure = Figure(figsize=(7, 2.6*len(corners)))
    axes = figure.subplots(len(corners), 1, sharex=True, squeeze=False)
    for axis, corner in zip(axes[:, 0], corners):
        for trickle, values in sorted(series[corner].items()):
            axis.plot(values[0], values[which], linewidth=1, label=f"Nt = {trickle}")
        axis.set_title(corner, fontsize=9)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="best")
    axes[-1, 0].set_xlabel("time from trickle SLEEP falling (ns)")
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout()
    figure.savefig(path, format="svg", metadata={"Date": None, "Creator": None})
