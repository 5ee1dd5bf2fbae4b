import math
import pathlib

import numpy as np
import pytest
from scipy.optimize import brentq

from analysis import tenmhz
from analysis.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 1e-3
CLOSED = 50e-9
GAP = 50e-9
FIRST = PERIOD + 11.3e-6
CAP = 40e-12
GM = 25e-9
DUTY = 1e-4


def transconductor(x, curve=0.0):
    return GM * x * (1 + curve * x ** 2)


def leakage(x, leak, leak_slope, leak_curve=0.0):
    return leak + leak_slope * x + leak_curve * x ** 2


def record(d_true=1.02e-4, pump=20e-18, leak=45e-15, leak_slope=0.0, leak_curve=0.0, false=0.0,
           levels=(0.6, 0.65, 0.55), gm_sign=1, ramp_sign=1, closed=CLOSED, count=21, curve=0.0, z_hold=0.17e6,
           ota_offset=-0.44e-3, jitter=None, copy_skew=0.0, copy_ota_shift=0.0, copy_missing=False, copy_level=0.0):
    """A 10 mHz record: a window every period moves d_true * T * I(VIN - VOUT) + pump onto the capacitor.

    The node leaks leak + leak_slope * dV + leak_curve * dV^2, dV = VIN - VOUT, in the filter and in
    its copy, whose source holds its capacitor node and takes the copy's window charges as spikes.
    The filter's capacitor also drifts by a false 'false' amperes, as the kit capacitor's rounding
    gives, and each window carries a switch-edge kick in and out. While held, ota sits
    ota_offset + z_hold * I from the capacitor. jitter, as (phase, aC), adds that much charge to
    alternate windows of the phase above or below.
    """
    rises = FIRST + PERIOD * np.arange(count)
    falls = rises + closed
    steps = (7.5e-3, 14.5e-3)
    stop = falls[-1] + 100e-6
    grid = [np.arange(0, stop, 5e-6)]
    for rise, fall in zip(rises, falls):
        grid.append(rise + np.arange(-20e-6, 60e-6, 1e-6))
        grid.append(np.array([rise - GAP - 1e-9, rise - GAP + 1e-9, rise - 1e-9, rise + 1e-9, fall - 1e-9, fall + 1e-9,
                              fall + GAP - 1e-9, fall + GAP + 1e-9]))
    for step in steps:
        grid.append(np.array([step, step + 1e-6]))
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]
    source = np.where(time < steps[0], levels[0], np.where(time < steps[1], levels[1], levels[2]))
    x = source - 0.6

    # capacitor: the windows' charges as steps, the leak integrated, the false drift as a sawtooth
    leak_current = leakage(x, leak, leak_slope, leak_curve)
    leaked = np.concatenate(([0.0], np.cumsum(np.diff(time) * (leak_current[1:] + leak_current[:-1]) / 2))) / CAP
    moved = np.zeros_like(time)
    level = 0.6001
    for window, (rise, fall) in enumerate(zip(rises, falls)):
        here = level + float(np.interp(rise, time, leaked))
        source_level = float(np.interp(rise, time, source))
        step = d_true * PERIOD * transconductor(source_level - here, curve) + pump
        side = "above" if source_level > 0.61 else "below" if source_level < 0.59 else "zero"
        if jitter is not None and window % 2 and side == jitter[0]:
            step += jitter[1] * 1e-18
        moved[time >= fall] += step / CAP
        level += step / CAP
    elapsed = np.where(time > FIRST, time - FIRST, 0.0)
    drift = false * elapsed / CAP
    kick = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        kick[(time >= rise) & (time < fall)] = 30e-6
    cap = 0.6001 + moved + leaked + drift - kick

    # phases: phi high while S1 is closed and in track before the release; phib low around each window
    phi = np.zeros_like(time)
    phib = np.full_like(time, 1.2)
    copy_phi = np.zeros_like(time)
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        phi[(time >= rise) & (time < fall)] = 1.2
        phib[(time >= rise - GAP) & (time < fall + GAP)] = 0.0
        if not (copy_missing and index == count // 2):
            copy_phi[(time >= rise + copy_skew) & (time < fall + copy_skew)] = 1.2
    phi[time < 1.3e-6] = 1.2
    phib[time < 1.3e-6] = 0.0
    copy_phi[time < 1.3e-6] = 1.2

    # the copy's source: the leak, and its windows as a 1 nA spike while S1 is closed
    copy_current = leak_current + np.where(copy_phi > 0.6, 1e-9, 0.0)
    copy_cap = np.full_like(time, 0.6001 + copy_level)

    current = transconductor(x, curve)
    held = np.ones_like(time)
    for rise, fall in zip(rises, falls):
        held[(time >= rise - GAP) & (time < fall + 10e-6)] = 0.0
    ota = cap + held * (ota_offset + z_hold * current)
    copy_ota = ota + held * copy_ota_shift
    ramp = 0.58 + 0.04 * time / stop
    ramp_current = -ramp_sign * CAP * 0.04 / stop * np.ones_like(time)
    return {
        "time": time, "v(xip.cap)": cap, "v(in)": source, "v(out)": cap, "v(src)": source,
        "v(cm_r)": np.full_like(time, 0.6), "i(vhold_r)": gm_sign * current, "v(ramp_c)": ramp,
        "i(vramp_c)": ramp_current, "v(xip.ota)": ota, "i(vcap_h)": copy_current, "v(cap_h)": copy_cap,
        "v(ota_h)": copy_ota + copy_cap - cap,
        "v(xip.phi)": phi, "v(xip.phib_gate)": phib, "v(phi_h)": copy_phi,
    }


def measure(columns, **options):
    return tenmhz.measure(columns, PERIOD, DUTY, CLOSED, **options)


def settled(d_true=1.02e-4, pump=20e-18, leak=45e-15, leak_slope=0.0, curve=0.0):
    """VOUT - VIN where a period's charge vanishes, from the record's own equations."""
    def period_charge(x):
        return d_true * PERIOD * transconductor(x, curve) + pump + leakage(x, leak, leak_slope) * PERIOD

    return -brentq(period_charge, -0.2, 0.2, xtol=1e-12)


def write(path, columns):
    names = ["time"] + tenmhz.COLUMNS
    lines = [" ".join(names)] + [" ".join(f"{columns[name][row]:.15e}" for name in names)
                                 for row in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_known_duty_and_offset():
    figures = measure(record())
    k = 1.02e-4 * GM * PERIOD
    assert figures["d_eff"] == pytest.approx(1.02e-4, rel=2e-3)
    assert figures["d_eff_ratio"] == pytest.approx(1.02, rel=2e-3)
    assert figures["hold_term_pct"] == pytest.approx(2.0, abs=0.2)
    assert figures["window_ns"] == pytest.approx(100, rel=1e-2)
    assert figures["gm_ns"] == pytest.approx(25.0, rel=1e-3)
    assert figures["c_pf"] == pytest.approx(40.0, rel=1e-3)
    assert figures["fc_chord_mhz"] == pytest.approx(k / (2 * math.pi * CAP * PERIOD) * 1e3, rel=3e-3)
    # a period's charge vanishes at (pump + leak * T) / k: 7.8 mV from the pump, 17.6 mV from the leak
    assert figures["vos_mv"] == pytest.approx((20e-18 + 45e-15 * PERIOD) / k * 1e3, rel=0.01)
    assert figures["vos_mv"] == pytest.approx(settled() * 1e3, rel=0.01)
    # the windows alone carry the pump and the leak over their 12 us
    assert figures["vos_windows_mv"] == pytest.approx((20e-18 + 45e-15 * 12e-6) / k * 1e3, rel=0.01)
    assert figures["i_leak_fa"] == pytest.approx(45.0, abs=0.05)
    assert figures["i_leak_above_fa"] == pytest.approx(45.0, abs=0.05)
    assert figures["ota_held_mv"] == pytest.approx(-0.44, abs=0.01)
    assert figures["z_hold_mohm"] == pytest.approx(0.17, rel=1e-2)
    assert figures["tau_s"] == pytest.approx(CAP * PERIOD / k, rel=3e-3)
    assert figures["vos_per_fa_mv"] == pytest.approx(1e-15 * PERIOD / k * 1e3, rel=3e-3)
    assert figures["q_spread_pct"] < 0.5


def test_twice_the_charge_reads_twice_the_duty():
    single = measure(record(d_true=1e-4))
    double = measure(record(d_true=2e-4))
    assert single["d_eff"] == pytest.approx(1e-4, rel=2e-3)
    assert double["d_eff"] == pytest.approx(2e-4, rel=2e-3)
    assert double["hold_term_pct"] == pytest.approx(100, abs=0.5)
    assert double["vos_mv"] == pytest.approx(single["vos_mv"] / 2, rel=0.01)


def test_leak_of_the_other_sign():
    figures = measure(record(leak=-45e-15))
    assert figures["i_leak_fa"] == pytest.approx(-45.0, abs=0.05)
    assert figures["vos_mv"] == pytest.approx(settled(leak=-45e-15) * 1e3, rel=0.01)
    assert figures["vos_mv"] < -9


def test_leak_that_follows_the_input():
    # 100 fA a volt: 50 fA at the first phase, 55 above and 45 below
    figures = measure(record(leak=50e-15, leak_slope=100e-15))
    assert figures["i_leak_above_fa"] == pytest.approx(55.0, abs=0.1)
    assert figures["i_leak_below_fa"] == pytest.approx(45.0, abs=0.1)
    assert figures["vos_mv"] == pytest.approx(settled(leak=50e-15, leak_slope=100e-15) * 1e3, rel=0.01)


def test_pump_of_the_other_sign():
    figures = measure(record(pump=-20e-18, leak=0.0))
    assert figures["vos_mv"] == pytest.approx(-20e-18 / (1.02e-4 * GM * PERIOD) * 1e3, rel=0.01)


def test_false_drift_of_the_filter_reaches_only_the_windows():
    # 60 fA over a window's 12 us is 0.7 aC, 0.3 mV at k = 2.55 fC/V; over a whole period it would be 24 mV
    quiet = measure(record())
    for false in (-60e-15, 60e-15):
        drifting = measure(record(false=false))
        assert drifting["d_eff"] == pytest.approx(quiet["d_eff"], rel=2e-3)
        assert drifting["vos_mv"] == pytest.approx(quiet["vos_mv"], abs=0.5)


def test_gm_is_the_replicas_chord():
    # a doublet-like curve: the chord over +-50 mV lies 5% above the slope at zero
    figures = measure(record(curve=20.0))
    assert figures["gm_ns"] == pytest.approx(25.0 * 1.05, rel=1e-3)
    assert figures["d_eff"] == pytest.approx(1.02e-4, rel=2e-3)
    # the parabola through the three phases takes the chord where the curve is odd
    assert figures["vos_mv"] == pytest.approx(settled(curve=20.0) * 1e3, rel=0.05)


def test_phase_order_below_first():
    figures = measure(record(levels=(0.6, 0.55, 0.65)))
    assert figures["d_eff"] == pytest.approx(1.02e-4, rel=2e-3)
    assert figures["vos_mv"] == pytest.approx(settled() * 1e3, rel=0.01)


def test_spread_is_the_worse_phase_in_either_order():
    # 10 aC on alternate windows is a 4% spread of a 127 aC half swing; the other phase is clean
    above = measure(record(jitter=("above", 10.0)))
    below = measure(record(jitter=("below", 10.0)))
    assert above["q_spread_pct"] == pytest.approx(below["q_spread_pct"], rel=0.2)
    assert above["q_spread_pct"] > 2


def test_capacitor_moving_against_the_input_fails():
    with pytest.raises(MeasurementError, match="against the input"):
        measure(record(d_true=-1e-4))


def test_replica_with_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="replica"):
        measure(record(gm_sign=-1))


def test_ramp_current_with_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="wrong sign"):
        measure(record(ramp_sign=-1))


def test_ota_moving_against_the_current_fails():
    with pytest.raises(MeasurementError, match="does not hold"):
        measure(record(z_hold=-0.17e6))


def test_copy_out_of_step_fails():
    with pytest.raises(MeasurementError, match="off the filter's"):
        measure(record(copy_skew=10e-9))


def test_copy_missing_a_window_fails():
    with pytest.raises(MeasurementError, match="windows against"):
        measure(record(copy_missing=True))


@pytest.mark.parametrize("level", [2e-3, -2e-3])
def test_copy_held_away_from_the_filter_fails(level):
    with pytest.raises(MeasurementError, match="from the filter's"):
        measure(record(copy_level=level))


@pytest.mark.parametrize("shift", [0.2e-3, -0.2e-3])
def test_copy_in_another_state_fails(shift):
    with pytest.raises(MeasurementError, match="not in the filter's state"):
        measure(record(copy_ota_shift=shift))


def test_window_of_the_wrong_width_fails():
    with pytest.raises(MeasurementError, match="closed for"):
        measure(record(closed=150e-9))


def test_wrong_period_fails():
    with pytest.raises(MeasurementError, match="apart"):
        tenmhz.measure(record(), 2 * PERIOD, DUTY, CLOSED)


def test_wrong_duty_fails():
    with pytest.raises(MeasurementError, match="not 200 ns"):
        tenmhz.measure(record(), PERIOD, 2 * DUTY, CLOSED)


def test_missing_phase_fails():
    with pytest.raises(MeasurementError, match="phases below"):
        measure(record(levels=(0.6, 0.65, 0.65)))


def test_short_phases_fail():
    with pytest.raises(MeasurementError, match="fewer than"):
        measure(record(), min_windows=7)


def test_no_balance_fails():
    # a leak that grows either way faster than the windows can carry: a period's charge never reaches zero
    with pytest.raises(MeasurementError, match="no balance"):
        measure(record(leak_curve=1e-10))


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "tenmhz.dat", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tenmhz.main(["--period", "1e-3", "--duty", "1e-4", "--closed", "50e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["d_eff_ratio"]) == pytest.approx(1.02, rel=2e-3)
    assert float(printed["vos_mv"]) == pytest.approx(settled() * 1e3, rel=0.01)


@pytest.mark.parametrize("name", ["missing.dat", "tenmhz_no_phi.dat", "tenmhz_no_copy.dat", "tenmhz_garbled.dat",
                                  "tenmhz_short.dat"])
def test_missing_or_garbled_input_fails(name, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert tenmhz.main(["--data", name, "--period", "1e-3", "--duty", "1e-4", "--closed", "50e-9"]) == 1
    assert "tenmhz:" in capsys.readouterr().err
