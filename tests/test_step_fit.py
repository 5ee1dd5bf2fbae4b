import math
import pathlib

import numpy as np
import pytest

from analysis import step_fit
from analysis.waveform import MeasurementError, period_means

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 100e-6


def staircase(tau, rising=True, duty=0.1, step=1e-3, stop=23e-3, end=None):
    """A clocked first-order step: the output moves only while the switch is closed, as in the filter. end sets
    where the output goes, where it is not the source's level."""
    time = np.arange(0, stop, PERIOD / 50)
    start, target = (0.575, 0.625) if rising else (0.625, 0.575)
    end = target if end is None else end
    out = np.full_like(time, start)
    level = start
    for index, moment in enumerate(time):
        if moment >= step and ((moment - step) % PERIOD) < duty * PERIOD:
            level += (end - level) * (PERIOD / 50) / (duty * tau)
        out[index] = level
    return time, out


def source(time, rising=True, step=1e-3):
    """The bench's source: 0.575 V to 0.625 V (or back) in 1 us at step."""
    start, end = (0.575, 0.625) if rising else (0.625, 0.575)
    return np.interp(time, [0, step, step + 1e-6, time[-1] + 1], [start, start, end, end])


def write(path, time, out, src=None):
    src = source(time) if src is None else src
    lines = ["time v(out) v(src)"] + [f"{t:.9e} {v:.9e} {s:.9e}" for t, v, s in zip(time, out, src)]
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


# A response that does not follow the source fails, whatever its time constant
@pytest.mark.parametrize("end, reason", [(0.525, "settles"), (0.580, "settles"), (0.655, "settles")])
def test_broken_response_fails(end, reason, tmp_path, monkeypatch, capsys):
    time, out = staircase(16e-3, end=end)
    write(tmp_path / "step.dat", time, out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_fit.main(["--step", "1e-3", "--period", "1e-4"]) == 1
    captured = capsys.readouterr()
    assert "fc_hz" not in captured.out
    assert reason in captured.err


def test_the_right_response_passes_the_same_checks(tmp_path, monkeypatch, capsys):
    time, out = staircase(16e-3, end=0.625)
    write(tmp_path / "step.dat", time, out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_fit.main(["--step", "1e-3", "--period", "1e-4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fc_hz"]) == pytest.approx(9.866, rel=1e-3)


def test_inverted_swing_onto_the_right_final_value_fails():
    # The output falls from 0.675 V onto the source's 0.625 V while the source rises
    time, out = staircase(16e-3, end=0.625)
    out = 1.25 - out
    fc, tau, final, swing = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    with pytest.raises(MeasurementError, match="against"):
        step_fit.check_response(time, source(time), 1e-3, PERIOD, final, swing, tau)


@pytest.mark.parametrize("gain", [0.85, 1.15, 2.0, 0.5])
def test_swing_off_by_more_than_a_tenth_fails(gain):
    # The output ends on the source's level but starts gain times the step away from it
    time, out = staircase(16e-3)
    out = 0.625 + gain * (out - 0.625)
    fc, tau, final, swing = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    with pytest.raises(MeasurementError, match="off"):
        step_fit.check_response(time, source(time), 1e-3, PERIOD, final, swing, tau)


@pytest.mark.parametrize("gain", [0.95, 1.05])
def test_swing_within_a_tenth_passes(gain):
    time, out = staircase(16e-3)
    out = 0.625 + gain * (out - 0.625)
    fc, tau, final, swing = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    response = step_fit.check_response(time, source(time), 1e-3, PERIOD, final, swing, tau)
    assert response == pytest.approx(gain * 0.05, rel=0.02)


def test_falling_source_and_falling_output_pass():
    time, out = staircase(16e-3, rising=False)
    fc, tau, final, swing = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    response = step_fit.check_response(time, source(time, rising=False), 1e-3, PERIOD, final, swing, tau)
    assert response == pytest.approx(-0.05, rel=0.02)


def test_rising_output_against_a_falling_source_fails():
    time, out = staircase(16e-3, rising=True)
    fc, tau, final, swing = step_fit.cutoff(time, out, 1e-3, PERIOD, 20e-3)
    with pytest.raises(MeasurementError):
        step_fit.check_response(time, source(time, rising=False), 1e-3, PERIOD, final, swing, tau)


def test_flat_source_fails(tmp_path, monkeypatch, capsys):
    time, out = staircase(16e-3)
    write(tmp_path / "step.dat", time, out, src=np.full_like(time, 0.6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_fit.main(["--step", "1e-3", "--period", "1e-4"]) == 1
    assert "does not step" in capsys.readouterr().err


def test_missing_source_column_fails(tmp_path, monkeypatch, capsys):
    time, out = staircase(16e-3)
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, out)]
    (tmp_path / "step.dat").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_fit.main(["--step", "1e-3", "--period", "1e-4"]) == 1
    assert "no column v(src)" in capsys.readouterr().err


# The model bench's short record holds the final value at the source's, so a wrong final value shows as a wrong
# time constant, which its comparison with the model then fails
@pytest.mark.parametrize("end, low, high", [(0.580, 0.5, 1.2), (0.655, 15.0, 20.0)])
def test_held_final_value_turns_a_wrong_level_into_a_wrong_cutoff(end, low, high):
    time, out = staircase(16e-3, stop=5.1e-3, step=0.5e-3, end=end)
    fc, tau, final, swing = step_fit.cutoff(time, out, 1.5e-3, PERIOD, 3e-3, final=0.625, spread=1e4)
    step_fit.check_response(time, source(time, step=0.5e-3), 1.5e-3, PERIOD, final, swing, tau)
    assert low < fc < high


def test_held_final_value_inverted_record_fails():
    time, out = staircase(16e-3, stop=5.1e-3, step=0.5e-3, end=0.525)
    with pytest.raises(MeasurementError):
        step_fit.cutoff(time, out, 1.5e-3, PERIOD, 3e-3, final=0.625, spread=1e4)
