import math
import pathlib

import numpy as np
import pytest

from analysis import offset_fit
from analysis.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 100e-6
STEP = PERIOD / 40
SPAN = 4e-3
START = 0.5e-3


def doublet(time, size=10e-3, first=1.05e-3, side=1e-3):
    """The bench's source: 0.6 V, then up by size for one side, down by size for the next, then back."""
    up = (time >= first) & (time < first + side)
    down = (time >= first + side) & (time < first + 2 * side)
    return 0.6 + size * up - size * down


def record(final, begin, tau=16e-3, size=10e-3, ripple=1e-3, lag=0.0, kick=0.0, stop=4.5e-3):
    """A clocked first-order loop as in the filter: the switch closes on samples 4 to 7 of every 40
    (10% duty) after a track phase, and the capacitor then moves toward the source plus final.

    lag delays the source that the loop sees (first order), kick adds to the output a share of each
    source edge that decays with a 110 us time constant, as the output buffer shows, and ripple adds
    clock feedthrough while the switch is closed (its period mean is ripple / 10).
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    source = doublet(time, size)
    closed = np.arange(len(time)) % 40
    phase = np.where((closed >= 4) & (closed <= 7) | (np.arange(len(time)) < 4), 1.2, 0.0)
    seen, level, kicked = 0.6, 0.6 + begin, 0.0
    output = np.empty_like(time)
    for index in range(len(time)):
        seen += (source[index] - seen) * (1 - math.exp(-STEP / lag) if lag else 1.0)
        if index >= 4 and 4 <= closed[index] <= 7:
            target = seen + final
            level = target + (level - target) * math.exp(-STEP / (0.1 * tau))
        if index:
            kicked = kicked * math.exp(-STEP / 110e-6) + kick * (source[index] - source[index - 1])
        output[index] = level + kicked + (ripple if 4 <= closed[index] <= 7 else 0.0)
    return time, output, source, phase


def fit(time, output, source, phase, span=SPAN):
    return offset_fit.settled_offset(time, output, source, phase, START, PERIOD, span, 16e-3)


def write(path, time, output, source, phase):
    lines = ["time v(out) v(src) v(xip.phi)"] + [
        f"{t:.9e} {o:.9e} {s:.9e} {p:.9e}" for t, o, s, p in zip(time, output, source, phase)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("final, begin", [(3e-3, -1e-3), (-3e-3, 1e-3), (1.5e-3, 4e-3)])
def test_extrapolates_the_final_offset(final, begin):
    vos, tau, _, _ = fit(*record(final, begin))
    # The clock ripple, 1 mV on 4 of 40 samples, adds 0.1 mV to every period mean
    assert vos == pytest.approx(final + 1e-4, abs=5e-6)
    assert tau == pytest.approx(16e-3, rel=0.01)


@pytest.mark.parametrize("tau", [8e-3, 32e-3])
def test_time_constant_is_the_records_own(tau):
    vos, fitted, _, _ = fit(*record(2e-3, 1e-3, tau=tau, ripple=0.0))
    assert fitted == pytest.approx(tau, rel=0.01)
    assert vos == pytest.approx(2e-3, abs=5e-6)


def test_doublet_either_way_gives_the_same_figure():
    up, _, _, _ = fit(*record(-1e-3, 0.5e-3, ripple=0.0))
    down, _, _, _ = fit(*record(-1e-3, 0.5e-3, size=-10e-3, ripple=0.0))
    assert up == pytest.approx(-1e-3, abs=5e-6)
    assert down == pytest.approx(-1e-3, abs=5e-6)


def test_lag_and_kick_of_the_loop_leave_the_figure():
    # As measured on the filter: the loop lags the source by about 90 us and the output buffer
    # shows 3.7% of each edge, decaying within a few periods
    vos, tau, _, misfit = fit(*record(0.8e-3, 0.1e-3, ripple=0.0, lag=90e-6, kick=0.037))
    assert vos == pytest.approx(0.8e-3, abs=5e-6)
    assert tau == pytest.approx(16e-3, rel=0.01)
    assert misfit < 2e-6


def test_settled_record_gives_its_level():
    vos, _, _, _ = fit(*record(2e-3, 2e-3))
    assert vos == pytest.approx(2e-3 + 1e-4, abs=2e-6)


def changes(time):
    """Changes of at most 10 uV across the fitted record: a constant, a linear drift, a bow and a ripple."""
    across = np.clip((time - START) / SPAN, 0, 1)
    return {
        "constant": np.full_like(time, 10e-6),
        "drift": 10e-6 * across,
        "bow": 10e-6 * np.sin(math.pi * across),
        "ripple": 10e-6 * np.sin(2 * math.pi * (time - START) / 1e-3),
    }


@pytest.mark.parametrize("begin", [1.99e-3, -1e-3], ids=["drift of 10 uV", "drift of 3 mV"])
@pytest.mark.parametrize("kind", ["constant", "drift", "bow", "ripple"])
@pytest.mark.parametrize("sign", [1, -1])
def test_small_change_of_the_record_moves_the_figure_little(begin, kind, sign):
    time, output, source, phase = record(2e-3, begin, ripple=0.0, lag=90e-6, kick=0.037)
    reference, _, _, _ = fit(time, output, source, phase)
    moved, _, _, _ = fit(time, output + sign * changes(time)[kind], source, phase)
    assert abs(moved - reference) < 50e-6


def test_unresolved_small_drift_stays_near_its_level():
    time, output, source, phase = record(2e-3, 2e-3, ripple=0.0)
    jitter = 20e-6 * np.sin(np.arange(len(time)) * 0.37)
    vos, _, _, _ = fit(time, output + jitter, source, phase)
    assert vos == pytest.approx(2e-3, abs=20e-6)


def test_run_shorter_than_span_fails():
    with pytest.raises(MeasurementError):
        fit(*record(3e-3, 0.0, stop=2e-3))


def test_source_without_doublet_fails():
    time, output, source, phase = record(1e-3, 0.0)
    with pytest.raises(MeasurementError, match="doublet"):
        fit(time, output, np.full_like(source, 0.6), phase)


def test_source_sign_swapped_fails():
    time, output, source, phase = record(1e-3, 0.0, ripple=0.0)
    with pytest.raises(MeasurementError):
        fit(time, output, 1.2 - source, phase)


def test_too_small_doublet_fails():
    with pytest.raises(MeasurementError, match="doublet moves the output only"):
        fit(*record(1e-3, 0.0, size=2e-3))


def test_phase_without_a_running_clock_fails():
    time, output, source, phase = record(1e-3, 0.0)
    with pytest.raises(MeasurementError, match="clock"):
        fit(time, output, source, np.full_like(phase, 1.2))


def test_large_drift_far_from_the_loop_time_constant_fails():
    with pytest.raises(MeasurementError):
        fit(*record(3e-3, -40e-3, tau=1.0))


def test_command_prints_millivolts(tmp_path, monkeypatch, capsys):
    write(tmp_path / "offset.dat", *record(-2.5e-3, 0.5e-3, ripple=0.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_fit.main(["--start", "0.5e-3", "--period", "1e-4", "--span", "4e-3"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vos_mv"]) == pytest.approx(-2.5, abs=0.005)


def test_missing_source_column_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "offset.dat").write_text("time v(out) v(xip.phi)\n0 0.6 1.2\n1e-4 0.6 0\n2e-4 0.6 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_fit.main(["--start", "0", "--period", "1e-4", "--span", "1e-4"]) == 1
    assert "vos_mv" not in capsys.readouterr().out


def test_missing_phase_column_fails(tmp_path, monkeypatch, capsys):
    time, output, source, _ = record(1e-3, 0.0)
    lines = ["time v(out) v(src)"] + [f"{t:.9e} {o:.9e} {s:.9e}" for t, o, s in zip(time, output, source)]
    (tmp_path / "offset.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_fit.main(["--start", "0.5e-3", "--period", "1e-4", "--span", "4e-3"]) == 1
    assert "vos_mv" not in capsys.readouterr().out


def test_garbled_record_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert offset_fit.main(["--data", "garbled_offset.dat", "--start", "0", "--period", "1e-4",
                            "--span", "1e-4"]) == 1
    captured = capsys.readouterr()
    assert "vos_mv" not in captured.out
    assert "unreadable" in captured.err


def test_response_at_a_tenth_of_the_doublet_fails():
    # A loop that answers the 10 mV doublet with 1 mV cannot pin the time constant
    time, output, _, phase = record(1e-3, 0.0, size=1e-3)
    with pytest.raises(MeasurementError, match="doublet moves the output only"):
        fit(time, output, doublet(time), phase)
