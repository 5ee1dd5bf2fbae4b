import pathlib

import numpy as np
import pytest

from model import bench

CASES = pathlib.Path(__file__).parent / "cases"
CORE_LOG = (CASES / "model_core.log").read_text()


def test_figures_read_echo_and_meas_lines():
    values = bench.figures(CORE_LOG, ["z_hold_mohm", "c_ota_ff", "open_phi", "q_s1_off_fc"], "model_core")
    assert values["z_hold_mohm"] == pytest.approx(0.1729)
    assert values["c_ota_ff"] == pytest.approx(13.2608)
    assert values["open_phi"] == pytest.approx(5.83807e-08)
    assert values["q_s1_off_fc"] == pytest.approx(1.19941)


def test_figures_take_the_last_value():
    assert bench.figures("r_s1_kohm = 1\nr_s1_kohm = 2\n", ["r_s1_kohm"], "deck")["r_s1_kohm"] == 2.0


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="printed no r_s9_kohm"):
        bench.figures(CORE_LOG, ["r_s9_kohm"], "model_core")


@pytest.mark.parametrize("word", ["failed", "nan", "1.2.3", "inf"])
def test_garbled_figure_fails(word):
    with pytest.raises(bench.BenchError):
        bench.figures(CORE_LOG.replace("c_ota_ff = 13.2608", f"c_ota_ff = {word}"), ["c_ota_ff"], "model_core")


@pytest.mark.parametrize("line", ["Error: no such vector dvdd", "doAnalyses: TRAN:  Timestep too small",
                                  "meas tran v_hold find v(ota) at=39u failed!", "Simulation interrupted due to error!"])
def test_ngspice_errors_are_seen(line):
    assert bench.NGSPICE_ERROR.search(f"Doing analysis\n{line}\nmore\n")


def test_clean_log_has_no_error():
    assert not bench.NGSPICE_ERROR.search(CORE_LOG + "Warning: Dynamic gmin stepping failed\n")


def test_read_table(tmp_path):
    path = tmp_path / "grid.dat"
    path.write_text(" v-sweep v(inp) v(vo) iout\n" + "".join(f"{x} {0.6 + x} 0.6 {25e-9 * x}\n" for x in np.linspace(-0.06, 0.06, 7)))
    columns = bench.read_table(path, ["v(inp)", "iout"])
    assert columns["iout"][-1] == pytest.approx(1.5e-9)


@pytest.mark.parametrize("name, columns", [("model_garbled.dat", ["iout"]), ("absent.dat", ["iout"])])
def test_bad_table_fails(name, columns):
    with pytest.raises(bench.BenchError):
        bench.read_table(CASES / name, columns)


def test_table_without_the_column_fails(tmp_path):
    path = tmp_path / "grid.dat"
    path.write_text(" v-sweep v(out)\n" + "".join(f"{x} {x}\n" for x in range(6)))
    with pytest.raises(bench.BenchError, match="no column"):
        bench.read_table(path, ["density"])


@pytest.mark.parametrize("word, value", [("20f", 20e-15), ("6.8912e-15", 6.8912e-15), ("1meg", 1e6), ("2.5p", 2.5e-12), ("3", 3.0)])
def test_spice_number(word, value):
    assert bench.spice_number(word) == pytest.approx(value)


def test_extracted_capacitance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt np_core VDD VSS cap ota\nCw1 VDD cap 3e-16\nCw2 cap hold 5f\nCw3 ota VSS 1f\n.ends\n"
                       ".subckt np_gm VDD VSS cap\nCw9 cap VSS 1p\n.ends\n")
    assert bench.extracted_capacitance(netlist, "np_core", "cap") == pytest.approx(5.3e-15)


def test_step_deck_uses_the_netlists_core(tmp_path):
    title, body = bench.step_deck(tmp_path)
    assert title.startswith("step response")
    assert "np_core.spice" not in body
    assert "nonius_pole.spice" in body
    assert '"./np_dutygen.vvp"' in body
    assert (tmp_path / "model_step" / "np_dutygen.vvp").is_symlink()
    assert "$ROOT" not in body


@pytest.mark.parametrize("name", ["model_gm", "model_noise", "model_core"])
def test_block_decks_start_the_reference_in_its_design_state(name):
    title, body = bench.block_deck(name)
    nodeset = bench.ROOT / "benches" / "iref_op.inc"
    assert "$ROOT" not in body
    assert f".include {nodeset}" in body
    assert nodeset.is_file()


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
