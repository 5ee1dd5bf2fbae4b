"""One figure from an Icarus bench's log, only if the bench ran to its end.

The bench prints its figure as `NAME = N` (a count) and then a completion line of its own. A log
without the completion line, with no figure, with the figure twice or with a figure that is not
a whole count is an incomplete run: LogError, and the script exits 1 with no figure.
"""

import argparse
import pathlib
import re
import sys


class LogError(Exception):
    """The bench did not complete, or its figure cannot be read."""


def read_figure(text, name, done):
    """The count printed as `name = N` in a log that holds the line `done`."""
    lines = [line.strip() for line in text.splitlines()]
    if done not in lines:
        raise LogError(f"the bench did not complete: no line '{done}'")
    found = [line for line in lines if line.split(" = ")[0] == name]
    if len(found) != 1:
        raise LogError(f"{len(found)} lines give {name}, not one")
    match = re.fullmatch(re.escape(name) + r" = (\d+)", found[0])
    if not match:
        raise LogError(f"unread figure line '{found[0]}'")
    if lines.index(found[0]) > lines.index(done):
        raise LogError(f"{name} printed after the completion line")
    return int(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="the bench's log")
    parser.add_argument("--name", required=True, help="the figure's name")
    parser.add_argument("--done", required=True, help="the bench's completion line")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.log)
    try:
        if not path.is_file():
            raise LogError(f"no log {path}")
        value = read_figure(path.read_text(errors="replace"), args.name, args.done)
    except LogError as error:
        print(f"logic: {path.name}: {error}")
        return 1
    print(f"{args.name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
