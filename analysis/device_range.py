"""sg13_lv MOS sizes against the model's stated range"""

import argparse
import pathlib
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
L_RANGE = (0.13e-6, 10e-6)
W_RANGE = (0.15e-6, 10e-6)
RELATIVE = 1e-6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$")


class RangeError(Exception):
    """A netlist that cannot be judged."""


def value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise RangeError(f"not a number: {text!r}")
    scale = SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RangeError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def devices(text):
    """Each sg13_lv MOS instance: name, model, width of one finger and length in metres."""
    found = []
    for line in logical_lines(text):
        if line[0] not in "xXmM":
            continue
        words = line.replace(" = ", "=").split()
        models = [word for word in words if word.lower() in MODELS]
        if not models:
            continue
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, _, text_value = word.partition("=")
                params[key.lower()] = text_value
        for key in ("w", "l"):
            if key not in params:
                raise RangeError(f"{words[0]}: no {key}=")
        width = value(params["w"])
        fingers = value(params.get("ng", "1"))
        if fingers < 1:
            raise RangeError(f"{words[0]}: ng={params['ng']}")
        found.append((words[0], models[0].lower(), width / fingers, value(params["l"])))
    return found


def inside(size, bounds):
    """Within the bounds, but for rounding in the last digits."""
    return bounds[0] * (1 - RELATIVE) <= size <= bounds[1] * (1 + RELATIVE)


def outside(found):
    """The devices whose finger width or length lies outside the stated range."""
    bad = []
    for name, model, width, length in found:
        if not inside(width, W_RANGE):
            bad.append(f"{name} {model}: W {width * 1e6:.4g} um")
        if not inside(length, L_RANGE):
            bad.append(f"{name} {model}: L {length * 1e6:.4g} um")
    return bad


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)
    status = 0
    for path in args.netlists:
        try:
            found = devices(path.read_text())
        except (OSError, RangeError) as error:
            print(f"{path}: cannot judge: {error}")
            status = 2
            continue
        bad = outside(found)
        print(f"{path}: {len(found)} devices, {len(bad)} outside the range")
        for line in bad:
            print(f"  {line}")
        if bad:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
