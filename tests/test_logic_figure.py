"""The reader of the generator's Icarus bench logs (tb/figure.py)."""

import pathlib

import pytest

from tb import figure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BENCH = ("failures", "np_dutygen_tb: complete")
RESET = ("reset_unknowns", "np_dutygen_reset_tb: complete")


def text(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, kind, value", [
    ("logic_bench_clean.log", BENCH, 0),
    ("logic_bench_failed.log", BENCH, 12),
    ("logic_reset_clean.log", RESET, 0),
    ("logic_reset_unknown.log", RESET, 2),
])
def test_figure_of_a_complete_run(name, kind, value):
    assert figure.read_figure(text(name), *kind) == value


@pytest.mark.parametrize("name, kind", [
    ("logic_bench_watchdog.log", BENCH),    # stopped by its watchdog, no figure
    ("logic_bench_cut.log", BENCH),         # a zero, but no completion line
    ("logic_bench_twice.log", BENCH),
    ("logic_bench_garbled.log", BENCH),
    ("logic_reset_few.log", RESET),         # sampled less than it claims
    ("logic_reset_clean.log", BENCH),       # another bench's log
])
def test_incomplete_or_garbled_run_fails(name, kind):
    with pytest.raises(figure.LogError):
        figure.read_figure(text(name), *kind)


def test_main_prints_the_figure(capsys):
    assert figure.main([str(CASES / "logic_bench_failed.log"), "--name", BENCH[0],
                        "--done", BENCH[1]]) == 0
    assert capsys.readouterr().out == "failures = 12\n"


@pytest.mark.parametrize("name", ["logic_bench_cut.log", "missing.log"])
def test_main_prints_no_zero_for_a_run_that_did_not_complete(capsys, name):
    assert figure.main([str(CASES / name), "--name", BENCH[0], "--done", BENCH[1]]) == 1
    out = capsys.readouterr().out
    assert "failures =" not in out
    assert out.startswith("logic: ")
