"""Cut-off from the step response"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.waveform import MeasurementError, fit_exponential, period_means, read_columns  # noqa: E402

# Farthest the fitted final value may lie from the source's, and the swing's tolerance against the source's step
FINAL_BAND = 5e-3
SWING_TOLERANCE = 0.10


def cutoff(time, output, step_time, period, span, final=None, spread=100.0):
    """Cut-off in Hz from an exponential fit to the period means of the output over span after step_time: three
    parameters, or two where the final value is given."""
    count = int(round(span / period))
    centres, means = period_means(time, output, step_time, period, count)
    if abs(means[-1] - means[0]) < 1e-6:
        raise MeasurementError("the output does not move after the step")
    final, swing, tau, at_bound = fit_exponential(centres, means, span / 2, spread, final)
    if at_bound:
        raise MeasurementError(f"the time constant lies outside {spread:g} times or a {spread:g}th of {span / 2 * 1e3:g} ms")
    return 1 / (2 * math.pi * tau), tau, final, swing


def source_step(time, source, period):
    """Time, level before and level after of the source's one step."""
    before, after = float(source[0]), float(source[-1])
    size = after - before
    if not abs(size) > 1e-6:
        raise MeasurementError("the source does not step")
    moved = np.flatnonzero(np.abs(source - before) > 1e-3 * abs(size))
    edge = float(time[max(moved[0] - 1, 0)])
    if np.any(np.abs(source[time >= edge + period] - after) > 1e-2 * abs(size)):
        raise MeasurementError("the source moves again after its step")
    return edge, before, after


def check_response(time, source, start, period, final, swing, tau):
    """Fail a fitted response that does not follow the source: final value off the source's, swing of the wrong sign
    or size. swing is the fitted exponential's amplitude at start."""
    edge, before, after = source_step(time, source, period)
    if abs(final - after) > FINAL_BAND:
        raise MeasurementError(f"the output settles at {final:.4f} V, {(final - after) * 1e3:+.3g} mV from the "
                               f"source's {after:.4f} V")
    step = after - before
    # Extrapolate the fitted exponential back to the source's edge
    response = -swing * math.exp((start - edge) / tau)
    if response * step <= 0:
        raise MeasurementError(f"the output moves {response * 1e3:+.3g} mV against the source's {step * 1e3:+.3g} mV step")
    if abs(response / step - 1) > SWING_TOLERANCE:
        raise MeasurementError(f"the output moves {response * 1e3:+.3g} mV for the source's {step * 1e3:+.3g} mV step, "
                               f"more than {SWING_TOLERANCE:.0%} off")
    return response


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="step.dat", help="wrdata file, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--node", default="v(out)")
    parser.add_argument("--source", default="v(src)")
    parser.add_argument("--step", type=float, required=True, help="step time, s")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--span", type=float, default=20e-3, help="fitted time after the step, s")
    args = parser.parse_args(argv)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        columns = read_columns(path, [args.node, args.source])
        fc, tau, final, swing = cutoff(columns["time"], columns[args.node], args.step, args.period, args.span)
        response = check_response(columns["time"], columns[args.source], args.step, args.period, final, swing, tau)
    except MeasurementError as error:
        print(f"step_fit: {error}", file=sys.stderr)
        return 1
    print(f"step fit over {args.span * 1e3:g} ms of period means: final {final:.6f} V, swing {swing * 1e3:.3f} mV, "
          f"{response * 1e3:.3f} mV from the source's edge")
    print(f"tau_ms = {tau * 1e3:.5g}")
    print(f"fc_hz = {fc:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
