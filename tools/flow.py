import json
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
RESULTS = "results/sky130hd/sequencer/base"
LOGS = "logs/sky130hd/sequencer/base"
REPORTS = "reports/sky130hd/sequencer/base"
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
UNTIMED_LINE = re.compile(r"^Warning: There (?:is|are) \d+ (?:unclocked|unconstrained) .*$", re.MULTILINE)


class ReportError(Exception):
    pass


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


# TIMING

def read_slacks(text, name="sta log"):
    """Worst setup and hold slack of one corner, from OpenSTA's report_worst_slack."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise ReportError(f"{name}: worst slack {kind} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{name}: unreadable slack '{value}'") from None
        # No constrained path gives INF, which must not pass as a large slack.
        if not math.isfinite(slack):
            raise ReportError(f"{name}: worst slack {kind} is {value}, no path was timed")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{name}: no worst slack {kind}")
    if re.search(r"^Error", text, re.MULTILINE):
        raise ReportError(f"{name}: OpenSTA reported an error")
    # A path that check_setup finds untimed would not show in the worst slack.
    untimed = UNTIMED_LINE.search(text)
    if untimed:
        raise ReportError(f"{name}: {untimed.group(0)}")
    return found["max"], found["min"]


def worst_slacks(corners):
    """Smallest setup and hold slack over the corners, each with the corner that sets it."""
    if not corners:
        raise ReportError("no corner was timed")
    setup = min(corners.items(), key=lambda item: item[1][0])
    hold = min(corners.items(), key=lambda item: item[1][1])
    return (setup[1][0], setup[0]), (hold[1][1], hold[0])


# LAYOUT

def read_route_metrics(text, name="route metrics"):
    """Detailed router's DRC count and the antenna check's violating nets and pins."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name}: not JSON ({error})") from None
    counts = []
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{name}: {key} is {value!r}, not a count")
        counts.append(value)
    return tuple(counts)


def read_klayout_drc(text, name="KLayout DRC report"):
    """Number of markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{name}: not a report database ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{name}: no items list")
    return len(items.findall("item"))


# FIGURES

def figures(work):
    work = pathlib.Path(work)
    corners = {}
    for corner in CORNERS:
        path = work / f"sta_{corner}.log"
        corners[corner] = read_slacks(read_text(path), str(path))
    (setup, setup_corner), (hold, hold_corner) = worst_slacks(corners)

    route_path = work / LOGS / "5_2_route.json"
    route_drc, antenna_nets, antenna_pins = read_route_metrics(read_text(route_path), str(route_path))
    drc_path = work / REPORTS / "6_drc.lyrdb"
    flow_drc = read_klayout_drc(read_text(drc_path), str(drc_path))
    kit_path = work / "kit_drc.lyrdb"
    kit_drc = read_klayout_drc(read_text(kit_path), str(kit_path))

    lines = [f"{corner}: setup {corners[corner][0]:.3f} ns, hold {corners[corner][1]:.3f} ns"
             for corner in CORNERS]
    lines.append(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    lines.append(f"detailed router DRC {route_drc}, antenna nets {antenna_nets}, "
                 f"antenna pins {antenna_pins}, flow's KLayout DRC {flow_drc}, kit's KLayout DRC {kit_drc}")
    lines.append(f"setup_slack_ns = {setup:.3f}")
    lines.append(f"hold_slack_ns = {hold:.3f}")
    # An antenna violation is listed once a net and again at each gate it reaches,
    # so the nets are counted.
    lines.append(f"violations = {route_drc + antenna_nets + flow_drc + kit_drc}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/flow.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
