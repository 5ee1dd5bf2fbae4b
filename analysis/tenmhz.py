"""Effective duty and offset of the 10 mHz mode from the charge that each window moves onto the capacitor

The record holds three phases of the source: at the operating point's level, then above it, then
below it (the outer two in either order). Each window's charge is the capacitor's change times C
from just before phi rises to after the hold buffer has settled again. With k the charge per
window for each volt of input difference between the outer phases,

    k = (q_above - q_below) / (dV_above - dV_below),   dV = VIN - VOUT,
    d_eff = k / (gm * T)

with gm the chord of a replica transconductor over the same two phases, so that B2's pumping and
the switches' injection, which do not move with the input, drop out. Between the windows the
capacitor's node leaks, by about a microvolt a period, which ngspice does not resolve on the kit
capacitor at 0.6 V (the deck says why); that current is read instead from a copy of the filter
whose capacitor node a source holds at the filter's level, as the source's mean current over each
hold. The loop balances where a period's charge, the window's and the leakage over the hold,
vanishes; a parabola through the three phases gives that input difference, and VOUT - VIN of the
mode is its negative. The loop reaches it with the time constant C * T / k (about 16 s), far
beyond the run.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.waveform import MeasurementError, high_pulses, read_columns  # noqa: E402

CAP = "v(xip.cap)"
PHI = "v(xip.phi)"
PHIB = "v(xip.phib_gate)"
OTA = "v(xip.ota)"
COPY_CURRENT = "i(vcap_h)"
COPY_CAP = "v(cap_h)"
COPY_OTA = "v(ota_h)"
COPY_PHI = "v(phi_h)"
COLUMNS = [CAP, "v(in)", "v(out)", "v(src)", "v(cm_r)", "i(vhold_r)", "v(ramp_c)", "i(vramp_c)", OTA, COPY_CURRENT,
           COPY_CAP, COPY_OTA, PHI, PHIB, COPY_PHI]
# A source level counts as constant over an interval within this much, and as a new phase beyond it
LEVEL_TOL = 1e-3
# The outer phases must lie at least this far from the first one
STEP_MIN = 10e-3
# The copy stands for the filter only while its windows and its held ota agree with the filter's
COPY_EDGE_TOL = 5e-9
COPY_OTA_TOL = 0.1e-3
COPY_LEVEL_TOL = 1e-3


def mean_over(time, value, start, end):
    """Time mean of value from start to end, by trapezoids on the samples and the interpolated ends."""
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (end - start))


def capacitance(columns):
    """Value of the replica capacitor from its ramp: C = -integral of i(vramp_c) dt / change of v(ramp_c)."""
    time, current, voltage = columns["time"], columns["i(vramp_c)"], columns["v(ramp_c)"]
    swing = voltage[-1] - voltage[0]
    if not abs(swing) > 1e-3:
        raise MeasurementError("the replica capacitor's ramp does not move, so it gives no capacitance")
    charge = -float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))
    value = charge / swing
    if not value > 0:
        raise MeasurementError(f"the replica capacitor took {charge:.4g} C for {swing:.4g} V: "
                               "its current has the wrong sign")
    return value


def windows(columns, period, duty, closed):
    """Rises and falls of phi, and each window's length from phib's fall, checked against the codes."""
    time = columns["time"]
    rises, falls = high_pulses(time, columns[PHI])
    if len(falls) < 3:
        raise MeasurementError(f"only {len(falls)} whole windows of phi in the record")
    widths = falls - rises
    if np.any(np.abs(widths - closed) > 0.2 * closed):
        raise MeasurementError(f"S1 is closed for {widths.min() * 1e9:.4g} to {widths.max() * 1e9:.4g} ns, "
                               f"not {closed * 1e9:.4g} ns")
    spacing = np.diff(falls)
    if np.any(np.abs(spacing - period) > 0.01 * period):
        raise MeasurementError(f"the windows are {spacing.min() * 1e3:.5g} to {spacing.max() * 1e3:.5g} ms apart, "
                               f"not {period * 1e3:.5g} ms")

    # S2 opens before each window: phib's last fall before phi rises
    opened, _ = high_pulses(time, -columns[PHIB])
    starts = []
    for rise in rises:
        before = opened[opened < rise]
        if not len(before) or rise - before[-1] > 0.5 * period:
            raise MeasurementError(f"phib does not fall before phi rises at {rise * 1e3:.6g} ms")
        starts.append(before[-1])
    lengths = falls - np.array(starts)
    window = duty * period
    if np.any(np.abs(lengths - window) > 0.2 * window):
        raise MeasurementError(f"the windows from phib's fall to phi's fall last {lengths.min() * 1e9:.4g} to "
                               f"{lengths.max() * 1e9:.4g} ns, not {window * 1e9:.4g} ns")
    return rises, falls, float(np.mean(lengths))


def phases(columns, rises, falls, before, after, skip, min_windows):
    """Group the windows by the source's level over the whole period that ends with each.

    Window k counts when the source stays within LEVEL_TOL from after the previous window to after
    this one; runs of such windows at one level are the phases, each without its first skip windows.
    """
    time, source = columns["time"], columns["v(src)"]
    if falls[-1] + after > time[-1] or rises[0] - before < time[0]:
        raise MeasurementError("the record does not reach far enough around its first or last window")
    runs = []
    for index in range(1, len(falls)):
        start, end = falls[index - 1] + after, falls[index] + after
        inside = (time >= start) & (time <= end)
        levels = np.concatenate((source[inside], np.interp([start, end], time, source)))
        if np.ptp(levels) > LEVEL_TOL:
            continue  # the source steps during this period
        level = float(np.mean(levels))
        if runs and abs(runs[-1]["level"] - level) < LEVEL_TOL and runs[-1]["windows"][-1] == index - 1:
            runs[-1]["windows"].append(index)
        else:
            runs.append({"level": level, "windows": [index]})
    for run in runs:
        run["windows"] = run["windows"][skip:]
    source_start = float(source[0])
    if not runs or abs(runs[0]["level"] - source_start) > LEVEL_TOL:
        raise MeasurementError("the record does not begin with a phase at the source's starting level")
    found = {"zero": [r for r in runs if abs(r["level"] - source_start) < LEVEL_TOL],
             "above": [r for r in runs if r["level"] > source_start + STEP_MIN],
             "below": [r for r in runs if r["level"] < source_start - STEP_MIN]}
    if len(runs) != sum(len(group) for group in found.values()):
        raise MeasurementError("a phase of the source lies neither at its start nor at least "
                               f"{STEP_MIN * 1e3:g} mV from it")
    for name, group in found.items():
        if len(group) != 1:
            raise MeasurementError(f"the record holds {len(group)} phases {name} the source's start, not one")
        if len(group[0]["windows"]) < min_windows:
            raise MeasurementError(f"the phase {name} the source's start keeps {len(group[0]['windows'])} windows "
                                   f"after settling, fewer than {min_windows}")
    return {name: group[0]["windows"] for name, group in found.items()}


def charge(columns, cap, start, end):
    """Charge onto the filter's capacitor from start to end."""
    time = columns["time"]
    return cap * float(np.interp(end, time, columns[CAP]) - np.interp(start, time, columns[CAP]))


def copy_windows(columns, rises, falls):
    """The copy's windows must open and close with the filter's."""
    copy_rises, copy_falls = high_pulses(columns["time"], columns[COPY_PHI])
    if len(copy_rises) != len(rises):
        raise MeasurementError(f"the copy of the filter has {len(copy_rises)} windows "
                               f"against the filter's {len(rises)}")
    skew = max(float(np.max(np.abs(copy_rises - rises))), float(np.max(np.abs(copy_falls - falls))))
    if skew > COPY_EDGE_TOL:
        raise MeasurementError(f"the copy's windows are up to {skew * 1e9:.4g} ns off the filter's")


def phase_figures(columns, rises, falls, chosen, cap, before, after):
    """Window charges, the copy's leakage over the holds, and the time means over the phase's periods."""
    time, copy_level = columns["time"], columns[COPY_CAP]
    windows_q, leaks, holds_t, ota_offsets, copy_offsets = [], [], [], [], []
    for index in chosen:
        hold_start, window_start, window_end = falls[index - 1] + after, rises[index] - before, falls[index] + after
        windows_q.append(charge(columns, cap, window_start, window_end))
        leaks.append(mean_over(time, columns[COPY_CURRENT], hold_start, window_start))
        holds_t.append(window_start - hold_start)
        ota_offsets.append(mean_over(time, columns[OTA] - columns[CAP], hold_start, window_start))
        copy_offsets.append(mean_over(time, columns[COPY_OTA] - copy_level, hold_start, window_start))
    windows_q = np.array(windows_q)
    start, end = falls[chosen[0] - 1] + after, falls[chosen[-1]] + after
    last = (falls[chosen[-1] - 1] + after, end)
    difference = columns["v(in)"] - columns["v(out)"]
    return {
        "q": float(np.mean(windows_q)),
        "q_spread": float(np.std(windows_q)),
        "leak": float(np.sum(np.array(leaks) * holds_t) / np.sum(holds_t)),
        "hold_time": float(np.mean(holds_t)),
        "ota_offset": float(np.mean(ota_offsets)),
        "copy_ota_offset": float(np.mean(copy_offsets)),
        "dv": mean_over(time, difference, start, end),
        "dv_last": mean_over(time, difference, *last),
        "i_replica": mean_over(time, columns["i(vhold_r)"], start, end),
        "dv_replica": mean_over(time, columns["v(src)"] - columns["v(cm_r)"], start, end),
        "end": float(end),
    }


def balance(points):
    """Input difference at which the charge vanishes, on the parabola through three (dV, q) points.

    The root nearest the first point, taken in the numerically stable form; the parabola's slope
    there must be positive, as the loop needs to settle on it.
    """
    (x0, q0), *others = points
    x = np.array([p[0] - x0 for p in others])
    q = np.array([p[1] - q0 for p in others])
    # q(x) = a x^2 + b x + q0 through the two other points
    a, b = np.linalg.solve(np.column_stack((x ** 2, x)), q)
    discriminant = b * b - 4 * a * q0
    if discriminant < 0 or b <= 0:
        raise MeasurementError("the charge a period does not fall to zero with a rising slope between the phases, "
                               "so the loop has no balance near them")
    root = -2 * q0 / (b + math.sqrt(discriminant))
    return x0 + root


def measure(columns, period, duty, closed, before=2e-6, after=10e-6, skip=1, min_windows=3):
    """All figures of the mode from one record."""
    cap = capacitance(columns)
    rises, falls, window = windows(columns, period, duty, closed)
    copy_windows(columns, rises, falls)
    level = float(np.max(np.abs(columns[COPY_CAP] - columns[CAP])))
    if level > COPY_LEVEL_TOL:
        raise MeasurementError(f"the copy's capacitor node lies up to {level * 1e3:.4g} mV from the filter's, "
                               f"beyond {COPY_LEVEL_TOL * 1e3:g} mV")
    found = phases(columns, rises, falls, before, after, skip, min_windows)

    figures = {name: phase_figures(columns, rises, falls, chosen, cap, before, after) for name, chosen in found.items()}
    zero, above, below = figures["zero"], figures["above"], figures["below"]
    worst = max(figures.values(), key=lambda phase: abs(phase["copy_ota_offset"] - phase["ota_offset"]))
    if abs(worst["copy_ota_offset"] - worst["ota_offset"]) > COPY_OTA_TOL:
        raise MeasurementError(f"the copy holds ota {worst['copy_ota_offset'] * 1e3:.4g} mV from its capacitor node "
                               f"against the filter's {worst['ota_offset'] * 1e3:.4g} mV: "
                               "it is not in the filter's state")
    span = above["dv"] - below["dv"]
    if not span > STEP_MIN:
        raise MeasurementError(f"the input difference spans {span * 1e3:.4g} mV between the outer phases, "
                               "so the source's steps do not reach the filter's input")
    slope = (above["q"] - below["q"]) / span
    if not slope > 0:
        raise MeasurementError(f"the capacitor gains {above['q']:.4g} C a window above and {below['q']:.4g} C below: "
                               "it moves against the input difference")
    replica_span = above["dv_replica"] - below["dv_replica"]
    if not abs(replica_span) > STEP_MIN:
        raise MeasurementError("the replica's input difference does not follow the source's steps")
    gm = (above["i_replica"] - below["i_replica"]) / replica_span
    if not gm > 0:
        raise MeasurementError(f"the replica transconductor gives {gm:.4g} S: its current has the wrong sign")
    hold_impedance = (above["ota_offset"] - below["ota_offset"]) / (above["i_replica"] - below["i_replica"])
    if not hold_impedance > 0:
        raise MeasurementError(f"ota moves by {(above['ota_offset'] - below['ota_offset']) * 1e3:.4g} mV against the "
                               "transconductor's current while held: B2 does not hold it")
    period_measured = float(np.mean(np.diff(falls)))
    d_eff = slope / (gm * period_measured)
    tau = cap * period_measured / slope

    # Balance of the whole period, and of the windows alone
    names = ("zero", "above", "below")
    whole = [(figures[name]["dv"], figures[name]["q"] + figures[name]["leak"] * figures[name]["hold_time"])
             for name in names]
    windows_only = [(figures[name]["dv"], figures[name]["q"]) for name in names]
    vos = -balance(whole)
    vos_windows = -balance(windows_only)
    run_time = zero["end"] - falls[0]
    return {
        "d_eff": d_eff,
        "d_eff_ratio": d_eff / duty,
        "hold_term_pct": 100 * (d_eff / duty - 1),
        "window_ns": window * 1e9,
        "fc_chord_mhz": slope / (2 * math.pi * cap * period_measured) * 1e3,
        "q_above_ac": above["q"] * 1e18,
        "q_below_ac": below["q"] * 1e18,
        "q_zero_ac": zero["q"] * 1e18,
        "q_spread_pct": 100 * max(above["q_spread"], below["q_spread"]) / (slope * span / 2),
        "i_leak_fa": zero["leak"] * 1e15,
        "i_leak_above_fa": above["leak"] * 1e15,
        "i_leak_below_fa": below["leak"] * 1e15,
        "ota_held_mv": zero["ota_offset"] * 1e3,
        "z_hold_mohm": hold_impedance / 1e6,
        "dv_zero_mv": zero["dv"] * 1e3,
        "dv_above_mv": above["dv"] * 1e3,
        "dv_below_mv": below["dv"] * 1e3,
        "gm_ns": gm * 1e9,
        "c_pf": cap * 1e12,
        "period_ms": period_measured * 1e3,
        "vos_start_mv": -zero["dv_last"] * 1e3,
        "vos_windows_mv": vos_windows * 1e3,
        "vos_leak_mv": (vos - vos_windows) * 1e3,
        "vos_mv": vos * 1e3,
        "vos_per_fa_mv": 1e-15 * period_measured / slope * 1e3,
        "tau_s": tau,
        "settled_pct": 100 * (1 - math.exp(-run_time / tau)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", default="tenmhz.dat", help="wrdata file, in $SIGNOFF_DIR unless absolute")
    parser.add_argument("--period", type=float, required=True, help="the generator's period, s")
    parser.add_argument("--duty", type=float, required=True, help="the nominal duty D/P")
    parser.add_argument("--closed", type=float, required=True, help="time S1 is closed in each window, s")
    parser.add_argument("--before", type=float, default=2e-6, help="read the capacitor this long before phi rises, s")
    parser.add_argument("--after", type=float, default=10e-6, help="and this long after phi falls, s")
    parser.add_argument("--skip", type=int, default=1, help="windows left out at the start of each phase")
    parser.add_argument("--min-windows", type=int, default=3, help="fewest windows a phase must keep")
    args = parser.parse_args(argv)
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / args.data
    print(f"tenmhz: reading {path}", flush=True)
    try:
        columns = read_columns(path, COLUMNS)
        figures = measure(columns, args.period, args.duty, args.closed, args.before, args.after, args.skip,
                          args.min_windows)
    except MeasurementError as error:
        print(f"tenmhz: {error}", file=sys.stderr)
        return 1
    print(f"tenmhz: charge per window {figures['q_above_ac']:.5g} aC at {figures['dv_above_mv']:.4g} mV, "
          f"{figures['q_below_ac']:.5g} aC at {figures['dv_below_mv']:.4g} mV, {figures['q_zero_ac']:.5g} aC at "
          f"{figures['dv_zero_mv']:.4g} mV; gm {figures['gm_ns']:.5g} nS and C {figures['c_pf']:.5g} pF from the "
          "deck's replicas")
    print(f"tenmhz: the copy's capacitor node takes {figures['i_leak_fa']:.4g} fA between the windows at the first "
          f"phase, {figures['i_leak_above_fa']:.4g} fA above and {figures['i_leak_below_fa']:.4g} fA below")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
