"""Input-to-output offset of the running filter, from a short run that carries a known input doublet"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np
from scipy.optimize import minimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.waveform import MeasurementError, high_pulses, period_means, read_columns  # noqa: E402

# Smallest peak response to the source's doublet that still pins the time constant; the bench's
# 10 mV doublet of 1 ms a side gives about 0.6 mV
MIN_SWING = 0.3e-3
# Largest rms misfit of the period means, as a share of that peak response
MAX_MISFIT = 0.03
# The source counts as still before its doublet within this
SOURCE_REST = 1e-6
# Slowest decay per period of the kick that the output buffer shows after a source edge
KICK_DECAY = 0.9


def charge_windows(time, phase, period, start, end):
    """Rise and fall times of the switch's charge windows; the record's track phase is cut by its start, so no window."""
    rises, falls = high_pulses(time, phase)
    if len(rises) < 2:
        raise MeasurementError("the switch phase shows no running clock")
    if np.any(np.abs(np.diff(rises) / period - 1) > 0.01):
        raise MeasurementError(f"the charge windows do not repeat every {period * 1e6:g} us")
    if rises[0] > start or falls[-1] < end - period:
        raise MeasurementError(f"the charge windows run from {rises[0]:.6g} to {falls[-1]:.6g} s, "
                               f"not across {start:.6g} to {end:.6g} s")
    return rises, falls


def source_edges(time, source, period):
    """Start time and size of each move of the source; moves closer than half a period are one edge."""
    moving = np.flatnonzero(np.diff(source) != 0)
    if not len(moving):
        return []
    runs = np.split(moving, np.flatnonzero(np.diff(time[moving]) > period / 2) + 1)
    return [(float(time[run[0]]), float(source[run[-1] + 1] - source[run[0]])) for run in runs]


def clocked_response(rises, falls, drive, tau, period, stop):
    """Output's response to drive through the clocked loop, as knots: it moves by 1 - exp(-period / tau) of its
    distance from the drive in each window, linearly across the window, and holds between windows."""
    share = 1 - math.exp(-period / tau)
    level = 0.0
    times, values = [0.0], [0.0]
    for rise, fall, target in zip(rises, falls, drive):
        after = level + share * (target - level)
        times += [rise, fall]
        values += [level, after]
        level = after
    times.append(max(stop, falls[-1]) + period)
    values.append(level)
    return np.array(times), np.array(values)


def settled_offset(time, output, source, phase, start, period, span, tau_guess, spread=10.0):
    """Final value of output minus the source's final value, from the period means over span after start.

    The source sits at its final value until the clock runs, then carries a doublet whose response
    through the clocked loop is known for a given time constant tau. The period means are fitted as
    a constant (the figure), a free decay exp(-t / tau) for the loop's own drift after the release,
    that response at unit gain, and three nuisance terms: a lag of the loop behind the source, in
    proportion to the source's distance from the response, and the output buffer's kick at each
    source edge, in proportion to the edge, free in the edge's own period and then decaying by a
    fitted ratio each period. tau is searched on a log scale within spread of tau_guess.
    """
    count = int(round(span / period))
    end = start + count * period
    final_source = float(source[-1])
    centres, means = period_means(time, output - final_source, start, period, count)
    rises, falls = charge_windows(time, phase, period, start, end)
    if np.any(np.abs(source[time < rises[0]] - final_source) > SOURCE_REST):
        raise MeasurementError("the source moves before the clock runs")
    drive = np.interp((rises + falls) / 2, time, source - final_source)
    edges = source_edges(time, source, period)
    if not np.any(drive) or not edges:
        raise MeasurementError("the source carries no doublet to pin the time constant")
    _, source_means = period_means(time, source - final_source, start, period, count)

    # Periods since each edge, counted from the period that holds it
    index = np.arange(count)
    since = [(index - math.floor((moment - start) / period), size) for moment, size in edges]
    edge_period = sum(np.where(elapsed == 0, size, 0.0) for elapsed, size in since)

    def solve(log_tau, kick_ratio):
        tau = math.exp(log_tau)
        _, swing = period_means(*clocked_response(rises, falls, drive, tau, period, end), start, period, count)
        tail = sum(np.where(elapsed >= 1, size * kick_ratio ** np.maximum(elapsed - 1, 0), 0.0)
                   for elapsed, size in since)
        basis = np.column_stack((np.ones_like(centres), np.exp(-(centres - centres[0]) / tau),
                                 source_means - swing, edge_period, tail))
        weights, *_ = np.linalg.lstsq(basis, means - swing, rcond=None)
        residual = basis @ weights + swing - means
        return weights, swing, residual

    def cost(point):
        log_tau, kick = point
        if abs(log_tau - math.log(tau_guess)) > math.log(spread) or not 0 <= kick <= KICK_DECAY:
            return math.inf
        return float(np.sum(solve(log_tau, kick)[2] ** 2))

    centre = math.log(tau_guess)
    taus = np.linspace(centre - math.log(spread), centre + math.log(spread), 61)
    kicks = np.linspace(0, KICK_DECAY, 19)
    costs = np.array([[cost((value, kick)) for kick in kicks] for value in taus])
    row, column = np.unravel_index(int(np.argmin(costs)), costs.shape)
    if row in (0, len(taus) - 1):
        raise MeasurementError(f"the time constant lies outside a {spread:g}-fold of {tau_guess * 1e3:g} ms")
    found = minimize(cost, [taus[row], kicks[column]], method="Nelder-Mead",
                     options={"xatol": 1e-9, "fatol": 1e-24, "maxiter": 4000})
    if not np.isfinite(found.fun):
        raise MeasurementError("the time constant search failed")
    log_tau, kick = found.x
    tau = math.exp(log_tau)
    if abs(log_tau - centre) > math.log(spread) * 0.999:
        raise MeasurementError(f"the time constant lies outside a {spread:g}-fold of {tau_guess * 1e3:g} ms")
    weights, swing, residual = solve(log_tau, kick)
    peak = float(np.ptp(swing))
    if peak < MIN_SWING:
        raise MeasurementError(f"the doublet moves the output only {peak * 1e3:.3g} mV, "
                               f"less than the {MIN_SWING * 1e3:g} mV that pins the time constant")
    misfit = float(np.sqrt(np.mean(residual ** 2)))
    if misfit > MAX_MISFIT * peak:
        raise MeasurementError(f"the record misses the fitted form by {misfit * 1e6:.3g} uV rms "
                               f"against a doublet response of {peak * 1e3:.3g} mV")
    return float(weights[0]), tau, peak, misfit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="offset.dat", help="wrdata file, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--output", default="v(out)")
    parser.add_argument("--source", default="v(src)")
    parser.add_argument("--phase", default="v(xip.phi)", help="main switch's gate, high while it charges")
    parser.add_argument("--start", type=float, required=True, help="first period start, s")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--span", type=float, required=True, help="fitted time, s")
    parser.add_argument("--tau", type=float, default=16e-3, help="first guess of the time constant, s")
    args = parser.parse_args(argv)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    try:
        columns = read_columns(path, [args.output, args.source, args.phase])
        vos, tau, peak, misfit = settled_offset(columns["time"], columns[args.output], columns[args.source],
                                                columns[args.phase], args.start, args.period, args.span, args.tau)
    except MeasurementError as error:
        print(f"offset_fit: {error}", file=sys.stderr)
        return 1
    print(f"offset fit over {args.span * 1e3:g} ms of period means: tau {tau * 1e3:.4g} ms, "
          f"doublet response {peak * 1e3:.3g} mV, misfit {misfit * 1e6:.3g} uV rms")
    print(f"vos_mv = {vos * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
