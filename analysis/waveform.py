"""Waveform reading and exponential fits for the filter benches"""

import math
import pathlib

import numpy as np
from scipy.optimize import minimize_scalar


class MeasurementError(Exception):
    """The data cannot give the figure."""


def read_columns(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    scale names the sweep column, which must not run backwards; give None for a nested sweep.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds too few lines")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    columns = {}
    for name in ((scale,) if scale else ()) + tuple(names):
        if name.lower() not in header:
            raise MeasurementError(f"{path}: no column {name} in {header}")
        columns[name] = table[:, header.index(name.lower())]
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if scale and np.any(np.diff(columns[scale]) < 0):
        raise MeasurementError(f"{path}: {scale} runs backwards")
    return columns


def period_means(time, value, start, period, count):
    """Mean of value over each of count whole periods from start, by trapezoids on the samples."""
    if period <= 0 or count < 1:
        raise MeasurementError("a period and a count of periods must be positive")
    end = start + count * period
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"the data span {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {end:.6g} s")
    edges = start + period * np.arange(count + 1)
    grid = np.union1d(time[(time > start) & (time < end)], edges)
    samples = np.interp(grid, time, value)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    centres = edges[:-1] + period / 2 - start
    return centres, np.diff(at_edges) / period


def fit_exponential(t, y, tau_guess, spread=100.0, final=None):
    """Three-parameter fit y = final + swing * exp(-t / tau); returns final, swing, tau and whether tau sits on a bound.

    final and swing are linear for a given tau, so only tau is searched, on a log scale from
    tau_guess / spread to tau_guess * spread; this stays exact where the record is short against tau.
    Given a known final value, only swing and tau are fitted, which stays well conditioned where the
    record is short against tau.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) < 6:
        raise MeasurementError("too few points for a three-parameter fit")
    scale = float(np.ptp(y))
    if not scale > 0:
        raise MeasurementError("the record is flat, so it has no time constant")
    centre_value = y.mean() if final is None else float(final)
    shifted = (y - centre_value) / scale

    def solve(log_tau):
        decay = np.exp(-(t - t[0]) / math.exp(log_tau))
        basis = decay[:, None] if final is not None else np.column_stack((np.ones_like(t), decay))
        weights, *_ = np.linalg.lstsq(basis, shifted, rcond=None)
        return weights, float(np.sum((basis @ weights - shifted) ** 2))

    centre = math.log(tau_guess)
    grid = np.linspace(centre - math.log(spread), centre + math.log(spread), 401)
    costs = [solve(value)[1] for value in grid]
    best = int(np.argmin(costs))
    at_bound = best in (0, len(grid) - 1)
    if at_bound:
        log_tau = grid[best]
    else:
        try:
            found = minimize_scalar(lambda value: solve(value)[1], bracket=(grid[best - 1], grid[best], grid[best + 1]),
                                    options={"xtol": 1e-10, "maxiter": 500})
        except (ValueError, RuntimeError) as error:
            raise MeasurementError(f"the time constant search failed: {error}") from None
        log_tau = found.x
    tau = math.exp(log_tau)
    weights, _ = solve(log_tau)
    if final is None:
        final, swing = weights[0] * scale + centre_value, weights[1] * scale * math.exp(t[0] / tau)
    else:
        final, swing = centre_value, weights[0] * scale * math.exp(t[0] / tau)
    return final, swing, tau, at_bound


def high_pulses(time, value):
    """Rise and fall times of each whole pulse above the middle of value's range, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    middle = (value.max() + value.min()) / 2
    high = value > middle
    crossings = np.flatnonzero(high[1:] != high[:-1])
    moments = time[crossings] + (middle - value[crossings]) * (time[crossings + 1] - time[crossings]) / (
        value[crossings + 1] - value[crossings])
    rising = high[crossings + 1]
    # Drop a pulse cut by either end of the record
    if len(moments) and not rising[0]:
        moments, rising = moments[1:], rising[1:]
    if len(moments) % 2:
        moments, rising = moments[:-1], rising[:-1]
    return moments[0::2], moments[1::2]
