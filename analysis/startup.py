"""Reference start-up time"""

import argparse
import collections
import os
import sys

import numpy as np

CORE_NA = 4.5
UNIT_NA = 1.5
BRANCHES = ("core", "gm", "out", "hold")
BAND = 0.05
TAIL = 0.05
# A record must run longer than this after the event, so that the lower bound of a reference
# that never starts exceeds the start-up rows' 1 ms.
RECORD_MS = 1.0

Startup = collections.namedtuple(
    "Startup", "t_ms times finals event_ms settled_ms unstarted")


class StartupError(Exception):
    pass


def read_table(path):
    """Return a dict of columns from an ngspice wrdata file with vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise StartupError(f"cannot read {path}: {error}")
    needed = ("time", "event") + BRANCHES
    missing = [name for name in needed if name not in header]
    if missing:
        raise StartupError(f"{path} lacks columns {', '.join(missing)}")
    if rows.shape[0] < 10 or rows.shape[1] != len(header):
        raise StartupError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise StartupError(f"{path} holds values that are not numbers")
    table = {name: rows[:, header.index(name)] for name in needed}
    if np.any(np.diff(table["time"]) <= 0):
        raise StartupError(f"{path}: time does not increase")
    return table


def tail_mean(time, values):
    """Mean over the last TAIL of the record: the final value."""
    start = time[-1] - TAIL * (time[-1] - time[0])
    return float(np.mean(values[time >= start]))


def check_steady(time, values, final):
    """The tail must stay within a fifth of the band, or the record is too short."""
    start = time[-1] - TAIL * (time[-1] - time[0])
    spread = np.max(np.abs(values[time >= start] - final))
    if spread > BAND / 5 * abs(final):
        raise StartupError("still moving at the end of the record")


def event_time(time, event):
    """Last upward crossing of 90% of the event signal's final value."""
    level = 0.9 * tail_mean(time, event)
    if level <= 0:
        raise StartupError("the event signal ends at or below zero")
    below = event < level
    rising = np.where(below[:-1] & ~below[1:])[0]
    if rising.size == 0:
        raise StartupError("the event signal never rises through 90% of its final value")
    k = rising[-1]
    fraction = (level - event[k]) / (event[k + 1] - event[k])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


def settle_time(time, values, final):
    """Time after which the values stay within BAND of final."""
    outside = np.abs(values - final) > BAND * abs(final)
    if not outside.any():
        return float(time[0])
    k = int(np.where(outside)[0][-1])
    if k == len(time) - 1:
        raise StartupError("still outside the band at the end of the record")
    # interpolate the exit through the nearer band edge
    edge = final + np.sign(values[k] - final) * BAND * abs(final)
    step = values[k + 1] - values[k]
    fraction = (edge - values[k]) / step if step != 0 else 1.0
    fraction = min(max(fraction, 0.0), 1.0)
    settled = float(time[k] + fraction * (time[k + 1] - time[k]))
    tail_start = time[-1] - TAIL * (time[-1] - time[0])
    if settled >= tail_start:
        raise StartupError("settles only inside the averaging tail: record too short")
    return settled


def design_currents(core_na=CORE_NA, unit_na=UNIT_NA):
    return {"core": core_na, "gm": unit_na, "out": unit_na, "hold": unit_na}


def startup(table, core_na=CORE_NA, unit_na=UNIT_NA):
    """Return the worst time after the event and each branch's, in ms, the
    final currents in nA, the event time and the last settling time in ms, and
    the branches that ended below a quarter of their design currents.

    A reference with such a branch has not started by the end of the record:
    its worst time is then the lower bound from the event to the record's end.
    """
    time = table["time"]
    start = event_time(time, table["event"])
    span_ms = (time[-1] - start) * 1e3
    if span_ms <= RECORD_MS:
        raise StartupError(
            f"the record ends {span_ms:.3g} ms after the event, not more than "
            f"{RECORD_MS:g} ms: too short to bound a start")
    design = design_currents(core_na, unit_na)
    finals = {}
    for branch in BRANCHES:
        finals[branch] = tail_mean(time, table[branch] * 1e9)
    unstarted = {branch: finals[branch] for branch in BRANCHES
                 if finals[branch] < 0.25 * design[branch]}
    if unstarted:
        return Startup(span_ms, {}, finals, start * 1e3, None, unstarted)

    times = {}
    absolute = {}
    for branch in BRANCHES:
        values = table[branch] * 1e9
        try:
            check_steady(time, values, finals[branch])
            settled = settle_time(time, values, finals[branch])
        except StartupError as error:
            raise StartupError(f"branch {branch}: {error}")
        times[branch] = max(0.0, settled - start) * 1e3
        absolute[branch] = settled * 1e3
    worst = max(times.values())
    return Startup(worst, times, finals, start * 1e3, max(absolute.values()), {})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", help="wrdata file (default $SIGNOFF_DIR/startup.txt)")
    parser.add_argument("--core-na", type=float, default=CORE_NA)
    parser.add_argument("--unit-na", type=float, default=UNIT_NA)
    args = parser.parse_args(argv)

    path = args.file
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("startup: no --file and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "startup.txt")

    print(f"startup: reading {path}", file=sys.stderr)
    try:
        table = read_table(path)
        result = startup(table, args.core_na, args.unit_na)
    except StartupError as error:
        print(f"startup: no value: {error}", file=sys.stderr)
        return 1

    design = design_currents(args.core_na, args.unit_na)
    for branch in BRANCHES:
        if branch in result.times:
            print(f"t_{branch}_ms = {result.times[branch]:.6g}")
        print(f"final_{branch}_na = {result.finals[branch]:.6g}")
    print(f"event_ms = {result.event_ms:.6g}")
    if result.unstarted:
        for branch, final in result.unstarted.items():
            print(f"startup: t_ms is a lower bound: branch {branch} ended at {final:.3g} nA, "
                  f"below a quarter of its design current {design[branch]:.3g} nA, "
                  f"so the reference had not started when the record ended")
    else:
        print(f"settled_ms = {result.settled_ms:.6g}")
    print(f"t_ms = {result.t_ms:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
