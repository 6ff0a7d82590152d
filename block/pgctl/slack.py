import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KINDS = ("setup", "hold", "recovery", "removal")
REPORTS = [f"build/block/pgctl/7_sta_{corner}.rpt" for corner in ("typ", "slow")]
CORNER = re.compile(r"corner (\S+)")
SLACK = re.compile(r"(\S+) (-?\d+\.\d+) (\S+) (\S+)")
NO_PATH = re.compile(r"(\S+) none")


class SlackError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    slack_ns: float
    endpoint: str
    startpoint: str


def read(path):
    """Corner name and {kind: worst path, or None where the report states no path} of one report."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SlackError(f"slack: cannot read {path}: {error}") from None

    corner = None
    worst = {}
    empty = set()
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        where = f"{path} line {number}"
        match = CORNER.fullmatch(line)
        if match:
            if corner is not None:
                raise SlackError(f"slack: {where} names a second corner")
            corner = match[1]
            continue
        if corner is None:
            raise SlackError(f"slack: {where} comes before the corner line")
        match = SLACK.fullmatch(line)
        if match and match[1] in KINDS:
            found = Worst(float(match[2]), match[3], match[4])
            if match[1] not in worst or found.slack_ns < worst[match[1]].slack_ns:
                worst[match[1]] = found
            continue
        match = NO_PATH.fullmatch(line)
        if match and match[1] in KINDS:
            empty.add(match[1])
            continue
        raise SlackError(f"slack: {where} is not a slack line: {line!r}")

    if corner is None:
        raise SlackError(f"slack: {path} has no corner line")
    for kind in KINDS:
        if kind in worst and kind in empty:
            raise SlackError(f"slack: {kind} at {corner} has paths and says none in {path}")
        if kind not in worst and kind not in empty:
            raise SlackError(f"slack: {kind} at {corner} is not reported in {path}")
    return corner, {kind: worst.get(kind) for kind in KINDS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pgctl.slack",
                                     description="Worst routed slack of pgctl by kind and corner.")
    parser.add_argument("reports", nargs="*", default=REPORTS, help="7_sta_<corner>.rpt of block/pgctl/routed_sta.tcl")
    args = parser.parse_args(argv)

    failures = []
    corners = {}
    for report in args.reports:
        try:
            corner, worst = read(report)
        except SlackError as error:
            failures.append(str(error))
            continue
        if corner in corners:
            failures.append(f"slack: corner {corner} is in {corners[corner][0]} and {report}")
            continue
        corners[corner] = (report, worst)

    for corner, (report, worst) in corners.items():
        for kind, path in worst.items():
            if path is None:
                print(f"slack: {corner} {kind} no path")
                continue
            print(f"slack: {corner} {kind} {path.slack_ns:.3f} ns at {path.endpoint} from {path.startpoint}")
            if path.slack_ns < 0:
                failures.append(f"slack: {kind} at {corner} fails by {-path.slack_ns:.4f} ns at {path.endpoint} "
                                f"from {path.startpoint}")

    for line in failures:
        print(line)
    return 1 if failures or not corners else 0


if __name__ == "__main__":
    sys.exit(main())
