"""Cut-off from the step response"""

import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.waveform import MeasurementError, fit_exponential, period_means, read_columns  # noqa: E402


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="step.dat", help="wrdata file, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--node", default="v(out)")
    parser.add_argument("--step", type=float, required=True, help="step time, s")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--span", type=float, default=20e-3, help="fitted time after the step, s")
    args = parser.parse_args(argv)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        columns = read_columns(path, [args.node])
        fc, tau, final, swing = cutoff(columns["time"], columns[args.node], args.step, args.period, args.span)
    except MeasurementError as error:
        print(f"step_fit: {error}", file=sys.stderr)
        return 1
    print(f"step fit over {args.span * 1e3:g} ms of period means: final {final:.6f} V, swing {swing * 1e3:.3f} mV")
    print(f"tau_ms = {tau * 1e3:.5g}")
    print(f"fc_hz = {fc:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
