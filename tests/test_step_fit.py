import math
import pathlib

import numpy as np
import pytest

from analysis import step_fit
from analysis.waveform import MeasurementError, period_means

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 100e-6


def staircase(tau, rising=True, duty=0.1, step=1e-3, stop=23e-3):
    """A clocked first-order step: the output moves only while the switch is closed, as in the filter."""
    time = np.arange(0, stop, PERIOD / 50)
    start, end = (0.575, 0.625) if rising else (0.625, 0.575)
    out = np.full_like(time, start)
    level = start
    for index, moment in enumerate(time):
        if moment >= step and ((moment - step) % PERIOD) < duty * PERIOD:
            level += (end - level) * (PERIOD / 50) / (duty * tau)
        out[index] = level
    return time, out


def write(path, time, out):
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("tau", [16e-3, 8e-3])
def test_known_time_constant(tau):
    time, out = staircase(tau)
    fc, fitted, _, _ = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert fc == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)


def test_falling_step_gives_same_cutoff_and_sign():
    time, out = staircase(16e-3, rising=False)
    fc, tau, final, swing = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    assert tau == pytest.approx(16e-3, rel=0.02)
    assert final == pytest.approx(0.575, abs=1e-3)
    assert swing > 0


def test_period_means_of_a_square_wave():
    time = np.linspace(0, 10 * PERIOD, 10001)
    square = np.where((time % PERIOD) < 0.25 * PERIOD, 1.0, 0.0)
    _, means = period_means(time, square, 0.0, PERIOD, 10)
    assert np.allclose(means, 0.25, atol=2e-3)


def test_command_prints_cutoff(tmp_path, monkeypatch, capsys):
    time, out = staircase(16e-3)
    write(tmp_path / "step.dat", time, out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_fit.main(["--step", "1e-3", "--period", "1e-4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fc_hz"]) == pytest.approx(9.947, rel=0.02)


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    time, out = staircase(16e-3, stop=10e-3)
    write(tmp_path / "step.dat", time, out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_fit.main(["--step", "1e-3", "--period", "1e-4"]) == 1
    assert "fc_hz" not in capsys.readouterr().out


def test_flat_output_fails():
    time = np.arange(0, 23e-3, 2e-6)
    with pytest.raises(MeasurementError):
        step_fit.cutoff(time, np.full_like(time, 0.6), 1e-3, PERIOD, 20e-3)


@pytest.mark.parametrize("name", ["garbled_step.dat", "no_output_column.dat", "absent.dat"])
def test_bad_input_fails(name, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert step_fit.main(["--data", name, "--step", "0", "--period", "1e-5", "--span", "2e-5"]) == 1
    assert "fc_hz" not in capsys.readouterr().out


# The fit with the final value held at the source's (the model bench's short record)
@pytest.mark.parametrize("tau", [16e-3, 8e-3, 0.4])
def test_held_final_value_gives_the_time_constant_from_a_short_record(tau):
    time, out = staircase(tau, stop=5.1e-3)
    fc, fitted, final, swing = step_fit.cutoff(time, out, 2e-3, PERIOD, 3e-3, final=0.625, spread=1e4)
    assert final == 0.625
    assert fitted == pytest.approx(tau, rel=0.02)
    assert swing < 0


def test_held_final_value_falling_step():
    time, out = staircase(16e-3, rising=False, stop=5.1e-3)
    _, fitted, _, swing = step_fit.cutoff(time, out, 2e-3, PERIOD, 3e-3, final=0.575, spread=1e4)
    assert fitted == pytest.approx(16e-3, rel=0.02)
    assert swing > 0


def test_held_final_value_on_the_wrong_side_fails():
    # the record rises towards 0.625 V; a final value held at the other level has no decaying fit
    time, out = staircase(16e-3, stop=5.1e-3)
    with pytest.raises(MeasurementError):
        step_fit.cutoff(time, out, 2e-3, PERIOD, 3e-3, final=0.575, spread=1e4)


def test_held_final_value_off_by_a_millivolt_moves_the_cutoff_a_little():
    time, out = staircase(16e-3, stop=5.1e-3)
    exact = step_fit.cutoff(time, out, 2e-3, PERIOD, 3e-3, final=0.625, spread=1e4)[0]
    off = step_fit.cutoff(time, out, 2e-3, PERIOD, 3e-3, final=0.626, spread=1e4)[0]
    assert 0.95 * exact < off < exact
