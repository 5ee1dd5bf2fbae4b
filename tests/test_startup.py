import pathlib

import numpy as np
import pytest

from analysis import startup

CASES = pathlib.Path(__file__).parent / "cases"
STEP = 1e-6
STOP = 5e-3
UNIT = 1.5e-9
CORE = 4.5e-9


def ramp(time, rise=1e-3, level=1.2):
    return np.minimum(time / rise, 1.0) * level


def step_at(time, moment, final):
    return np.where(time >= moment, final, 0.0)


def record(**branches):
    """A supply ramp and four branches, each settled at 0.2 ms unless given."""
    time = np.arange(0.0, STOP, STEP)
    table = {
        "time": time,
        "event": ramp(time),
        "core": step_at(time, 0.2e-3, CORE),
        "gm": step_at(time, 0.2e-3, UNIT),
        "out": step_at(time, 0.2e-3, UNIT),
        "hold": step_at(time, 0.2e-3, UNIT),
    }
    for name, values in branches.items():
        table[name] = values(time) if callable(values) else values
    return table


def write(path, table):
    names = ["time", "event", "core", "gm", "out", "hold"]
    names = [name for name in names if name in table]
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_settled_before_the_event_gives_zero():
    result = startup.startup(record())
    assert result.event_ms == pytest.approx(0.9, abs=1e-3)
    assert result.t_ms == 0.0
    assert result.finals["gm"] == pytest.approx(1.5, rel=1e-6)
    assert result.finals["core"] == pytest.approx(4.5, rel=1e-6)
    assert not result.unstarted


def test_late_branch_gives_its_known_time():
    result = startup.startup(record(gm=lambda t: step_at(t, 1.4e-3, UNIT)))
    assert result.times["gm"] == pytest.approx(0.5, abs=2e-3)
    assert result.t_ms == pytest.approx(0.5, abs=2e-3)
    assert result.times["out"] == 0.0
    assert not result.unstarted


def test_late_start_of_every_branch_gives_its_known_time():
    late = {name: (lambda level: lambda t: step_at(t, 3.2e-3, level))(level)
            for name, level in (("core", CORE), ("gm", UNIT), ("out", UNIT), ("hold", UNIT))}
    result = startup.startup(record(**late))
    assert result.t_ms == pytest.approx(2.3, abs=2e-3)


def test_exponential_settling_gives_tau_ln20():
    tau = 0.1e-3
    start = 1.0e-3

    def settling(time):
        return np.where(time > start, UNIT * (1 - np.exp(-(time - start) / tau)), 0.0)

    result = startup.startup(record(hold=settling))
    expected = (start + tau * np.log(20) - 0.9e-3) * 1e3
    assert result.times["hold"] == pytest.approx(expected, abs=3e-3)
    assert result.t_ms == pytest.approx(expected, abs=3e-3)


def test_factor_of_two_in_time_is_seen():
    one = startup.startup(record(gm=lambda t: step_at(t, 1.4e-3, UNIT))).t_ms
    two = startup.startup(record(gm=lambda t: step_at(t, 1.9e-3, UNIT))).t_ms
    assert two / one == pytest.approx(2.0, rel=0.01)


def test_overshoot_counts_its_last_exit():
    def ringing(time):
        values = step_at(time, 0.2e-3, UNIT)
        return np.where((time > 1.6e-3) & (time < 1.7e-3), 1.2 * UNIT, values)

    result = startup.startup(record(out=ringing))
    assert result.times["out"] == pytest.approx(0.8, abs=2e-3)


def test_event_is_the_last_rising_crossing():
    def dip(time):
        supply = np.full_like(time, 1.2)
        supply[(time > 1.0e-3) & (time < 2.0e-3)] = 0.3
        return supply

    late = record(event=dip, core=lambda t: step_at(t, 2.3e-3, CORE))
    result = startup.startup(late)
    assert result.event_ms == pytest.approx(2.0, abs=2e-3)
    assert result.times["core"] == pytest.approx(0.3, abs=3e-3)


def test_falling_event_gives_no_value():
    with pytest.raises(startup.StartupError, match="event"):
        startup.startup(record(event=lambda t: 1.3 - ramp(t)))


@pytest.mark.parametrize("first, second", [("gm", "hold"), ("hold", "gm")])
def test_worst_of_two_branches_in_either_order(first, second):
    table = record(**{first: lambda t: step_at(t, 1.2e-3, UNIT), second: lambda t: step_at(t, 1.6e-3, UNIT)})
    result = startup.startup(table)
    assert result.times[first] == pytest.approx(0.3, abs=2e-3)
    assert result.times[second] == pytest.approx(0.7, abs=2e-3)
    assert result.t_ms == pytest.approx(0.7, abs=2e-3)


def zero(time):
    return np.zeros_like(time)


def lines_of(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_flat_zero_record_gives_its_lower_bound(tmp_path, capsys):
    table = record(core=zero, gm=zero, out=zero, hold=zero)
    result = startup.startup(table)
    end = (STOP - STEP) * 1e3
    assert result.t_ms == pytest.approx(end - 0.9, abs=2e-3)
    assert set(result.unstarted) == set(startup.BRANCHES)
    path = tmp_path / "startup.txt"
    write(path, table)
    assert startup.main(["--file", str(path)]) == 0
    out = capsys.readouterr().out
    assert float(lines_of(out)["t_ms"]) == pytest.approx(end - 0.9, abs=2e-3)
    assert "t_ms is a lower bound: branch core ended at 0 nA" in out
    assert "t_core_ms" not in out


def test_lower_bound_runs_from_the_last_event():
    def dip(time):
        supply = np.full_like(time, 1.2)
        supply[(time > 1.0e-3) & (time < 2.0e-3)] = 0.3
        return supply

    result = startup.startup(record(event=dip, core=zero, gm=zero, out=zero, hold=zero))
    assert result.t_ms == pytest.approx((STOP - STEP) * 1e3 - 2.0, abs=2e-3)


def test_lower_bound_exceeds_the_record_limit():
    result = startup.startup(record(out=zero))
    assert result.t_ms > startup.RECORD_MS


@pytest.mark.parametrize("dead, late", [("out", "hold"), ("hold", "out")])
def test_one_dead_branch_beside_a_late_one_gives_the_bound(dead, late, capsys, tmp_path):
    table = record(**{dead: zero, late: lambda t: step_at(t, 1.6e-3, UNIT)})
    result = startup.startup(table)
    assert list(result.unstarted) == [dead]
    assert result.t_ms == pytest.approx((STOP - STEP) * 1e3 - 0.9, abs=2e-3)
    path = tmp_path / "startup.txt"
    write(path, table)
    assert startup.main(["--file", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"lower bound: branch {dead} ended" in out
    assert f"branch {late} ended" not in out


@pytest.mark.parametrize("level, started", [(0.3e-9, False), (0.45e-9, True)])
def test_quarter_of_design_current(level, started):
    result = startup.startup(record(gm=lambda t: step_at(t, 0.2e-3, level)))
    if started:
        assert not result.unstarted
        assert result.t_ms == 0.0
    else:
        assert list(result.unstarted) == ["gm"]
        assert result.t_ms == pytest.approx((STOP - STEP) * 1e3 - 0.9, abs=2e-3)


def test_core_below_a_quarter_gives_the_bound():
    result = startup.startup(record(core=lambda t: step_at(t, 0.2e-3, 1.0e-9)))
    assert list(result.unstarted) == ["core"]
    assert result.finals["core"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("after, accepted", [(1.0e-3, False), (1.05e-3, True)])
def test_record_must_run_past_the_limit_after_the_event(after, accepted):
    time = np.arange(0.0, 0.9e-3 + after + STEP / 2, STEP)
    table = {name: values[: time.size] for name, values in record(out=zero).items()}
    if accepted:
        result = startup.startup(table)
        assert result.t_ms == pytest.approx(after * 1e3, abs=2e-3)
    else:
        with pytest.raises(startup.StartupError, match="too short"):
            startup.startup(table)


def test_unsettled_record_gives_no_value():
    with pytest.raises(startup.StartupError, match="record"):
        startup.startup(record(gm=lambda t: UNIT * t / STOP))
    with pytest.raises(startup.StartupError, match="record"):
        startup.startup(record(gm=lambda t: UNIT * (1 - np.exp(-t / 5e-3))))


def test_event_that_never_rises_gives_no_value():
    with pytest.raises(startup.StartupError, match="event"):
        startup.startup(record(event=lambda t: np.zeros_like(t)))


def test_file_round_trip_prints_the_figure(tmp_path, capsys):
    path = tmp_path / "startup.txt"
    write(path, record(gm=lambda t: step_at(t, 1.4e-3, UNIT)))
    assert startup.main(["--file", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["t_ms"]) == pytest.approx(0.5, abs=2e-3)
    assert float(lines["final_gm_na"]) == pytest.approx(1.5, rel=1e-6)


def test_run_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    write(tmp_path / "startup.txt", record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 0
    assert "t_ms = 0" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_no_hold.txt", "absent.txt"])
def test_bad_files_fail(name, capsys):
    assert startup.main(["--file", str(CASES / name)]) != 0
    assert "t_ms" not in capsys.readouterr().out


def test_not_a_number_fails(tmp_path, capsys):
    table = record()
    table["gm"] = table["gm"].copy()
    table["gm"][100] = np.nan
    path = tmp_path / "startup.txt"
    write(path, table)
    assert startup.main(["--file", str(path)]) != 0
    assert "t_ms" not in capsys.readouterr().out


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) != 0
    assert "t_ms" not in capsys.readouterr().out
