import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path


class WireError(Exception):
    pass


def inside_length(segment, core):
    """Length of one axis-parallel centre line inside the core box, its edges counted as inside."""
    _, x0, y0, x1, y1 = segment
    left, bottom, right, top = core
    if y0 == y1:
        low, high = sorted((x0, x1))
        if not bottom <= y0 <= top:
            return 0
        return max(0, min(high, right) - max(low, left))
    if x0 == x1:
        low, high = sorted((y0, y1))
        if not left <= x0 <= right:
            return 0
        return max(0, min(high, top) - max(low, bottom))
    raise WireError(f"segment {segment} is neither horizontal nor vertical")


def read(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise WireError(f"outside: cannot read {path}: {error}") from None
    for key in ("dbu", "core", "nets"):
        if key not in record:
            raise WireError(f"outside: {path} has no {key}")
    core = record["core"]
    if len(core) != 4 or not all(isinstance(value, int) for value in core) or core[0] >= core[2] or core[1] >= core[3]:
        raise WireError(f"outside: {path} has a core box {core} that is not a box")
    if not isinstance(record["dbu"], int) or record["dbu"] <= 0:
        raise WireError(f"outside: {path} has {record['dbu']} database units a micron")
    if not record["nets"]:
        raise WireError(f"outside: {path} has no routed net")
    for net, segments in record["nets"].items():
        for segment in segments:
            if (len(segment) != 5 or not isinstance(segment[0], str)
                    or not all(isinstance(value, int) for value in segment[1:])):
                raise WireError(f"outside: net {net} has a segment {segment} that is not [layer, x0, y0, x1, y1]")
    return record


def measure(record):
    """Routed length in um, in all and outside the core, by net and by layer."""
    scale = record["dbu"]
    total = 0
    outside = 0
    by_net = defaultdict(int)
    by_layer = defaultdict(int)
    for net, segments in record["nets"].items():
        for segment in segments:
            _, x0, y0, x1, y1 = segment
            length = abs(x1 - x0) + abs(y1 - y0)
            away = length - inside_length(segment, record["core"])
            total += length
            outside += away
            if away:
                by_net[net] += away
                by_layer[segment[0]] += away
    return {"total_um": total/scale, "outside_um": outside/scale,
            "by_net": {net: value/scale for net, value in sorted(by_net.items(), key=lambda item: (-item[1], item[0]))},
            "by_layer": {layer: value/scale for layer, value in sorted(by_layer.items())}}


def report(result, source):
    lines = [f"# written by python -m pgctl.outside from {source}",
             f"routed {result['total_um']:.2f} um",
             f"outside the core {result['outside_um']:.2f} um"]
    lines += [f"layer {layer} {value:.2f} um" for layer, value in result["by_layer"].items()]
    lines += [f"net {net} {value:.2f} um" for net, value in result["by_net"].items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Routed signal wire of a block outside its core, "
                                                 "from the segments that block/pgctl/wires.py dumps.")
    parser.add_argument("wires")
    parser.add_argument("--out")
    parser.add_argument("--most-percent", type=float, required=True,
                        help="share of the routed length that may lie outside the core")
    args = parser.parse_args(argv)
    try:
        result = measure(read(args.wires))
    except WireError as error:
        sys.exit(str(error))
    text = report(result, args.wires)
    if args.out:
        Path(args.out).write_text(text)
    if not result["total_um"]:
        sys.exit("outside: the routed nets have no length")
    share = 100*result["outside_um"]/result["total_um"]
    summary = (f"routed {result['total_um']:.2f} um, outside the core {result['outside_um']:.2f} um "
               f"({share:.2f} %)")
    if share > args.most_percent:
        sys.exit(f"outside: {summary}, more than {args.most_percent:g} %")
    print(summary)


if __name__ == "__main__":
    main()
