"""Figures of the generator's run through the stock flow, read from the flow's own reports.

setup_slack_ns and hold_slack_ns are the worst of the slow and fast Liberty corners, from the
report that flow/corner_slack.tcl writes after the final report (extracted parasitics). The
final SDC must carry the 5% derate, early and late, on cell and net delays. violations is the
detailed router's DRC count plus the antenna checker's net violations after routing. Any missing,
unread or inconsistent report raises ReportError, and the script then exits 1 with no figure.
"""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = 0.05


class ReportError(Exception):
    """A report is missing, garbled or disagrees with another."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def parse_slack(text):
    """{(corner, check): slack in ns} from the corner slack report; every corner and check."""
    slacks = {}
    unit = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) == 2 and words[0] == "unit":
            unit = words[1]
            continue
        if len(words) == 4 and words[0] == "corner" and words[2] in CHECKS:
            try:
                value = float(words[3])
            except ValueError:
                raise ReportError(f"slack report line {number}: no number in '{line}'") from None
            if not math.isfinite(value):
                raise ReportError(f"slack report line {number}: slack {words[3]}")
            key = (words[1], words[2])
            if key in slacks:
                raise ReportError(f"slack report line {number}: {key[0]} {key[1]} given twice")
            slacks[key] = value
            continue
        raise ReportError(f"slack report line {number}: unread line '{line}'")
    if unit != "ns":
        raise ReportError(f"slack report: time unit {unit}, not ns")
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise ReportError("slack report: no slack for " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    """The worst (lowest) slack of one check over the corners."""
    return min(slacks[(corner, check)] for corner in CORNERS)


def check_derate(sdc_text):
    """The SDC that the flow timed with sets at least 5% early and late on cells and nets."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [w for w in words[1:] if w.startswith("-")]
        values = [w for w in words[1:] if not w.startswith("-")]
        if len(values) != 1:
            raise ReportError(f"derate not read: '{line.strip()}'")
        try:
            value = float(values[0])
        except ValueError:
            raise ReportError(f"derate not read: '{line.strip()}'") from None
        kinds = [k for k in ("-cell_delay", "-net_delay") if k in flags] or ["-cell_delay", "-net_delay"]
        edges = [e for e in ("-early", "-late") if e in flags] or ["-early", "-late"]
        for edge in edges:
            for kind in kinds:
                found[(edge, kind)] = value
    for kind in ("-cell_delay", "-net_delay"):
        early = found.get(("-early", kind))
        late = found.get(("-late", kind))
        if early is None or early > 1 - DERATE + 1e-9:
            raise ReportError(f"the timed SDC has no early derate of 5% on {kind[1:]}s")
        if late is None or late < 1 + DERATE - 1e-9:
            raise ReportError(f"the timed SDC has no late derate of 5% on {kind[1:]}s")


def _last_count(pattern, log_text, what):
    counts = re.findall(pattern, log_text)
    if not counts:
        raise ReportError(f"route log: no {what}")
    return int(counts[-1])


def count_drc(drc_text, log_text):
    """Routing DRC violations: the router's last count, which its DRC report must match."""
    counted = _last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text,
                          "final count of routing violations")
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.MULTILINE))
    if drc_text.strip() and listed == 0:
        raise ReportError("routing DRC report holds no violation entry that can be read")
    if listed != counted:
        raise ReportError(f"routing DRC report lists {listed} violations, the router counted {counted}")
    return counted


def count_antenna(antenna_text, log_text):
    """Antenna net violations after routing; the checker's report must be empty when there are none."""
    nets = _last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text,
                       "antenna check after routing")
    if nets == 0 and antenna_text.strip():
        raise ReportError("the antenna report is not empty, but the checker found no net violation")
    if nets > 0 and not antenna_text.strip():
        raise ReportError(f"the antenna checker found {nets} net violations, but its report is empty")
    return nets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--slack", required=True, help="corner slack report (corner_slack.tcl)")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed routing step's log")
    parser.add_argument("--antenna", required=True, help="the antenna checker's report after routing")
    parser.add_argument("--sdc", required=True, help="the SDC of the final timing")
    args = parser.parse_args(argv)
    try:
        slacks = parse_slack(read(args.slack))
        check_derate(read(args.sdc))
        route_log = read(args.route_log)
        drc = count_drc(read(args.drc), route_log)
        antenna = count_antenna(read(args.antenna), route_log)
    except ReportError as error:
        print(f"flow: {error}")
        return 1
    for corner in CORNERS:
        print(f"flow: corner {corner}: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.4f} ns")
    print(f"flow: routing DRC {drc}, antenna net violations {antenna}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
