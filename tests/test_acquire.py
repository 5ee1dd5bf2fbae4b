import math

import numpy as np
import pytest

from analysis import acquire
from analysis.waveform import MeasurementError, read_columns

STEP = 10e-6
STOP = 40e-3
TAU = 2e-3


def supply(time, rise=1e-3, level=1.2):
    return np.minimum(time / rise, 1.0) * level


def approach(time, start, swing, tau=TAU):
    """Error that holds at swing until start, then decays with tau."""
    return np.where(time < start, swing, swing * np.exp(-(time - start) / tau))


def test_known_exponential_from_below():
    time = np.arange(0.0, STOP, STEP)
    error = approach(time, 5e-3, -0.6)
    taken, tail = acquire.acquisition(time, supply(time), error)
    expected = 5e-3 + TAU * math.log(0.6 / 5e-3) - 0.9e-3
    assert taken == pytest.approx(expected, abs=2 * STEP)
    assert tail < 5e-3


def test_known_exponential_from_above_and_the_slower_of_two():
    time = np.arange(0.0, STOP, STEP)
    fast = acquire.acquisition(time, supply(time), approach(time, 5e-3, 0.3, 1e-3))[0]
    slow = acquire.acquisition(time, supply(time), approach(time, 5e-3, 0.3, 3e-3))[0]
    assert fast == pytest.approx(5e-3 + 1e-3 * math.log(60) - 0.9e-3, abs=2 * STEP)
    assert slow == pytest.approx(5e-3 + 3e-3 * math.log(60) - 0.9e-3, abs=2 * STEP)
    assert slow - fast == pytest.approx(2e-3 * math.log(60), abs=4 * STEP)


def test_a_late_excursion_counts():
    time = np.arange(0.0, STOP, STEP)
    error = approach(time, 5e-3, 0.3, 1e-3)
    error = np.where((time > 20e-3) & (time < 21e-3), -8e-3, error)
    taken, _ = acquire.acquisition(time, supply(time), error)
    assert taken == pytest.approx(21e-3 - 0.9e-3, abs=2 * STEP)


def test_an_output_that_never_arrives_fails():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasurementError):
        acquire.acquisition(time, supply(time), np.full_like(time, 20e-3))


def test_settling_at_the_end_of_the_record_fails():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasurementError):
        acquire.acquisition(time, supply(time), approach(time, 33e-3, 0.3, 1e-3))


def test_a_dead_supply_fails():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasurementError):
        acquire.acquisition(time, np.zeros_like(time), approach(time, 5e-3, 0.3))


def test_missing_and_garbled_files_fail(tmp_path):
    short = tmp_path / "acquire.dat"
    short.write_text("time supply input\n0 0 0\n1e-5 0.1 0.1\n2e-5 0.2 0.2\n")
    with pytest.raises(MeasurementError):
        read_columns(short, ["supply", "input", "output"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time supply input output\n0 0 0 0\n1e-5 x 0.1 0.1\n2e-5 0.2 0.2 0.2\n")
    with pytest.raises(MeasurementError):
        read_columns(garbled, ["supply", "input", "output"])
    assert acquire.main(["--data", str(tmp_path / "absent.dat")]) == 1


def test_command_prints_the_time(tmp_path, capsys):
    time = np.arange(0.0, STOP, STEP)
    error = approach(time, 5e-3, -0.6)
    rows = np.column_stack((time, supply(time), np.full_like(time, 0.6), 0.6 + error))
    path = tmp_path / "acquire.dat"
    path.write_text("time supply input output\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    assert acquire.main(["--data", str(path)]) == 0
    printed = capsys.readouterr().out
    figure = float(printed.split("t_ms = ")[1].split()[0])
    assert figure == pytest.approx((5e-3 + TAU * math.log(120) - 0.9e-3) * 1e3, abs=0.05)
