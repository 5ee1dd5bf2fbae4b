"""Crossings record"""

from analysis import crossings_table


def write_run(folder, name, rows, log):
    (folder / name / "spec").mkdir(parents=True)
    (folder / name / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    (folder / f"{name}.log").write_text(log)


def test_table_keeps_each_corner_and_the_missed_line(tmp_path):
    write_run(tmp_path, "blocks", "gm_hot,ff_a,12.6,%,schematic\ngm_hot,ss_b,0.2,%,schematic\n",
              "row gm_hot, missed on the schematic: 12.6 % (at most 5) at ff_a\n")
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--runs", str(tmp_path), "--out", str(out), "blocks"]) == 0
    text = out.read_text()
    assert "| gm_hot (%) | 12.6 | 0.2 |" in text
    assert "row gm_hot, missed" in text


def test_missing_run_fails(tmp_path):
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--runs", str(tmp_path), "--out", str(out), "blocks"]) == 1
    assert not out.exists()


def test_log_without_row_lines_fails(tmp_path):
    write_run(tmp_path, "skew", "ron_s1,fs_a,84,kOhm,schematic\n", "ngspice stopped\n")
    assert crossings_table.main(["--runs", str(tmp_path), "--out", str(tmp_path / "x.md"), "skew"]) == 1


def test_runs_that_ended_are_kept_when_values_are_empty(tmp_path):
    write_run(tmp_path, "step", "",
              "step ff_a: op_out=0.57, fc_hz=12.21\nstep ss_b: op_out=0.58, fc_hz=8.96\n"
              "step ss_c: ngspice had not finished after 30 minutes (patience = 3 triples it)\n"
              "row fc_typ, not measured: 1 of 3 runs gave no value: at ss_c\n")
    out = tmp_path / "crossings.md"
    assert crossings_table.main(["--runs", str(tmp_path), "--out", str(out), "step"]) == 0
    text = out.read_text()
    assert "| fc_hz | 12.21 | 8.96 |" in text
    assert "| figure | ff_a | ss_b |" in text
    assert "patience" not in text.split("| figure |")[1]


def test_no_values_and_no_figures_fails(tmp_path):
    write_run(tmp_path, "step", "", "row fc_typ, not measured: 3 of 3 runs gave no value\n")
    assert crossings_table.main(["--runs", str(tmp_path), "--out", str(tmp_path / "x.md"), "step"]) == 1


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "step", "", "step ff_a: op_out=0.57, fc_hz\nrow fc_typ, not measured\n")
    assert crossings_table.main(["--runs", str(tmp_path), "--out", str(tmp_path / "x.md"), "step"]) == 1
